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

The figures below come from the clean-clone CI run of 2026-12-25 at commit 756543a (`.ci/run` on a fresh clone, whose `make check` ran `signoff run signoff/rom_core.toml` and `signoff run signoff/sevrow.toml`), unless a row names another run. Every whole-circuit bench (read, power, standby, modes, crosstemp) and the taps bench run on the drawn core: rom_core's netlist is the Magic extraction of build/gds/rom_core.gds (capacitance only, no resistance), and every other block is its schematic with the estimated wire loads in its file. The sense bench runs the sense latches on the schematic with a bitline capacitor of 27 fF. The sign-off report labels every row "on the schematic" because most blocks are schematics, although the core in those runs is the extracted one. Samples are the kit's mismatch models with signoff's fixed seeds. The bench that made each figure is named in parentheses.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|
| words misread of 32 (read) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| words misread, 8 mismatch samples (read) | 0 | | 0 | 0 | | | met |
| access time, worst of 32 reads (read) | 12 ns | 3.74 | 5.18 | 6.45 | 3.06 | 4.40 | met, stretch 8 ns met |
| same, worst of 8 mismatch samples (read, not a row) | | | | 7.08 | | | |
| bitline distance from VREF at SAE, worst of 32 words (read) | 120 mV at the ss corners | 228.8 | 228.3 | 230.2 | 225.5 | 227.9 | met |
| same, worst of 8 mismatch samples (read) | 120 mV | | 223.6 (sample 4) | 225.6 (sample 4) | | | met |
| calibration cycles (read) | 40 | 6 | 6 | 6 | 6 | 6 | met |
| first passing tap (read) | 1 to 6 | 1 | 1 | 1 | 1 | 1 | met |
| average power at 1 MHz, logic excluded (power) | 10 uW | 7.31 | | | | | met, stretch 5 uW missed |
| energy per read (power) | | 7.31 pJ | | | | | |
| standby current with PD high and CLK running, macro and the controller's routed cells (standby) | 5 uA | | | | 0.503 | | met |
| model's differential at SAE against the transistors' (model) | 10% | 5.33 | | | | | met |
| controller logic bench and reset test, RTL (logic) | 0 | 0, 0 | | | | | met |
| the same on the routed netlist with the kit's cell models (logic, project rows) | 0 | 0, 0 | | | | | met |
| controller flow: routing DRC violations, worst slack at the slow and fast Liberty corners with 5% derate (flow) | 0, 0 ns, 0 ns | 0, 0.610, 0.148 | | | | | met |

The macro's own rows, from the plan's budgets, on the same run:

| Figure | Budget | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| cell current, vgs = vds = VDD (taps) | | 15.9 uA | 12.96 uA | 7.97 uA | 16.8 uA | 16.8 uA |
| bitline capacitance, cell current over slope (taps) | | 34.2 fF | 32.3 fF | 36.3 fF | 34.8 fF | 30.8 fF |
| '0' bitline slope (taps) | 0.2 to 0.6 mV/ps | 0.464 | 0.401 | 0.220 | 0.482 | 0.544 |
| swing at SAE at tap 0 (taps) | 200 mV | 147.5 | 168.1 | 164.3 | 139.0 | 150.7 |
| replica lift above the supply at tap 0 (taps) | 500 mV | 92 | 68 | 83 | 119 | 60 |
| swing added per tap over taps 0 to 4, least to largest (taps) | 225 to 325 mV | 276 to 295 | 257 to 314 | 263 to 270 | 226 to 251 | 261 to 287 |
| t_post, replica trip to SAE (taps) | 200 ps at ss_cold | 307 | 480 | 585 | 141 | 338 |
| sense latch offset sigma, 16 latches, worst of 8 samples (sense) | 10 mV | | 8.28 | 8.70 | | |
| sense latch resolve time at 120 mV, nominal (worst of 8 samples) (sense) | 800 ps | 441 | 655 (721) | 678 | 325 | 592 (665) |
| DONE after the last SR latch, latches at 90 mV or more, nominal (worst of 8 samples) (sense) | > 0 ps | 172 | 222 (143) | 297 (234) | 186 | 182 |
| '1' droop during the decision, nominal (worst of 8 samples) (sense) | 80 mV | 50 | 67 (69.2) | 57 (60.7) | 27 | 52 |
| words misread with the tap calibrated at the other temperature end (crosstemp) | 0 | | 0 (tap from 125 C) | 0 (tap from -40 C) | | |
| bitline distance with that tap (crosstemp) | 120 mV | | 216.8 | 218.3 | | |

