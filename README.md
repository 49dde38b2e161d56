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

The figures below come from the clean-clone CI run of 2026-12-25 (`.ci/run` on a fresh clone of commit e15558a, whose `make check` ran `signoff run signoff/sevrow.toml` and `signoff run signoff/rom_core.toml`), unless a row names another run. Every whole-circuit bench (read, power, standby, modes, crosstemp) and the taps bench run on the drawn core: rom_core's netlist is the Magic extraction of build/gds/rom_core.gds (capacitance only, no resistance), and every other block is its schematic with the estimated wire loads in its file. The sense bench runs the sense latches on the schematic with a bitline capacitor of 27 fF. The sign-off report labels every row "on the schematic"; that label does not say that the core in those runs is the extracted one. Samples are the kit's mismatch models with signoff's fixed seeds. The bench that made each figure is named in parentheses.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|
| words misread of 32 (read) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| words misread, 8 mismatch samples (read) | 0 | | 0 | 0 | | | met |
| access time, worst of 32 reads (read) | 12 ns | 3.43 | 4.97 | 6.13 | 2.70 | 4.19 | met, stretch 8 ns met |
| same, worst of 8 mismatch samples (read, not a row) | | | | 6.78 | | | |
| bitline distance from VREF at SAE, worst of 32 words (read) | 120 mV at the ss corners | 231.4 | 229.5 | 230.6 | 182.9 | 228.6 | met |
| same, worst of 8 mismatch samples (read) | 120 mV | | 223.3 (sample 4) | 225.0 (sample 4) | | | met |
| calibration cycles (read) | 40 | 6 | 6 | 6 | 6 | 6 | met |
| first passing tap (read) | 1 to 6 | 1 | 1 | 1 | 1 | 1 | met |
| average power at 1 MHz, logic excluded (power) | 10 uW | 7.06 | | | | | met, stretch 5 uW missed |
| energy per read (power) | | 7.06 pJ | | | | | |
| standby current with PD high and CLK running, macro only (standby) | 5 uA | | | | 0.375 | | controller share not counted |
| model against transistors | 10% | | | | | | not built yet |
| controller logic bench and reset test (logic) | 0 | 0, 0 | | | | | met |
| controller flow | | | | | | | not built yet |

The macro's own rows, from the plan's budgets, on the same run:

| Figure | Budget | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| cell current, vgs = vds = VDD (taps) | | 15.9 uA | 12.96 uA | 7.97 uA | 16.8 uA | 16.8 uA |
| bitline capacitance, cell current over slope (taps) | | 33.2 fF | 31.7 fF | 35.3 fF | 33.0 fF | 30.4 fF |
| '0' bitline slope (taps) | 0.2 to 0.6 mV/ps | 0.479 | 0.408 | 0.226 | 0.509 | 0.552 |
| swing at SAE at tap 0 (taps) | 200 mV | 74.4 | 98.5 | 88.6 | 84.4 | 79.5 |
| replica lift above the supply at tap 0 (taps) | 500 mV | 140 | 108 | 134 | 174 | 86 |
| swing added per tap over taps 0 to 4, least to largest (taps) | 225 to 325 mV | 242 to 314 | 276 to 350 | 267 to 316 | 169 to 237 | 245 to 318 |
| t_post, replica trip to SAE (taps) | 200 ps at ss_cold | 300 | 485 | 621 | 172 | 357 |
| sense latch offset sigma, 16 latches, worst of 8 samples (sense) | 10 mV | | 8.88 | 11.37 | | |
| sense latch resolve time at 120 mV, nominal (worst of 8 samples) (sense) | 800 ps | 382 | 587 (673) | 584 | 304 | 532 |
| DONE after the last SR latch, latches at 90 mV or more, nominal (worst of 8 samples) (sense) | > 0 ps | 199 | 223 (170) | 308 (248) | 194 | 211 |
| '1' droop during the decision, nominal (worst of 8 samples) (sense) | 80 mV | 58 | 78 (82.0) | 70 (73.2) | 33 | 64 |
| words misread with the tap calibrated at the other temperature end (crosstemp) | 0 | | 0 (tap from 125 C) | 0 (tap from -40 C) | | |
| bitline distance with that tap (crosstemp) | 120 mV | | 204.0 | 212.7 | | |

The swing at taps 1 to 4 at ss_hot over the swing at the same tap at ss_cold (tapratio) is 1.004, 0.927, 0.909 and 0.937, against 0.95 to 1.05. The swing at SAE for each tap at tt (taps bench, word 0, bitline 15) is 74, 358, 600, 908, 1222, 1368, 1481 and 1595 mV for taps 0 to 7. A '0' reads once its swing passes 250 mV plus the latch offset, so tap 1 is the first to pass at every corner and tap 0 never does.

Energy per read at tt, 1.8 V, reading words 0 to 31 in order at 1 MHz, split by giving each part its own supply branch in the power bench. "Before" is the first cut's replica on the schematic core with estimated wire loads (`signoff sim signoff/sevrow.toml power --corner tt --samples 0` on the first cut's netlists with the split supplies added, 2026-12-25); "after" is the clean-clone CI run.

