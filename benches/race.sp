Tobrel race: the clock generator behind its real up-shifters, controls launched at falling CLK edges
* The controller's outputs as it drives them: the gated analog clock (pulses only while a
* conversion runs) and a_run, a_rst, a_sel from falling-edge registers, each through a 1.2 V
* standard-cell-like driver (1 ns edges behind 1 kOhm). Two conversions of three clock pulses,
* with a core select before the first. Four copies take the data 0, 0.3, 1 and 5 ns late.
* The clock generator drives its real loads (SC network, comparator) and the mux takes sel.
* benches/measure.py race reads race.txt: margin_ns, the least time between a control change and
* a phase edge on the VDDA side; nonoverlap_ns; bottom_plate_lead_ns; the strobe order.
.include spice/tobrel_lvlup.spice
.include spice/tobrel_clkgen.spice
.include spice/tobrel_sc.spice
.include spice/tobrel_comparator.spice
.include spice/tobrel_mux.spice

* KLU: the SPARSE solver finds no operating point for the clock generator (doc/design-notes.md)
.option klu

* VDDA from 0 V in 1 us with PD held and the analog stand-ins rising with it, as a part is
* powered: at full VDDA the level shifters' and the clock generator's latches leave no operating
* point at ss, -40 C, 3.6 V, and at VDDA = 0 with the stand-ins already up only the transient
* fallback finds one
vdda vdda 0 pwl(0 0 1u {vdd})
vdd vdd 0 {vdd_core}

.subckt race_copy vdd vdda vss skew=0
* 1.2 V side: gated clock and the falling-edge launched controls
vclk oclk vss pwl(0 0 4500n 0 4501n {vdd_core} 5000n {vdd_core} 5001n 0 5500n 0 5501n {vdd_core} 6000n {vdd_core} 6001n 0 6500n 0 6501n {vdd_core} 7000n {vdd_core} 7001n 0 11500n 0 11501n {vdd_core} 12000n {vdd_core} 12001n 0 12500n 0 12501n {vdd_core} 13000n {vdd_core} 13001n 0 13500n 0 13501n {vdd_core} 14000n {vdd_core} 14001n 0)
vrun orun vss pwl(0 0 {4000n+skew} 0 {4001n+skew} {vdd_core} {8000n+skew} {vdd_core} {8001n+skew} 0 {11000n+skew} 0 {11001n+skew} {vdd_core} {15000n+skew} {vdd_core} {15001n+skew} 0)
vrst orst vss pwl(0 {vdd_core} {4000n+skew} {vdd_core} {4001n+skew} 0 {8000n+skew} 0 {8001n+skew} {vdd_core} {11000n+skew} {vdd_core} {11001n+skew} 0 {15000n+skew} 0 {15001n+skew} {vdd_core})
vsel0 osel0 vss pwl(0 0 {2000n+skew} 0 {2001n+skew} {vdd_core} {8000n+skew} {vdd_core} {8001n+skew} 0)
vsel1 osel1 vss pwl(0 0 {8000n+skew} 0 {8001n+skew} {vdd_core} {15000n+skew} {vdd_core} {15001n+skew} 0)
vsel2 osel2 vss pwl(0 0 {15000n+skew} 0 {15001n+skew} {vdd_core})
von oon vss pwl(0 0 1.2u 0 1.201u {vdd_core})
rclk oclk a_clk 1k
rrun orun a_run 1k
rrst orst a_rst 1k
rsel0 osel0 a_sel0 1k
rsel1 osel1 a_sel1 1k
rsel2 osel2 a_sel2 1k
ron oon a_on 1k
cw_clk a_clk vss 10f
cw_run a_run vss 10f
cw_rst a_rst vss 10f
cw_sel0 a_sel0 vss 10f
cw_sel1 a_sel1 vss 10f
cw_sel2 a_sel2 vss 10f
cw_on a_on vss 10f

