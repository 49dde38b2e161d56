.subckt done_latch sae vref done vdd vss

* sampled inputs
xmholdl inl vss vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdr inr vss vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinl inl vss sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
xcinr inr vss sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
xckick inl sae sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* strongarm
xmtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmleft left inl tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmright right inr tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmlatchln outp outn left vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmlatchrn outn outp right vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmlatchlp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlatchrp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset
xmresetop outp sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmreseton outn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmresetl left sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmresetr right sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* resolved detect
xmresolvedpl resolved outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmresolvedpr resolved outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmresolvednl resolved outn resolvedmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmresolvednlb resolvedmid outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
xmbuffern buffered resolved vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbufferp buffered resolved vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdonen done buffered vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmdonep done buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.25 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends
