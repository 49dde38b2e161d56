Sevrow
======

Sevrow is a 512-bit mask-ROM read path in SKY130 for a sensor-interface chip whose DSP reads a coefficient table without pause. It holds 32 words of 16 bits in a 16 by 16 NOR array, because each cell's source goes to one of four source lines (ground, the switched supply SLV, A0 or ~A0) chosen by the two bits it holds for an even and an odd word. It is built from nfet_01v8 and pfet_01v8 alone, for 1.62 to 1.98 V and -40 to 125 C. A replica column of four array cells, with eight capacitor taps and a comparator against VREF, times sense-enable, so that SAE follows the cell current over process, supply and temperature; a SystemVerilog state machine picks the tap at start-up from the check words 0xAAAA and 0x5555. The array is drawn by a script for any table, coded by vias alone, and every whole-circuit bench reads it extracted.

```
 CLK ──► read_timer ──WLEN──► row_decoder ──WL[15:0]──►┌──────────────────────┐
  │      ▲   │    ▲                ▲                     │ rom_core             │
  │  DONE│   │    └─SAE──┐     AL[4:1]                   │ 16x16 coded cells    │
  │      │  PCHB     sae_delay ◄─TAP[2:0]                │ precharge, keepers,  │──BL[15:0]──► sense_latch x16 ──► DOUT[15:0]
  │      └───────── (replica, 8 taps, VREF trip)         │ power-down clamps    │          ▲
  ▼                                                      └──────────────────────┘      VREF, SAE, PCHB
 A[4:0] ──► addr_latch ──AL0──► sl_driver ──SLA, SLB, SLV───────────┘
             ▲ CA[4:0], CAL
 sevrow_ctrl (SystemVerilog, d_cosim in simulation) ◄── DOUT[15:0], PD; drives CAL, CA, TAP, READY, FAULT
```

Results
-------

