* bench drivers and loads shared by the whole-circuit decks
* the deck names its clock source clkin and its reset source rstsrc

vddb vddb 0 pwl(0 0 50n {vdd})

* vref 250 mV below the supply, through 500 ohm with 200 fF
vref vrefs 0 pwl(0 0 50n {vdd-0.25})
rref vrefs vref 500
cref vref 0 200f

* clock and reset through cell drivers
xbclk clkin 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
xbrst rstsrc 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_2

* dout loads: one inv_1 and 10 fF of wire each
xl0 dout0 0 0 vddb vddb nl0 sky130_fd_sc_hd__inv_1
cl0 dout0 0 10f
xl1 dout1 0 0 vddb vddb nl1 sky130_fd_sc_hd__inv_1
cl1 dout1 0 10f
xl2 dout2 0 0 vddb vddb nl2 sky130_fd_sc_hd__inv_1
cl2 dout2 0 10f
xl3 dout3 0 0 vddb vddb nl3 sky130_fd_sc_hd__inv_1
cl3 dout3 0 10f
xl4 dout4 0 0 vddb vddb nl4 sky130_fd_sc_hd__inv_1
cl4 dout4 0 10f
xl5 dout5 0 0 vddb vddb nl5 sky130_fd_sc_hd__inv_1
cl5 dout5 0 10f
xl6 dout6 0 0 vddb vddb nl6 sky130_fd_sc_hd__inv_1
cl6 dout6 0 10f
xl7 dout7 0 0 vddb vddb nl7 sky130_fd_sc_hd__inv_1
cl7 dout7 0 10f
xl8 dout8 0 0 vddb vddb nl8 sky130_fd_sc_hd__inv_1
cl8 dout8 0 10f
xl9 dout9 0 0 vddb vddb nl9 sky130_fd_sc_hd__inv_1
cl9 dout9 0 10f
xl10 dout10 0 0 vddb vddb nl10 sky130_fd_sc_hd__inv_1
cl10 dout10 0 10f
xl11 dout11 0 0 vddb vddb nl11 sky130_fd_sc_hd__inv_1
cl11 dout11 0 10f
xl12 dout12 0 0 vddb vddb nl12 sky130_fd_sc_hd__inv_1
cl12 dout12 0 10f
xl13 dout13 0 0 vddb vddb nl13 sky130_fd_sc_hd__inv_1
cl13 dout13 0 10f
xl14 dout14 0 0 vddb vddb nl14 sky130_fd_sc_hd__inv_1
cl14 dout14 0 10f
xl15 dout15 0 0 vddb vddb nl15 sky130_fd_sc_hd__inv_1
cl15 dout15 0 10f
