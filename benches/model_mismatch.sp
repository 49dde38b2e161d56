sevrow model mismatch run: 256 array cells at vgs = vds = vdd, and the offset of 16 sense latches

* the bench switches the kit's mismatch on in the header and fixes the seed; every instance draws its own

vdd vdd 0 pwl(0 0 20n {vdd})
vref vrefs 0 pwl(0 0 20n {vdd-0.25})
rref vrefs vref 500
cref vref 0 200f

* array cells, each through its own current probe, on a dc supply of their own for the operating point
vcell vcell 0 {vdd}
.subckt cell_row d g vss
v0 d c0 0
x0 c0 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v1 d c1 0
x1 c1 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v2 d c2 0
x2 c2 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v3 d c3 0
x3 c3 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v4 d c4 0
x4 c4 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v5 d c5 0
x5 c5 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v6 d c6 0
x6 c6 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v7 d c7 0
x7 c7 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v8 d c8 0
x8 c8 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v9 d c9 0
x9 c9 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v10 d c10 0
x10 c10 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v11 d c11 0
x11 c11 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v12 d c12 0
x12 c12 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v13 d c13 0
x13 c13 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v14 d c14 0
x14 c14 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
v15 d c15 0
x15 c15 g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
.ends cell_row
xrow0 vcell vcell 0 cell_row
xrow1 vcell vcell 0 cell_row
xrow2 vcell vcell 0 cell_row
xrow3 vcell vcell 0 cell_row
xrow4 vcell vcell 0 cell_row
xrow5 vcell vcell 0 cell_row
xrow6 vcell vcell 0 cell_row
xrow7 vcell vcell 0 cell_row
xrow8 vcell vcell 0 cell_row
xrow9 vcell vcell 0 cell_row
xrow10 vcell vcell 0 cell_row
xrow11 vcell vcell 0 cell_row
xrow12 vcell vcell 0 cell_row
xrow13 vcell vcell 0 cell_row
xrow14 vcell vcell 0 cell_row
xrow15 vcell vcell 0 cell_row

* 26 reads of 12 ns from 30 ns: precharge off for 9 ns, sae from 5.5 to 8.5 ns into each read
* pchb through a copy of the timer's driver, sae through a copy of sae_delay's driver and its power-down header
vpch pchs 0 pulse({vdd} 0 30n 0.1n 0.1n 9n 12n)
xbpch pchs 0 0 vdd vdd pchbb sky130_fd_sc_hd__buf_2
xmpcn pchb pchbb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmpcp pchb pchbb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwpchb pchb 0 10f

vsae saes 0 pulse(0 {vdd} 35.5n 0.1n 0.1n 3n 12n)
xbsae saes 0 0 vdd vdd saea sky130_fd_sc_hd__buf_2
xmbn1 saeb saea 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp1 saeb saea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn2 sae saeb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp2 sae saeb vde vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbh vde 0 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwsae sae 0 15f

