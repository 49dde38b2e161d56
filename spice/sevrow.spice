* sevrow read path: 32 x 16 coded mask rom with replica-timed sensing
.subckt sevrow clk rst_n pd a0 a1 a2 a3 a4 cal ca0 ca1 ca2 ca3 ca4 tap0 tap1 tap2 vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clkg vdd vss
xparts clk rst_n pd a0 a1 a2 a3 a4 cal ca0 ca1 ca2 ca3 ca4 tap0 tap1 tap2 vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clkg
+ vdd vdd vdd vdd vdd vdd vdd vss sevrow_parts
.ends sevrow

* the same macro with one supply pin per part, so that the power bench can split the energy of a read
* vdd: clock gate, read timer logic, address latches
* vdd_sl: source-line drivers
* vdd_wl: row decoder and word lines
* vdd_rep: replica word line, replica column and its trip
* vdd_en: sae driver, dummy latch and pchb driver
* vdd_bl: bitline precharge columns
* vdd_sense: sense latches and dout drivers
.subckt sevrow_parts clk rst_n pd a0 a1 a2 a3 a4 cal ca0 ca1 ca2 ca3 ca4 tap0 tap1 tap2 vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clkg
+ vdd vdd_sl vdd_wl vdd_rep vdd_en vdd_bl vdd_sense vss

* timing
xtimer clk pd rst_n sae done clkg pchb wlen arm vdd vdd_en vss read_timer
xsae wlen arm tap0 tap1 tap2 pchb pd vref sae done vdd_rep vdd_en vss sae_delay

* address path
xaddr a0 a1 a2 a3 a4 ca0 ca1 ca2 ca3 ca4 cal clkg al0 al1 al2 al3 al4 vdd vss addr_latch
xdec al1 al2 al3 al4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_wl vss row_decoder
xsl al0 pd sla slb slv vdd_sl vss sl_driver

* array with its precharge columns
xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 sla slb slv pchb pd vdd_bl vss rom_core

* sense latches
xs0 bl0 vref sae pchb dout0 vdd_sense vss sense_latch
xs1 bl1 vref sae pchb dout1 vdd_sense vss sense_latch
xs2 bl2 vref sae pchb dout2 vdd_sense vss sense_latch
xs3 bl3 vref sae pchb dout3 vdd_sense vss sense_latch
xs4 bl4 vref sae pchb dout4 vdd_sense vss sense_latch
xs5 bl5 vref sae pchb dout5 vdd_sense vss sense_latch
xs6 bl6 vref sae pchb dout6 vdd_sense vss sense_latch
xs7 bl7 vref sae pchb dout7 vdd_sense vss sense_latch
xs8 bl8 vref sae pchb dout8 vdd_sense vss sense_latch
xs9 bl9 vref sae pchb dout9 vdd_sense vss sense_latch
xs10 bl10 vref sae pchb dout10 vdd_sense vss sense_latch
xs11 bl11 vref sae pchb dout11 vdd_sense vss sense_latch
xs12 bl12 vref sae pchb dout12 vdd_sense vss sense_latch
xs13 bl13 vref sae pchb dout13 vdd_sense vss sense_latch
xs14 bl14 vref sae pchb dout14 vdd_sense vss sense_latch
xs15 bl15 vref sae pchb dout15 vdd_sense vss sense_latch
* vref and sae run past all 16 latches
cwvref vref vss 15f
.ends sevrow_parts
