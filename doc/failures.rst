Design failures
===============

Each entry is a failure met while designing the read path, with its cause and the fix that followed. The entries up to the drawn core came from schematic runs with ``signoff sim``, and the later ones name their runs, most of them on the extracted core.

Cell length 3 gave too steep a bitline at ss_cold
-------------------------------------------------

With cells of w = 0.42 um and l = 3 um the '0' bitline fell at 0.86 mV/ps at ss_cold, against at most 0.6 mV/ps in the plan's slope budget. At that slope the untracked part of the sense-enable path alone carries the bitline past the pass threshold at tap 0. The cell length was raised to 5 um, which gives 0.41 mV/ps at ss_cold and 0.245 mV/ps at ss_hot.

Word line too slow at ss_hot
----------------------------

The first word-line driver reached 90% at the far end in 1.41 ns at ss_hot, against 1.2 ns in the plan. Sixteen l = 5 um gates are a larger load than the first estimate. The driver was raised to an nfet of 3 um and a pfet of 8 um, with a stronger nand3 ahead of it, for 0.98 to 1.06 ns.

Word-line delay depended on the row's data
------------------------------------------

A cell whose source line is low forms its channel when the word line rises, so a row whose 16 cells all conduct loads its word line with about 290 fF more than a row with one conducting cell. With a word-line driver pfet of 8 um, row 8 (word 16, all zeros) reached 90% at the far end 0.39 ns later than the check row at ss_hot, and at tt its weakest bitline sat 17 mV below the reference at sense-enable against 76 mV for the check words. The replica row does not see this load, and calibration only reads the check row. The driver pfet was raised to 16 um with a stronger nand3, which cuts the spread to 0.19 ns at ss_hot and brings the slowest row to 90% in 0.85 ns.

Replica tap switches lagged the replica bitline
-----------------------------------------------

Transmission gates in series with the tap capacitors left the selected capacitor 0.46 V behind the replica bitline, and the replica bitline was not fully restored between reads. Each capacitor now hangs on the replica bitline with its bottom plate grounded by an nfet, which always has full gate drive, and an extra precharge pfet restores the replica bitline within half a cycle.

Replica word line kicked the replica bitline up
-----------------------------------------------

Thirty-two l = 5 um replica cells coupled the rising replica word line into the replica bitline through their gates and lifted it 0.9 V above the supply at tt, so the replica tripped late and unevenly. The replica was changed to sixteen cells of l = 2.5 um, which carry about the same current with a quarter of the gate area.

Bitlines kicked above the supply
--------------------------------

When the word line rises, each selected l = 5 um cell lifts its bitline by about 250 mV above the supply through its gate, and when the word line falls the bitline undershoots to about -0.1 V. Both are common to the bitline and are seen by the measurement, which takes the swing from the supply and the distance from the sampled reference at sense-enable. No fix was made. The swing figures include the kick.

NOR trip stage fired too low
----------------------------

A NOR gate as the replica's trip stage switched near 0.6 V, so the replica swing before the trip was large and depended on the logic threshold. It was replaced by a skewed inverter (nfet 0.42/1, pfet 3/0.15) that trips higher on the falling replica bitline.

Tap 0 passed at tt
------------------

An early sense-enable delay let calibration pass at tap 0 at tt (first_tap 0), which breaks the rule that the first passing tap is neither the shortest nor the longest. The replica and tap capacitors were resized so that tap 0 leaves about 10 mV of swing at tt.

Trapezoidal integration rang on the latch nodes
-----------------------------------------------

With the default trapezoidal method the StrongARM nodes rang and the whole-circuit read ran slowly. Every whole-circuit deck sets ``method=gear``.

Two runs of one bench in one build folder
-----------------------------------------

Starting ``signoff sim`` twice on the same bench at once stops the second with "another run is using build/...". Runs of one bench now go one at a time, or each with its own ``--out`` folder.

Reference node twice the bitline
--------------------------------

With a 41 fF reference capacitor against a bitline of about 21.5 fF, every latch at tt read '0' for inputs up to 36 mV above VREF. The StrongARM kickback of 165 to 220 mV dropped the bitline twice as far as the reference, and the sampling switch's feedthrough added about 15 mV. The reference capacitor is now 2.95 by 2.95 um (19.7 fF) and the sampling pfet is of minimum width.

Dummy latch input remembered the last read
------------------------------------------

The dummy latch's input holders (pfet l = 4 um) did not restore the inputs within a 15 ns cycle at ss_cold, so one input sat 19 mV above the other and the latch decided on about 40 mV instead of its kick. The holders are now l = 0.5 um.

DONE came only 35 to 65 ps after the last latch
-----------------------------------------------

A dummy latch as fast as a sense latch raised DONE 35 to 65 ps after the slowest SR latch switched at ss_cold, which mismatch could close. About 15 fF of MIM load on each of the dummy's StrongARM outputs slows it on purpose, for a margin of at least 139 ps over 8 mismatch samples at ss_cold.

Offset sigma above 10 mV at ss_cold
-----------------------------------

With an input pair of 3.5/0.25 the pooled offset sigma was about 9.6 mV at ss_cold and one mismatch sample gave 13.2 mV. The pair is now 5/0.3 and the latch pfets 0.6/0.25, for 7.8 mV pooled. This costs 30 to 40 ps of resolve time and raises the '1' droop during the decision from 59 mV to about 88 mV at ss_cold, above the plan's 80 mV line.

Tap law moved with temperature
------------------------------

The swing at a given tap at ss_hot is about half that at ss_cold (taps bench), so a tap calibrated at -40 C and read at 125 C leaves the weakest bitline 56.7 mV below the reference at sense-enable (crosstemp bench at ss_hot), against 120 mV. Two causes were found. The skewed trip inverter's threshold follows the pfet threshold, so the replica's drop before the trip is 1.05 to 1.1 V at ss_cold and 0.73 to 0.85 V at ss_hot. The l = 2.5 um replica cells fall in another model bin than the l = 5 um array cells, with another temperature exponent of mobility.

