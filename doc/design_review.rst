Design review
=============

The plan was reviewed twice before circuit design, by reading and hand arithmetic. The table keeps each failing case with its severity, the fix, and the test or run that covers it now. A case whose test does not exist yet says so, and its item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At sf_cold, precharge returned on SAE rising pulls a '0' bitline back above VREF while a slow latch is still deciding.
     - high
     - SAE turns the word line off (wlen = run and not sae in read_timer). Precharge returns only on DONE from the dummy latch. SAE is armed only between a CLK rise and DONE.
     - sense bench, row done_margin (DONE after the last SR latch switches, at every corner and with mismatch at the ss corners); read bench figure decide_mv, the least bitline distance from its reference from SAE until that bit's StrongARM decides, over every bit of every read (printed, not judged by a row).
   * - R2
     - StrongARM kickback drops a lone bitline while the shared VREF recovers, so a '1' at the droop limit sits within the offset.
     - high
     - Each sense latch samples VREF onto its own node while PCHB is low and floats it during the read, so the kick lands on both inputs.
     - sense bench (16 latches on the bench VREF network): offset, rows sense_offset and one_droop. The reference node was first twice the bitline and biased every latch towards '0' (failure notes).
   * - R3
     - At ss_hot the guard swing could reach 880 mV and the access time 11.2 ns.
     - high
     - Bitline slope at least 0.2 mV/ps at ss_hot, tap step 200 to 250 mV, timing from C dV / I.
     - taps bench (slope and swing per tap); read bench access_ns at ss_hot.
   * - R4
     - The differential bench read only the check words, so a weak cell in another row went unseen.
     - medium
     - min_mv is taken over every bitline of all 32 words after calibration, with 8 mismatch samples at each ss corner.
     - locked row differential.
   * - R5
     - PD during calibration, or RST_N released with PD high, made every tap fail.
     - high
     - sevrow_ctrl holds while PD is high, then repeats the current tap. Calibration does not start while PD is high.
     - logic bench (PD inside each read of a tap, RST_N with PD high); modes bench on the whole circuit at tt.
   * - R6
     - The standby row counted only the macro, but the controller stays powered and its hd cells leak at 125 C.
     - high
     - The standby bench carries the controller's routed netlist from the stock OpenROAD flow as the kit's hd cell transistors, on the macro's supply.
     - standby bench at ff_hot with CLK running (row standby); flow bench (rows flow_violations, flow_slack_slow, flow_slack_fast).
   * - R7
     - SAE followed the replica, so leaving power-down sensed grounded bitlines.
     - high
     - SAE fires only after a CLK rise (the run latch of read_timer), and t_wake is given in the port table.
     - read bench: power-down pulse with CLK stopped, figure pd_changes, and the read after it.
   * - R8
     - A standby bench started from an operating point leaves latches at mid-supply.
     - medium
     - Every whole-circuit deck starts from a supply ramp and reset. The standby bench reads a word before PD.
     - standby bench.
   * - R9
     - CA changed on the rising edge that closes the address latch, so reads swapped words.
     - medium
     - CA, CAL and TAP launch on the falling edge of CLK. The co-simulation's bridge and d_cosim delays are the routed controller's clock-tree and clock-to-output times for the corner that the deck's supply picks.
     - logic bench check that CA, CAL and TAP are stable for 1 ns after each rising edge, on the RTL and on the routed netlist; read bench at every corner.
   * - R10
     - At ss_cold the untracked trip-to-SAE path adds enough swing that tap 0 passes.
     - high
     - One fast stage from the replica trip to the latch clocks, t_post at most 0.2 ns at ss_cold; bitline slope at most 0.6 mV/ps there.
     - read bench first_tap (row cal_tap_not_shortest); taps bench tap-0 swing and tpost_ps.
   * - R11
     - The CPU budget left out the planted faults and idle cycles cost too many points.
     - medium
     - Faults aim at one-run rows. Decks set a maximum step.
     - CPU time per bench in the README.
   * - R12
     - The word line of 16 long cells is 80 to 110 fF, and '0' bitlines fall until the word line is off.
     - low
     - Energy table rebuilt at 3.9 pJ per read.
     - power bench energy_pj.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A CLK rise during power-down arms the read timer, and nothing clears it. On leaving power-down SAE fires on grounded bitlines and DOUT is overwritten. A reset does not reach the read timer either.
     - high
     - The run latch of read_timer is held clear while PD is high or RST_N is low, and CLK is gated by PD at the macro input.
     - modes bench: reset released in power-down, CLK running through two power-down pulses, row modes_hold (DOUT edges from PD rising until the next read).
   * - S2
     - Calibration runs at start-up only. A tap chosen cold and read hot leaves the weakest bitline short of 120 mV when the tap law moves with temperature.
     - high
     - The tap law must track temperature, so the swing at a given tap at ss_hot stays close to that at ss_cold.
     - crosstemp bench (calibration at the other temperature end, then all 32 words with that tap), rows crosstemp_errors and crosstemp_differential, both met. The swing at a tap at ss_hot is still 0.90 to 0.97 of that at ss_cold, under the 0.95 of row tap_ratio_min (pending, failure notes).
   * - S3
     - One dummy latch ends sensing for all sixteen. If it resolves sooner than a slow latch deciding on 90 mV under mismatch, that latch is reset before its SR latch switches and DOUT keeps the previous bit.
     - high
     - The dummy latch gets a defined small input and a slower decision, so that DONE follows every latch that decides on 90 mV or more.
     - sense bench rows done_margin and done_margin_mismatch; row read_mismatch (read errors with 8 samples at each ss corner).
   * - S4
     - CLK running during power-down switches the address latches, the read timer and the controller, which costs more than the standby margin at ff_hot.
     - medium
     - CLK is gated by PD at the macro input (read_timer), and the controller is clocked from the gated clock.
     - standby bench with CLK running at 20 MHz, with the controller's hd cells on the macro's supply.

