sevrow mode bench: reset with PD high, PD inside calibration and between reads, clock running

.include $ROOT/spice/sevrow.spice
.include $ROOT/build/flow/ctrl_delays.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sevrow_ctrl.vvp"] delay={ctrl_output_delay}

* supplies: macro and controller
vdd vdd 0 pwl(0 0 50n {vdd})
vddl vddl 0 pwl(0 0 50n {vdd})
.include $ROOT/benches/fixture.inc

* clock 20 MHz from 100 ns, never stopped
vclk clkin 0 pulse(0 {vdd} 100n 0.2n 0.2n 24.8n 50n)

* reset released at 190 ns while pd is high
* d_cosim starts every controller input at 0 and pd stops clkg, so a reset held low from power-up
* would reach the controller as neither an edge nor a clocked level. A short high pulse at 60 ns
* gives it the falling edge that a level-sensitive reset flop in silicon does without.
vrst rstsrc 0 pwl(0 0 60n 0 60.2n {vdd} 70n {vdd} 70.2n 0 190n 0 190.2n {vdd})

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

.save v(vdd) v(clk) v(rst_n) v(pd) v(ready) v(fault) v(a4) v(a3) v(a2) v(a1) v(a0)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* gear: trapezoidal integration rings on the latch nodes
* klu gives the same figures as the default solver in less time
* The xspice devices force trtol to 1. xtrtol=2 moved min_mv by 0.37 and 0.51 mV and access_ns by
* 1.0 and 6.2 ps at tt and ss_hot against trtol 1, for a fifth less cpu.
.option method=gear klu xtrtol=2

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