A redesign was tried and not kept: l = 5 um replica cells with one keeper each, a ratioed nfet-against-pfet-current trip stage, a fixed charge taken from the replica bitline as the word line rises, and taps of 75, 150 and 300 fF. It tracked temperature (ss_hot over ss_cold 0.97 to 1.09 at taps 1 to 3) and gave t_post 167 ps at ss_cold. Its trip level is fixed in volts, though, so the replica's drop grows with the supply, and the tap-0 swing rose to 287 mV at tt and 460 mV at ff_hot, where tap 0 would pass calibration. The earlier block stays until a trip stage whose level follows the supply is found. The case is open and listed.

t_post above 0.2 ns at ss_cold
------------------------------

The trip-to-SAE path took 262 ps at ss_cold with an evenly sized nand and driver. Only the falling saeb and the rising SAE are timed, so the nand now has 6 um pull-downs and 1 um pull-ups and the driver's nfet is 3 um, for 218 ps. This is still above the plan's 0.2 ns, and the row stays open.

Controller never reset when started in power-down
-------------------------------------------------

In the modes bench READY never rose and every read returned 0xFFFF. d_cosim starts every controller input at 0, so a reset held low from power-up raises no falling edge, and PD stops the controller's clock (clkg), so the reset is not clocked in either. The controller kept CAL low and calibration never started. A silicon flop with an asynchronous reset responds to the level and does not need this, so only the bench changed: RST_N pulses high once from 60 to 70 ns before it is held low, and the deck says why.

Power bench ran past its time limit
-----------------------------------

The first power run missed signoff's 20 minute limit. The 20 MHz source kept running through the 1 MHz stretch and placed a breakpoint every 25 ns, so idle steps stayed near 1.6 ns. The fast clock now stops after READY and the idle step is 10 ns, for 9.2 CPU minutes with the same average power.

Drawn bitline carries three times the estimated wire capacitance
----------------------------------------------------------------

Magic's extraction of the drawn core (capacitance only) puts 18.2 fF of wiring on each bitline, against the 6 fF estimate that the schematic carried. The met1 bitline crosses sixteen 5 um word-line gates (6.3 fF to the word lines), runs 95 um beside its neighbours (3.5 fF), the column's ground line and taps (4.3 fF) and the three switched source lines (3.6 fF). The taps bench at tt on the extracted core (2026-12-25) gives cbl_ff 34.4 fF against 22.8 fF on the schematic, a '0' slope of 0.325 mV/ps against 0.491 mV/ps, and tap steps of 91 to 130 mV against 111 to 184 mV. The core bench gives a least slope of 0.151 mV/ps at ss_hot, under the plan's 0.2 mV/ps. The replica's tap capacitors and the slope budget were set for a bitline of 20 to 25 fF. The cell was shortened from l = 5 um to l = 3.5 um, which raises its current by 44% (7.97 against 5.53 uA at ss_hot, 12.96 against 9.06 uA at ss_cold) and shortens the bitline's crossing of each gate. The drawn bitline is then about 30 fF, and the core bench gives 0.266 mV/ps at ss_hot and 0.531 mV/ps at tt. A bitline on met2 would have shed most of the word-line share, but it would have had to share met2 with the ground and supply source lines.

Run-time changes that moved figures
-----------------------------------

Several changes that shorten the whole-circuit benches were tried and not kept, because each moved a figure by more than 1 mV or 10 ps against the same deck without it. Each run is one ngspice run, on one thread, of the deck that ``signoff sim`` or the crosstemp bench wrote on 2026-12-25, with one change at a time. Two to four other simulations shared the machine, so the CPU times compare only roughly.

On the read bench at tt, with ``klu`` and the earlier 1 ns maximum step in every run:

=========== ======= ======== ======== ========= =========
Option      CPU     min_mv   swing_mv decide_mv access_ns
=========== ======= ======== ======== ========= =========
(none)      393 s   169.82   238.84   -148.68   3.4783
xtrtol=2    322 s   169.29   238.07   -146.79   3.4835
bypass=1    285 s   169.13   237.60   -148.51   3.4791
=========== ======= ======== ======== ========= =========

``xtrtol=2`` raises the truncation tolerance that the XSPICE devices force down to 1, and moved decide_mv by 1.9 mV. ``bypass=1`` skips the evaluation of a device whose terminal voltages changed by less than the relative tolerance, and moved swing_mv by 1.2 mV. Larger xtrtol values were not run. ``xtrtol=1.5`` gave exactly the figures and time points of a run without it, so the value is taken as a whole number.

``xtrtol=2`` was tried once more after decide_mv was changed to end at each latch's own decision, on the replica that tracks the cell and the extracted core (read bench, 2026-12-25, same deck with and without the option). It saved 13 to 17% of the CPU, and moved swing_mv by 1.32 mV at tt and 1.00 mV at ss_cold, decide_mv by 1.02 mV at ss_cold and access_ns by at most 5.8 ps, so it was not kept.

