sevrow power bench: calibration at 20 MHz, then words 0 to 31 in order at 1 MHz

.include $ROOT/spice/sevrow.spice
.include $ROOT/build/flow/ctrl_delays.inc
.include $ROOT/benches/ctrl_cosim.inc
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sevrow_ctrl.vvp"] delay={ctrl_output_delay}

* supplies: the macro's parts and the controller
vdd vdd 0 pwl(0 0 50n {vdd})
vddsl vdd_sl 0 pwl(0 0 50n {vdd})
vddwl vdd_wl 0 pwl(0 0 50n {vdd})
vddrep vdd_rep 0 pwl(0 0 50n {vdd})
vdden vdd_en 0 pwl(0 0 50n {vdd})
vddbl vdd_bl 0 pwl(0 0 50n {vdd})
vddsense vdd_sense 0 pwl(0 0 50n {vdd})
vddl vddl 0 pwl(0 0 50n {vdd})
.include $ROOT/benches/fixture.inc

* clock
* The 20 MHz calibration clock stops at the falling edge on which READY rises, so every read after
* READY is one of the 1 MHz reads. Its source ends after 40 pulses, because a free-running source
* keeps placing breakpoints every 25 ns and holds the step small through the idle microseconds.
vfast fastsrc 0 pulse(0 {vdd} 100n 0.2n 0.2n 24.8n 50n 40)
vslow slowsrc 0 pulse(0 {vdd} 2200n 0.2n 0.2n 499.8n 1000n)
xgate ready fastsrc 0 0 vddb vddb fastgated sky130_fd_sc_hd__and2b_1
xmerge fastgated slowsrc 0 0 vddb vddb clkin sky130_fd_sc_hd__or2_1

* reset released at 190 ns, pd low throughout
vrst rstsrc 0 pwl(0 0 190n 0 190.2n {vdd})
vpd pdsrc 0 0
xbpd pdsrc 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2

* address counter at 1 MHz, bit k toggles on the falling edge before slow rise 2^k
va0 as0 0 pulse(0 {vdd} 2700n 0.2n 0.2n 999.8n 2u)
va1 as1 0 pulse(0 {vdd} 3700n 0.2n 0.2n 1999.8n 4u)
va2 as2 0 pulse(0 {vdd} 5700n 0.2n 0.2n 3999.8n 8u)
va3 as3 0 pulse(0 {vdd} 9700n 0.2n 0.2n 7999.8n 16u)
va4 as4 0 pulse(0 {vdd} 17700n 0.2n 0.2n 15999.8n 32u)
xba0 as0 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_2
xba1 as1 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_2
xba2 as2 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_2
xba3 as3 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_2
xba4 as4 0 0 vddb vddb a4 sky130_fd_sc_hd__buf_2

* macro, each part on its own supply
xdut clk rst_n pd a0 a1 a2 a3 a4 cal ca0 ca1 ca2 ca3 ca4 tap0 tap1 tap2 vref
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 clkg
+ vdd vdd_sl vdd_wl vdd_rep vdd_en vdd_bl vdd_sense 0 sevrow_parts

* controller on its own supply
xctrl clkg rst_n pd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ cal ca0 ca1 ca2 ca3 ca4 tap0 tap1 tap2 ready fault vddl 0 ctrl_cosim

