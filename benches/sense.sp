sevrow sense bench: sixteen sense latches and the dummy latch on the bench vref network

.include $ROOT/spice/sense_latch.spice
.include $ROOT/spice/done_latch.spice

vdd vdd 0 pwl(0 0 20n {vdd})

* vref 250 mV below the supply, through 500 ohm with 200 fF
vref vrefs 0 pwl(0 0 20n {vdd-0.25})
rref vrefs vref 500
cref vref 0 200f

* 29 reads of 15 ns from 34 ns: precharge off at 34 ns, sae from 40 ns to 44 ns
* pchb through a copy of the timer's driver, sae through a copy of sae_delay's driver and its power-down header
vpch pchs 0 pulse({vdd} 0 34n 0.1n 0.1n 11n 15n)
xbpch pchs 0 0 vdd vdd pchbb sky130_fd_sc_hd__buf_2
xmpcn pchb pchbb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmpcp pchb pchbb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwpchb pchb 0 10f

vsae saes 0 pulse(0 {vdd} 40n 0.1n 0.1n 4n 15n)
xbsae saes 0 0 vdd vdd saea sky130_fd_sc_hd__buf_2
xmbn1 saeb saea 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp1 saeb saea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn2 sae saeb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp2 sae saeb vde vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbh vde 0 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwsae sae 0 15f

* bitlines, all from one source: reads 0 to 23 step the input from 36 mV below vref to 56 mV above it,
* then a '1' that sets every latch, a '0' 120 mV below vref, a '1', a '0' 90 mV below vref and a '1'
vbl bls 0 pwl(0 0 20n {vdd}
+ 34.5n {vdd} 35.5n {vdd-0.286} 45.5n {vdd-0.286} 45.8n {vdd}
+ 49.5n {vdd} 50.5n {vdd-0.282} 60.5n {vdd-0.282} 60.8n {vdd}
+ 64.5n {vdd} 65.5n {vdd-0.278} 75.5n {vdd-0.278} 75.8n {vdd}
+ 79.5n {vdd} 80.5n {vdd-0.274} 90.5n {vdd-0.274} 90.8n {vdd}
+ 94.5n {vdd} 95.5n {vdd-0.27} 105.5n {vdd-0.27} 105.8n {vdd}
+ 109.5n {vdd} 110.5n {vdd-0.266} 120.5n {vdd-0.266} 120.8n {vdd}
+ 124.5n {vdd} 125.5n {vdd-0.262} 135.5n {vdd-0.262} 135.8n {vdd}
+ 139.5n {vdd} 140.5n {vdd-0.258} 150.5n {vdd-0.258} 150.8n {vdd}
+ 154.5n {vdd} 155.5n {vdd-0.254} 165.5n {vdd-0.254} 165.8n {vdd}
+ 169.5n {vdd} 170.5n {vdd-0.25} 180.5n {vdd-0.25} 180.8n {vdd}
+ 184.5n {vdd} 185.5n {vdd-0.246} 195.5n {vdd-0.246} 195.8n {vdd}
+ 199.5n {vdd} 200.5n {vdd-0.242} 210.5n {vdd-0.242} 210.8n {vdd}
+ 214.5n {vdd} 215.5n {vdd-0.238} 225.5n {vdd-0.238} 225.8n {vdd}
+ 229.5n {vdd} 230.5n {vdd-0.234} 240.5n {vdd-0.234} 240.8n {vdd}
+ 244.5n {vdd} 245.5n {vdd-0.23} 255.5n {vdd-0.23} 255.8n {vdd}
+ 259.5n {vdd} 260.5n {vdd-0.226} 270.5n {vdd-0.226} 270.8n {vdd}
+ 274.5n {vdd} 275.5n {vdd-0.222} 285.5n {vdd-0.222} 285.8n {vdd}
+ 289.5n {vdd} 290.5n {vdd-0.218} 300.5n {vdd-0.218} 300.8n {vdd}
+ 304.5n {vdd} 305.5n {vdd-0.214} 315.5n {vdd-0.214} 315.8n {vdd}
+ 319.5n {vdd} 320.5n {vdd-0.21} 330.5n {vdd-0.21} 330.8n {vdd}
+ 334.5n {vdd} 335.5n {vdd-0.206} 345.5n {vdd-0.206} 345.8n {vdd}
+ 349.5n {vdd} 350.5n {vdd-0.202} 360.5n {vdd-0.202} 360.8n {vdd}
+ 364.5n {vdd} 365.5n {vdd-0.198} 375.5n {vdd-0.198} 375.8n {vdd}
+ 379.5n {vdd} 380.5n {vdd-0.194} 390.5n {vdd-0.194} 390.8n {vdd}
+ 409.5n {vdd} 410.5n {vdd-0.37} 420.5n {vdd-0.37} 420.8n {vdd}
+ 439.5n {vdd} 440.5n {vdd-0.34} 450.5n {vdd-0.34} 450.8n {vdd})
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