The fixed-tap and tap benches hold no XSPICE device, so ngspice keeps trtol at 7 there and the maximum step sets the accuracy. On the fixed-tap read at ss_cold with tap 3 (the crosstemp bench's second run), a 10 ns maximum step in place of 1 ns moved access_ns from 5.4644 to 5.4476 ns and min_mv from 232.73 to 234.48 mV. On the tap bench at tt, starting the clock 40 ns earlier moved swing_mv_tap2 from 327.7 to 334.1 mV, and with a 5 ns maximum step as well swing_mv_tap6 moved from 949.1 to 936.1 mV. Both benches keep their step, and the tap bench its timing.

On the standby bench at ff_hot, a 10 ns maximum step in place of 2 ns moved idd_ua from 0.05681 to 0.05666 uA, and the step stays at 2 ns. On the fixed-tap read at ss_hot with tap 2, a clock and reset 40 ns earlier moved min_mv from -9.43 to -8.93 mV. That is within the bound, but it saved only about 4% of a short run, so the fixed-tap timing was left as it was.

Comparator tail loaded the word-line enable
-------------------------------------------

The first comparator against VREF drew its tail current from four, then eight, l = 5 um cells whose gates hung on WLEN. About 140 fF of cell gate slowed WLEN to a 2.5 ns rise at ss_cold, and when the gates were moved to a local enable instead, the channel charge of the cells lifted the floating tail node to 5.8 V as the enable rose, so the comparator was not ready when the replica crossed VREF at tap 0. The tail cells now have their gates at VDD and reach the pair through a 4 um switch, which also takes the tail's gate charge out of every read.

Trip to SAE above 0.2 ns with the VREF comparator
-------------------------------------------------

The replica trips when its bitline crosses VREF, as the plan's first choice asks, and t_post (crossing to SAE at half supply, taps bench) stays far above 0.2 ns at ss_cold. Three designs were recorded. A one-stage symmetric OTA with a four-cell tail, an inverter and a nand-type SAE latch gave 750 to 850 ps. The same OTA with an eight-cell tail, its output straight into the SAE latch and a 24 um driver gave 480 to 650 ps over taps 0 to 4. A resistive-load preamplifier ahead of the OTA held 370 ps at ff_hot but stalled at ss_cold and sf_cold, where its output sat too close to VDD for the OTA's pair. Longer mirrors and l = 0.25 um mirror pfets made it slower or tripped it early. The cause is headroom and gain-bandwidth at 1.62 V and -40 C: the pfet threshold is about 0.9 V, the pair below inputs at 1.37 to 1.62 V keeps 0.1 to 0.2 V, the replica ramp at tap 1 is only 0.15 to 0.26 mV/ps, and the two gates from the trip node to SAE take about 200 ps alone (a fanout-of-four inverter takes 75 to 90 ps at ss_cold). An auto-zeroed inverter comparator was estimated at 1.2 ns in the same corner, because an inverter at its own threshold runs subthreshold there. Best figure: 630 ps at tap 1 at ss_cold (taps bench, 2026-12-25). The row stays open.

Keeper share moved the tap law with temperature
-----------------------------------------------

With four replica cells and four precharge columns, the bitline swing at the moment the replica crossed VREF was 13% lower at ss_hot than at ss_cold, before any delay after the crossing. The bitline keeper takes about a fifth of the cell current at ss_hot after a 0.5 V drop, while the replica drops only 250 mV and its keepers take little. An extra keeper of three keeper units on the replica bitline slows the replica by a similar share at 125 C. The swing ratio at tap 1 went from 0.79 to 1.00 (tapratio bench, 2026-12-25).

Tap 0 passed calibration at ss_cold
-----------------------------------

With a replica word line scaled to 4/16, tap 0 left 206 mV at ss_cold in the taps bench and 152 mV on the check row in the read bench, and calibration still passed at tap 0 (first_tap 0). The check row's bitline sat 98 mV above its reference at SAE, but StrongARM kickback and the cell current, which flows until the word line falls, took it below the reference within 60 ps, so the latch read the expected '0'. The 4/16 word line rose 0.2 ns after row 0's, and t_post adds 0.5 to 0.65 ns, so tap 0 carried about 0.25 V of untracked swing. Two changes bring tap 0 to 68 mV at ss_cold (taps bench, 2026-12-25), and calibration at ss_cold then first passes at tap 1 (read bench). A 34 fF capacitor driven low as the replica word line rises takes a fixed charge off the replica bitline, which shifts every tap's swing down by the same amount and keeps the lift low. The replica word line's driver is the full wl_row on four cells, so it leads a light row by about 60 ps. This costs the scaled driver's energy saving and departs from the plan's word-line copy.

Tap steps and swing ratio outside the budgets
---------------------------------------------

The step from one tap to the next ranges from about 195 to 425 mV across corners and taps 0 to 4 (taps bench, 2026-12-25), and the swing at taps 2 and 3 at ss_hot is 0.94 and 0.89 of the swing at ss_cold (tapratio bench). Three causes were found. The bitline's keeper lets go once the bitline falls below about 0.8 V and the bitline then speeds up, while the replica never falls that far, so a binary tap that adds the same capacitance adds more swing higher up. At ff_hot the comparator's output rises gradually, and the SAE latch's input, with a low threshold there, fires before the replica reaches VREF, by up to 0.5 ns at the slow ramps of high taps. The kit's MIM capacitance moves by 11% either way between the ss and ff corners while C_BL does not. Steps above tap 4 shrink further because seven steps of at least 225 mV and the tap-0 swing exceed a 1.62 V supply, so step_min over all seven steps cannot hold at 1.62 V. Still open.

Comparator leaked in power-down
-------------------------------

The standby bench measured 2.4 uA at ff_hot (2026-12-25) against 0.057 uA before the replica was rebuilt. The comparator's l = 0.15 um output mirror pfets leaked 2 uA into their grounded outputs, and the l = 0.15 um SAE driver pfet leaked through its off state. The mirror now runs from a header that is off while the comparator is disabled, and the SAE driver from a header that is off in power-down; the block alone then draws 0.3 uA at ff_hot, and the standby bench gives 0.38 uA at ff_hot (2026-12-25).

Replica rescaled for the drawn bitline
--------------------------------------

The replica that tracks the cell was first designed on the schematic core, with l = 5 um cells and a bitline of about 23 fF. On the drawn core the array cell is l = 3.5 um and the bitline about 30 fF, so the replica's cells and the comparator's tail cells were changed to the new cell, the kick-cancelling capacitor was scaled with the cells' gate area (3.3 um square) and the taps with the bitline (8.75, 11.6 and 18 um squares). On the extracted core (taps bench at every corner, 2026-12-25) tap 0 leaves 65 to 101 mV and the replica lifts 92 to 173 mV above the supply, both within their budgets, and the read bench first passes at tap 1 at every corner. The steps over taps 0 to 4 range from 180 mV (ff_hot, tap 1 to 2) to 358 mV (ss_cold, tap 2 to 3), the swing ratio of ss_hot over ss_cold is 0.906 at tap 3 (tapratio bench), and t_post is 485 ps at ss_cold. The causes are those of the entry above, and the rows stay open. This is the second recorded attempt on the step and ratio rows.

Sense reference node smaller than the drawn bitline
---------------------------------------------------

The sampled reference node was sized at 19.7 fF to match the schematic bitline, but the drawn bitline is about 30 fF, of which about 3 fF is the latch's own input. StrongARM kickback then dropped the reference further than the bitline, and a '1' drooped 96 mV against its reference at ss_cold in the mismatch run (signoff run, 2026-12-25). The reference capacitor is now 3.45 um square (26.4 fF) and the sense bench's bitlines carry 27 fF, the drawn bitline less the latch. The worst droop over 8 samples at each ss corner fell to 82.0 mV (sense bench, 2026-12-25), still above the 80 mV line. The offset sigma of sample 3 at ss_hot rose from 10.4 to 11.4 mV; the bench steps its input by 4 mV, so a single sample's sigma moves by about that much with any change. Both rows stay open.

Switched source lines coupled to each other in the drawn core
-------------------------------------------------------------

Each column of the first drawn core carried its own four source-line tracks, with sla and slb side by side on met3 0.30 um apart. The Magic extraction of ``signoff run signoff/rom_core.toml`` gave sla 348 fF, 210 fF of it to slb, and because the two lines swing in opposite directions on every sequential read, the power bench at tt (``signoff sim signoff/sevrow.toml power --corner tt``, 2026-12-25) put 1.83 pJ per read on the source-line supply against 0.21 pJ on the schematic. Columns now come in mirrored pairs that share one set of tracks. sla and slb take the outer slots on met3 and met4 and trade layers halfway up the array, with vss and slv between them on met2. Without a shield the bitlines that face each other across the gap between pairs coupled 3.2 fF, and the edge bitlines, which face a dummy on vss there, fell 1.6% slower than the rest in that configuration's core bench at ff_hot, so a vss line on met1 now runs in each gap. The same power bench (``--samples 0``, 2026-12-25) then gave 0.60 pJ, with sla at 125 fF and 21 fF of it to slb, and the core's area in ``signoff run signoff/rom_core.toml`` fell from 3462 to 2356 um2.

Sense offset from the latch nfets and droop from the early drain fall
---------------------------------------------------------------------

The sense bench's deck for ss_hot sample 3 (offset sigma 11.37 mV) was run again with the mismatch of one group of devices taken out at a time (2026-12-25). Without the input pair's mismatch the sigma was 8.60 mV, and without the latch nfets' it was 4.86 mV, while the latch pfets' mismatch moved it by less than 0.01 mV because they stay off until the decision is made. The latch nfets, not the pair, carried most of the offset. A waveform of one latch deciding a '1' at ss_cold showed that the droop comes in the first 90 ps after SAE, while the winning drain node falls by about 1.2 V and the other by only 0.4 V. The bitline takes the kick of its own drain well before the reference takes the kick of the other, and the difference had recovered to within 50 mV of its start by the time both drains were low.

Three changes followed, and the dummy latch took the same ones. The tail is now 0.8 um wide instead of 1.2 um, so the tail node falls more slowly and the pair works nearer its threshold with more gain ahead of the latch nfets. Alone, this took sample 3's sigma at ss_hot from 11.37 to 8.53 mV and added 62 ps to the resolve time of ss_cold sample 2. Each input also sees the far drain node through an nfet of 0.7/0.3 with its source and drain tied, so that the winning side's early fall pulls the reference down with the bitline. On the deck of ss_cold sample 7, neutralisers 1, 2 and 3 um wide took the droop from 82.0 to 65.2, 53.0 and 34.6 mV and added 29 to 68 ps of resolve time, and at tt the 1 um pair cost each latch 15 fJ per read, so 0.7 um was kept. The input pair is drawn as two fingers on a shared drain, which halves its drain junction and pays for much of the charge that the neutralisers add.

On the sense bench at ss_cold and ss_hot with 8 samples (``signoff sim``, 2026-12-25) the worst offset sigma fell to 8.70 mV (ss_hot sample 5) and the pooled sigma to 6.5 mV at ss_cold and 6.7 mV at ss_hot. The worst droop fell to 69.2 mV (ss_cold sample 1). The resolve time rose to at most 720.9 ps at ss_cold and 725.8 ps at ss_hot, and the least DONE margin is 142.6 ps. At sf_cold with 8 samples the resolve time is at most 664.6 ps and the DONE margin at least 104.3 ps. On the nominal corners every read was right, DONE followed the latches by 172 to 297 ps, and the droop was 27 to 67 mV. The power bench at tt gave 1.99 pJ per read for the sense latches and DOUT drivers (1.95 before), and the read bench at ss_cold gave no misread word, min_mv 230.85, decide_mv 143.61 and an access time of 5.034 ns (4.97 before). Both rows are met.

Thermometer taps of gate capacitors
-----------------------------------

This is the third recorded attempt on the step and swing-ratio rows. The bottom plates of unselected tap capacitors were printed first: at ss_cold and ff_hot each follows the replica bitline within about 10 mV at sense-enable, except one switched off 25 ns earlier that still held 38 mV at ss_cold. An unselected capacitor and its shorting pfet form a closed loop, so even that residue moves no charge onto the replica bitline, and switching capacitors off between taps was not the cause. Two causes were found instead. The kit's MIM capacitance follows the capacitor corner, and an AC run of a 10 um square gave 234 fF at ss (cap high) against 180 fF at ff (cap low), while the extracted bitline is mostly wire and does not move. Binary taps also tie steps 0-1 and 2-3 to one capacitor, although the corners move those two steps by different amounts.

The taps are now seven thin-oxide pfet gate capacitors (l = 1 um) in one n-well tied to the replica bitline, and a static decoder turns TAP[2:0] into a thermometer code, so that tap k adds capacitor k to those of tap k-1 and each step is sized on its own. Their capacitance moves by under 4% over the corners. The ports and the controller are unchanged. On the taps bench at every corner (``taps tapratio --samples 0``, run final1, 2026-12-25) the swings and steps are:

======== ========================== ==========================
Corner   Swing, taps 0 to 4 (mV)    Step, taps 0-1 to 3-4 (mV)
======== ========================== ==========================
tt       158, 444, 729, 1019, 1303  285.7, 285.3, 289.5, 284.0
ss_cold  176, 463, 786, 1093, 1348  286.7, 323.7, 306.5, 255.2
ss_hot   172, 454, 727, 987, 1256   281.9, 272.5, 260.4, 269.3
ff_hot   162, 412, 639, 881, 1112   249.2, 227.5, 241.9, 231.2
sf_cold  162, 456, 751, 1032, 1292  294.7, 294.6, 281.5, 260.0
======== ========================== ==========================

Both step rows are met, with little margin on step 1-2, whose spread between ss_cold and ff_hot (1.42) is close to the 1.44 that the two bounds allow. At ss_cold the bitline speeds up between about 0.45 and 0.8 V of swing. At ff_hot the comparator's output rises slowly near balance, so on slow replica ramps sense-enable comes while the replica is still 37 to 50 mV above VREF, which shortens the ff_hot steps at higher taps. Tap 0 rose to 176 mV at ss_cold, because the n-well's junction is a fixed load on the replica. The replica lift stays at most 119 mV (ff_hot) and t_post is 484.3 ps at ss_cold.

The swing ratio of ss_hot over ss_cold is 0.982, 0.924, 0.903 and 0.932 at taps 1 to 4 (tapratio bench, run final1), so that row is still missed. The replica's crossing time grows by the same factor of about 1.70 from -40 to 125 C at every tap, while the bitline's time to a given swing grows by 1.69 over its first 0.2 V and by 1.95 between 0.7 and 0.8 V. These changes were tried on direct runs of the same decks and not kept. A keeper of five units on the replica in place of three raised the ratio by about 0.005. A cascode between the replica cells and the replica bitline left the replica's factor at 1.70. A 40 um high-resistance poly resistor from the supply to the replica bitline raised the ratio by about 0.025, but widened the spread of step 1-2 past 1.44. Thick-oxide gate capacitors for steps 1-2 and 2-3 raised the ratio at taps 2 and 4 to 0.944 and 0.951 and narrowed the spread of step 1-2 to 1.34, but their larger well lifted tap 0 to 211 mV at ss_cold. A pull-up mirrored from the comparator's load, which should have moved the firing point to balance, lengthened t_post at ss_cold instead.

The read bench at ss_cold and ff_hot (``read --corner ss_cold,ff_hot --samples 0``, run read2, 2026-12-25) misread no word, first passed at tap 1 and left the weakest bitline 226.9 mV (ss_cold) and 220.2 mV (ff_hot) from VREF. The replica's energy per read grew, though: the power bench at tt (run power1, 2026-12-25) gives energy_replica_pj 1.757 against 1.600, with energy_enable_pj at 0.879. Calibration keeps tap 2 at tt, whose swing rose from 600 to 729 mV, because the n-well's junction and the seven switches raised tap 0 from 74 to 158 mV and step 1-2 had to grow from 242 to 285 mV to keep ff_hot above 225 mV. Sense-enable then comes about 0.27 ns later, and the comparator and keepers draw current for that much longer. A larger kick-cancelling capacitor (3.9 um square) lowered tap 0 by less than it lowered tap 1 and cut step 0-1 to 195 mV at ss_cold, so it was not kept. With the tap calibrated at the other temperature end, the weakest bitline sits 202.5 mV (ss_cold) and 213.2 mV (ss_hot) from VREF with no word misread (crosstemp bench, run crosstemp1), and the standby current at ff_hot is 0.376 uA (standby bench, run standby1). This attempt therefore meets the two step rows at the cost of about 0.16 pJ per read of replica energy, and the swing-ratio row stays open.

Solver settings tried against the slower afternoon machine
----------------------------------------------------------

The clean-clone CI run at commit 908a9bf took 243 CPU minutes against 149.7 in the morning, most of it from a slower machine (README, CPU). Three settings were tried on the read bench at tt, side by side with an unchanged deck (2026-12-25). ``vntol=1e-5 abstol=1e-11`` took 579 s against 576 s, and a print step of 0.2 ns in place of 0.05 ns took 574 s, so neither saved anything. ``reltol=2e-3`` took 477 s, 17% less, but moved min_mv by 0.59 mV, access_ns by 3.3 ps and swing_mv by 2.07 mV, past the 1 mV bound, so the deck keeps the default tolerance.

Thermometer taps at the crossings
---------------------------------

The crossing runs of the thermometer taps (``make crossings`` at commit 82ff7a6, 2026-12-25) missed three budgets that the binary taps had met or missed differently. At ss_cold_cap_low the tap-0 swing is 226.0 mV against 200. The bitline gains about 197 mV during t_post alone there (480 ps at 0.41 mV/ps), and the kick-cancelling capacitor that offsets it is a MIM one, which the kit makes smaller when its capacitances are low. That is the likely cause, but no separate run has checked it. A read there still first passed calibration at tap 1. At ff_cold the largest step is 338.8 mV against 325, because the cold bitline at 1.98 V speeds up at the higher taps. At ff_hot_cap_high the least step is 198.8 mV against 225. The first reading of that run compared only the printed range of sense-enable times, whose first and last taps agree with ff_hot, and took sense-enable to come at the same time; the waveforms show otherwise (the entry on the kick-cancelling charge at the crossings, below). No fix was tried at first, and the three cases are listed in signoff/pending.


Gate-oxide kick cancel against the capacitor corners
----------------------------------------------------

At ss_cold_cap_low the tap-0 swing is 226.0 mV against 200 (crossing runs). The kick-cancelling capacitor is a MIM one, whose capacitance in the kit's model falls by 16% at the low capacitor corner (area and edge terms together), while the extracted bitline does not move. At ss_cold the cancelling charge is about 39 fC, so 16% of it is about 6 fC, or by hand about 48 mV of tap-0 swing over four bitlines of 32 fF, most of the 58 mV seen. An nfet gate capacitor (w = 5.5 um, l = 1 um, gate on the replica bitline, source and drain on the cancelling node) was tried in its place, because thin gate oxide hardly moves between capacitor corners (taps bench at tt and ss_cold, 2026-12-25). Tap 0 rose to 172.3 mV at tt and 234.1 mV at ss_cold, against 147.5 and 168.1 mV with the MIM capacitor. Its channel charge follows VDD less the threshold, which at ss_cold and 1.62 V is about 30% below tt, and it moves with temperature as well. A hand estimate puts the difference between ss_hot and ss_cold at about 70 mV of swing once it is sized to cancel enough at ss_cold, which the swing ratio between -40 and 125 C cannot afford, so no larger size was run. It was not kept, and the crossing case stays listed. The least step at ff_hot_cap_high comes from the same MIM capacitor, whose charge grows at the high capacitor corner (entry "Kick-cancelling charge and tap sizes at the crossings").

Hold buffers in the controller
------------------------------

The first constraints gave the controller a clock uncertainty of 0.5 ns for setup and hold alike. The flow's hold repair at the fast corner then added 16 delay cells (dlygate4sd3), which leak in standby. Hold now has an uncertainty of 0.1 ns and setup keeps 0.5 ns. The routed netlist has no hold-repair cells, and the hold slack at the fast corner is 0.148 ns. Its 25 clkdlybuf4s15_1 cells are the flow's port buffers (18 on inputs and 7 on outputs, RSZ-0027 and RSZ-0028 in the placement log), which the stock flow draws from that cell.

A constraint dropped with a warning
-----------------------------------

An SDC line that named a clock that did not exist raised only OpenSTA's warning STA-0138. The flow went on without that constraint and reported a different slack. flow/run_flow.py now fails on any timer warning in the flow's log and in its own timing sessions.

Netlist bench sampled at the register edge
------------------------------------------

The self-checking controller bench, run on the routed netlist with the kit's cell models and a unit delay of 1 ns, gave 124 failures. The bench samples the outputs 1 ns after each clock edge, which is exactly when the registers of the netlist switch with that unit delay. A trace of every cycle showed the netlist and the RTL agreeing, and with a unit delay of 0.5 ns the bench reports no failure.

Noise of a balanced latch
-------------------------

The model bench's first .noise run put the StrongARM latch at its balanced operating point and gave 0.4 V rms at the input. There the input pair's drains sit within a millivolt of their sources, so the pair works in triode with almost no gain. The noise deck now holds the pair's drains at the supply and senses them through noiseless sources, so the pair has its gain at the start of the decision. The figure is an estimate over an assumed 100 ps window (1 MHz to 5 GHz), since ngspice has no periodic noise analysis.

Replica not restored between taps in the model's block run
----------------------------------------------------------

The model bench's replica run steps through the eight taps in one transient. Its first version left the replica 5 to 8 mV low at the start of each tap, because the word line stayed on after the trip. SAE now ends the word-line enable, as in the read timer, and the tap changes right after each window closes.

Kick-cancelling charge and tap sizes at the crossings
-----------------------------------------------------

Three crossing cases share a cause. The taps deck at ff_hot and ff_hot_cap_high was run again with the bitline, the replica bitline and SAE written out (2026-12-25). Sense-enable comes 101 ps earlier at tap 0 and 222 ps earlier at tap 1 at the high capacitor corner, while the bitline sits at the same voltage at the same moment (1.808 V at 151.9 ns in both). The kick-cancelling MIM capacitor moves with the capacitor corner and the replica's other loads do not: driven from VDD to 0 against a node held at VDD, a 3.3 um square moves 45.4 fC at ss_cold (capacitances high) and 32.5 fC at ss_cold_cap_low, and 55.5 fC at ff_hot_cap_high against 39.7 fC at ff_hot (capacitances low), in a direct run of the kit's models. More charge brings the replica to VREF sooner. With the kept design, tap 0 at ss_cold falls by about 4.5 mV per fC of cancelling charge and the least step at ff_hot by about 1.7 mV per fC. A charge that did not move with the corners would need at least 38 fC at ss_cold (1.62 V) to keep tap 0 under 200 mV at either capacitor corner, and at most 40 fC at ff_hot (1.98 V) to keep the least step above 225 mV. Any capacitor driven from the supply moves 22% more charge at 1.98 V than at 1.62 V, so the two bounds ask for at least 23.6 fF and at most 20.4 fF. The cancel is needed at all because t_post at ss_cold (480 ps, out of reach after three comparator designs) carries about 197 mV of untracked swing at tap 0, against about 68 mV at ff_hot, where t_post is 140 ps.

The step rows have a second limit. With the kept taps, step 0-1 is 318.8 mV at ss_cold_cap_low and 198.8 mV at ff_hot_cap_high, and step 3-4 is 338.8 mV at ff_cold and 229.0 mV at ss_cold_cap_low. Both spreads (1.60 and 1.48) exceed the 1.44 that the bounds of 225 and 325 mV allow, so no size of capacitor 1 or 4 meets both ends of either step.

Three changes were run on copies of sae_delay (taps bench, ``signoff sim`` at each corner, 2026-12-25), and none was kept:

1. An accumulation-mode varactor in place of the MIM capacitor: a pfet (l = 1 um) with its gate on the replica bitline and its source, drain and n-well on the cancelling node, whose capacitance does not follow the capacitor corner. Its charge falls by 11% from -40 to 125 C (37.1 and 32.9 fC at ss for w = 3 um), so tap 0 at ss_hot rose past 200 mV once the varactor was large enough for ss_cold.
2. Half of the MIM capacitor's area and a varactor for the rest, so that each moves half as much.
3. Capacitors 1 and 4 resized, to widen step 0-1 at ff_hot_cap_high and narrow step 3-4 at ff_cold.

========================= ======= ======= ======= ========= ========= ============= =============
Cancel and taps           Tap 0 (mV)              Least step (mV)     Steps, taps 0 to 4 (mV)
------------------------- ----------------------- ------------------- ---------------------------
\                         ss_cold ss_cold ss_hot  ff_hot    ff_hot    ff_cold       ss_cold
                                  cap_low                   cap_high                cap_low
========================= ======= ======= ======= ========= ========= ============= =============
kept: MIM 3.3 um square   168.1   226.0   164.3   226.3     198.8     239.7-338.8   229.0-318.8
varactor w = 3.0 um       203.3   203.7   239.1             204.7     231.6-350.0   242.1-314.4
varactor w = 3.4 um       186.1   185.7   215.6             220.9     205.4-353.5   254.3-311.8
MIM 2.33 um, varactor 1.7 170.1   200.3   185.7   223.1     216.5     227.2-352.0   244.3-317.1
MIM 2.6 um, varactor 1.4  166.1   199.7   169.1   220.5     195.6     228.2-341.9   242.6-312.7
C1 21.4 um, C4 29.9 um    168.8   226.0   164.3   209.0     228.2     240.6-319.7   205.5-360.3
C1 20.0 um, C4 29.9 um    168.1   226.0   164.4   221.6     216.1     237.2-317.7   215.3-333.6
========================= ======= ======= ======= ========= ========= ============= =============

Empty cells were not run. Each change met one crossing case and broke a row elsewhere: the larger varactor met tap 0 at ss_cold_cap_low and broke tap 0 at ss_hot and the least step at ff_cold, the half-and-half cancel met tap 0 at ss_cold_cap_low (199.7 mV) and broke the least step at ff_hot, a locked corner, and the first resize met both ff_hot_cap_high and ff_cold and broke ff_hot and ss_cold_cap_low. With the nfet gate capacitor of the entry above, these are three recorded attempts on tap 0 at ss_cold_cap_low and on the least step at ff_hot_cap_high, and, with the thermometer taps themselves, on the largest step at ff_cold. The MIM capacitor stays, and the three cases stay listed with the kept design's figures.

Bitline slope at ff_cold
------------------------

The '0' bitline falls at 0.932 mV/ps at ff_cold (1.98 V, -40 C, taps bench at the crossing, 2026-12-25) against the 0.6 mV/ps of the plan's slope budget, while ss_hot gives 0.220 mV/ps against its 0.2 floor. The window is a factor of 3 and the two corners differ by 4.2. The cell current at vgs = vds = VDD (direct run of the kit's models) is 30.55 uA at ff_cold and 7.97 uA at ss_hot for the kept l = 3.5 um, a ratio of 3.83, and 3.88, 3.90 and 4.00 for l = 3, 5 and 8 um, so no cell length narrows it; the bitline's capacitance adds 11% (32.8 against 36.3 fF). The cell lengths of 3, 5 and 3.5 um, the three recorded designs of the first entries, each moved both ends alike. Of the ratio, the supply alone gives 1.70 (ff_cold gives 17.98 uA at 1.62 V), so a word line held at a level that does not follow VDD would bring the two corners within the window. The macro has no such level: its only reference, VREF, sits 250 mV below VDD. The budget's own note bounds the swing that slope carries past the replica's trip at 120 mV, and at ff_cold that swing is 0.932 mV/ps over a t_post of 126.6 ps, or 118 mV. The case stays listed.

