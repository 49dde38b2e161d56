* address input: user or calibration address chosen by cal, latched transparent-low on clk
.subckt addr_latch a0 a1 a2 a3 a4 ca0 ca1 ca2 ca3 ca4 cal clk al0 al1 al2 al3 al4 vdd vss

* one bit: transmission-gate mux, then a transparent-low latch
.subckt addr_bit a ca cal calb clk clkb al vdd vss
xmun1 m calb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmup1 m cal a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmun2 m cal ca vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmup2 m calb ca vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmin1 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip1 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* open while clk is low
xmtn n clkb mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtp n clk mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output stage drives the sl_driver or two minimum predecoders and 20 um of wire, about 10 fF
xmon al n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmop al n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
* feedback, closed while clk is high
xmfn fb al vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfp fb al vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkn n clk fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkp n clkb fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwal al vss 4f
.ends addr_bit

* local clock and select complements
* clkb drives ten 0.42 um gates and 5 fF of wire
xmcn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
cwclk clk vss 5f
cwclkb clkb vss 5f

xb0 a0 ca0 cal calb clk clkb al0 vdd vss addr_bit
xb1 a1 ca1 cal calb clk clkb al1 vdd vss addr_bit
xb2 a2 ca2 cal calb clk clkb al2 vdd vss addr_bit
xb3 a3 ca3 cal calb clk clkb al3 vdd vss addr_bit
xb4 a4 ca4 cal calb clk clkb al4 vdd vss addr_bit
.ends addr_latch