* dummy latch, loaded by the timer's done inverter
xdone sae vref done vdd 0 done_latch
xmdn doneb done 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdp doneb done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwdone done 0 5f

.save v(vdd) v(vref) v(sae) v(done)
.save v(bl0) v(xs0.ref) v(dout0) v(xs0.q) v(xs0.qb) v(xs0.outp)
.save v(bl1) v(xs1.ref) v(dout1) v(xs1.q) v(xs1.qb) v(xs1.outp)
.save v(bl2) v(xs2.ref) v(dout2) v(xs2.q) v(xs2.qb) v(xs2.outp)
.save v(bl3) v(xs3.ref) v(dout3) v(xs3.q) v(xs3.qb) v(xs3.outp)
.save v(bl4) v(xs4.ref) v(dout4) v(xs4.q) v(xs4.qb) v(xs4.outp)
.save v(bl5) v(xs5.ref) v(dout5) v(xs5.q) v(xs5.qb) v(xs5.outp)
.save v(bl6) v(xs6.ref) v(dout6) v(xs6.q) v(xs6.qb) v(xs6.outp)
.save v(bl7) v(xs7.ref) v(dout7) v(xs7.q) v(xs7.qb) v(xs7.outp)
.save v(bl8) v(xs8.ref) v(dout8) v(xs8.q) v(xs8.qb) v(xs8.outp)
.save v(bl9) v(xs9.ref) v(dout9) v(xs9.q) v(xs9.qb) v(xs9.outp)
.save v(bl10) v(xs10.ref) v(dout10) v(xs10.q) v(xs10.qb) v(xs10.outp)
.save v(bl11) v(xs11.ref) v(dout11) v(xs11.q) v(xs11.qb) v(xs11.outp)
.save v(bl12) v(xs12.ref) v(dout12) v(xs12.q) v(xs12.qb) v(xs12.outp)
.save v(bl13) v(xs13.ref) v(dout13) v(xs13.q) v(xs13.qb) v(xs13.outp)
.save v(bl14) v(xs14.ref) v(dout14) v(xs14.q) v(xs14.qb) v(xs14.outp)
.save v(bl15) v(xs15.ref) v(dout15) v(xs15.q) v(xs15.qb) v(xs15.outp)
* klu gives the same figures as the default solver in less time
.option method=gear klu

.control
set num_threads=1
set q = ".q"
set qb = ".qb"
set ref = ".ref"
set outp = ".outp"
tran 0.01n 470n 0 0.1n uic
let vfull = v(vdd)[length(v(vdd)) - 1]
let vhalf = vfull / 2
let trip = vector(16) * 0
let found = vector(16) * 0
let last = vector(16) * 0
let outside = 0

* offset: the input at sae between the last '0' and the first '1' of each latch
let k = 0
while k < 24
  let tstart = 34n + 15n * k
  let tend = tstart + 14.5n
  meas tran tsae when v(sae)=$&vhalf rise=1 td=$&tstart
  meas tran vr find v(vref) at=$&tsae
  let i = 0
  while i < 16
    meas tran vb find v(bl$&i) at=$&tsae
    meas tran vout find v(dout$&i) at=$&tend
    let input = vb - vr
    if vout > vhalf
      if found[i] = 0
        if k = 0
          let trip[i] = input
          let outside = outside + 1
        else
          let trip[i] = (last[i] + input) / 2
        end
        let found[i] = 1
      end
    end
    let last[i] = input
    let i = i + 1
  end
  let k = k + 1
