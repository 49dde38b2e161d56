* replica-bitline sense-enable delay: replica word line and column, eight taps, fast trip stage, dummy latch
.subckt sae_delay wlen arm tap0 tap1 tap2 pchb pd vref sae done vdd vdde vss

.subckt inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends inv


* replica word line: a copy of one decoder row, same sizes as row_decoder's wl_row
xrow vdd vdd wlen rwl vdd vss wl_row_copy
.subckt wl_row_copy pa pb wlen wl vdd vss
xmn1 wlb wlen n1 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmn2 n1 pa n2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmn3 n2 pb vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmp1 wlb wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.25 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmp2 wlb pa vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.25 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmp3 wlb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.25 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmdn wl wlb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdp wl wlb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends wl_row_copy
cwrwl rwl vss 8f

* replica column: 16 cells in parallel on a copy of a word line, and the array's precharge column
* l=2.5, half the array cell: the same current as 32 array cells with a quarter of the gate area, because a rising
* word line kicks each drain up through its gate, and 32 full cells lifted the replica bitline by 0.9 V at tt
xr0 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr1 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr2 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr3 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr4 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr5 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr6 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr7 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr8 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr9 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr10 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr11 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr12 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr13 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr14 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr15 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpre rbl pchb pd vdd vss bl_precharge
* extra precharge: the tap capacitors reach 0.95 pF, which the column's own device cannot restore within half a cycle
xmpre rbl pchb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwrbl rbl vss 6f

* binary-weighted taps of about 135, 270 and 540 fF
* each capacitor hangs on the replica bitline and its bottom plate is grounded by an nfet when the tap bit is set,
* so the switch always sees full gate drive
xc0 rbl b0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xc1 rbl b1 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xc2 rbl b2 sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
* 2 um per 135 fF keeps each switch's rc near 0.05 ns
xms0 b0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1 b1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 b2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* an idle capacitor has its plates shorted; left floating, a capacitor just switched off kept its charge,
* its bottom plate followed rbl below ground, and the switch junction clamped it, so it still loaded rbl
xmh0 b0 tap0 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh1 b1 tap1 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh2 b2 tap2 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trip stage: a skewed inverter trips near 1.2 V on the falling replica bitline, then nand with arm and the sae driver
* the trip inverter's strong pmos makes the trip early, so the untracked part of the delay stays short
xmyn trip rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmyp trip rbl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* only the falling saeb is timed, so the nand has wide pull-downs and small pull-ups
xmbn1 saeb trip n1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmbn3 n1 arm vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmbp1 saeb trip vdde vdde sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp3 saeb arm vdde vdde sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sae drives 17 latch clocks and 15 fF of wire, about 110 fF; the rise is timed, the fall is not
xmbn2 sae saeb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbp2 sae saeb vdde vdde sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwsae sae vss 15f

* dummy latch ends the read
xdone sae vref done vdde vss done_latch
.ends sae_delay