| Part | Before, pJ | After, pJ |
|---|---|---|
| word lines and row decoder | 0.63 | 0.57 |
| source lines, from the source-line drivers | 0.21 | 0.60 |
| replica word line, replica column and its trip | 1.87 | 1.60 |
| SAE driver, dummy latch and PCHB driver | 0.82 | 0.88 |
| bitlines, from the precharge columns | 0.47 | 0.61 |
| sense latches and DOUT drivers | 1.98 | 1.95 |
| the rest: clock gate, read-timer logic, address latches | 0.83 | 0.85 |
| total | 6.81 | 7.06 |

The source lines and bitlines cost more on the drawn core because its wiring is measured, not estimated: the four source-line tracks run the height of the array beside every column pair. The replica costs 0.27 pJ less than the first cut's.

The core, drawn by sevrow/layout.py for tables/cos32.hex (doc/rom_core.png), measures 28.89 by 81.56 um, 2356 um², against 3885 um² for the plain 32-row array of the same cell drawn by the same script (`make layout`), one transistor per bit with the same paired columns. `signoff run signoff/rom_core.toml` passes DRC in KLayout and Magic, LVS and its row (bitline wiring capacitance within 2% from column to column: 0.555%, 792.5 fF in all). Drawn for tests/cases/walking.hex and tests/cases/zeros.hex outside CI on 2026-12-25, it passed again, at 774.1 fF and 0.40%, and 759.1 fF and 0.40%.

A second table, tests/cases/walking.hex, was read at tt outside CI on 2026-12-25 at commit c7b0123 (`make rom WORDS=tests/cases/walking.hex`, then `signoff sim signoff/sevrow.toml read --corner tt --samples 0`). No word was misread, calibration first passed at tap 1, the access time was 3.43 ns and the weakest bitline sat 231.9 mV from VREF at SAE. The run took 6.9 CPU minutes.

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
| sevrow_ctrl | rtl/sevrow_ctrl.sv | calibration state machine, launched on the falling clock edge |

The top netlist spice/sevrow.spice wires the blocks in sevrow_parts, which gives each part its own supply pin for the power bench, and sevrow ties those pins to VDD. Estimated wire loads are named capacitors in each block; rom_core has none, since its wiring comes from the extraction.

The core (doc/rom_core.png) pairs mirrored columns around one set of four source-line tracks: SLA and SLB on metal 3 and metal 4, swapping halfway down so that each couples alike to both bitlines, ground and SLV on metal 2, and a ground shield on metal 1 between pairs. A dummy column stands at each edge, and every cell is drawn alike: only the via from a cell's source to one of the four tracks says what it holds.

Set-up and checks
-----------------

The project needs ngspice, Icarus Verilog, Magic, KLayout and the kit under PDK_ROOT, and `signoff`, the sign-off command of this machine, which judges every figure against the specification's limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

On a fresh clone two commands are needed:

    make rom
    make check

`make rom` builds a Python venv under build/, writes spice/rom_core.spice from tables/cos32.hex and draws build/gds/rom_core.gds (`make rom WORDS=other.hex` for another table; a table whose words 30 and 31 are not 0xAAAA and 0x5555 is refused and the netlist is left as it was). Every bench judges its reads against the table named in the header of spice/rom_core.spice. `make check` runs the tests, prints `signoff/pending` and runs `signoff run` on each configuration in signoff/; it is the test command that CI runs. `make typical` runs every bench at tt, `make corners` runs the whole configuration, `make crossings` runs the crossing corners outside CI, and `make layout` draws the plain array for comparison and renders doc/rom_core.png with the kit's KLayout Python ($PYTHON_EXE). `make model` and `make datasheet` are not built yet and say so.

CPU
---

`make check` on a clean clone (`.ci/run` of 2026-12-25, commit e15558a, with the drawn core and both planted faults) took 22 minutes 20 seconds of wall time and 149.7 CPU minutes (8901 s user, 80 s system, from `/usr/bin/time -v`) on 8 cores. On a 2-core machine that is about 75 minutes. Each ngspice run is one thread; the minutes of each bench below are the sums of its runs' wall times, taken from the times of their files in that run while 8 runs shared 8 cores, and add up to 148 minutes:

| Bench | Runs | Minutes |
|---|---|---|
| read (5 corners, 8 mismatch samples at each ss corner) | 21 | 116.9 (about 6 each) |
| sense (5 corners, 8 samples at ss_cold, ss_hot and sf_cold) | 29 | 9.9 |
| crosstemp (calibration at one end, fixed-tap read at the other) | 2 | 6.4 |
| power, tt | 1 | 6.2 |
| modes, tt | 1 | 3.1 |
| taps (5 corners) | 5 | 3.0 |
| standby, ff_hot | 1 | 1.3 |
| tapratio | 1 | 1.1 |
| logic | 1 | under 0.1 |

rom_core.toml's DRC, extraction, LVS and core bench, the planted faults and the tests take the rest. The means that cut the first cut's 259 CPU minutes (KLU, a 10 ns largest step, earlier stimulus, a calibration that stops 30 ns after READY) and the one that was tried and dropped are in doc/failures.rst.