Datasheet refused the runs of a clean clone
-------------------------------------------

On a clean clone, ``make datasheet`` after ``make check`` and ``make model`` wrote nothing (2026-12-25, commit 756543a). ``make model`` runs ``make rom`` first, which drew build/gds/rom_core.gds again with the current time in its GDSII header, so the drawing no longer matched the one that the sign-off runs had read. The tests had also left ``__pycache__`` folders under benches/, which git counted as changes to the model runs' inputs. The drawing now carries a fixed timestamp, so the same table draws the same bytes (tests/test_layout.py), and git ignores ``__pycache__``.

Bench fixture moved figures that no row judges
----------------------------------------------

Moving the bench supplies, the VREF network, the clock and reset drivers and the DOUT loads of the whole-circuit decks into benches/fixture.inc changes the order of elements in the flattened netlist, and with it the rounding of the Newton iterates inside reltol. On the same netlists at tt (``signoff sim``, 2026-12-25) the power bench and the standby bench at ff_hot gave every figure to the last digit, and so did every judged figure of the read bench (access_ns 3.7416, min_mv 228.84, calibration 6 cycles at tap 1) and of the taps bench (tap-0 swing 147.52 mV, steps 276.45 to 294.59 mV, t_post 307.4 ps). The read bench's swing_mv moved from 470.93 to 470.76 mV and decide_mv from 155.80 to 155.79 mV, and the taps bench's unjudged taps 5 to 7 moved by up to 4.8 mV. No order of a single include keeps every deck's element order, because the clock and reset drivers sit between sources that differ from deck to deck. The decks with the fixture are the reference for every later comparison.

