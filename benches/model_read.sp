sevrow model read: words 30, 31, 0 and 16 at 20 MHz with the tap held by the bench and no calibration

.include $ROOT/spice/sevrow.spice

* tap set by the bench, given as .param tap0..tap2 (0 or 1) ahead of this deck

* supply: macro
vdd vdd 0 pwl(0 0 50n {vdd})
.include $ROOT/benches/fixture.inc

* clock 20 MHz, first rise at 100 ns; reset released at 90 ns
vclk clkin 0 pulse(0 {vdd} 100n 0.2n 0.2n 24.8n 50n)
vrst rstsrc 0 pwl(0 0 90n 0 90.2n {vdd})

* addresses change on the falling edges: rises at 100, 150, 200 and 250 ns read words 30, 31, 0 and 16
va0 as0 0 pwl(0 0 125n 0 125.2n {vdd} 175n {vdd} 175.2n 0)
va1 as1 0 pwl(0 0 50n {vdd} 175n {vdd} 175.2n 0)
va2 as2 0 pwl(0 0 50n {vdd} 175n {vdd} 175.2n 0)
va3 as3 0 pwl(0 0 50n {vdd} 175n {vdd} 175.2n 0)
va4 as4 0 pwl(0 0 50n {vdd} 175n {vdd} 175.2n 0 225n 0 225.2n {vdd})
xba0 as0 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_2
xba1 as1 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_2
xba2 as2 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_2
xba3 as3 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_2
xba4 as4 0 0 vddb vddb a4 sky130_fd_sc_hd__buf_2

* calibration port idle, tap held
vlow low 0 0
xbcal low 0 0 vddb vddb cal sky130_fd_sc_hd__buf_2
vt0 ts0 0 pwl(0 0 50n {tap0*vdd})
xbt0 ts0 0 0 vddb vddb tap0 sky130_fd_sc_hd__buf_2
vt1 ts1 0 pwl(0 0 50n {tap1*vdd})
xbt1 ts1 0 0 vddb vddb tap1 sky130_fd_sc_hd__buf_2
vt2 ts2 0 pwl(0 0 50n {tap2*vdd})
xbt2 ts2 0 0 vddb vddb tap2 sky130_fd_sc_hd__buf_2

xdut clk rst_n low a0 a1 a2 a3 a4 cal low low low low low tap0 tap1 tap2 vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clkg vdd 0 sevrow

.save v(vdd) v(vref) v(clk) v(rst_n) v(a4) v(a3) v(a2) v(a1) v(a0) v(xdut.xparts.sae)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.xparts.bl0) v(xdut.xparts.bl1) v(xdut.xparts.bl2) v(xdut.xparts.bl3) v(xdut.xparts.bl4) v(xdut.xparts.bl5) v(xdut.xparts.bl6) v(xdut.xparts.bl7) v(xdut.xparts.bl8) v(xdut.xparts.bl9) v(xdut.xparts.bl10) v(xdut.xparts.bl11) v(xdut.xparts.bl12) v(xdut.xparts.bl13) v(xdut.xparts.bl14) v(xdut.xparts.bl15)

* gear: trapezoidal integration rings on the latch nodes
* klu gives the same figures as the default solver in less time
.option method=gear klu

.control
set num_threads=1
* the fixed-tap read's 1 ns maximum step, which its figures were checked against
tran 0.05n 290n 0 1n uic
let sae = v(xdut.xparts.sae)
let bl0 = v(xdut.xparts.bl0)
let bl1 = v(xdut.xparts.bl1)
let bl2 = v(xdut.xparts.bl2)
let bl3 = v(xdut.xparts.bl3)
let bl4 = v(xdut.xparts.bl4)
let bl5 = v(xdut.xparts.bl5)
let bl6 = v(xdut.xparts.bl6)
let bl7 = v(xdut.xparts.bl7)
let bl8 = v(xdut.xparts.bl8)
let bl9 = v(xdut.xparts.bl9)
let bl10 = v(xdut.xparts.bl10)
let bl11 = v(xdut.xparts.bl11)
let bl12 = v(xdut.xparts.bl12)
let bl13 = v(xdut.xparts.bl13)
let bl14 = v(xdut.xparts.bl14)
let bl15 = v(xdut.xparts.bl15)
set wr_singlescale
set wr_vecnames
wrdata read.data vdd vref clk rst_n a4 a3 a2 a1 a0 sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
quit
.endc
.end
