sevrow model replica run: replica trip and sense-enable at each of the eight taps

vdd vdd 0 pwl(0 0 20n {vdd})
vref vrefs 0 pwl(0 0 20n {vdd-0.25})
rref vrefs vref 500
cref vref 0 200f

* read windows of 15 ns every 30 ns from 40 ns: pchb, wlen and arm rise together, as the read timer raises them,
* and sae takes wlen down again so that the replica stops short of ground and is restored before the next tap
vrun runs 0 pulse(0 {vdd} 40n 0.1n 0.1n 15n 30n)
xgwlen sae runs 0 0 vdd vdd wlens sky130_fd_sc_hd__and2b_1
xbwlen wlens 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_2
xbarm runs 0 0 vdd vdd arm sky130_fd_sc_hd__buf_2
xbpchb runs 0 0 vdd vdd pchb sky130_fd_sc_hd__buf_4

* tap counter, moves while the window is shut: read n runs at tap n
vt0 ts0 0 pulse(0 {vdd} 56n 0.1n 0.1n 29.8n 60n)
vt1 ts1 0 pulse(0 {vdd} 86n 0.1n 0.1n 59.8n 120n)
vt2 ts2 0 pulse(0 {vdd} 146n 0.1n 0.1n 119.8n 240n)
xbt0 ts0 0 0 vdd vdd tap0 sky130_fd_sc_hd__buf_2
xbt1 ts1 0 0 vdd vdd tap1 sky130_fd_sc_hd__buf_2
xbt2 ts2 0 0 vdd vdd tap2 sky130_fd_sc_hd__buf_2

vlow low 0 0
xsae wlen arm tap0 tap1 tap2 pchb low vref sae done vdd vdd 0 sae_delay
* sae drives 16 sense latches, as in the macro
xs0 vdd vref sae pchb dout0 vdd 0 sense_latch
xs1 vdd vref sae pchb dout1 vdd 0 sense_latch
xs2 vdd vref sae pchb dout2 vdd 0 sense_latch
xs3 vdd vref sae pchb dout3 vdd 0 sense_latch
xs4 vdd vref sae pchb dout4 vdd 0 sense_latch
xs5 vdd vref sae pchb dout5 vdd 0 sense_latch
xs6 vdd vref sae pchb dout6 vdd 0 sense_latch
xs7 vdd vref sae pchb dout7 vdd 0 sense_latch
xs8 vdd vref sae pchb dout8 vdd 0 sense_latch
xs9 vdd vref sae pchb dout9 vdd 0 sense_latch
xs10 vdd vref sae pchb dout10 vdd 0 sense_latch
xs11 vdd vref sae pchb dout11 vdd 0 sense_latch
xs12 vdd vref sae pchb dout12 vdd 0 sense_latch
xs13 vdd vref sae pchb dout13 vdd 0 sense_latch
xs14 vdd vref sae pchb dout14 vdd 0 sense_latch
xs15 vdd vref sae pchb dout15 vdd 0 sense_latch
cwvref vref 0 15f
* the row decoder loads wlen as in the macro; its word lines drive no cells here
xdec low low low low wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

.option method=gear klu

.control
set num_threads=1
tran 0.02n 280n 0 0.2n uic
let rbl = v(xsae.rbl)
set wr_singlescale
set wr_vecnames
wrdata replica.data vdd vref wlen rbl sae
quit
.endc
.end
