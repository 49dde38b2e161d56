* sevrow read path: 32 x 16 coded mask rom with replica-timed sensing
.subckt sevrow clk rst_n pd a0 a1 a2 a3 a4 cal ca0 ca1 ca2 ca3 ca4 tap0 tap1 tap2 vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clkg vdd vss

* timing
xtimer clk pd rst_n sae done clkg pchb wlen arm vdd vss read_timer
xsae wlen arm tap0 tap1 tap2 pchb pd vref sae done vdd vss sae_delay

* address path
xaddr a0 a1 a2 a3 a4 ca0 ca1 ca2 ca3 ca4 cal clkg al0 al1 al2 al3 al4 vdd vss addr_latch
xdec al1 al2 al3 al4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xsl al0 pd sla slb slv vdd vss sl_driver

* array with its precharge columns
xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 sla slb slv pchb pd vdd vss rom_core

* sense latches
xs0 bl0 vref sae pchb dout0 vdd vss sense_latch
xs1 bl1 vref sae pchb dout1 vdd vss sense_latch
xs2 bl2 vref sae pchb dout2 vdd vss sense_latch
xs3 bl3 vref sae pchb dout3 vdd vss sense_latch
xs4 bl4 vref sae pchb dout4 vdd vss sense_latch
xs5 bl5 vref sae pchb dout5 vdd vss sense_latch
xs6 bl6 vref sae pchb dout6 vdd vss sense_latch
xs7 bl7 vref sae pchb dout7 vdd vss sense_latch
xs8 bl8 vref sae pchb dout8 vdd vss sense_latch
xs9 bl9 vref sae pchb dout9 vdd vss sense_latch
xs10 bl10 vref sae pchb dout10 vdd vss sense_latch
xs11 bl11 vref sae pchb dout11 vdd vss sense_latch
xs12 bl12 vref sae pchb dout12 vdd vss sense_latch
xs13 bl13 vref sae pchb dout13 vdd vss sense_latch
xs14 bl14 vref sae pchb dout14 vdd vss sense_latch
xs15 bl15 vref sae pchb dout15 vdd vss sense_latch
* vref and sae run past all 16 latches
cwvref vref vss 15f
.ends sevrow
