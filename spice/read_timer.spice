* read timer: run set by a clk rise, cleared by done, pd or reset; drives precharge, word-line enable and sae arming
.subckt read_timer clk pd rst_n sae done clkg pchb wlen arm vdd vdde vss

.subckt inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends inv

* slow inverter for the edge pulse
* l=0.7 at minimum width: two stages give the 0.5 ns pulse at tt
.subckt inv_slow a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends inv_slow

.subckt nand2 a b y vdd vss
xmn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends nand2

.subckt nor2 a b y vdd vss
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmp2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends nor2

* pulse and latch feedback: each output drives one gate, so half the pull-up of nor2
.subckt nor2_latch a b y vdd vss
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp2 y b n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends nor2_latch

* clock gated by pd at the macro input, so a clock running in power-down moves nothing
xipd pd pdb vdd vss inv
xngc clk pdb clkgb vdd vss nand2
* clkg drives five address latches, the edge pulse and the controller
xmcgn clkg clkgb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcgp clkg clkgb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwclkg clkg vss 10f

* rising-edge pulse, about 0.5 ns wide, sets run
xd1 clkg d1 vdd vss inv_slow
xd2 d1 d2 vdd vss inv_slow
xnset clkgb d2 set vdd vss nor2_latch

* clear while done, pd or reset: nand3 of their inactive levels
xidn done doneb vdd vss inv
xmr1 clr doneb r1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr2 r1 pdb r2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr3 r2 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmrp1 clr doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmrp2 clr pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmrp3 clr rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* run latch, clear dominant, so an edge in power-down or reset leaves nothing armed
xnl1 set run hold vdd vss nor2_latch
xnl2 clr hold run vdd vss nor2
xirb run runb vdd vss inv

* pchb = run | pd
xnpc run pd pchbb vdd vss nor2
* drives 17 precharge gates, 16 reference switches and 40 um of wire, about 70 fF
xmpcn pchb pchbb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmpcp pchb pchbb vdde vdde sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwpchb pchb vss 10f

* wlen = run & ~sae, so sae turns the word line off at once
* only the falling edge is timed: sae to saeb to wlenb rising to wlen falling
* the input keeps the gate area of a 0.42/0.84 inverter, so the sae load does not grow
xmsan saeb sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsap saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmwn1 wlenb run wn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
xmwn2 wn1 saeb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* between reads and in power-down the l=0.15 pfets here are on, or off with vdd on both ends, so they add no leakage
xmwp1 wlenb saeb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmwp2 wlenb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives 17 nand3 inputs and 6 fF of wire, about 90 fF
xmwln wlen wlenb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmwlp wlen wlenb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sae armed only while run
xiar runb arm vdd vss inv
.ends read_timer
