sevrow read bench: calibration, words 0 to 31 at 20 MHz, power-down with the clock stopped, one read after wake-up

.include $ROOT/spice/sevrow.spice
.include $ROOT/build/flow/ctrl_delays.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sevrow_ctrl.vvp"] delay={ctrl_output_delay}

* supplies: macro and controller
vdd vdd 0 pwl(0 0 50n {vdd})
vddl vddl 0 pwl(0 0 50n {vdd})
.include $ROOT/benches/fixture.inc

* clock 20 MHz, first rise at 60 ns, stopped from 2100 ns to 2250 ns
vclk clksrc 0 pulse(0 {vdd} 60n 0.2n 0.2n 24.8n 50n)
vcken cken 0 pwl(0 0 50n {vdd} 2100n {vdd} 2100.2n 0 2250n 0 2250.2n {vdd})
xand clksrc cken 0 0 vddb vddb clkin sky130_fd_sc_hd__and2_1

* reset released at 100 ns, after the falling clock edge that resets the controller
* pd pulse from 2120 ns to 2230 ns
vrst rstsrc 0 pwl(0 0 100n 0 100.2n {vdd})
vpd pdsrc 0 pwl(0 0 2120n 0 2120.2n {vdd} 2230n {vdd} 2230.2n 0)
xbpd pdsrc 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2

* address counter, bit k toggles on the falling edge before the rise at 10 + 50 * 2^k ns,
* so the rise at 10 + 50n ns reads word n mod 32
va0 as0 0 pulse(0 {vdd} 35n 0.2n 0.2n 49.8n 100n)
va1 as1 0 pulse(0 {vdd} 85n 0.2n 0.2n 99.8n 200n)
va2 as2 0 pulse(0 {vdd} 185n 0.2n 0.2n 199.8n 400n)
va3 as3 0 pulse(0 {vdd} 385n 0.2n 0.2n 399.8n 800n)
va4 as4 0 pulse(0 {vdd} 785n 0.2n 0.2n 799.8n 1600n)
xba0 as0 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_2
xba1 as1 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_2
xba2 as2 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_2
xba3 as3 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_2
xba4 as4 0 0 vddb vddb a4 sky130_fd_sc_hd__buf_2

* macro
xdut clk rst_n pd a0 a1 a2 a3 a4 cal ca0 ca1 ca2 ca3 ca4 tap0 tap1 tap2 vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clkg vdd 0 sevrow

* controller on its own supply
xctrl clkg rst_n pd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ cal ca0 ca1 ca2 ca3 ca4 tap0 tap1 tap2 ready fault vddl 0 ctrl_cosim

.save v(vdd) v(clk) v(rst_n) v(pd) v(ready) v(fault) v(tap2) v(tap1) v(tap0) v(a4) v(a3) v(a2) v(a1) v(a0) v(xdut.xparts.sae)
+ v(dout0) v(xdut.xparts.bl0) v(xdut.xparts.xs0.ref) v(dout1) v(xdut.xparts.bl1) v(xdut.xparts.xs1.ref) v(dout2) v(xdut.xparts.bl2) v(xdut.xparts.xs2.ref) v(dout3) v(xdut.xparts.bl3) v(xdut.xparts.xs3.ref) v(dout4) v(xdut.xparts.bl4) v(xdut.xparts.xs4.ref) v(dout5) v(xdut.xparts.bl5) v(xdut.xparts.xs5.ref) v(dout6) v(xdut.xparts.bl6) v(xdut.xparts.xs6.ref) v(dout7) v(xdut.xparts.bl7) v(xdut.xparts.xs7.ref) v(dout8) v(xdut.xparts.bl8) v(xdut.xparts.xs8.ref) v(dout9) v(xdut.xparts.bl9) v(xdut.xparts.xs9.ref) v(dout10) v(xdut.xparts.bl10) v(xdut.xparts.xs10.ref) v(dout11) v(xdut.xparts.bl11) v(xdut.xparts.xs11.ref) v(dout12) v(xdut.xparts.bl12) v(xdut.xparts.xs12.ref) v(dout13) v(xdut.xparts.bl13) v(xdut.xparts.xs13.ref) v(dout14) v(xdut.xparts.bl14) v(xdut.xparts.xs14.ref) v(dout15) v(xdut.xparts.bl15) v(xdut.xparts.xs15.ref)
+ v(xdut.xparts.xs0.outp) v(xdut.xparts.xs0.outn) v(xdut.xparts.xs1.outp) v(xdut.xparts.xs1.outn) v(xdut.xparts.xs2.outp) v(xdut.xparts.xs2.outn) v(xdut.xparts.xs3.outp) v(xdut.xparts.xs3.outn) v(xdut.xparts.xs4.outp) v(xdut.xparts.xs4.outn) v(xdut.xparts.xs5.outp) v(xdut.xparts.xs5.outn) v(xdut.xparts.xs6.outp) v(xdut.xparts.xs6.outn) v(xdut.xparts.xs7.outp) v(xdut.xparts.xs7.outn) v(xdut.xparts.xs8.outp) v(xdut.xparts.xs8.outn) v(xdut.xparts.xs9.outp) v(xdut.xparts.xs9.outn) v(xdut.xparts.xs10.outp) v(xdut.xparts.xs10.outn) v(xdut.xparts.xs11.outp) v(xdut.xparts.xs11.outn) v(xdut.xparts.xs12.outp) v(xdut.xparts.xs12.outn) v(xdut.xparts.xs13.outp) v(xdut.xparts.xs13.outn) v(xdut.xparts.xs14.outp) v(xdut.xparts.xs14.outn) v(xdut.xparts.xs15.outp) v(xdut.xparts.xs15.outn)

