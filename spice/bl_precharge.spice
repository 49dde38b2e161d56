* bitline precharge column: precharge, half-latch keeper, power-down clamp
.subckt bl_precharge bl pchb pd vdd vss

* precharge
* 0.64/0.25: restores a 0.9 V swing on 40 fF in about 1 ns at ss_cold; l=0.25 because l=0.15 leaks 0.2 uA/um at ff_hot
xmpre bl pchb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.19 as=0.19 pd=1.86 ps=1.86

* keeper
* the keeper stays on while the latches decide, so it is weak: 0.42/4 gives about 1.5 uA at sf_cold, under 10% of the cell
xmkeep bl kb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum sense inverter, low input capacitance on the bitline
xmkin kb bl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkip kb bl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamp
* minimum: grounds 40 fF well inside the 20 ns wake time
xmclamp bl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bl_precharge