Tolerances tried for the two-core CI
------------------------------------

The read bench at tt on the decks with the fixture (``signoff sim``, 2026-12-25) took 329 s. With ``xtrtol=2`` it took 261 s and moved min_mv by 0.37 mV and access_ns by 1.0 ps, and at ss_hot it took 224 s against 297 s and moved min_mv by 0.51 mV and access_ns by 6.2 ps, within 2 mV and 10 ps. ``xtrtol=2 reltol=2e-3`` took 194 s at tt but moved min_mv by 2.52 mV, so it was not kept. On the power bench at tt ``xtrtol=2`` saved only 7% (297 s against 321 s) and moved the energy per read by 0.011 pJ, so the power bench keeps trtol 1. The read and modes benches run at ``xtrtol=2``.

Word-line enable folded into a predecoder
-----------------------------------------

Gating the al3/al4 predecoder with WLEN, so that a read toggles one predecoded line in place of sixteen row inputs, ended the word line 0.41 to 0.45 ns after SAE at tt but cost more than it saved. The replica's word-line copy has to pass the same predecoder stage and carry its line load of four row inputs, so the enable line is paid twice: in a scratch copy of the taps deck at tt the copy rose from 266 to 432 fJ, the predecoder added 106 to 152 fJ and the WLEN line fell only from 314 to 107 fJ. The rows keep their nand3 on WLEN, and the falling edge was sized instead: a 3 um saeb pfet and 1.5 um series nfets in the WLEN nand, a 6 um WLEN pull-down, and in each row a 2.5/0.15 WLEN pfet and a 7 um driver nfet. The far end of word line 0 now falls through 10% 0.35 ns after SAE's 50% rise at tt, against 0.97 ns before, and the bitlines draw 0.55 pJ per read against 0.70 pJ (power bench at tt, ``signoff sim``, 2026-12-25). A pass gate from saeb to WLEN was dropped with the predecoder, because its pfet sits off with VDD across it between reads.

