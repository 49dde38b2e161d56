sevrow core bench: '0' bitline slope of every column in the reads of words 30 and 31

vdd vdd 0 pwl(0 0 5n {vdd})
vddb vddb 0 pwl(0 0 5n {vdd})

* row 15 holds the check words in every table, its cells alternate between sla and slb. Word 30
* (sla low) discharges the even bitlines and word 31 (slb low) the odd ones, so every measured
* bitline, the edge ones included, has two neighbours that stay at the supply
* word 30: precharge off at 12 ns, word line 15 from 12.5 ns to 20 ns
* word 31: precharge from 20.2 ns to 27 ns, sla and slb swapped at 20.2 ns, word line 15 from 27.5 ns
vpchb pchbs 0 pwl(0 0 12n 0 12.1n {vdd} 20.2n {vdd} 20.3n 0 27n 0 27.1n {vdd})
xbpchb pchbs 0 0 vddb vddb pchb sky130_fd_sc_hd__buf_2
vwl wls 0 pwl(0 0 12.5n 0 12.6n {vdd} 20n {vdd} 20.1n 0 27.5n 0 27.6n {vdd})
xbwl wls 0 0 vddb vddb wl15 sky130_fd_sc_hd__buf_2

* four buffers on each of sla and slb: one buf_2 takes 5 ns to swing the 440 fF line and rises
* 55 mV under eight cells
vsla slas 0 pwl(0 0 20.2n 0 20.3n {vdd})
xbsla1 slas 0 0 vddb vddb sla sky130_fd_sc_hd__buf_2
xbsla2 slas 0 0 vddb vddb sla sky130_fd_sc_hd__buf_2
xbsla3 slas 0 0 vddb vddb sla sky130_fd_sc_hd__buf_2
xbsla4 slas 0 0 vddb vddb sla sky130_fd_sc_hd__buf_2
vslb slbs 0 pwl(0 0 5n {vdd} 20.2n {vdd} 20.3n 0)
xbslb1 slbs 0 0 vddb vddb slb sky130_fd_sc_hd__buf_2
xbslb2 slbs 0 0 vddb vddb slb sky130_fd_sc_hd__buf_2
xbslb3 slbs 0 0 vddb vddb slb sky130_fd_sc_hd__buf_2
xbslb4 slbs 0 0 vddb vddb slb sky130_fd_sc_hd__buf_2

* pd, slv and the other word lines held low
vlow low 0 0
xbpd low 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2
xbwloff low 0 0 vddb vddb wloff sky130_fd_sc_hd__buf_2
xbslv low 0 0 vddb vddb slv sky130_fd_sc_hd__buf_2

xcore wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wloff wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 sla slb slv pchb pd vdd 0 rom_core

* cell current at vgs = vds = vdd, for the bitline capacitance
vicell vdd cdrain 0
xcell cdrain vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

.save v(vdd) v(sla) v(slb) i(vicell) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
+ v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15)
.option method=gear

.control
set num_threads=1
tran 0.01n 35n 0 0.02n uic
let last = length(v(vdd)) - 1
let vfull = v(vdd)[last]
let cell_ua = i(vicell)[last] * 1e6
let vstart = vfull - 0.15
let vstop = vfull - 0.45

* slope over the 300 mV below the sensing threshold, after the word line's kick
let slope_min = 1e6
let slope_max = 0
let slope_sum = 0
let i = 0
while i < 16
  let tword = 12.5n + 15n * (i % 2)
  meas tran tstart when v(bl$&i)=$&vstart fall=1 td=$&tword
  meas tran tstop when v(bl$&i)=$&vstop fall=1 td=$&tword
  let slope = 300 / ((tstop - tstart) * 1e12)
  echo "slope_mv_ps_bl$&i = $&slope"
  let slope_sum = slope_sum + slope
  if slope < slope_min
    let slope_min = slope
  end
  if slope > slope_max
    let slope_max = slope
  end
  let i = i + 1
end
let slope_mean = slope_sum / 16
let slope_spread_pct = (slope_max - slope_min) / slope_mean * 100
let cbl_ff = cell_ua / slope_mean
meas tran sla_peak max v(sla) from=12.5n to=20n
meas tran slb_peak max v(slb) from=27.5n to=35n
let sl_rise_mv = max(sla_peak, slb_peak) * 1000
echo "slope_min_mv_ps = $&slope_min"
echo "slope_max_mv_ps = $&slope_max"
echo "slope_spread_pct = $&slope_spread_pct"
echo "cell_ua = $&cell_ua"
echo "cbl_ff = $&cbl_ff"
echo "sl_rise_mv = $&sl_rise_mv"
quit
.endc
.end
