* replica-bitline sense-enable delay: replica row and column of array cells, eight taps, vref comparator, sae driver, dummy latch
.subckt sae_delay wlen arm tap0 tap1 tap2 pchb pd vref sae done vdd vdde vss

* replica word line
* wl_row of row_decoder at full size on four cells, so it leads a full row by about 0.25 ns at ss_cold: scaled to 4/16 it
* rose 0.2 ns after a light row, and with the slow trip-to-sae path below tap 0 passed calibration at ss_cold
xmwn1 rwlb wlen rn1 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmwn2 rn1 vdd rn2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmwn3 rn2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmwp1 rwlb wlen vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.25 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmwp2 rwlb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.25 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmwp3 rwlb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.25 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmwdn rwl rwlb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmwdp rwl rwlb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwrwl rwl vss 2f

* replica column: four array cells, drains shared in pairs
xr0 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr1 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr2 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xr3 rbl rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* precharge, keepers and clamps of four bitlines
xpre0 rbl pchb pd vdd vss bl_precharge
xpre1 rbl pchb pd vdd vss bl_precharge
xpre2 rbl pchb pd vdd vss bl_precharge
xpre3 rbl pchb pd vdd vss bl_precharge
* extra keeper, three units of the bitline keeper
* the bitline keeper takes about 20% of the cell current at ss_hot but the replica drops only 250 mV, so the
* replica needs more keeper per cell to slow by the same share at 125 C
xmkn rkb rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkp rkb rbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkeep rbl rkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=4 ad=0.37 as=0.37 pd=3.46 ps=3.46
* restores the largest tap within half a cycle
xmpre rbl pchb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwrbl rbl vss 6f

* kick-cancelling charge
* about 60 fC at 1.8 V leaves rbl as the replica word line rises, a fixed offset on every tap's swing; it keeps
* tap 0 under 100 mV at ss_cold, where vref crossing to sae takes 0.5 to 0.65 ns, without raising c_rep(0) past the lift budget
xikn kc rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xikp kc rwl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck rbl kc sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

* binary taps of about 5.4, 9.5 and 23 c_bl; tap 2 is less than twice tap 1 because the bitline keeper lets go
* below about 0.8 V and the bitline then speeds up
* a capacitor's bottom plate is grounded by its nfet when the tap bit is set and shorted to rbl otherwise
xc0 rbl b0 sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75
xc1 rbl b1 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6
xc2 rbl b2 sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xms0 b0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms1 b1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2 b2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmh0 b0 tap0 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh1 b1 tap1 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh2 b2 tap2 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparator against vref, on from arm until sae
* the trip is rbl crossing vref, so the replica drops the 250 mV the sense latches decide against at every
* supply and temperature; a trip near vdd - |vtp| or at a fixed level moved with temperature or supply
xiarn armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiarp armb arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenn1 en armb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn2 en sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp1 enp armb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp2 en sae enp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xebn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xebp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* tail of eight array cells with their gates at vdd, so the comparator's speed follows the cell current
xt0 ts vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xt1 ts vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xt2 ts vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xt3 ts vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xt4 ts vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xt5 ts vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xt6 ts vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xt7 ts vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xts tail en ts vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1 ca rbl tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 cb vref tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld1 ca ca vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld2 cb cb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* header: the output mirror leaked 2 uA at ff_hot in power-down without it
xhd vdc enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmo1 cm ca vdc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo2 trip cb vdc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1 cm cm vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmn2 trip cm vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xra ca en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrb cb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrt trip enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sae set by the trip, held by its own feedback until arm falls
xon1 saeb trip on1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon2 saeb sae on1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon3 on1 arm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xop1 saeb arm vdde vdde sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop2 saeb trip op2 vdde sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop3 op2 sae vdde vdde sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sae drives 17 latch clocks and 15 fF of wire, about 110 fF
xmbn2 sae saeb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp2 sae saeb vde vdde sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* header off in power-down: the l=0.15 driver pfet alone leaks about 5 uA at ff_hot
xmbh vde pd vdde vdde sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwsae sae vss 15f

* dummy latch ends the read
xdone sae vref done vdde vss done_latch
.ends sae_delay
