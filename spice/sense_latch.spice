.subckt sense_latch bl vref sae pchb dout vdd vss

* reference sample
xmsample ref pchb vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least feedthrough
* the node must match the bitline (about 20 fF plus this latch's input) so that kickback is common-mode
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45 $ 26.4 fF typical, the drawn bitline less this latch

* strongarm
* the pair is drawn left, left, right, right with one tail diffusion shared in the middle
xmtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ slow fall for pair gain over the latch nfets, 0.7 ns at ss_cold
xmleft left bl tail vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.4 nf=2 ad=0.5438 as=0.8156 pd=4.33 ps=6.495 $ area for offset sigma, narrow for less drain and tail junction
xmright right ref tail vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.4 nf=2 ad=0.5438 as=0.8156 pd=4.33 ps=6.495 $ area for offset sigma, narrow for less drain and tail junction
xmlatchln outp outn left vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ area for offset sigma
xmlatchrn outn outp right vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ area for offset sigma
xmlatchlp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off until the outputs split
xmlatchrp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off until the outputs split

* kickback neutralisers
* each input also sees the far drain node, so the winning side's early fall pulls both inputs down alike
xmneutl left ref left vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the '1' droop under 80 mV at ss_cold
xmneutr right bl right vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the '1' droop under 80 mV at ss_cold

* reset
xmresetop outp sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, long precharge
xmreseton outn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, long precharge
xmresetl left sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, long precharge
xmresetr right sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, long precharge

* nand sr latch
xmsetp q outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on outp
xmsetfp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holder only
xmsetn q qb setmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmsetfn setmid outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on outp
xmresetqp qb outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on outn
xmresetfp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holder only
xmresetqn qb q resetmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmresetfn resetmid outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on outn

* output driver
xmoutn dout qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, inv_1 and 10 fF have time to spare
xmoutp dout qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, l = 0.25 for leakage while dout is low
.ends