end
let i = 0
while i < 16
  if found[i] = 0
    let trip[i] = last[i]
    let outside = outside + 1
  end
  let i = i + 1
end
let offset_mean = mean(trip)
let offset_sigma = sqrt(mean((trip - offset_mean) ^ 2))
let offset_max = vecmax(abs(trip))

* function reads: expected data, sr latch settled (later of q and qb), and done
let expect = vector(5) * 0
let expect[0] = 1
let expect[2] = 1
let expect[4] = 1
let errors = 0
let missing = 0
let resolve = 0
let resolve90 = 0
let margin = 1
let margin_all = 1
let done_delay = 0
let droop = 0
let j = 0
while j < 5
  let k = 24 + j
  let tstart = 34n + 15n * k
  let tend = tstart + 14.5n
  meas tran tsae when v(sae)=$&vhalf rise=1 td=$&tstart
  meas tran vr find v(vref) at=$&tsae
  let tdone = 0
  meas tran tdone when v(done)=$&vhalf rise=1 td=$&tsae
  if (tdone = 0) | (tdone > tend)
    let missing = missing + 1
    let tdone = tend
  end
  let done_delay = max(done_delay, tdone - tsae)
  let slowest = 0
  let slowest_all = 0
  let i = 0
  while i < 16
    meas tran vb find v(bl$&i) at=$&tsae
    meas tran vout find v(dout$&i) at=$&tend
    let input = vb - vr
    if (vout > vhalf) ne expect[j]
      let errors = errors + 1
    end
    if j > 0
      let tq = 0
      let tqb = 0
      if expect[j] = 1
        meas tran tq when v(xs$&i$q)=$&vhalf rise=1 td=$&tsae
        meas tran tqb when v(xs$&i$qb)=$&vhalf fall=1 td=$&tsae
      else
        meas tran tq when v(xs$&i$q)=$&vhalf fall=1 td=$&tsae
        meas tran tqb when v(xs$&i$qb)=$&vhalf rise=1 td=$&tsae
      end
      let settled = max(tq, tqb)
      if (tq = 0) | (tqb = 0) | (settled > tend)
        let errors = errors + 1
        let settled = tend
      end
      if expect[j] = 1
        let tdecide = tsae + 0.1n
        meas tran tdecide when v(xs$&i$outp)=$&vhalf fall=1 td=$&tsae
        let diff = v(bl$&i) - v(xs$&i$ref)
        meas tran diffstart find diff at=$&tsae
        meas tran diffmin min diff from=$&tsae to=$&tdecide
        let droop = max(droop, diffstart - diffmin)
      end
      let slowest_all = max(slowest_all, settled)
      if abs(input - trip[i]) ge 0.09
        let slowest = max(slowest, settled)
      end
      if j = 1
        let resolve = max(resolve, settled - tsae)
      end
      if j = 3
        let resolve90 = max(resolve90, settled - tsae)
      end
    end
    let i = i + 1
  end
  let margin = min(margin, tdone - slowest)
  let margin_all = min(margin_all, tdone - slowest_all)
  let j = j + 1
end

let offset_mean_mv = offset_mean * 1000
let offset_sigma_mv = offset_sigma * 1000
let offset_max_mv = offset_max * 1000
let resolve_ps = resolve * 1e12
let resolve90_ps = resolve90 * 1e12
let done_ps = done_delay * 1e12
let done_margin_ps = margin * 1e12
let done_margin_all_ps = margin_all * 1e12
let one_droop_mv = droop * 1000
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_max_mv = $&offset_max_mv"
echo "offset_outside = $&outside"
echo "resolve_ps = $&resolve_ps"
echo "resolve90_ps = $&resolve90_ps"
echo "done_ps = $&done_ps"
echo "done_missing = $&missing"
echo "done_margin_ps = $&done_margin_ps"
echo "done_margin_all_ps = $&done_margin_all_ps"
echo "one_droop_mv = $&one_droop_mv"
echo "read_errors = $&errors"
quit
.endc
.end
