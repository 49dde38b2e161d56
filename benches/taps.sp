sevrow tap bench: bitline swing at sense-enable for each of the eight taps, reading word 0

.include $ROOT/spice/sevrow.spice

vdd vdd 0 pwl(0 0 50n {vdd})
.include $ROOT/benches/fixture.inc

* clock 20 MHz, first rise at 100 ns; reset released at 90 ns
vclk clkin 0 pulse(0 {vdd} 100n 0.2n 0.2n 24.8n 50n)
vrst rstsrc 0 pwl(0 0 90n 0 90.2n {vdd})

* tap counter, moves on the falling edge before each read: rise n reads at tap n
vt0 ts0 0 pulse(0 {vdd} 125n 0.2n 0.2n 49.8n 100n)
vt1 ts1 0 pulse(0 {vdd} 175n 0.2n 0.2n 99.8n 200n)
vt2 ts2 0 pulse(0 {vdd} 275n 0.2n 0.2n 199.8n 400n)
xbt0 ts0 0 0 vddb vddb tap0 sky130_fd_sc_hd__buf_2
xbt1 ts1 0 0 vddb vddb tap1 sky130_fd_sc_hd__buf_2
xbt2 ts2 0 0 vddb vddb tap2 sky130_fd_sc_hd__buf_2

* word 0 at every read; its bit 15 is the one '0', a cell to ground
vlow low 0 0
xdut clk rst_n low low low low low low low low low low low low tap0 tap1 tap2 vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clkg vdd 0 sevrow

* cell current at vgs = vds = vdd
vicell vdd cdrain 0
xcell cdrain vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

.save v(vdd) v(vref) v(xdut.xparts.sae) v(xdut.xparts.bl15) v(xdut.xparts.xsae.rbl) i(vicell)
* gear: trapezoidal integration rings on the latch nodes
* klu gives the same figures as the default solver in less time
.option method=gear klu

.control
set num_threads=1
* Keep this timing and step. Without XSPICE devices trtol stays at 7, and at tt a clock 40 ns
* earlier moved swing_mv_tap2 by 6 mV, and with a 5 ns maximum step as well swing_mv_tap6 by 13 mV.
tran 0.02n 505n 0 0.5n uic
let vfull = v(vdd)[length(v(vdd)) - 1]
let vhalf = vfull / 2
let cell_ua = i(vicell)[length(v(vdd)) - 1] * 1e6
let k = 0
* replica lift above the supply as the word line rises, at tap 0
meas tran rblpeak max v(xdut.xparts.xsae.rbl) from=100n to=150n
let lift_mv = (rblpeak - vfull) * 1000
echo "lift_mv = $&lift_mv"
let step_min = 1e6
let step_max = -1e6
let last = 0
while k < 8
  let tclk = 100n + 50n * k
  meas tran tsae when v(xdut.xparts.sae)=$&vhalf rise=1 td=$&tclk
  meas tran ttrip when v(xdut.xparts.xsae.rbl)=v(vref) fall=1 td=$&tclk
  meas tran blsae find v(xdut.xparts.bl15) at=$&tsae
  let swing = (vfull - blsae) * 1000
  echo "swing_mv_tap$&k = $&swing"
  if k > 0 and k < 5
    let step = swing - last
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  let last = swing
  if k = 1
    let t1 = tsae - 0.3n
    let t2 = tsae - 0.1n
    meas tran bl1 find v(xdut.xparts.bl15) at=$&t1
    meas tran bl2 find v(xdut.xparts.bl15) at=$&t2
    let slope_mv_ps = (bl1 - bl2) / 0.2n * 1e-9
    let cbl_ff = cell_ua / slope_mv_ps
    let tpost_ps = (tsae - ttrip) * 1e12
    echo "slope_mv_ps = $&slope_mv_ps"
    echo "cell_ua = $&cell_ua"
    echo "cbl_ff = $&cbl_ff"
    echo "tpost_ps = $&tpost_ps"
  end
  let k = k + 1
end
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
quit
.endc
.end
