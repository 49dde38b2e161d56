sevrow fixed-tap read: words 0 to 31 at 20 MHz with the tap held by the bench and no calibration

.include $ROOT/spice/sevrow.spice

* tap set by the bench, given as .param tap0..tap2 (0 or 1) ahead of this deck

* supply: macro
vdd vdd 0 pwl(0 0 50n {vdd})
.include $ROOT/benches/fixture.inc

* clock 20 MHz, first rise at 100 ns; reset released at 90 ns
vclk clkin 0 pulse(0 {vdd} 100n 0.2n 0.2n 24.8n 50n)
vrst rstsrc 0 pwl(0 0 90n 0 90.2n {vdd})

* address counter, bit k toggles on the falling edge before rise 2^k, so rise n reads word n mod 32
va0 as0 0 pulse(0 {vdd} 125n 0.2n 0.2n 49.8n 100n)
va1 as1 0 pulse(0 {vdd} 175n 0.2n 0.2n 99.8n 200n)
va2 as2 0 pulse(0 {vdd} 275n 0.2n 0.2n 199.8n 400n)
va3 as3 0 pulse(0 {vdd} 475n 0.2n 0.2n 399.8n 800n)
va4 as4 0 pulse(0 {vdd} 875n 0.2n 0.2n 799.8n 1600n)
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

.save v(vdd) v(clk) v(rst_n) v(a4) v(a3) v(a2) v(a1) v(a0) v(xdut.xparts.sae)
+ v(dout0) v(xdut.xparts.bl0) v(xdut.xparts.xs0.ref) v(dout1) v(xdut.xparts.bl1) v(xdut.xparts.xs1.ref) v(dout2) v(xdut.xparts.bl2) v(xdut.xparts.xs2.ref) v(dout3) v(xdut.xparts.bl3) v(xdut.xparts.xs3.ref) v(dout4) v(xdut.xparts.bl4) v(xdut.xparts.xs4.ref) v(dout5) v(xdut.xparts.bl5) v(xdut.xparts.xs5.ref) v(dout6) v(xdut.xparts.bl6) v(xdut.xparts.xs6.ref) v(dout7) v(xdut.xparts.bl7) v(xdut.xparts.xs7.ref) v(dout8) v(xdut.xparts.bl8) v(xdut.xparts.xs8.ref) v(dout9) v(xdut.xparts.bl9) v(xdut.xparts.xs9.ref) v(dout10) v(xdut.xparts.bl10) v(xdut.xparts.xs10.ref) v(dout11) v(xdut.xparts.bl11) v(xdut.xparts.xs11.ref) v(dout12) v(xdut.xparts.bl12) v(xdut.xparts.xs12.ref) v(dout13) v(xdut.xparts.bl13) v(xdut.xparts.xs13.ref) v(dout14) v(xdut.xparts.bl14) v(xdut.xparts.xs14.ref) v(dout15) v(xdut.xparts.bl15) v(xdut.xparts.xs15.ref)

* gear: trapezoidal integration rings on the latch nodes
* klu gives the same figures as the default solver in less time
.option method=gear klu

.control
set num_threads=1
* Keep the 1 ns maximum step. Without XSPICE devices trtol stays at 7, and a 10 ns step
* moved access_ns by 17 ps and min_mv by 1.8 mV at ss_cold.
tran 0.05n 1760n 0 1n uic
let sae = v(xdut.xparts.sae)
let dout0 = v(dout0)
let bl0 = v(xdut.xparts.bl0)
let ref0 = v(xdut.xparts.xs0.ref)
let dout1 = v(dout1)
let bl1 = v(xdut.xparts.bl1)
let ref1 = v(xdut.xparts.xs1.ref)
let dout2 = v(dout2)
let bl2 = v(xdut.xparts.bl2)
let ref2 = v(xdut.xparts.xs2.ref)
let dout3 = v(dout3)
let bl3 = v(xdut.xparts.bl3)
let ref3 = v(xdut.xparts.xs3.ref)
let dout4 = v(dout4)
let bl4 = v(xdut.xparts.bl4)
let ref4 = v(xdut.xparts.xs4.ref)
let dout5 = v(dout5)
let bl5 = v(xdut.xparts.bl5)
let ref5 = v(xdut.xparts.xs5.ref)
let dout6 = v(dout6)
let bl6 = v(xdut.xparts.bl6)
let ref6 = v(xdut.xparts.xs6.ref)
let dout7 = v(dout7)
let bl7 = v(xdut.xparts.bl7)
let ref7 = v(xdut.xparts.xs7.ref)
let dout8 = v(dout8)
let bl8 = v(xdut.xparts.bl8)
let ref8 = v(xdut.xparts.xs8.ref)
let dout9 = v(dout9)
let bl9 = v(xdut.xparts.bl9)
let ref9 = v(xdut.xparts.xs9.ref)
let dout10 = v(dout10)
let bl10 = v(xdut.xparts.bl10)
let ref10 = v(xdut.xparts.xs10.ref)
let dout11 = v(dout11)
let bl11 = v(xdut.xparts.bl11)
let ref11 = v(xdut.xparts.xs11.ref)
let dout12 = v(dout12)
let bl12 = v(xdut.xparts.bl12)
let ref12 = v(xdut.xparts.xs12.ref)
let dout13 = v(dout13)
let bl13 = v(xdut.xparts.bl13)
let ref13 = v(xdut.xparts.xs13.ref)
let dout14 = v(dout14)
let bl14 = v(xdut.xparts.bl14)
let ref14 = v(xdut.xparts.xs14.ref)
let dout15 = v(dout15)
let bl15 = v(xdut.xparts.bl15)
let ref15 = v(xdut.xparts.xs15.ref)
set wr_singlescale
set wr_vecnames
wrdata fixed.data vdd clk rst_n a4 a3 a2 a1 a0 sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15
quit
.endc
.end
