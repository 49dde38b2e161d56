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

RESULTS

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

CPU