* up-shifters as in tobrel_analog
xup_on vdd vdda vss a_on on_h pd tobrel_lvlup
xup_clk vdd vdda vss a_clk clk_h clk_hb tobrel_lvlup
xup_s0 vdd vdda vss a_sel0 sel0_h sel0_hb tobrel_lvlup
xup_s1 vdd vdda vss a_sel1 sel1_h sel1_hb tobrel_lvlup
xup_s2 vdd vdda vss a_sel2 sel2_h sel2_hb tobrel_lvlup
xup_rst vdd vdda vss a_rst rst_h rst_hb tobrel_lvlup
xup_run vdd vdda vss a_run run_h run_hb tobrel_lvlup
cw_pd pd vss 20f
cw_clk_h clk_h vss 10f

* clock generator and its loads, as in tobrel_modulator
xclk vdda vss pd clk_h run_h rst_h p1 p1b p1e p1eb p2b p2e p2eb strobe rstb tobrel_clkgen
xsc vdda vss vbe_f vref_f vcm vg vo p1 p1b p1e p1eb p2b p2e p2eb rst_h rstb comp bit tobrel_sc
xcmp vdda vss vo vcm strobe comp tobrel_comparator
xmux vdda vss pd sel0_h sel1_h sel2_h vbe0 vbe1 vbe2 vref0 vref1 vref2 vbe_k vref_k tobrel_mux
cfk vbe_k vss 50f
crk vref_k vss 50f

* analog levels: followers, vcm driver and integrator output stood in by sources behind 1 kOhm
vbf vbf0 vss pwl(0 0 1u 0.65)
rbf vbf0 vbe_f 1k
vrf vrf0 vss pwl(0 0 1u 1.1)
rrf vrf0 vref_f 1k
vcm vcm0 vss pwl(0 0 1u 1.1)
rcm vcm0 vcm 1k
vvo vo0 vss pwl(0 0 1u 1.12)
rvo vo0 vo 1k
rvg vg vcm 100k
vc0 vbe0 vss pwl(0 0 1u 0.65)
vc1 vbe1 vss pwl(0 0 1u 0.66)
vc2 vbe2 vss pwl(0 0 1u 0.64)
vr0 vref0 vss pwl(0 0 1u 1.06)
vr1 vref1 vss pwl(0 0 1u 1.07)
vr2 vref2 vss pwl(0 0 1u 1.05)
.ends race_copy

xc0 vdd vdda 0 race_copy skew=0
xc1 vdd vdda 0 race_copy skew=0.3n
xc2 vdd vdda 0 race_copy skew=1n
xc3 vdd vdda 0 race_copy skew=5n

.control
set wr_singlescale
set wr_vecnames
* a 2 ns maximum step: with the 10 ns default the step after a CLK edge collapsed at a phase
* node at tt (6.05 us, 50 ns after a falling edge)
tran 10n 16u 1.5u 2n
* benches/measure.py race reads these: per copy the controls and the phases at the VDDA side
let supply = v(vdda)[0]
echo "vdda = $&supply" > race.in
echo "copies = 4" >> race.in
wrdata race.txt v(xc0.run_h) v(xc0.rst_h) v(xc0.sel0_h) v(xc0.sel1_h) v(xc0.sel2_h) v(xc0.p1e) v(xc0.p1) v(xc0.p2e) v(xc0.xclk.p2) v(xc0.strobe)
+ v(xc1.run_h) v(xc1.rst_h) v(xc1.sel0_h) v(xc1.sel1_h) v(xc1.sel2_h) v(xc1.p1e) v(xc1.p1) v(xc1.p2e) v(xc1.xclk.p2) v(xc1.strobe)
+ v(xc2.run_h) v(xc2.rst_h) v(xc2.sel0_h) v(xc2.sel1_h) v(xc2.sel2_h) v(xc2.p1e) v(xc2.p1) v(xc2.p2e) v(xc2.xclk.p2) v(xc2.strobe)
+ v(xc3.run_h) v(xc3.rst_h) v(xc3.sel0_h) v(xc3.sel1_h) v(xc3.sel2_h) v(xc3.p1e) v(xc3.p1) v(xc3.p2e) v(xc3.xclk.p2) v(xc3.strobe)
.endc
.end
