* 4-to-16 static nand row decoder, gated by wlen, with word-line drivers
.subckt row_decoder al1 al2 al3 al4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* one row: nand3 of the two predecoded lines and wlen, then the word-line driver
* the row is timed on both edges: wlen rising through the nfet stack, wlen falling through its pfet
.subckt wl_row pa pb wlen wl vdd vss
xmn1 wlb wlen n1 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmn2 n1 pa n2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmn3 n2 pb vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=4.98 ps=4.98
* p 2.5/0.15 ends the read: it lifts the driver's 16 um gate within about 0.12 ns at tt, and it is on between reads
xmp1 wlb wlen vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
* the address pfets only hold unselected rows off
xmp2 wlb pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp3 wlb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* p 16/0.25: a row whose 16 cells all conduct adds about 290 fF of channel charge, and at p 8 it rose 0.39 ns
* later than the check row at ss_hot, swing the replica does not see. p 16 takes the far end to 90% in 0.85 ns at
* ss_hot with every cell on and cuts that spread to 0.19 ns
* n 7 takes the far end through 10% within about 0.1 ns of the driver's input at tt
xmdn wl wlb vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmdp wl wlb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends wl_row

* 2-to-4 predecoder: nand2 and inverter
* the lines settle while clk is low, before wlen rises, so minimum devices
.subckt predecode2 x y out vdd vss
xmn1 outb x n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 n1 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp1 outb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 outb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives four nand3 inputs and about 15 um of wire
xmn3 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp3 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends predecode2

.subckt inv_min a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends inv_min

* address complements
xi1 al1 al1b vdd vss inv_min
xi2 al2 al2b vdd vss inv_min
xi3 al3 al3b vdd vss inv_min
xi4 al4 al4b vdd vss inv_min

* predecoded lines
xpa0 al1b al2b pa0 vdd vss predecode2
xpa1 al1 al2b pa1 vdd vss predecode2
xpa2 al1b al2 pa2 vdd vss predecode2
xpa3 al1 al2 pa3 vdd vss predecode2
xpb0 al3b al4b pb0 vdd vss predecode2
xpb1 al3 al4b pb1 vdd vss predecode2
xpb2 al3b al4 pb2 vdd vss predecode2
xpb3 al3 al4 pb3 vdd vss predecode2
cwpa0 pa0 vss 3f
cwpa1 pa1 vss 3f
cwpa2 pa2 vss 3f
cwpa3 pa3 vss 3f
cwpb0 pb0 vss 3f
cwpb1 pb1 vss 3f
cwpb2 pb2 vss 3f
cwpb3 pb3 vss 3f
* wlen runs along all 16 rows
cwwlen wlen vss 6f

* rows, row = al1 + 2 al2 + 4 al3 + 8 al4
xrow0 pa0 pb0 wlen wl0 vdd vss wl_row
xrow1 pa1 pb0 wlen wl1 vdd vss wl_row
xrow2 pa2 pb0 wlen wl2 vdd vss wl_row
xrow3 pa3 pb0 wlen wl3 vdd vss wl_row
xrow4 pa0 pb1 wlen wl4 vdd vss wl_row
xrow5 pa1 pb1 wlen wl5 vdd vss wl_row
xrow6 pa2 pb1 wlen wl6 vdd vss wl_row
xrow7 pa3 pb1 wlen wl7 vdd vss wl_row
xrow8 pa0 pb2 wlen wl8 vdd vss wl_row
xrow9 pa1 pb2 wlen wl9 vdd vss wl_row
xrow10 pa2 pb2 wlen wl10 vdd vss wl_row
xrow11 pa3 pb2 wlen wl11 vdd vss wl_row
xrow12 pa0 pb3 wlen wl12 vdd vss wl_row
xrow13 pa1 pb3 wlen wl13 vdd vss wl_row
xrow14 pa2 pb3 wlen wl14 vdd vss wl_row
xrow15 pa3 pb3 wlen wl15 vdd vss wl_row
.ends row_decoder