.save v(vdd) v(vrefs) i(vref) i(vdd) i(vddsl) i(vddwl) i(vddrep) i(vdden) i(vddbl) i(vddsense) v(clk) v(rst_n) v(pd) v(ready) v(fault) v(tap2) v(tap1) v(tap0) v(a4) v(a3) v(a2) v(a1) v(a0) v(xdut.sae)
+ v(dout0) v(xdut.bl0) v(xdut.xs0.ref) v(dout1) v(xdut.bl1) v(xdut.xs1.ref) v(dout2) v(xdut.bl2) v(xdut.xs2.ref) v(dout3) v(xdut.bl3) v(xdut.xs3.ref) v(dout4) v(xdut.bl4) v(xdut.xs4.ref) v(dout5) v(xdut.bl5) v(xdut.xs5.ref) v(dout6) v(xdut.bl6) v(xdut.xs6.ref) v(dout7) v(xdut.bl7) v(xdut.xs7.ref) v(dout8) v(xdut.bl8) v(xdut.xs8.ref) v(dout9) v(xdut.bl9) v(xdut.xs9.ref) v(dout10) v(xdut.bl10) v(xdut.xs10.ref) v(dout11) v(xdut.bl11) v(xdut.xs11.ref) v(dout12) v(xdut.bl12) v(xdut.xs12.ref) v(dout13) v(xdut.bl13) v(xdut.xs13.ref) v(dout14) v(xdut.bl14) v(xdut.xs14.ref) v(dout15) v(xdut.bl15) v(xdut.xs15.ref)
+ v(xdut.xs0.outp) v(xdut.xs0.outn) v(xdut.xs1.outp) v(xdut.xs1.outn) v(xdut.xs2.outp) v(xdut.xs2.outn) v(xdut.xs3.outp) v(xdut.xs3.outn) v(xdut.xs4.outp) v(xdut.xs4.outn) v(xdut.xs5.outp) v(xdut.xs5.outn) v(xdut.xs6.outp) v(xdut.xs6.outn) v(xdut.xs7.outp) v(xdut.xs7.outn) v(xdut.xs8.outp) v(xdut.xs8.outn) v(xdut.xs9.outp) v(xdut.xs9.outn) v(xdut.xs10.outp) v(xdut.xs10.outn) v(xdut.xs11.outp) v(xdut.xs11.outn) v(xdut.xs12.outp) v(xdut.xs12.outn) v(xdut.xs13.outp) v(xdut.xs13.outn) v(xdut.xs14.outp) v(xdut.xs14.outn) v(xdut.xs15.outp) v(xdut.xs15.outn)

* gear: trapezoidal integration rings on the latch nodes
* klu gives the same figures as the default solver in less time
.option method=gear klu

.control
set num_threads=1
* 10 ns steps in the idle stretches, breakpoints refine the edges
tran 0.05n 34200n 0 10n uic

* macro supplies and vref, over exactly 32 periods of the 1 MHz clock
let etotal = 0
foreach part vdd vddsl vddwl vddrep vdden vddbl vddsense
  let p_$part = -v(vdd) * i($part)
  meas tran e_$part integ p_$part from=2200n to=34200n
  let etotal = etotal + e_$part
end
let p_vref = -v(vrefs) * i(vref)
meas tran e_vref integ p_vref from=2200n to=34200n
let etotal = etotal + e_vref
let avg_uw = etotal / 32u * 1e6
let energy_pj = etotal / 32 * 1e12
echo "avg_uw = $&avg_uw"
echo "energy_pj = $&energy_pj"

* energy per read by part
let part_pj = e_vdd / 32 * 1e12
echo "energy_rest_pj = $&part_pj"
let part_pj = e_vddsl / 32 * 1e12
echo "energy_sourcelines_pj = $&part_pj"
let part_pj = e_vddwl / 32 * 1e12
echo "energy_wordline_pj = $&part_pj"
let part_pj = e_vddrep / 32 * 1e12
echo "energy_replica_pj = $&part_pj"
let part_pj = e_vdden / 32 * 1e12
echo "energy_enable_pj = $&part_pj"
let part_pj = e_vddbl / 32 * 1e12
echo "energy_bitlines_pj = $&part_pj"
let part_pj = e_vddsense / 32 * 1e12
echo "energy_sense_pj = $&part_pj"
let part_pj = e_vref / 32 * 1e12
echo "energy_vref_pj = $&part_pj"

* leakage between reads: pd low and clk low, after the last read's source lines have settled
let i_macro = -(i(vdd) + i(vddsl) + i(vddwl) + i(vddrep) + i(vdden) + i(vddbl) + i(vddsense) + i(vref))
meas tran q_idle integ i_macro from=33750n to=34150n
let idle_ua = q_idle / 400n * 1e6
echo "idle_ua = $&idle_ua"

