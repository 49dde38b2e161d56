Sevrow
======

Sevrow is a 512-bit mask-ROM read path in SKY130 for a sensor-interface chip whose DSP reads a coefficient table without pause. It holds 32 words of 16 bits in a 16 by 16 NOR array, because each cell's source goes to one of four source lines (ground, the switched supply SLV, A0 or ~A0) chosen by the two bits it holds for an even and an odd word. It is built from nfet_01v8 and pfet_01v8 alone, for 1.62 to 1.98 V and -40 to 125 C. A replica bitline with eight taps times sense-enable, and a SystemVerilog state machine picks the tap at start-up from the check words 0xAAAA and 0x5555.

```
 CLK ──► read_timer ──WLEN──► row_decoder ──WL[15:0]──►┌──────────────────────┐
  │      ▲   │    ▲                ▲                     │ rom_core             │
  │  DONE│   │    └─SAE──┐     AL[4:1]                   │ 16x16 coded cells    │
  │      │  PCHB     sae_delay ◄─TAP[2:0]                │ precharge, keepers,  │──BL[15:0]──► sense_latch x16 ──► DOUT[15:0]
  │      └───────── (replica, 8 taps, dummy latch)       │ power-down clamps    │          ▲
  ▼                                                      └──────────────────────┘      VREF, SAE, PCHB
 A[4:0] ──► addr_latch ──AL0──► sl_driver ──SLA, SLB, SLV───────────┘
             ▲ CA[4:0], CAL
 sevrow_ctrl (SystemVerilog, d_cosim in simulation) ◄── DOUT[15:0], PD; drives CAL, CA, TAP, READY, FAULT
```

Results
-------

All figures below come from schematic simulation in ngspice, with estimated wire loads and junction areas, and no extracted layout. The read, taps, sense, crosstemp and logic figures come from `signoff run signoff/sevrow.toml` of 2026-12-24. The power, standby and modes figures come from `signoff sim signoff/sevrow.toml power standby modes --samples 0` on the same netlists that day. Samples are the kit's mismatch models with signoff's fixed seeds. The bench that made each figure is named in parentheses.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | sf_cold | Status |
|---|---|---|---|---|---|---|---|
| words misread of 32 (read) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| words misread, 8 mismatch samples (read) | 0 | | 0 | 0 | | | met |
| access time, worst of 32 reads (read) | 12 ns | 3.48 | 4.82 | 5.57 | 2.70 | 4.21 | met, stretch 8 ns met |
| bitline distance from VREF at SAE, worst of 32 words (read) | 120 mV at the ss corners | 169.8 | 187.4 | 130.1 | 41.0 | 158.4 | met nominally |
| same, worst of 8 mismatch samples (read) | 120 mV | | 168.1 | 115.1 | | | missed at ss_hot |
| calibration cycles (read) | 40 | 7 | 6 | 7 | 8 | 6 | met |
| first passing tap (read) | 1 to 6 | 2 | 1 | 2 | 3 | 1 | met |
| average power at 1 MHz, logic excluded (power) | 10 uW | 6.81 | | | | | met, stretch 5 uW missed |
| energy per read (power) | | 6.81 pJ | | | | | |
| standby current with PD high and CLK running, macro only (standby) | 5 uA | | | | 0.057 | | controller share not counted |
| model against transistors | 10% | | | | | | not built yet |
| controller logic bench and reset test (logic) | 0 | 0, 0 | | | | | met |
| controller flow | | | | | | | not built yet |

The macro's own rows, from the plan's budgets:

