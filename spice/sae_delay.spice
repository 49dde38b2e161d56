* replica-bitline sense-enable delay: replica row and column of array cells, eight thermometer taps, vref comparator, sae driver, dummy latch
.subckt sae_delay wlen arm tap0 tap1 tap2 pchb pd vref sae done vdd vdde vss

* replica word line
* wl_row of row_decoder at full size on four cells, so it leads row 0 by about 40 ps at tt and the all-'0' row by
* 0.1 ns at ss_hot: scaled to 4/16 it rose 0.2 ns after a light row, and with the slow trip-to-sae path below tap 0
* passed calibration at ss_cold
* every device must match wl_row, so that this copy rises and falls with a table row
xmwn1 rwlb wlen rn1 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmwn2 rn1 vdd rn2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmwn3 rn2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmwp1 rwlb wlen vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
xmwp2 rwlb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwp3 rwlb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwdn rwl rwlb vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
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
* tap 0 under 200 mV at ss_cold, where vref crossing to sae takes 0.4 to 0.5 ns, without raising c_rep(0) past the lift budget
xikn kc rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xikp kc rwl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xck rbl kc sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3

* tap decoder, thermometer code th1 to th7
* static while the tap holds, so it draws nothing per read; l=0.5 keeps its leakage low in power-down,
* where the controller still holds the tap
* nor3 and inverter: th1
xd1p1 d1a tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1p2 d1b tap1 d1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1p3 th1b tap2 d1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n1 th1b tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n2 th1b tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1n3 th1b tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nor2 and inverter: th2
xd2p1 d2a tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p2 th2b tap2 d2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n1 th2b tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2n2 th2b tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* aoi21 and inverter: th3 = tap2 | tap1 & tap0
xd3p1 d3a tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p2 th3b tap1 d3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p3 th3b tap0 d3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3n1 th3b tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3n2 th3b tap1 d3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3n3 d3n tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* oai21 and inverter: th5 = tap2 & (tap1 | tap0)
xd5p1 th5b tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd5p2 d5p tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd5p3 th5b tap0 d5p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd5n1 th5b tap2 d5n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd5n2 d5n tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd5n3 d5n tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nand2 and inverter: th6
xd6p1 th6b tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd6p2 th6b tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd6n1 th6b tap2 d6n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd6n2 d6n tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nand3 and inverter: th7
xd7p1 th7b tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd7p2 th7b tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd7p3 th7b tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd7n1 th7b tap2 d7a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd7n2 d7a tap1 d7b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd7n3 d7b tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* inverters
xi1p th1 th1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n th1 th1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p th2 th2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n th2 th2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p th3 th3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3n th3 th3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5p th5 th5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi5n th5 th5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi6p th6 th6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi6n th6 th6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi7p th7 th7b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi7n th7 th7b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* thermometer taps: tap k adds capacitor k to those of tap k-1, so each step has a capacitor of its own;
* binary taps tied steps 0-1 and 2-3 to one capacitor while corners moved them by different amounts
* pfet gate capacitors, l=1 for a channel much faster than the replica ramp: thin gate oxide moves under 4%
* between the ss and ff corners, where mim moved by 30% against a bitline that is mostly wire
* widths set each step near 270 mV over corners; step 1-2 spreads most (ff_hot against ss_cold), because
* the cold bitline speeds up between 0.45 and 0.8 V of swing and the comparator fires early at ff_hot
xc1 rbl b1 rbl rbl sky130_fd_pr__pfet_01v8 w=18.9 l=1 ad=5.48 as=5.48 pd=38.38 ps=38.38
* c2 sets step 1-2, which spans 227 mV at ff_hot to 320 mV at ss_cold against 225 to 325 mV, so it moves
* with every change to the bitline's load: at 18.55 um the sense latch's narrower pair took it to 325.9 mV
xc2 rbl b2 rbl rbl sky130_fd_pr__pfet_01v8 w=18.2 l=1 ad=5.28 as=5.28 pd=36.98 ps=36.98
xc3 rbl b3 rbl rbl sky130_fd_pr__pfet_01v8 w=21.6 l=1 ad=6.26 as=6.26 pd=43.78 ps=43.78
xc4 rbl b4 rbl rbl sky130_fd_pr__pfet_01v8 w=31.5 l=1 ad=9.13 as=9.13 pd=63.58 ps=63.58
* taps 5 to 7 only continue the law, as the swing nears the supply
xc5 rbl b5 rbl rbl sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc6 rbl b6 rbl rbl sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc7 rbl b7 rbl rbl sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* a capacitor's gate is grounded by its nfet when selected and shorted to rbl otherwise
* nfets of about 1 um per 5 um of capacitor
xms1 b1 th1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 b2 th2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 b3 th3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* th4 is tap2 itself
xms4 b4 tap2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xms5 b5 th5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms6 b6 th6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms7 b7 th7 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* weak shorts: an unselected gate follows rbl within a few mV at sae
xmh1 b1 th1 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh2 b2 th2 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh3 b3 th3 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh4 b4 tap2 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh5 b5 th5 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh6 b6 th6 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmh7 b7 th7 rbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the capacitors' n-well, tied to rbl: about 16 by 20 um, a fixed load at every tap
xcw vss rbl sky130_fd_pr__model__parasitic__diode_pd2nw area=320 perim=72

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
