* sevrow_ctrl in co-simulation, with kit output drivers
* Each deck defines the d_cosim model ctrl_vvp, because its sim_args must give the absolute path
* of the compiled .vvp. The model line also carries the delay, for example
* .model ctrl_vvp d_cosim simulation="ivlng" delay={ctrl_output_delay} sim_args=["/path/to/sevrow_ctrl.vvp"]
* The delays come from build/flow/ctrl_delays.inc (make flow), which the deck includes first.
* d_cosim sets every Verilog input to 0 before the first process runs, so a reset that is low
* from time 0 raises no edge. Hold rst_n low across at least one falling edge of clk.

.subckt ctrl_cosim clk rst_n pd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 dout15 cal ca0 ca1 ca2 ca3 ca4 tap0 tap1 tap2 ready fault
+ vddl vss

* input bridges
* Every input bridge takes the routed netlist's clock-tree delay, and d_cosim the time from a
* register's clock pin to an output buffer, both for the corner that the deck's supply picks.
ain [%vd(clk vss) %vd(rst_n vss) %vd(pd vss)
+ %vd(dout15 vss) %vd(dout14 vss) %vd(dout13 vss) %vd(dout12 vss) %vd(dout11 vss) %vd(dout10 vss)
+ %vd(dout9 vss) %vd(dout8 vss) %vd(dout7 vss) %vd(dout6 vss) %vd(dout5 vss) %vd(dout4 vss)
+ %vd(dout3 vss) %vd(dout2 vss) %vd(dout1 vss) %vd(dout0 vss)]
+ [dclk drst_n dpd dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={ctrl_tree_delay}
+ fall_delay={ctrl_tree_delay}

* controller
* A vector port takes its most significant bit first.
actrl [dclk drst_n dpd dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [dcal dca4 dca3 dca2 dca1 dca0 dtap2 dtap1 dtap0 dready dfault] ctrl_vvp

* output bridges
aout [dcal dca4 dca3 dca2 dca1 dca0 dtap2 dtap1 dtap0 dready dfault]
+ [%vd(acal vss) %vd(aca4 vss) %vd(aca3 vss) %vd(aca2 vss) %vd(aca1 vss) %vd(aca0 vss)
+ %vd(atap2 vss) %vd(atap1 vss) %vd(atap0 vss) %vd(aready vss) %vd(afault vss)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

* output drivers
* These stand for the netlist's output buffers.
xcal acal vss vss vddl vddl cal sky130_fd_sc_hd__buf_2
xca0 aca0 vss vss vddl vddl ca0 sky130_fd_sc_hd__buf_2
xca1 aca1 vss vss vddl vddl ca1 sky130_fd_sc_hd__buf_2
xca2 aca2 vss vss vddl vddl ca2 sky130_fd_sc_hd__buf_2
xca3 aca3 vss vss vddl vddl ca3 sky130_fd_sc_hd__buf_2
xca4 aca4 vss vss vddl vddl ca4 sky130_fd_sc_hd__buf_2
xtap0 atap0 vss vss vddl vddl tap0 sky130_fd_sc_hd__buf_2
xtap1 atap1 vss vss vddl vddl tap1 sky130_fd_sc_hd__buf_2
xtap2 atap2 vss vss vddl vddl tap2 sky130_fd_sc_hd__buf_2
xready aready vss vss vddl vddl ready sky130_fd_sc_hd__buf_2
xfault afault vss vss vddl vddl fault sky130_fd_sc_hd__buf_2

.ends