Review of the first cut
-----------------------

The first cut was read against its netlists, waveforms, sign-off report and pending list, and the encoder was tried on other tables and bad inputs. The revised sections of the plan were then reviewed once more by reading and hand arithmetic (T7 to T10).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The replica does not track the cell. Its l = 2.5 um cells sit in another model bin than the array cell and its trip follows the pfet threshold, so the tap step ran from 56 to 256 mV over corners and a tap calibrated at -40 C left the weakest bitline 9.4 mV on the wrong side of VREF at 125 C.
     - high
     - Replica of four array cells with thermometer taps of gate capacitors sized to the drawn bitline, tripped by a comparator against VREF whose tail is made of array cells, with a kick-cancelling charge and a keeper share matched to the bitline's.
     - taps bench at every corner (rows tap0_swing, tap_step_min, tap_step_max, replica_lift), tapratio bench (rows tap_ratio_min, tap_ratio_max), crosstemp rows, locked differential row on the extracted core. The ratio row is still missed after three recorded attempts (pending). At the crossings of the ranges, tap 0 at ss_cold_cap_low, the least step at ff_hot_cap_high and the largest step and the slope at ff_cold are missed and listed after three recorded attempts each (``make crossings``, failure notes); the kick-cancelling MIM capacitor, which follows the capacitor corner, causes the first two.
   * - T2
     - At ff_hot the weakest bitline was 41 mV from VREF at sense-enable and no run put mismatch there.
     - medium
     - The tracking replica's steps at ff_hot.
     - read bench with 8 mismatch samples at ff_hot in ``make crossings`` (doc/crossings.rst). ``make model`` runs the model at tt, ss_cold and ss_hot only, so the model's error probability at ff_hot is not computed.
   * - T3
     - A table whose words 30 and 31 are not the check words was encoded, and the macro then raised FAULT at start-up.
     - medium
     - The encoder refuses such a table and leaves the netlist and layout untouched.
     - tests/test_encode.py with tests/cases/checkerboard.hex and tests/cases/swapped_check.hex.
   * - T4
     - The read, power and modes measurements judged every table against tables/cos32.hex.
     - medium
     - The encoder records the table in the netlist's header, and the benches judge against it (``--rom``).
     - tests/test_measure.py; read bench at tt on tests/cases/walking.hex (README).
   * - T5
     - ``make check`` took 310 CPU minutes, which a 2-core machine cannot finish in 120 minutes.
     - high
     - KLU, a 10 ns maximum step and earlier stimulus in the whole-circuit decks, and a crosstemp calibration that stops after READY, each checked against the same deck before and after.
     - CPU per bench and of the whole clean-clone CI in the README.
   * - T6
     - Energy per read was 6.81 pJ against 3.9 pJ planned, with the replica and word line as the suspects.
     - medium
     - Replica of four array cells; the macro's parts each on their own supply pin in sevrow_parts.
     - power bench, energy by part (README).
   * - T7
     - Tap 0 of a linear replica: the lift times the tap-0 swing is fixed by the kick, so a trip at VDD/2 either passes tap 0 or clamps the replica.
     - high
     - The trip is the replica crossing VREF (250 mV below the supply), and a kick-cancelling charge keeps the lift small.
     - taps bench at every corner, rows tap0_swing and replica_lift.
   * - T8
     - Calibrated cold and read hot, a 200 mV step and the untracked term leave the weakest bitline 96 mV from VREF.
     - high
     - Steps of 225 to 325 mV and a comparator whose delay follows the cell current.
     - crosstemp rows at ss_cold and ss_hot; rows tap_step_min, tap_step_max and t_post (t_post still missed, pending).
   * - T9
     - A model without the word line's kick overstates the swing by about 200 mV.
     - medium
     - q is a parameter of the model, from the block run of a '0' bitline, and model and transistors take the differential at SAE's 50% crossing.
     - model bench, row model_agreement; tests/test_model.py.
   * - T10
     - A replica word line loaded like a full row costs 0.94 pJ per read.
     - low
     - The replica word line carries four cell gates. Its driver stays the full decoder driver, because a driver scaled to 4/16 lagged row 0 by 0.2 ns and let tap 0 pass at ss_cold (failure notes).
     - power bench, energy_replica_pj.

