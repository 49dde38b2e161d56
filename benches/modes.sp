sevrow mode bench: reset with PD high, PD inside calibration and between reads, clock running

.include $ROOT/spice/sevrow.spice
.include $ROOT/build/flow/ctrl_delays.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sevrow_ctrl.vvp"] delay={ctrl_output_delay}

* supplies: macro, controller, bench drivers and loads
vdd vdd 0 pwl(0 0 50n {vdd})
vddl vddl 0 pwl(0 0 50n {vdd})
vddb vddb 0 pwl(0 0 50n {vdd})

* vref 250 mV below the supply, through 500 ohm with 200 fF
vref vrefs 0 pwl(0 0 50n {vdd-0.25})
rref vrefs vref 500
cref vref 0 200f

* clock 20 MHz from 100 ns, never stopped
vclk clksrc 0 pulse(0 {vdd} 100n 0.2n 0.2n 24.8n 50n)
xbclk clksrc 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2

* reset released at 190 ns while pd is high
* d_cosim starts every controller input at 0 and pd stops clkg, so a reset held low from power-up
* would reach the controller as neither an edge nor a clocked level. A short high pulse at 60 ns
* gives it the falling edge that a level-sensitive reset flop in silicon does without.
vrst rstsrc 0 pwl(0 0 60n 0 60.2n {vdd} 70n {vdd} 70.2n 0 190n 0 190.2n {vdd})
xbrst rstsrc 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_2

* pd: high from power-up to 427 ns, over the rises at 650 to 750 ns inside calibration,
* and over the rises at 1550 to 1700 ns between reads
* Each pulse changes while the clock is low and ends t_wake (20 to 23 ns) before the next rise.
vpd pdsrc 0 pwl(0 0 50n {vdd} 427n {vdd} 427.2n 0 627n 0 627.2n {vdd} 777n {vdd} 777.2n 0
+ 1527n 0 1527.2n {vdd} 1730n {vdd} 1730.2n 0)
xbpd pdsrc 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2

* addresses: word 3 until READY, then 30, 31, 0, 5, 17 and 12 from the rise at 1250 ns,
* 21 set during power-down and read at 1750 ns, and 9 last
va0 as0 0 pwl(0 0 50n {vdd} 1226n {vdd} 1226.2n 0 1276n 0 1276.2n {vdd} 1326n {vdd} 1326.2n 0 1376n 0 1376.2n {vdd} 1476n {vdd} 1476.2n 0 1577n 0 1577.2n {vdd})
va1 as1 0 pwl(0 0 50n {vdd} 1326n {vdd} 1326.2n 0)
va2 as2 0 pwl(0 0 50n 0 1226n 0 1226.2n {vdd} 1326n {vdd} 1326.2n 0 1376n 0 1376.2n {vdd} 1426n {vdd} 1426.2n 0 1476n 0 1476.2n {vdd} 1776n {vdd} 1776.2n 0)
va3 as3 0 pwl(0 0 50n 0 1226n 0 1226.2n {vdd} 1326n {vdd} 1326.2n 0 1476n 0 1476.2n {vdd} 1577n {vdd} 1577.2n 0 1776n 0 1776.2n {vdd})
va4 as4 0 pwl(0 0 50n 0 1226n 0 1226.2n {vdd} 1326n {vdd} 1326.2n 0 1426n 0 1426.2n {vdd} 1476n {vdd} 1476.2n 0 1577n 0 1577.2n {vdd} 1776n {vdd} 1776.2n 0)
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

* dout loads: one inv_1 and 10 fF of wire each
xl0 dout0 0 0 vddb vddb nl0 sky130_fd_sc_hd__inv_1
cl0 dout0 0 10f
xl1 dout1 0 0 vddb vddb nl1 sky130_fd_sc_hd__inv_1
cl1 dout1 0 10f
xl2 dout2 0 0 vddb vddb nl2 sky130_fd_sc_hd__inv_1
cl2 dout2 0 10f
xl3 dout3 0 0 vddb vddb nl3 sky130_fd_sc_hd__inv_1
cl3 dout3 0 10f
xl4 dout4 0 0 vddb vddb nl4 sky130_fd_sc_hd__inv_1
cl4 dout4 0 10f
xl5 dout5 0 0 vddb vddb nl5 sky130_fd_sc_hd__inv_1
cl5 dout5 0 10f
xl6 dout6 0 0 vddb vddb nl6 sky130_fd_sc_hd__inv_1
cl6 dout6 0 10f
xl7 dout7 0 0 vddb vddb nl7 sky130_fd_sc_hd__inv_1
cl7 dout7 0 10f
xl8 dout8 0 0 vddb vddb nl8 sky130_fd_sc_hd__inv_1
cl8 dout8 0 10f
xl9 dout9 0 0 vddb vddb nl9 sky130_fd_sc_hd__inv_1
cl9 dout9 0 10f
xl10 dout10 0 0 vddb vddb nl10 sky130_fd_sc_hd__inv_1
cl10 dout10 0 10f
xl11 dout11 0 0 vddb vddb nl11 sky130_fd_sc_hd__inv_1
cl11 dout11 0 10f
xl12 dout12 0 0 vddb vddb nl12 sky130_fd_sc_hd__inv_1
cl12 dout12 0 10f
xl13 dout13 0 0 vddb vddb nl13 sky130_fd_sc_hd__inv_1
cl13 dout13 0 10f
xl14 dout14 0 0 vddb vddb nl14 sky130_fd_sc_hd__inv_1
cl14 dout14 0 10f
xl15 dout15 0 0 vddb vddb nl15 sky130_fd_sc_hd__inv_1
cl15 dout15 0 10f

.save v(vdd) v(clk) v(rst_n) v(pd) v(ready) v(fault) v(a4) v(a3) v(a2) v(a1) v(a0)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* gear: trapezoidal integration rings on the latch nodes
* klu gives the same figures as the default solver in less time
.option method=gear klu

.control
set num_threads=1
* 10 ns steps in the idle stretches, breakpoints refine the edges
* the last read is sampled at the end of the run, 24 ns after its rise
tran 0.05n 1824n 0 10n uic
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let dout4 = v(dout4)
let dout5 = v(dout5)
let dout6 = v(dout6)
let dout7 = v(dout7)
let dout8 = v(dout8)
let dout9 = v(dout9)
let dout10 = v(dout10)
let dout11 = v(dout11)
let dout12 = v(dout12)
let dout13 = v(dout13)
let dout14 = v(dout14)
let dout15 = v(dout15)
set wr_singlescale
set wr_vecnames
wrdata modes.data vdd clk rst_n pd ready fault a4 a3 a2 a1 a0 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
quit
.endc
.end