Low-threshold SAE input in the read timer
-----------------------------------------

An SAE input stage with a 1.0 um nfet and a 0.6/0.15 pfet took WLEN down sooner, but in a scratch copy of the taps deck at ff_hot tap 3 fell to 811 mV and step 2-3 to 200 mV, with sense-enable firing while the replica was still 62 mV above VREF. The cause was not isolated. A balanced 0.84/0.84 stage with the old gate area was kept, and with it and a 2.2 um WLEN nfet in the rows the least step at ff_hot is 228.5 mV. The unchanged design gives 226.25 mV in ``signoff sim`` and 223.2 mV in a scratch copy that only splits the supplies, so about 3 mV of that row comes from where the time steps fall.

Sense latch without left and right resets
-----------------------------------------

Removing the reset pfets on the StrongARM's left and right nodes saved about 13 fJ per latch and sped the decision, but at ss_cold 9 to 15 latches of every 16 took an offset towards '1' beyond the sense bench's 36 mV step, in 32 latches in each of two scratch decks. During precharge the bitline sits at VDD, above the sampled reference, so the left device charges the tail from the left node, which starts lower than right and gives its latch nfet more overdrive. The resets stay. Latch nfets of 0.9/0.25 raised the offset sigma over 32 latches at ss_cold to 10.2 mV against 7.3 to 7.9 mV, and 1.0/0.25 raised it by 0.5 to 1.6 mV at sf_cold on the same draws, so they stay at 1.2/0.25. The kept change is a pair of the same area drawn narrower (3.75/0.4, two fingers on one tail diffusion), a 0.6 um tail, minimum latch pfets, 0.5 um neutralisers and a minimum DOUT driver, with the dummy latch following and its output loads cut to 2.2 um squares. The latches and DOUT drivers draw 1.73 pJ per read at tt against 1.98 pJ, every sense row holds with 8 samples at ss_cold, ss_hot and sf_cold (worst offset sigma 8.72 mV, resolve 729.4 ps, DONE margin 194.1 ps, droop 68.7 mV), and the access time at ss_hot rose from 6.45 to 6.69 ns. Scratch decks of 96 latches on one VREF network shifted every offset by about +35 mV, so each group of 16 needs its own network.