* bitlines, all from one source through 50 kohm into 27 fF as in the sense bench: the source steps from
* -60 mV to 40 mV about vref in 4 mV steps, and the input is read at sae
vbl bls 0 pwl(0 0 20n {vdd}
+ 30.5n {vdd} 31.5n {vdd-0.25-0.060} 39.5n {vdd-0.25-0.060} 39.8n {vdd}
+ 42.5n {vdd} 43.5n {vdd-0.25-0.056} 51.5n {vdd-0.25-0.056} 51.8n {vdd}
+ 54.5n {vdd} 55.5n {vdd-0.25-0.052} 63.5n {vdd-0.25-0.052} 63.8n {vdd}
+ 66.5n {vdd} 67.5n {vdd-0.25-0.048} 75.5n {vdd-0.25-0.048} 75.8n {vdd}
+ 78.5n {vdd} 79.5n {vdd-0.25-0.044} 87.5n {vdd-0.25-0.044} 87.8n {vdd}
+ 90.5n {vdd} 91.5n {vdd-0.25-0.040} 99.5n {vdd-0.25-0.040} 99.8n {vdd}
+ 102.5n {vdd} 103.5n {vdd-0.25-0.036} 111.5n {vdd-0.25-0.036} 111.8n {vdd}
+ 114.5n {vdd} 115.5n {vdd-0.25-0.032} 123.5n {vdd-0.25-0.032} 123.8n {vdd}
+ 126.5n {vdd} 127.5n {vdd-0.25-0.028} 135.5n {vdd-0.25-0.028} 135.8n {vdd}
+ 138.5n {vdd} 139.5n {vdd-0.25-0.024} 147.5n {vdd-0.25-0.024} 147.8n {vdd}
+ 150.5n {vdd} 151.5n {vdd-0.25-0.020} 159.5n {vdd-0.25-0.020} 159.8n {vdd}
+ 162.5n {vdd} 163.5n {vdd-0.25-0.016} 171.5n {vdd-0.25-0.016} 171.8n {vdd}
+ 174.5n {vdd} 175.5n {vdd-0.25-0.012} 183.5n {vdd-0.25-0.012} 183.8n {vdd}
+ 186.5n {vdd} 187.5n {vdd-0.25-0.008} 195.5n {vdd-0.25-0.008} 195.8n {vdd}
+ 198.5n {vdd} 199.5n {vdd-0.25-0.004} 207.5n {vdd-0.25-0.004} 207.8n {vdd}
+ 210.5n {vdd} 211.5n {vdd-0.25+0.000} 219.5n {vdd-0.25+0.000} 219.8n {vdd}
+ 222.5n {vdd} 223.5n {vdd-0.25+0.004} 231.5n {vdd-0.25+0.004} 231.8n {vdd}
+ 234.5n {vdd} 235.5n {vdd-0.25+0.008} 243.5n {vdd-0.25+0.008} 243.8n {vdd}
+ 246.5n {vdd} 247.5n {vdd-0.25+0.012} 255.5n {vdd-0.25+0.012} 255.8n {vdd}
+ 258.5n {vdd} 259.5n {vdd-0.25+0.016} 267.5n {vdd-0.25+0.016} 267.8n {vdd}
+ 270.5n {vdd} 271.5n {vdd-0.25+0.020} 279.5n {vdd-0.25+0.020} 279.8n {vdd}
+ 282.5n {vdd} 283.5n {vdd-0.25+0.024} 291.5n {vdd-0.25+0.024} 291.8n {vdd}
+ 294.5n {vdd} 295.5n {vdd-0.25+0.028} 303.5n {vdd-0.25+0.028} 303.8n {vdd}
+ 306.5n {vdd} 307.5n {vdd-0.25+0.032} 315.5n {vdd-0.25+0.032} 315.8n {vdd}
+ 318.5n {vdd} 319.5n {vdd-0.25+0.036} 327.5n {vdd-0.25+0.036} 327.8n {vdd}
+ 330.5n {vdd} 331.5n {vdd-0.25+0.040} 339.5n {vdd-0.25+0.040} 339.8n {vdd})
rbl0 bls bl0 50k
cbl0 bl0 0 27f
rbl1 bls bl1 50k
cbl1 bl1 0 27f
rbl2 bls bl2 50k
cbl2 bl2 0 27f
rbl3 bls bl3 50k
cbl3 bl3 0 27f
rbl4 bls bl4 50k
cbl4 bl4 0 27f
rbl5 bls bl5 50k
cbl5 bl5 0 27f
rbl6 bls bl6 50k
cbl6 bl6 0 27f
rbl7 bls bl7 50k
cbl7 bl7 0 27f
rbl8 bls bl8 50k
cbl8 bl8 0 27f
rbl9 bls bl9 50k
cbl9 bl9 0 27f
rbl10 bls bl10 50k
cbl10 bl10 0 27f
rbl11 bls bl11 50k
cbl11 bl11 0 27f
rbl12 bls bl12 50k
cbl12 bl12 0 27f
rbl13 bls bl13 50k
cbl13 bl13 0 27f
rbl14 bls bl14 50k
cbl14 bl14 0 27f
rbl15 bls bl15 50k
cbl15 bl15 0 27f