The figures below come from the clean-clone CI run of 2026-12-25 at commit b030555 (`.ci/run` on a fresh clone with an empty HOME, pinned to two cores with `taskset -c 0,1`, whose `make check` ran `signoff run signoff/rom_core.toml` and `signoff run signoff/sevrow.toml`), unless a row names another run. Every whole-circuit bench (read, power, standby, modes, crosstemp) and the taps bench run on the drawn core: rom_core's netlist is the Magic extraction of build/gds/rom_core.gds (capacitance only, no resistance), and every other block is its schematic with the estimated wire loads in its file. The sense bench runs the sense latches on the schematic with a bitline capacitor of 27 fF. The sign-off report labels every row "on the schematic" because most blocks are schematics, although the core in those runs is the extracted one. Samples are the kit's mismatch models with signoff's fixed seeds. The bench that made each figure is named in parentheses.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|
| words misread of 32 (read) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| words misread, 8 mismatch samples (read) | 0 | | 0 | 0 | | | met |
| access time, worst of 32 reads (read) | 12 ns | 3.98 | 5.63 | 6.73 | 3.22 | 4.95 | met, stretch 8 ns met |
| same, worst of 8 mismatch samples (read, not a row) | | | 6.14 (sample 6) | 7.54 (sample 6) | | | |
| bitline distance from VREF at SAE, worst of 32 words (read) | 120 mV at the ss corners | 225.6 | 226.6 | 228.4 | 221.1 | 223.0 | met |
| same, worst of 8 mismatch samples (read) | 120 mV | | 220.9 (sample 4) | 223.8 (sample 6) | | | met |
| calibration cycles (read) | 40 | 6 | 6 (7 in sample 6) | 6 | 6 | 6 | met |
| first passing tap (read) | 1 to 6 | 1 | 1 | 1 | 1 | 1 | met |
| average power at 1 MHz, VREF counted, logic excluded (power) | 10 uW | 6.87 | | | | | met, stretch 5 uW missed |
| energy per read, VREF counted (power, rows of the project's own) | 4.5 pJ at tt, 9 pJ at ff_hot | 6.87 pJ | | | 17.90 pJ | | missed, pending |
| macro current between reads, PD and CLK low (power, row of the project's own) | 1 uA at ff_hot | 0.009 | | | 4.39 | | missed, pending |
| standby current with PD high and CLK running, macro and the controller's routed cells (standby) | 5 uA | | | | 0.499 | | met |
| model's differential at SAE against the transistors' (model) | 10% | 4.06 | | | | | met |
| controller logic bench and reset test, RTL (logic) | 0 | 0, 0 | | | | | met |
| the same on the routed netlist with the kit's cell models (logic, project rows) | 0 | 0, 0 | | | | | met |
| controller flow: routing DRC violations, worst slack at the slow and fast Liberty corners with 5% derate (flow) | 0, 0 ns, 0 ns | 0, 0.610, 0.148 | | | | | met |

The standby bench simulates the controller as the routed netlist's 82 hd cells that hold devices (fill and tap cells hold none), from the kit's cell subcircuits, on the macro's supply with CLK running. A copy of the standby deck that gives the controller its own supply source (`signoff sim` at ff_hot, 2026-12-25, on the design of commit 8abda71) gives 0.37134 uA for the macro and 0.13149 uA for the controller, 0.50284 uA together, equal to the one-source run to the last digit. An earlier note had added 0.377 uA, the macro's standby figure from before the controller's cells joined the bench, to 0.154 uA and found 0.531 uA, so it mixed two runs. The co-simulated controller of the other benches takes its clock-to-output delays from the flow's timing of the routed netlist at the slow, typical and fast Liberty corners, chosen by the deck's supply.

The macro's own rows, from the plan's budgets, on the same run:

| Figure | Budget | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| cell current, vgs = vds = VDD (taps) | | 15.9 uA | 12.96 uA | 7.97 uA | 16.8 uA | 16.8 uA |
| bitline capacitance, cell current over slope (taps) | | 33.2 fF | 31.1 fF | 35.1 fF | 33.7 fF | 29.6 fF |
| '0' bitline slope (taps) | 0.2 to 0.6 mV/ps | 0.479 | 0.417 | 0.227 | 0.498 | 0.567 |
| swing at SAE at tap 0 (taps) | 200 mV | 158.0 | 166.9 | 164.6 | 141.5 | 149.5 |
| replica lift above the supply at tap 0 (taps) | 500 mV | 84 | 67 | 87 | 109 | 56 |
| swing added per tap over taps 0 to 4, least to largest (taps) | 225 to 325 mV | 275 to 303 | 252 to 320 | 264 to 280 | 227 to 305 | 244 to 316 |
| t_post, replica trip to SAE (taps) | 200 ps at ss_cold | 289 | 477 | 578 | 134 | 334 |
| sense latch offset sigma, 16 latches, worst of 8 samples (sense) | 10 mV | | 7.69 | 8.72 | | |
| sense latch resolve time at 120 mV, nominal (worst of 8 samples) (sense) | 800 ps | 426 | 620 (698) | 651 (729) | 331 | 531 (601) |
| DONE after the last SR latch, latches at 90 mV or more, nominal (worst of 8 samples) (sense) | > 0 ps | 211 | 296 (215) | 359 (268) | 192 | 268 (194) |
| '1' droop during the decision, nominal (worst of 8 samples) (sense) | 80 mV | 48 | 66 (68.7) | 56 (59.2) | 22 | 52 (57.3) |
| words misread with the tap calibrated at the other temperature end (crosstemp) | 0 | | 0 (tap from 125 C) | 0 (tap from -40 C) | | |
| bitline distance with that tap (crosstemp) | 120 mV | | 215.8 | 192.7 | | |

The swing at taps 1 to 4 at ss_hot over the swing at the same tap at ss_cold (tapratio) is 0.963, 0.926, 0.900 and 0.929, against 0.95 to 1.05. The swing at SAE for each tap at tt (taps bench, word 0, bitline 15) is 158, 433, 711, 1015, 1306, 1436, 1565 and 1671 mV for taps 0 to 7. A '0' reads once its swing passes 250 mV plus the latch offset, so at the five sign-off corners tap 1 is the first to pass and tap 0 never does. At ss with low passives tap 0 can pass, and calibration can then keep tap 1 (Crossing runs, doc/crossings.rst). Calibration keeps one tap more than the first that passes, so the macro reads at tap 2.

Model
-----

sevrow/model.py is the read path's model: the tap law with the word line's kick, the differential of each bitline against VREF at sense-enable, the probability that a read of the whole table misreads a bit with Gaussian latch offset, latch noise and cell spread, and the spread of the calibrated tap over seeded draws. Its parameters come from the model bench's block runs at each corner (benches/model.py, through signoff's header and netlist): cell current and its mismatch sigma from 256 instances in one run, C_BL and the kick charge q from a '0' bitline, the replica's trip time and t_post at each tap, and the sense latch's offset from 16 instances in one mismatch run. The latch noise is an estimate from .noise over an assumed 100 ps window, since ngspice has no periodic noise analysis. The same bench reads word 30, 31, 0 and 16 on the whole circuit and compares the model's differential at SAE's 50% crossing with the transistors': the error is 4.06% at tt (row model_agreement, CI run above), and 2.88% at ss_cold and 4.57% at ss_hot (`make model` on a clean clone of the same commit).

Parameters from `make model` on a clean clone of commit b030555 (2026-12-25):

| Corner | VDD | I_cell | sigma | C_BL | q | offset mean, sigma | noise (estimate) |
|---|---|---|---|---|---|---|---|
| tt | 1.62 V | 12.06 uA | 0.97% | 32.6 fF | 5.74 fC | 3.2, 6.25 mV | 0.87 mV |
| tt | 1.80 V | 15.90 uA | 0.85% | 33.9 fF | 6.10 fC | 2.6, 7.05 mV | 0.82 mV |
| tt | 1.98 V | 20.09 uA | 0.77% | 34.8 fF | 6.57 fC | 2.8, 8.27 mV | 0.78 mV |
| ss_cold | 1.62 V | 12.96 uA | 1.05% | 31.3 fF | 6.13 fC | 14.6, 6.26 mV | 0.72 mV |
| ss_cold | 1.80 V | 17.47 uA | 0.91% | 32.7 fF | 6.37 fC | 15.1, 7.04 mV | 0.67 mV |
| ss_cold | 1.98 V | 22.42 uA | 0.81% | 33.9 fF | 6.74 fC | 17.2, 7.30 mV | 0.64 mV |
| ss_hot | 1.62 V | 7.97 uA | 0.88% | 35.9 fF | 4.89 fC | 14.3, 6.93 mV | 1.17 mV |
| ss_hot | 1.80 V | 10.28 uA | 0.79% | 36.7 fF | 5.30 fC | 16.2, 7.92 mV | 1.09 mV |
| ss_hot | 1.98 V | 12.78 uA | 0.71% | 37.2 fF | 5.81 fC | 16.6, 8.87 mV | 1.04 mV |

The probability that a read of the table misreads a bit is 1 at tap 0 at every corner and supply, 3.2e-26 (ss_hot, 1.98 V) to 5.3e-93 (ss_hot, 1.62 V) at tap 1, and at most 2.1e-148 (ss_hot, 1.98 V) at tap 2, the calibrated tap, where the report prints -0.0e+00 for tt at 1.62 V because the probability underflows. Over 10000 seeded draws (seed 1) of latch offsets and cell currents, calibration keeps tap 2 in every draw at every corner and supply. The model leaves out the word-line delay of rows other than the check row (14% off for word 0), the '1' bitline's droop and the replica's mismatch, and its linear current law overstates the swing above about 1 V; build/model/error_probability.png and the datasheet plot the table.

Energy per read, reading words 0 to 31 in order at 1 MHz, split by giving each part its own supply branch in the power bench, with the VREF source's energy integrated as a part of its own. "First cut" is the first cut's binary replica on the schematic core with estimated wire loads (`signoff sim signoff/sevrow.toml power --corner tt --samples 0` on the first cut's netlists with the split supplies added, 2026-12-25). "Drawn core" is the binary replica rebuilt for the drawn core at commit e15558a (clean-clone CI run of that commit, the same day). "Finished" is the design of commit 8abda71 (thermometer taps, neutralised sense latch), whose VREF part was measured on the power bench with the VREF part added (`signoff sim`, 2026-12-25). "Now" is the CI run named above. The first two columns did not count VREF.

| Part | First cut, pJ | Drawn core, pJ | Finished, tt, pJ | Now, tt, pJ | Now, ff_hot, pJ |
|---|---|---|---|---|---|
| word lines and row decoder | 0.63 | 0.57 | 0.58 | 0.57 | 0.79 |
| source lines, from the source-line drivers | 0.21 | 0.60 | 0.60 | 0.60 | 0.74 |
| replica word line, replica column and its trip | 1.87 | 1.60 | 1.75 | 1.76 | 2.71 |
| SAE driver, dummy latch and PCHB driver | 0.82 | 0.88 | 0.85 | 0.80 | 9.61 |
| bitlines, from the precharge columns | 0.47 | 0.61 | 0.70 | 0.54 | 0.70 |
| sense latches and DOUT drivers | 1.98 | 1.95 | 1.98 | 1.76 | 2.27 |
| the rest: clock gate, read-timer logic, address latches | 0.83 | 0.85 | 0.84 | 0.82 | 1.07 |
| VREF source | | | 0.01 | 0.01 | 0.02 |
| total | 6.81 | 7.06 | 7.32 | 6.87 | 17.90 |

The read now ends at SAE: the path from SAE to the word line is sized for its falling edge, so the far end of word line 0 falls through 10% 0.35 ns after SAE's 50% rise at tt against 0.97 ns before (scratch copy of the taps deck, 2026-12-25). On the CI run's read at 910 ns at tt, the '0' bitlines stand at 1.06 to 1.12 V at SAE (685 to 742 mV of swing, 434 to 490 mV below their references) and fall to 0.61 to 0.66 V at their lowest (1.14 to 1.19 V of swing), where the previous design fell to 0.42 to 0.46 V; the bitlines draw 0.54 pJ per read against 0.70 pJ. The sense latch has a pair of the same area drawn narrower, a lighter tail, minimum latch pfets and a minimum DOUT driver, for 1.76 pJ against 1.98 pJ. The replica's comparator is unchanged: five redesigns that would have cut its current broke t_post or the tap rows (failure notes). The energy per read at tt is 6.87 pJ against the 4.5 pJ of row energy_pj, and the stretch row of 5 uW is still missed.

At ff_hot the SAE driver's 24/0.15 pfet still leaks about 4.4 uA between reads through a header that only PD turns off (idle_ua 4.39 uA against 1 uA), so a read costs 17.9 pJ there against 9 pJ. The design of commit 8abda71 drew 18.3 pJ there, 9.66 pJ of it in the SAE, PCHB and dummy-latch branch (power bench, `signoff sim` at ff_hot, 2026-12-25, from the design review). A header switched by PCHB and PD cut that to 10.49 pJ, but with the word-line and sense-latch changes it moved the least tap step at ff_hot to 180 mV and was not kept. Both rows stand in `signoff/pending`.

The power bench at the other three corners (`signoff sim signoff/sevrow.toml power --corner ss_cold,ss_hot,sf_cold --samples 0` on a clean clone of commit b030555, 2026-12-25) gives 5.25 pJ per read at ss_cold (5.63 pJ before), 5.94 pJ at ss_hot and 5.07 pJ at sf_cold, each reading every word right.

The controller is left out of the power rows, as the specification excludes the calibration logic, but CLKG clocks it on every read. `make controller` on the same clone (2026-12-25) runs the power bench at tt with the controller's 82 routed hd cells in place of its co-simulation: the controller draws 0.65 pJ per read, beside 6.84 pJ for the macro in that run.

The core, drawn by sevrow/layout.py for tables/cos32.hex (doc/rom_core.png), measures 28.89 by 81.56 um, 2356 um², against 3885 um² for the plain 32-row array of the same cell drawn by the same script (`make layout`), one transistor per bit with the same paired columns. `signoff run signoff/rom_core.toml` passes DRC in KLayout and Magic, LVS and its row (bitline wiring capacitance within 2% from column to column: 0.555%, 792.5 fF in all). Drawn for tests/cases/walking.hex and tests/cases/zeros.hex outside CI on 2026-12-25, it passed again, at 774.1 fF and 0.40%, and 759.1 fF and 0.40%.

A second table, tests/cases/walking.hex, was read at tt outside CI on 2026-12-25 at commit 908a9bf (`make rom WORDS=tests/cases/walking.hex`, then `signoff sim signoff/sevrow.toml read --corner tt --samples 0`). No word was misread, calibration first passed at tap 1, the access time was 3.74 ns and the weakest bitline sat 228.1 mV from VREF at SAE. The run took 9.8 CPU minutes.

Each block's shortest bench at the crossings of the specification's ranges, and a read with 8 mismatch samples at ff_hot, are in doc/crossings.rst (`make crossings` on a clean clone of commit b030555, outside CI). Eight cases miss there (tap 0 at ss_cold_cap_low and fs_cold, the first passing tap at ss_cold_cap_low, the least and the largest step at ff_hot_cap_high, the largest step at ss_cold_cap_low, the largest step and the bitline slope at ff_cold), and each stands in `signoff/pending`. The read with mismatch at ff_hot misread no word and left the weakest bitline 185.5 mV from VREF. The reads at fs_cold and ss_cold_cap_low misread no word and first passed calibration at tap 1. The one at ss_cold_cap_low calibrates right after the supply ramp, which put that case, where tap 0 can pass, on the tap-1 side.

Every row not met stands in `signoff/pending` with its reason and best figure. The failures met while designing are in doc/failures.rst, and the review table in doc/design_review.rst. doc/datasheet.md, written by `make datasheet` from the CI run's figures and the model, gives the ports, timing, results per corner with the source of each figure, energy by part and plots.

Ports
-----

| Port | Direction | Function |
|---|---|---|
| CLK | input | A read starts on the rising edge. 20 MHz at most, 40 to 60% duty cycle. Gated by PD inside the macro. |
| A[4:0] | input | Word address, latched while CLK is high. It must be stable from before the CLK rise until after it, because an address that changes at the rise can misread. Its set-up and hold times are not characterised. |
| PD | input | Power-down, active high. Changes only while CLK is low. The first CLK rise after PD falls must come at least t_wake (20 ns) later. |
| RST_N | input | Start-up reset, active low. Calibration runs after its release, once PD is low. |
| VREF | input | Sense reference, 250 mV below VDD. |
| DOUT[15:0] | output | Read data, held until the next read and through power-down. |
| READY, FAULT | output | Calibration has finished, or no tap passed with a guard tap left. |
| VDD, VSS | supply | One supply for the macro and its controller. |

In simulation the controller's ports CAL, CA[4:0] and TAP[2:0] are wired to the macro by the bench, and the macro gives the gated clock CLKG back to the controller.

Blocks
------

| Block | File | Function |
|---|---|---|
| addr_latch | spice/addr_latch.spice | user or calibration address, transparent-low latches |
| row_decoder | spice/row_decoder.spice | predecoded 4-to-16 nand decoder gated by WLEN, word-line drivers |
| sl_driver | spice/sl_driver.spice | SLA = A0, SLB = ~A0 and SLV, all grounded in power-down |
| rom_core | spice/rom_core.spice, sevrow/layout.py | 256 cells (nfet 0.42/3.5) and 16 precharge columns; the netlist is written by `python -m sevrow.encode`, which calls sevrow/layout.py to draw build/gds/rom_core.gds for the same table |
| bl_precharge | spice/bl_precharge.spice | precharge pfet, half-latch keeper, power-down clamp |
| sense_latch | spice/sense_latch.spice | sampled reference node, StrongARM latch, nand SR latch, output driver |
| sae_delay | spice/sae_delay.spice | replica word line at full driver size on four array cells, replica column with its own precharge and keepers, kick-cancelling charge, seven pfet gate-capacitor taps behind a thermometer decoder of TAP[2:0], comparator against VREF with a tail of array cells, SAE latch and driver, dummy latch |
| done_latch | spice/done_latch.spice | dummy latch that raises DONE after the sense latches have resolved |
| read_timer | spice/read_timer.spice | clock gate, run latch set by a CLK rise and cleared by DONE, PD or reset; PCHB, WLEN, arm |
| sevrow_ctrl | rtl/sevrow_ctrl.sv, flow/ | calibration state machine, launched on the falling clock edge; placed and routed by the stock OpenROAD flow on sky130hd |

The top netlist spice/sevrow.spice wires the blocks in sevrow_parts, which gives each part its own supply pin for the power bench, and sevrow ties those pins to VDD. Estimated wire loads are named capacitors in each block; rom_core has none, since its wiring comes from the extraction.

The core (doc/rom_core.png) pairs mirrored columns around one set of four source-line tracks: SLA and SLB on metal 3 and metal 4, swapping halfway down so that each couples alike to both bitlines, ground and SLV on metal 2, and a ground shield on metal 1 between pairs. A dummy column stands at each edge, and every cell is drawn alike: only the via from a cell's source to one of the four tracks says what it holds.

Set-up and checks
-----------------

The project needs ngspice, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD and OpenSTA, the OpenROAD flow scripts under FLOW_HOME, the kit under PDK_ROOT, and `signoff`, the sign-off command of this machine, which judges every figure against the specification's limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

On a fresh clone two commands are needed:

    make rom
    make check

`make rom` builds a Python venv under build/, writes spice/rom_core.spice from tables/cos32.hex and draws build/gds/rom_core.gds (`make rom WORDS=other.hex` for another table; a table whose words 30 and 31 are not 0xAAAA and 0x5555 is refused and the netlist is left as it was). Every bench judges its reads against the table named in the header of spice/rom_core.spice. `make flow` takes the controller through the stock OpenROAD flow into build/flow/ (flow/run_flow.py, with flow/config.mk and flow/constraint.sdc), and writes from the routed netlist the hd cell subcircuit that the standby bench simulates (sevrow/gates.py) and the co-simulation delays of the other benches (build/flow/ctrl_delays.inc). `make check` runs the tests, builds the controller's netlist, prints `signoff/pending` and runs `signoff run` on each configuration in signoff/; it is the test command that CI runs. `make typical` runs every bench at tt, `make corners` runs the whole configuration, `make crossings` runs the crossing corners outside CI, and `make layout` draws the plain array for comparison and renders doc/rom_core.png with the kit's KLayout Python ($PYTHON_EXE). `make model` runs the model bench at tt, ss_cold and ss_hot one after another (build/model/CORNER), then prints for each corner the model's parameters, the error probability against tap at 1.62, 1.80 and 1.98 V and the spread of the calibrated tap, and writes build/model/error_probability.png. `make controller` runs the power bench at tt with the controller's routed hd cells in place of its co-simulation (benches/controller.py through benches/controller.toml, into build/controller) and prints the controller's energy per read beside the macro's. `make datasheet`, after `make check`, `make model` and `make controller`, writes doc/datasheet.md and its plots from build/signoff, build/model and build/controller, and writes nothing if an input is missing or newer design files than its runs are checked out. The whole-circuit decks take their bench supplies, VREF network, clock and reset drivers and DOUT loads from benches/fixture.inc.

Five planted faults stand in the configurations, each a patch in tests/faults/ whose first lines say that it is a deliberate test bug, which `signoff run` applies to a copy of the project and whose named check must then fail: odd_row_via (the via of every odd row takes its source line from the row below; rom_core's LVS), pchb_ignores_pd (the precharge driver no longer follows PD; the standby row), cal_ignores_pd (the controller's tap search loses its PD term; the logic bench), tap_bits_swapped (the replica's TAP[0] and TAP[1] pins are crossed in the top netlist; the model bench's row model_agreement) and comparator_left_on (the replica comparator's enable follows PD in place of ARM, so it draws current between reads; the power row at tt, where a copy with the patch drew 494.5 uW in `signoff sim` of 2026-12-25). The last one is aimed at the locked power row and not at energy_pj, because a fault must turn a passing row into a failing one and energy_pj is not met yet.

CPU
---

`.ci/run` on a clean clone of commit b030555 with an empty HOME, pinned to two cores (`taskset -c 0,1`, so that signoff sizes its pool to two runs), took 65.6 minutes of wall time and 123.2 CPU minutes (7306 s user and 89 s system, from `/usr/bin/time -v`) on 2026-12-25, rc 0, against CI's limit of 120 minutes and the project's aim of 90. Other simulations (the crossing runs, `make model`, `make controller` and the power bench at three corners) used the other six cores of the machine during part of that run. The same check at commit 8abda71 took 98.0 minutes on two cores. The read and modes benches now run at `xtrtol=2`, which moved min_mv by at most 0.51 mV and access_ns by at most 6.2 ps against trtol 1 at tt and ss_hot and saved about a fifth of each read (doc/failures.rst), and the power bench runs at ff_hot too, with a fifth planted fault on it at tt. An eight-core run of the same commit was not measured.

The same measurement on a clean clone of commit 34d69c1, whose changes after b030555 are to documents and a test of the datasheet generator only, took 104.1 minutes of wall time and 196.4 CPU minutes (11658 s user and 123 s system) on 2026-12-26, rc 0, with every judged figure as at b030555. Its 21 read runs took 132.7 minutes in all (5.0 to 7.2 each), and a read at tt alone on the otherwise idle machine (`signoff sim`, same day) took 5.7 minutes, so the machine ran the same decks about 1.6 times slower that day. That run misses the aim of 90 minutes, and the miss stands in `signoff/pending`.

Each ngspice run is one thread. The minutes of each bench below are the sums of its runs' wall times in that two-core run, from the times of each run's files, and add up to 112 of the 123 CPU minutes:

| Bench | Runs | Minutes |
|---|---|---|
| read (5 corners, 8 mismatch samples at each ss corner) | 21 | 76.8 (3.2 to 4.3 each) |
| sense (5 corners, 8 samples at ss_cold, ss_hot and sf_cold) | 29 | 10.2 |
| power, tt and ff_hot | 2 | 9.8 |
| crosstemp (calibration at one end, fixed-tap read at the other) | 2 | 5.0 |
| taps (5 corners) | 5 | 2.5 |
| model, tt (block runs and one whole-circuit read) | 1 | 2.2 |
| modes, tt | 1 | 2.1 |
| flow (the controller through the stock OpenROAD flow) | 1 | 1.6 |
| tapratio | 1 | 1.0 |
| standby, ff_hot, with the controller's routed cells | 1 | 1.0 |
| logic (RTL and routed netlist in Icarus) | 1 | under 0.1 |

rom_core.toml's DRC, extraction, LVS and core bench, `make flow`, the five planted faults (426 s for sevrow's four) and the tests take the rest. The means that cut the first cut's 259 CPU minutes (KLU, a 10 ns largest step, earlier stimulus, a calibration that stops 30 ns after READY) and those that were tried and dropped are in doc/failures.rst. `make crossings` took about 20 minutes on six cores, and `make model` and `make controller` a few minutes each, on a clone of the same commit.
