sevrow model bitline run: the check row's '0' bitlines, reading words 30 and 31 with the word line held on

vdd vdd 0 pwl(0 0 20n {vdd})
vref vrefs 0 pwl(0 0 20n {vdd-0.25})
rref vrefs vref 500
cref vref 0 200f

* read windows of 8 ns at 40 and 60 ns: pchb and wlen rise together, as the read timer raises them
vrun runs 0 pulse(0 {vdd} 40n 0.1n 0.1n 8n 20n)
xbwlen runs 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_2
xbpchb runs 0 0 vdd vdd pchb sky130_fd_sc_hd__buf_4
* the replica word line's nand3 input, which loads wlen in the macro
xlwlenn 0 wlen 0 0 sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xlwlenp vdd wlen vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58

* row 15: word 30, then word 31
vlow low 0 0
vhigh highs 0 pwl(0 0 20n {vdd})
va0 a0s 0 pwl(0 0 54n 0 54.1n {vdd})
xbhigh highs 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xba0 a0s 0 0 vdd vdd al0 sky130_fd_sc_hd__buf_2
xdec high high high high wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
xsl al0 low sla slb slv vdd 0 sl_driver
xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 sla slb slv pchb low vdd 0 rom_core
* every bitline carries its sense latch, held in reset as before sense-enable
xs0 bl0 vref low pchb dout0 vdd 0 sense_latch
xs1 bl1 vref low pchb dout1 vdd 0 sense_latch
xs2 bl2 vref low pchb dout2 vdd 0 sense_latch
xs3 bl3 vref low pchb dout3 vdd 0 sense_latch
xs4 bl4 vref low pchb dout4 vdd 0 sense_latch
xs5 bl5 vref low pchb dout5 vdd 0 sense_latch
xs6 bl6 vref low pchb dout6 vdd 0 sense_latch
xs7 bl7 vref low pchb dout7 vdd 0 sense_latch
xs8 bl8 vref low pchb dout8 vdd 0 sense_latch
xs9 bl9 vref low pchb dout9 vdd 0 sense_latch
xs10 bl10 vref low pchb dout10 vdd 0 sense_latch
xs11 bl11 vref low pchb dout11 vdd 0 sense_latch
xs12 bl12 vref low pchb dout12 vdd 0 sense_latch
xs13 bl13 vref low pchb dout13 vdd 0 sense_latch
xs14 bl14 vref low pchb dout14 vdd 0 sense_latch
xs15 bl15 vref low pchb dout15 vdd 0 sense_latch
cwvref vref 0 15f

* cell current at vgs = vds = vdd
vicell vdd cdrain 0
xcell cdrain vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

.option method=gear klu

.control
set num_threads=1
tran 0.02n 70n 0 0.2n uic
let icell = i(vicell)
set wr_singlescale
set wr_vecnames
wrdata bitline.data vdd wlen wl15 icell bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
quit
.endc
.end
