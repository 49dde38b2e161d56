.subckt done_latch sae vref done vdd vss

* defined input
* the holders stay on, so nothing from the last read is left on the inputs, and the kick from sae
* (about 60 mV, well above this latch's own offset) decays only slowly during the decision
xmholdl inl vss vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores in a few ns
xmholdr inr vss vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restores in a few ns
xcinl inl vss sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35 $ kickback common-mode and small
xcinr inr vss sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35 $ kickback common-mode and small
xckick inl sae sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ sets the input

* strongarm, a copy of the sense latch's
xmtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as sense latch
xmleft left inl tail vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.4 nf=2 ad=0.5438 as=0.8156 pd=4.33 ps=6.495 $ as sense latch
xmright right inr tail vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.4 nf=2 ad=0.5438 as=0.8156 pd=4.33 ps=6.495 $ as sense latch
xmlatchln outp outn left vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as sense latch
xmlatchrn outn outp right vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as sense latch
xmlatchlp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sense latch
xmlatchrp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sense latch
xmneutl left inr left vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as sense latch
xmneutr right inl right vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as sense latch

* slow-down
* extra load on both outputs makes this latch slower than any sense latch deciding on 90 mV or more,
* so done never ends a read early, yet its own input keeps the delay bounded
xcloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ about 11 fF, sets the margin
xcloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ about 11 fF, sets the margin

* reset
xmresetop outp sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sense latch
xmreseton outn sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sense latch
xmresetl left sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sense latch
xmresetr right sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as sense latch

* resolved detect
xmresolvedpl resolved outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the sr latch
xmresolvedpr resolved outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the sr latch
xmresolvednl resolved outn resolvedmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmresolvednlb resolvedmid outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output buffer
xmbuffern buffered resolved vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmbufferp buffered resolved vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmdonen done buffered vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ timer input and wire
xmdonep done buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.25 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet
.ends