* gear: trapezoidal integration rings on the latch nodes
* klu gives the same figures as the default solver in less time
* The xspice devices force trtol to 1. xtrtol=2 moved min_mv by 0.37 and 0.51 mV and access_ns by
* 1.0 and 6.2 ps at tt and ss_hot against trtol 1, for a fifth less cpu.
.option method=gear klu xtrtol=2

.control
set num_threads=1
* 10 ns steps in the idle stretches, breakpoints refine the edges
* the last read is sampled at the end of the run, 24 ns after its rise
tran 0.05n 2334n 0 10n uic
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
let outp0 = v(xdut.xparts.xs0.outp)
let outn0 = v(xdut.xparts.xs0.outn)
let outp1 = v(xdut.xparts.xs1.outp)
let outn1 = v(xdut.xparts.xs1.outn)
let outp2 = v(xdut.xparts.xs2.outp)
let outn2 = v(xdut.xparts.xs2.outn)
let outp3 = v(xdut.xparts.xs3.outp)
let outn3 = v(xdut.xparts.xs3.outn)
let outp4 = v(xdut.xparts.xs4.outp)
let outn4 = v(xdut.xparts.xs4.outn)
let outp5 = v(xdut.xparts.xs5.outp)
let outn5 = v(xdut.xparts.xs5.outn)
let outp6 = v(xdut.xparts.xs6.outp)
let outn6 = v(xdut.xparts.xs6.outn)
let outp7 = v(xdut.xparts.xs7.outp)
let outn7 = v(xdut.xparts.xs7.outn)
let outp8 = v(xdut.xparts.xs8.outp)
let outn8 = v(xdut.xparts.xs8.outn)
let outp9 = v(xdut.xparts.xs9.outp)
let outn9 = v(xdut.xparts.xs9.outn)
let outp10 = v(xdut.xparts.xs10.outp)
let outn10 = v(xdut.xparts.xs10.outn)
let outp11 = v(xdut.xparts.xs11.outp)
let outn11 = v(xdut.xparts.xs11.outn)
let outp12 = v(xdut.xparts.xs12.outp)
let outn12 = v(xdut.xparts.xs12.outn)
let outp13 = v(xdut.xparts.xs13.outp)
let outn13 = v(xdut.xparts.xs13.outn)
let outp14 = v(xdut.xparts.xs14.outp)
let outn14 = v(xdut.xparts.xs14.outn)
let outp15 = v(xdut.xparts.xs15.outp)
let outn15 = v(xdut.xparts.xs15.outn)
set wr_singlescale
set wr_vecnames
wrdata read.data vdd clk rst_n pd ready fault tap2 tap1 tap0 a4 a3 a2 a1 a0 sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6 outp7 outn7 outp8 outn8 outp9 outn9 outp10 outn10 outp11 outn11 outp12 outn12 outp13 outn13 outp14 outn14 outp15 outn15
quit
.endc
.end
