sevrow standby bench: calibration, one read, then power-down with the clock left running

.include $ROOT/spice/sevrow.spice
.include $ROOT/build/flow/sevrow_ctrl.spice

* supply: macro with its controller
* The controller is the routed netlist as the kit's hd cells (make flow), so idd_ua counts its leakage.
vdd vdd 0 pwl(0 0 50n {vdd})
.include $ROOT/benches/fixture.inc

* clock 20 MHz from 100 ns, never stopped
vclk clkin 0 pulse(0 {vdd} 100n 0.2n 0.2n 24.8n 50n)

* reset released at 190 ns
vrst rstsrc 0 pwl(0 0 190n 0 190.2n {vdd})

* pd rises on the second falling edge after READY, so exactly one read follows calibration
xpdflop clkin ready rstsrc 0 0 vddb vddb pdq sky130_fd_sc_hd__dfrtn_1
xbpd pdq 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2

* address held at word 17 (0xF374), which leaves both states in the sense latches
va0 as0 0 pwl(0 0 50n {vdd})
va1 as1 0 0
va2 as2 0 0
va3 as3 0 0
va4 as4 0 pwl(0 0 50n {vdd})
xba0 as0 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_2
xba1 as1 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_2
xba2 as2 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_2
xba3 as3 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_2
xba4 as4 0 0 vddb vddb a4 sky130_fd_sc_hd__buf_2

* macro
xdut clk rst_n pd a0 a1 a2 a3 a4 cal ca0 ca1 ca2 ca3 ca4 tap0 tap1 tap2 vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clkg vdd 0 sevrow

* controller on the macro's supply
xctrl clkg rst_n pd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ cal ca0 ca1 ca2 ca3 ca4 tap0 tap1 tap2 ready fault vdd 0 sevrow_ctrl

.save v(vdd) i(vdd) v(pd) v(ready) v(fault) v(dout0) v(dout15)
+ v(xdut.xparts.xs0.q) v(xdut.xparts.xs0.qb) v(xdut.xparts.xs1.q) v(xdut.xparts.xs1.qb) v(xdut.xparts.xs2.q) v(xdut.xparts.xs2.qb) v(xdut.xparts.xs3.q) v(xdut.xparts.xs3.qb)
+ v(xdut.xparts.xs4.q) v(xdut.xparts.xs4.qb) v(xdut.xparts.xs5.q) v(xdut.xparts.xs5.qb) v(xdut.xparts.xs6.q) v(xdut.xparts.xs6.qb) v(xdut.xparts.xs7.q) v(xdut.xparts.xs7.qb)
+ v(xdut.xparts.xs8.q) v(xdut.xparts.xs8.qb) v(xdut.xparts.xs9.q) v(xdut.xparts.xs9.qb) v(xdut.xparts.xs10.q) v(xdut.xparts.xs10.qb) v(xdut.xparts.xs11.q) v(xdut.xparts.xs11.qb)
+ v(xdut.xparts.xs12.q) v(xdut.xparts.xs12.qb) v(xdut.xparts.xs13.q) v(xdut.xparts.xs13.qb) v(xdut.xparts.xs14.q) v(xdut.xparts.xs14.qb) v(xdut.xparts.xs15.q) v(xdut.xparts.xs15.qb)

* gear: trapezoidal integration rings on the latch nodes
* klu gives the same figures as the default solver in less time
.option method=gear klu
.csparam pd_level={vdd/2}

.control
set num_threads=1
* calibration may take up to 40 cycles, so the run leaves room for READY as late as 2.2 us
* It stops 410 ns after pd rises, once the window below is covered.
* A 10 ns maximum step moved idd_ua by 0.3% at ff_hot, so the step stays at 2 ns.
stop when v(pd) > $&pd_level
tran 0.05n 2800n 0 2n uic
let resume_until = time[length(time) - 1] + 410n
delete all
stop when time > $&resume_until
resume

let vfull = v(vdd)[length(v(vdd)) - 1]
let vhalf = vfull / 2
meas tran tpd when v(pd)=$&vhalf rise=1

* window starts 200 ns after pd, once the bitlines and source lines have discharged
let tstart = tpd + 200n
let tstop = tstart + 200n
meas tran iavg avg i(vdd) from=$&tstart to=$&tstop
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"

* sr nodes left between the rails draw crowbar current through the nand gates
let low = 0.1 * vfull
let high = 0.9 * vfull
let window = (time ge tstart) and (time le tstop)
let latch_nodes_mid = 0
foreach node xdut.xparts.xs0.q xdut.xparts.xs0.qb xdut.xparts.xs1.q xdut.xparts.xs1.qb xdut.xparts.xs2.q xdut.xparts.xs2.qb xdut.xparts.xs3.q xdut.xparts.xs3.qb xdut.xparts.xs4.q xdut.xparts.xs4.qb xdut.xparts.xs5.q xdut.xparts.xs5.qb xdut.xparts.xs6.q xdut.xparts.xs6.qb xdut.xparts.xs7.q xdut.xparts.xs7.qb xdut.xparts.xs8.q xdut.xparts.xs8.qb xdut.xparts.xs9.q xdut.xparts.xs9.qb xdut.xparts.xs10.q xdut.xparts.xs10.qb xdut.xparts.xs11.q xdut.xparts.xs11.qb xdut.xparts.xs12.q xdut.xparts.xs12.qb xdut.xparts.xs13.q xdut.xparts.xs13.qb xdut.xparts.xs14.q xdut.xparts.xs14.qb xdut.xparts.xs15.q xdut.xparts.xs15.qb
  let top = vecmax(v($node) * window)
  let bottom = vecmin(v($node) + 10 * (1 - window))
  if top gt low and bottom lt high
    let latch_nodes_mid = latch_nodes_mid + 1
  end
end
echo "latch_nodes_mid = $&latch_nodes_mid"
quit
.endc
.end