The swing at taps 1 to 4 at ss_hot over the swing at the same tap at ss_cold (tapratio) is 0.972, 0.925, 0.900 and 0.927, against 0.95 to 1.05. The swing at SAE for each tap at tt (taps bench, word 0, bitline 15) is 148, 427, 703, 998, 1283, 1413, 1545 and 1655 mV for taps 0 to 7. A '0' reads once its swing passes 250 mV plus the latch offset, so tap 1 is the first to pass at every corner and tap 0 never does. Calibration keeps one tap more than the first that passes, so the macro reads at tap 2.

Energy per read at tt, 1.8 V, reading words 0 to 31 in order at 1 MHz, split by giving each part its own supply branch in the power bench. "First cut" is the first cut's binary replica on the schematic core with estimated wire loads (`signoff sim signoff/sevrow.toml power --corner tt --samples 0` on the first cut's netlists with the split supplies added, 2026-12-25). "Drawn core" is the binary replica rebuilt for the drawn core at commit e15558a (clean-clone CI run of that commit, the same day). "Now" is the run named above, with the thermometer taps and the neutralised sense latch.

| Part | First cut, pJ | Drawn core, pJ | Now, pJ |
|---|---|---|---|
| word lines and row decoder | 0.63 | 0.57 | 0.58 |
| source lines, from the source-line drivers | 0.21 | 0.60 | 0.60 |
| replica word line, replica column and its trip | 1.87 | 1.60 | 1.75 |
| SAE driver, dummy latch and PCHB driver | 0.82 | 0.88 | 0.85 |
| bitlines, from the precharge columns | 0.47 | 0.61 | 0.70 |
| sense latches and DOUT drivers | 1.98 | 1.95 | 1.98 |
| the rest: clock gate, read-timer logic, address latches | 0.83 | 0.85 | 0.84 |
| total | 6.81 | 7.06 | 7.31 |

The source lines and bitlines cost more on the drawn core because its wiring is measured, not estimated, and the four source-line tracks run the height of the array beside every column pair. The thermometer taps raised the tap-0 swing and the steps, so the macro reads at a larger swing than with the binary taps, and the replica and bitlines draw 0.24 pJ more per read. That is the price of the tap steps meeting their budget at every corner (failure notes). The replica still costs 0.12 pJ less than the first cut's.

The core, drawn by sevrow/layout.py for tables/cos32.hex (doc/rom_core.png), measures 28.89 by 81.56 um, 2356 um², against 3885 um² for the plain 32-row array of the same cell drawn by the same script (`make layout`), one transistor per bit with the same paired columns. `signoff run signoff/rom_core.toml` passes DRC in KLayout and Magic, LVS and its row (bitline wiring capacitance within 2% from column to column: 0.555%, 792.5 fF in all). Drawn for tests/cases/walking.hex and tests/cases/zeros.hex outside CI on 2026-12-25, it passed again, at 774.1 fF and 0.40%, and 759.1 fF and 0.40%.

A second table, tests/cases/walking.hex, was read at tt outside CI on 2026-12-25 at commit 908a9bf (`make rom WORDS=tests/cases/walking.hex`, then `signoff sim signoff/sevrow.toml read --corner tt --samples 0`). No word was misread, calibration first passed at tap 1, the access time was 3.74 ns and the weakest bitline sat 228.1 mV from VREF at SAE. The run took 9.8 CPU minutes.