let sae = v(xdut.sae)
let dout0 = v(dout0)
let bl0 = v(xdut.bl0)
let ref0 = v(xdut.xs0.ref)
let dout1 = v(dout1)
let bl1 = v(xdut.bl1)
let ref1 = v(xdut.xs1.ref)
let dout2 = v(dout2)
let bl2 = v(xdut.bl2)
let ref2 = v(xdut.xs2.ref)
let dout3 = v(dout3)
let bl3 = v(xdut.bl3)
let ref3 = v(xdut.xs3.ref)
let dout4 = v(dout4)
let bl4 = v(xdut.bl4)
let ref4 = v(xdut.xs4.ref)
let dout5 = v(dout5)
let bl5 = v(xdut.bl5)
let ref5 = v(xdut.xs5.ref)
let dout6 = v(dout6)
let bl6 = v(xdut.bl6)
let ref6 = v(xdut.xs6.ref)
let dout7 = v(dout7)
let bl7 = v(xdut.bl7)
let ref7 = v(xdut.xs7.ref)
let dout8 = v(dout8)
let bl8 = v(xdut.bl8)
let ref8 = v(xdut.xs8.ref)
let dout9 = v(dout9)
let bl9 = v(xdut.bl9)
let ref9 = v(xdut.xs9.ref)
let dout10 = v(dout10)
let bl10 = v(xdut.bl10)
let ref10 = v(xdut.xs10.ref)
let dout11 = v(dout11)
let bl11 = v(xdut.bl11)
let ref11 = v(xdut.xs11.ref)
let dout12 = v(dout12)
let bl12 = v(xdut.bl12)
let ref12 = v(xdut.xs12.ref)
let dout13 = v(dout13)
let bl13 = v(xdut.bl13)
let ref13 = v(xdut.xs13.ref)
let dout14 = v(dout14)
let bl14 = v(xdut.bl14)
let ref14 = v(xdut.xs14.ref)
let dout15 = v(dout15)
let bl15 = v(xdut.bl15)
let ref15 = v(xdut.xs15.ref)
let outp0 = v(xdut.xs0.outp)
let outn0 = v(xdut.xs0.outn)
let outp1 = v(xdut.xs1.outp)
let outn1 = v(xdut.xs1.outn)
let outp2 = v(xdut.xs2.outp)
let outn2 = v(xdut.xs2.outn)
let outp3 = v(xdut.xs3.outp)
let outn3 = v(xdut.xs3.outn)
let outp4 = v(xdut.xs4.outp)
let outn4 = v(xdut.xs4.outn)
let outp5 = v(xdut.xs5.outp)
let outn5 = v(xdut.xs5.outn)
let outp6 = v(xdut.xs6.outp)
let outn6 = v(xdut.xs6.outn)
let outp7 = v(xdut.xs7.outp)
let outn7 = v(xdut.xs7.outn)
let outp8 = v(xdut.xs8.outp)
let outn8 = v(xdut.xs8.outn)
let outp9 = v(xdut.xs9.outp)
let outn9 = v(xdut.xs9.outn)
let outp10 = v(xdut.xs10.outp)
let outn10 = v(xdut.xs10.outn)
let outp11 = v(xdut.xs11.outp)
let outn11 = v(xdut.xs11.outn)
let outp12 = v(xdut.xs12.outp)
let outn12 = v(xdut.xs12.outn)
let outp13 = v(xdut.xs13.outp)
let outn13 = v(xdut.xs13.outn)
let outp14 = v(xdut.xs14.outp)
let outn14 = v(xdut.xs14.outn)
let outp15 = v(xdut.xs15.outp)
let outn15 = v(xdut.xs15.outn)
set wr_singlescale
set wr_vecnames
wrdata power.data vdd clk rst_n pd ready fault tap2 tap1 tap0 a4 a3 a2 a1 a0 sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 outp0 outn0 outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6 outp7 outn7 outp8 outn8 outp9 outn9 outp10 outn10 outp11 outn11 outp12 outn12 outp13 outn13 outp14 outn14 outp15 outn15
quit
.endc
.end