xs0 bl0 vref sae pchb dout0 vdd 0 sense_latch
xs1 bl1 vref sae pchb dout1 vdd 0 sense_latch
xs2 bl2 vref sae pchb dout2 vdd 0 sense_latch
xs3 bl3 vref sae pchb dout3 vdd 0 sense_latch
xs4 bl4 vref sae pchb dout4 vdd 0 sense_latch
xs5 bl5 vref sae pchb dout5 vdd 0 sense_latch
xs6 bl6 vref sae pchb dout6 vdd 0 sense_latch
xs7 bl7 vref sae pchb dout7 vdd 0 sense_latch
xs8 bl8 vref sae pchb dout8 vdd 0 sense_latch
xs9 bl9 vref sae pchb dout9 vdd 0 sense_latch
xs10 bl10 vref sae pchb dout10 vdd 0 sense_latch
xs11 bl11 vref sae pchb dout11 vdd 0 sense_latch
xs12 bl12 vref sae pchb dout12 vdd 0 sense_latch
xs13 bl13 vref sae pchb dout13 vdd 0 sense_latch
xs14 bl14 vref sae pchb dout14 vdd 0 sense_latch
xs15 bl15 vref sae pchb dout15 vdd 0 sense_latch
xl0 dout0 0 0 vdd vdd nl0 sky130_fd_sc_hd__inv_1
cl0 dout0 0 10f
xl1 dout1 0 0 vdd vdd nl1 sky130_fd_sc_hd__inv_1
cl1 dout1 0 10f
xl2 dout2 0 0 vdd vdd nl2 sky130_fd_sc_hd__inv_1
cl2 dout2 0 10f
xl3 dout3 0 0 vdd vdd nl3 sky130_fd_sc_hd__inv_1
cl3 dout3 0 10f
xl4 dout4 0 0 vdd vdd nl4 sky130_fd_sc_hd__inv_1
cl4 dout4 0 10f
xl5 dout5 0 0 vdd vdd nl5 sky130_fd_sc_hd__inv_1
cl5 dout5 0 10f
xl6 dout6 0 0 vdd vdd nl6 sky130_fd_sc_hd__inv_1
cl6 dout6 0 10f
xl7 dout7 0 0 vdd vdd nl7 sky130_fd_sc_hd__inv_1
cl7 dout7 0 10f
xl8 dout8 0 0 vdd vdd nl8 sky130_fd_sc_hd__inv_1
cl8 dout8 0 10f
xl9 dout9 0 0 vdd vdd nl9 sky130_fd_sc_hd__inv_1
cl9 dout9 0 10f
xl10 dout10 0 0 vdd vdd nl10 sky130_fd_sc_hd__inv_1
cl10 dout10 0 10f
xl11 dout11 0 0 vdd vdd nl11 sky130_fd_sc_hd__inv_1
cl11 dout11 0 10f
xl12 dout12 0 0 vdd vdd nl12 sky130_fd_sc_hd__inv_1
cl12 dout12 0 10f
xl13 dout13 0 0 vdd vdd nl13 sky130_fd_sc_hd__inv_1
cl13 dout13 0 10f
xl14 dout14 0 0 vdd vdd nl14 sky130_fd_sc_hd__inv_1
cl14 dout14 0 10f
xl15 dout15 0 0 vdd vdd nl15 sky130_fd_sc_hd__inv_1
cl15 dout15 0 10f

* klu gives the same figures as the default solver in less time
.option method=gear klu

.control
set num_threads=1
op
let k = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let m = 0
  while m < 16
    let current = i(v.xrow{$row}.v$&m)
    echo "cell_current_$&k = $&current"
    let k = k + 1
    let m = m + 1
  end
end
tran 0.01n 342n 0 0.1n uic
set wr_singlescale
set wr_vecnames
wrdata offset.data vdd vref sae bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
quit
.endc
.end