Review of the finished specification
------------------------------------

The finished specification was read as a designer would at a design review: the netlists of the replica, the sense latch, the timer and the decoder, the sign-off report and run folders of a clean-clone CI run, one read's waveforms at tt, the pending list and the encoder's handling of bad tables. The energy per read was the main subject, because it is what the macro sells.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - At tt the word line stays on about 1 ns after SAE, so a '0' bitline swings 1.35 V where the decision needed 0.7 V.
     - medium
     - The path from SAE to the word line is sized for its falling edge: a balanced SAE input stage, a WLEN nand with a 3 um saeb pfet, a 6 um WLEN pull-down, and in each row a 2.5/0.15 WLEN pfet and a 7 um driver nfet, with the replica's word-line copy the same. In a scratch copy of the taps deck at tt, word line 0's far end falls through 10% 0.35 ns after SAE's 50% rise against 0.97 ns before, and in the power bench the bitlines draw 0.55 pJ per read against 0.70 pJ. Folding WLEN into a predecoder was tried and cost more (failure notes).
     - power bench, energy by part (README, before and after); read bench rows at every corner and with mismatch.
   * - U2
     - Energy per read is 7.31 pJ against the specification's 5 uW stretch row, and 5.42 pJ of it is timing and sensing.
     - high
     - Energy by part against a budget, and a row of the project's own, energy_pj, at most 4.5 pJ at tt with the VREF source counted.
     - power bench, row energy_pj (not met: 6.87 pJ in the clean-clone CI at b030555, pending with its best figure).
   * - U3
     - The power figure left out the VREF source's energy, and the co-simulated controller draws nothing although CLKG clocks it on every read.
     - medium
     - The power bench integrates the VREF source as a part of its own and counts it in avg_uw and energy_pj. The controller's energy per read is measured on its routed cells by ``make controller`` (benches/controller.py) and given beside the row, outside it, as the specification excludes the calibration logic.
     - power bench, energy_vref_pj; ``make controller`` (README, datasheet).
   * - U4
     - The replica's comparator draws its tail and output branch from ARM until SAE, about 1.1 pJ of the replica's 1.75 pJ.
     - medium
     - Not fixed. Five comparator and SAE-latch designs were tried and each broke t_post or the tap rows (failure notes), so the comparator is unchanged and its energy stays in the replica's 1.76 pJ.
     - power bench, energy_replica_pj; taps bench tap-0 swing and t_post at ss_cold.
   * - U5
     - The datasheet gave the nominal ss_hot access time as the maximum, below the worst mismatch sample.
     - low
     - The timing table takes the largest access time over the corners and the mismatch samples, and names the sample.
     - tests/test_datasheet.py (largest sample in both orders); datasheet of the next clean-clone run.
   * - U6
     - Standby with the controller on its own supply was reported as 0.377 + 0.154 = 0.531 uA against 0.503 uA on one source.
     - low
     - Traced. A copy of the standby bench at ff_hot with the controller on its own source gives 0.37134 uA for the macro and 0.13149 uA for the controller, 0.50284 uA together, equal to the one-source run to the last digit. The earlier 0.377 uA is the macro-only standby figure from before the controller's cells joined the bench, so the earlier sum mixed two runs. No bench was wrong.
     - ``signoff sim`` of the split copy and of the one-source deck at ff_hot, 2026-12-25 (README).
   * - U7
     - t_post and tap_ratio_min are missed after three recorded attempts each, while the rows they guard hold with room.
     - low
     - Both rows carry out_of_reach in signoff/sevrow.toml with the three attempts and the analysis, and stay printed as unmet with their best figures in signoff/pending.
     - taps bench at ss_cold, tapratio bench; crosstemp rows.
   * - U8
     - Held-out tables read on the extracted core with mismatch: no fault found.
     - none
     - none
     - held-out reads at each review.
   * - U9
     - A clean-clone CI pinned to two cores took 98.0 minutes against CI's 120-minute limit.
     - high
     - The read and modes benches run at ``xtrtol=2``, shown side by side with trtol 1 at tt and ss_hot to move min_mv by at most 0.51 mV and access_ns by at most 6.2 ps (failure notes). ``xtrtol=2`` with ``reltol=2e-3`` moved min_mv by 2.52 mV and was not kept.
     - clean-clone ``.ci/run`` under ``taskset -c 0,1``, wall time in the README (65.6 minutes at b030555, 2026-12-25).
   * - U10
     - The encoder wrote the netlist before it drew the layout, so a failed drawing left a new netlist beside the old GDS.
     - low
     - The encoder draws the core and writes the GDS under a temporary name first, then writes the netlist, and moves the GDS into place only when both succeeded.
     - tests/test_encode.py: a drawing that cannot import gdstk, a GDS that cannot be written and a netlist that cannot be written each leave both files as they were.
   * - U11
     - At ff_hot between reads, the SAE driver's l = 0.15 pfet leaks about 4.9 uA through a header that only PD turns off, so a read costs 18.3 pJ there.
     - medium
     - Not fixed. A header switched per read by PCHB and PD cut the read at ff_hot to 10.49 pJ, but together with the word-line and sense-latch changes it moved the least tap step at ff_hot to 180 mV, so it was not kept (failure notes). Both rows stand in signoff/pending with their figures.
     - power bench at ff_hot in CI, rows energy_ff_hot (at most 9 pJ) and idle_leakage (at most 1 uA between reads).