| Figure | Budget | tt | ss_cold | ss_hot | ff_hot | sf_cold |
|---|---|---|---|---|---|---|
| cell current, vgs = vds = VDD (taps) | | 11.18 uA | 9.06 uA | 5.53 uA | 11.76 uA | 11.78 uA |
| bitline capacitance, cell current over slope (taps) | | 22.8 fF | 23.5 fF | 23.9 fF | 20.3 fF | 22.2 fF |
| '0' bitline slope (taps) | 0.2 to 0.6 mV/ps | 0.49 | 0.39 | 0.23 | 0.58 | 0.53 |
| swing at SAE at tap 0 (taps) | 200 mV | -18 | 33 | -41 | -66 | 76 |
| swing added per tap, least to largest (taps) | 200 to 250 mV | 111 to 184 | 77 to 256 | 107 to 172 | 56 to 139 | 82 to 254 |
| t_post, replica trip to SAE (taps) | 200 ps at ss_cold | 130 | 218 | 190 | 91 | 195 |
| sense latch offset sigma, 16 latches, worst of 8 samples (sense) | 10 mV | | 9.4 | 10.7 | | |
| sense latch resolve time at 120 mV (sense) | 800 ps | 398 | 619 | 611 | 307 | 560 |
| DONE after the last SR latch, latches at 90 mV or more (sense) | > 0 ps | 187 | 215 | 306 | 195 | 190 |
| '1' droop during the decision, nominal (worst of 8 samples) (sense) | 80 mV | 67 | 88 (95) | 78 | 38 | 70 |
| words misread with the tap calibrated at the other temperature end (crosstemp) | 0 | | 0 (tap 3 from 125 C) | 0 (tap 2 from -40 C) | | |
| bitline distance with that tap (crosstemp) | 120 mV | | 232.7 | -9.4 | | |

The swing at SAE for each tap at tt (taps bench, word 0, bitline 15) is -18, 166, 328, 488, 637, 793, 949 and 1060 mV for taps 0 to 7. A '0' reads once its swing passes 250 mV plus the latch offset.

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
| rom_core | spice/rom_core.spice | 256 cells (nfet 0.42/5) and 16 precharge columns, written by `python -m sevrow.encode` |
| bl_precharge | spice/bl_precharge.spice | precharge pfet, half-latch keeper, power-down clamp |
| sense_latch | spice/sense_latch.spice | sampled reference node, StrongARM latch, nand SR latch, output driver |
| sae_delay | spice/sae_delay.spice | replica word line and column, three binary tap capacitors, trip stage, SAE driver, dummy latch |
| done_latch | spice/done_latch.spice | dummy latch that raises DONE after the sense latches have resolved |
| read_timer | spice/read_timer.spice | clock gate, run latch set by a CLK rise and cleared by DONE, PD or reset; PCHB, WLEN, arm |
| sevrow_ctrl | rtl/sevrow_ctrl.sv | calibration state machine, launched on the falling clock edge |

The top netlist spice/sevrow.spice wires the blocks. Estimated wire loads are named capacitors in each block.

Set-up and checks
-----------------

The project needs ngspice, Icarus Verilog and the kit under PDK_ROOT, and `signoff`, the sign-off command of this machine, which judges every figure against the specification's limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

On a fresh clone two commands are needed:

    make rom
    make check

`make rom` builds a Python venv under build/ and writes spice/rom_core.spice from tables/cos32.hex (`make rom WORDS=other.hex` for another table). `make check` runs the tests, prints `signoff/pending` and runs `signoff run` on each configuration in signoff/; it is the test command that CI runs. `make typical` runs every bench at tt and `make corners` runs the whole configuration. `make layout`, `make model` and `make datasheet` are not built yet and say so.

CPU
---

CPU time of one run of each bench, measured with `time` around `signoff sim` while other runs shared the machine, so a run alone is faster:

| Bench | Corner | CPU minutes |
|---|---|---|
| read | tt | 12 |
| read | ss corners, 4 at once | 9 |
| power | tt | 9 to 13 |
| modes | tt | 7 to 8 |
| standby | ff_hot | 3 |
| taps | each corner | 1 |
| sense | each corner or sample | 0.6 |
| crosstemp | ss_hot (two read runs) | 18 |
| logic | one | under 1 |

`make check` on a clean clone, with the whole `signoff run`, took 43 minutes of wall time and 310 CPU minutes on 8 cores on 2026-12-24. CI aims at 30 minutes. The read bench's 21 runs (5 corners and 16 mismatch samples) and the two crosstemp runs, each of two whole reads in series, take most of it.