Each block's shortest bench at the crossings of the specification's ranges, and a read with 8 mismatch samples at ff_hot, are in doc/crossings.rst (`make crossings`, outside CI).

Every row not met, and every part not built yet, stands in `signoff/pending` with its reason and best figure. The failures met while designing are in doc/failures.rst, and the review table in doc/design_review.rst.

Ports
-----

| Port | Direction | Function |
|---|---|---|
| CLK | input | A read starts on the rising edge. 20 MHz at most, 40 to 60% duty cycle. Gated by PD inside the macro. |
| A[4:0] | input | Word address, latched while CLK is high. |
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

`make rom` builds a Python venv under build/, writes spice/rom_core.spice from tables/cos32.hex and draws build/gds/rom_core.gds (`make rom WORDS=other.hex` for another table; a table whose words 30 and 31 are not 0xAAAA and 0x5555 is refused and the netlist is left as it was). Every bench judges its reads against the table named in the header of spice/rom_core.spice. `make flow` takes the controller through the stock OpenROAD flow into build/flow/ (flow/run_flow.py, with flow/config.mk and flow/constraint.sdc), and writes from the routed netlist the hd cell subcircuit that the standby bench simulates (sevrow/gates.py) and the co-simulation delays of the other benches (build/flow/ctrl_delays.inc). `make check` runs the tests, builds the controller's netlist, prints `signoff/pending` and runs `signoff run` on each configuration in signoff/; it is the test command that CI runs. `make typical` runs every bench at tt, `make corners` runs the whole configuration, `make crossings` runs the crossing corners outside CI, and `make layout` draws the plain array for comparison and renders doc/rom_core.png with the kit's KLayout Python ($PYTHON_EXE). `make model` and `make datasheet` are not built yet and say so.

CPU
---

`make check` on a clean clone (`.ci/run` of 2026-12-25 at commit 908a9bf, with the drawn core and both planted faults) took 37 minutes of wall time and 243 CPU minutes (14585 s user and 100 s system, from `/usr/bin/time -v`) on 8 cores. A second clean-clone run at commit bada32e, whose figures agreed with it to the last digit, took 33 minutes and 220 CPU minutes (13108 s user and 99 s system). Both are above the 180 CPU minutes that a 2-core machine can finish in 120 minutes, and the case stands in `signoff/pending`. The same check at commit e15558a took 149.7 CPU minutes earlier that day. The machine's speed moved in between: one read at tt of the e15558a netlists took 6.2 minutes in the morning's run and 8.1 CPU minutes in the afternoon. Run side by side in the afternoon, the reads at tt of e15558a and 908a9bf took 484 s and 526 s, so the thermometer taps and the neutralised sense latch cost about 9%, and the rest of the rise came from the machine.

Each ngspice run is one thread. The minutes of each bench below are the sums of its runs' wall times in the 908a9bf run, taken from the times of their files while 8 runs shared 8 cores, and add up to 243 minutes:

| Bench | Runs | Minutes |
|---|---|---|
| read (5 corners, 8 mismatch samples at each ss corner) | 21 | 195.5 (8 to 11 each) |
| sense (5 corners, 8 samples at ss_cold, ss_hot and sf_cold) | 29 | 13.7 |
| power, tt | 1 | 9.7 |
| crosstemp (calibration at one end, fixed-tap read at the other) | 4 | 9.6 |
| modes, tt | 1 | 5.2 |
| taps (5 corners) | 5 | 5.1 |
| tapratio | 2 | 2.0 |
| standby, ff_hot | 1 | 1.9 |
| logic | 1 | under 0.1 |

rom_core.toml's DRC, extraction, LVS and core bench, the planted faults and the tests take the rest. The means that cut the first cut's 259 CPU minutes (KLU, a 10 ns largest step, earlier stimulus, a calibration that stops 30 ns after READY) and those that were tried and dropped are in doc/failures.rst.