Comparator and SAE latch redesigns
----------------------------------

Five changes to the replica's trip were tried on scratch copies and the taps bench, and none was kept. A mirror-load comparator with an inverter on its output took 490 to 550 ps to trip and left tap 0 at 231 mV at tt and 242 mV at ss_cold, because the old current-mode output already rises 40 to 85 mV before the replica reaches VREF through channel-length modulation of its l = 0.15 mirrors. A smaller mirror on the ca side with l = 0.2 output pfets tripped late (t_post 998 ps at tt, tap 0 at 357 mV), since the kit's width and length bins change the ratios, so mirror ratios must be built from identical repeated devices. Array cells as the sink of the trip node, enabled from WLEN, never fired SAE at ss_cold, because their triode conductance against the mirror's gain sets a threshold that does not track. Identical-unit mirrors at half the sink current density with a faster latch and an l = 0.2 driver halved the comparator's waiting current but gave t_post of 514 to 559 ps and tap 0 of 190 to 197 mV at ss_cold. The same mirrors at the old density with the faster latch left the steps at ff_hot between 144.5 and 379.6 mV, because the more sensitive latch fires on the comparator's early ramp at taps 2 and 3. Step 1-2 is pinned between 226 mV at ff_hot and 314 mV at ss_cold, so any change to the comparator or the latch needs the tap capacitors tuned again at both corners. In scratch runs at tt the comparator drew 0.69 pJ at tap 1 and 0.96 pJ at tap 2, and the rest of the replica about 1.0 pJ.