The same review read the plan's later work, a redundant check row and a second column group, by reading and hand arithmetic (V1 to V5). Neither is built yet, so no test covers these findings, and both parts stand in the project's open work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A check row whose gate alone takes CAL would rise with table row 15, doubling the tap-0 swing or failing every tap.
     - high
     - CAL blocks the table rows' predecoded lines, and the check row is a seventeenth row gate of WLEN and CAL with a table row's stack and driver.
     - not covered yet: the check row is not built.
   * - V2
     - A series column select for two groups breaks the kick's common mode, and gating SAE by group adds 30 to 36 mV of tap-0 swing at ss_cold.
     - high
     - An identical select always on in each reference path, or 32 latches with a static group enable outside the trip path.
     - not covered yet: the second group is not built.
   * - V3
     - A 0.50 pJ replica lets tap 0 pass at ss_cold, with a four-cell tail or a 4/16 word-line copy.
     - medium
     - Replica budget 0.9 pJ from the comparator's current and on-time, keeping the full word-line copy and the eight-cell tail.
     - taps bench tap-0 swing at ss_cold; power bench energy_replica_pj (1.76 pJ, the budget is not met, failure notes).
   * - V4
     - Rows on bitline levels would count charge that returns when the word line falls and the latch pair's inversion charge moves back.
     - medium
     - Rows judge energy by part and in total, not these levels.
     - power bench, energy by part and row energy_pj.
   * - V5
     - Two-group rows in CI would take over 400 CPU minutes.
     - high
     - The two-group sign-off runs outside CI as a make target on a configuration outside signoff/.
     - not covered yet: the second group is not built.