SAE driver header switched per read
-----------------------------------

Between reads at ff_hot the SAE driver's 24/0.15 pfet sits off with full drain-source voltage behind a header that only PD turns off, and leaks about 4.4 uA (power bench at ff_hot, idle_ua 4.39 uA, ``signoff sim``, 2026-12-25). A header gated by a nand of PCHB and PD low, on only while a read runs, with the comparator's enable pfet at 1.6/0.2, cut the enable branch at ff_hot from 9.66 to 2.05 pJ per read and the read from 18.3 to 10.49 pJ, at 0.19 pJ more per read at tt for the header's gate. On its own it met every tap row at ff_hot (least step 225.6 mV). Together with the word-line and sense-latch changes it moved the steps at ff_hot to 180.1 and 364.2 mV (taps bench at every corner, 2026-12-25), and with the word-line change alone to a least step of 216.3 mV, while the word-line and sense-latch changes without it gave 232.7 and 302.7 mV. The header was not kept, and the leakage between reads stays open. An l = 0.2 driver of the same drive loaded saeb enough to lengthen the driver stage at ss_cold. Operating points of a 1 um pfet give the trade: off leakage at ff_hot of 224, 8.2, 1.16 and 0.04 nA at l = 0.15, 0.18, 0.2 and 0.25 um, against a drive at ss_cold of 103, 78, 65 and 53 uA. An nfet at l = 0.15 leaks 0.22 nA/um at ff_hot.

Tap 2 moved with the sense latch's bitline load
-----------------------------------------------

The narrower sense-latch pair took about 4% off the bitline's capacitance (cbl_ff 32.3 to 31.1 fF at ss_cold), so every step grew and step 1-2 at ss_cold reached 325.9 mV against 325 (taps bench, 2026-12-25). Step 1-2 at ff_hot was 232.7 mV, so the two bounds left a window of 0.967 to 0.997 for a scale on that step. Tap capacitor 2 went from 18.55 to 18.2 um, which gives 320.1 mV at ss_cold and 227.1 mV at ff_hot, and every tap row holds at the five corners. Adding zero-volt probes to the taps deck moved the least step at ff_hot from 226 to 214 mV in one scratch run, so that row sits inside the bench's numerical noise, while a given netlist always gives the same figure.
