Tobrel sample: what the sampling cap holds at the end of each phase, and a core change from a failed core
* Core 0 and a failed core 2 (its V_REF shorted to VDDA) with the bias block and the vcm driver,
* the mux, followers, SC network, integrator and comparator of tobrel_modulator, driven from the
* 1.2 V side through the real up-shifters as the controller drives them: the integrator in reset
* from power-up with core 2 selected, a core change to core 0 at 40 us (a falling CLK edge), 16
* settle cycles with the clock stopped, then eight conversion cycles from 56 us.
* benches/measure.py sample reads sample.txt and prints error_uv, the worst of the errors below,
* and each part: the charge that C_S holds when its right plate opens (p1e or p2e falling),
* v(lp) - v(rp), against the same difference with everything static at the end of the settle
* cycles (phi1 held for 16 us): V_BE against v(vbe_f) - v(vcm), V_REF against v(vref_f) - v(vg),
* the bit-0 phase against -v(vg). Static offsets of the followers and the integrator, which the
* model carries, are in both and cancel. vcm_error_uv: vcm at each phase end against the same
* static vcm. disturb_vref_mv and disturb_vbe_mv: how far core 0's V_REF and V_BE move when the
* mux leaves the failed core for core 0.
.include spice/tobrel_core.spice
.include spice/tobrel_modulator.spice

vdda vdda 0 pwl(0 0 5u {vdd})
vdd  vdd  0 {vdd_core}

* the controller's outputs: 1.2 V standard-cell drivers, 1 ns edges behind about 1 kOhm
von  s_on  0 pwl(0 0 10u 0 10.001u {vdd_core})
vrst s_rst 0 pwl(0 {vdd_core} 56u {vdd_core} 56.001u 0)
vrun s_run 0 pwl(0 0 56u 0 56.001u {vdd_core} 64u {vdd_core} 64.001u 0)
vs0  s_sel0 0 pwl(0 0 40u 0 40.001u {vdd_core})
vs2  s_sel2 0 pwl(0 {vdd_core} 40u {vdd_core} 40.001u 0)
vclk s_clk 0 pulse(0 {vdd_core} 56.5u 1n 1n 499n 1u)
ron  s_on   a_on   1k
rrst s_rst  a_rst  1k
rrun s_run  a_run  1k
rs0  s_sel0 a_sel0 1k
rs2  s_sel2 a_sel2 1k
rclk s_clk  a_clk  1k
con  a_on   0 10f
crst a_rst  0 10f
crun a_run  0 10f
cs0  a_sel0 0 10f
cs2  a_sel2 0 10f
cclk a_clk  0 10f

xup_on  vdd vdda 0 a_on   on_h   pd     tobrel_lvlup
xup_rst vdd vdda 0 a_rst  rst_h  rst_hb tobrel_lvlup
xup_run vdd vdda 0 a_run  run_h  run_hb tobrel_lvlup
xup_s0  vdd vdda 0 a_sel0 sel0_h sel0_hb tobrel_lvlup
xup_s1  vdd vdda 0 0      sel1_h sel1_hb tobrel_lvlup
xup_s2  vdd vdda 0 a_sel2 sel2_h sel2_hb tobrel_lvlup
xup_clk vdd vdda 0 a_clk  clk_h  clk_hb tobrel_lvlup

xbias vdda 0 pd ib_c0 ib_c1 ib_c2 ib_f0 ib_f1 ib_i ib_v vcm_ref bias_ok tobrel_bias
xvcm vdda 0 pd ib_v vcm_ref vcm tobrel_vcm
xcore0 vdda 0 ib_c0 pd vref0 vbe0 tobrel_core
xcore2 vdda 0 ib_c2 pd vref2 vbe2 tobrel_core
* the failed core: its V_REF shorted to the supply
rfail vref2 vdda 100
* core 1 is not simulated: its mux inputs sit near its levels, its bias output in a diode load
rvbe1 vbe1 0 1meg
rvref1 vref1 0 1meg
xl1 ib_c1 ib_c1 vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cok bias_ok 0 5f

xmod vdda 0 pd clk_h run_h rst_h sel0_h sel1_h sel2_h vbe0 vbe1 vbe2 vref0 vref1 vref2
+ ib_f0 ib_f1 ib_i vcm bit_h tobrel_modulator
cbit bit_h 0 5f

* the routes of the analog top
cw_vref0 vref0 0 15f
cw_vbe0 vbe0 0 15f
cw_vref2 vref2 0 15f
cw_vbe2 vbe2 0 15f
cw_vcm vcm 0 10f

.option klu
.save v(xmod.p1e) v(xmod.p2e) v(xmod.xsc.lp) v(xmod.xsc.rp) v(xmod.vbe_f) v(xmod.vref_f)
.save v(xmod.vg) v(vcm) v(vbe0) v(vref0) v(vdda)
.control
* a 2 ns maximum step: with the 10 ns default the step after a CLK edge collapses at the
* up-shifter's latch nodes in the second cycle, at every corner
tran 10n 64.2u 0 2n
set wr_singlescale
set wr_vecnames
wrdata sample.txt v(xmod.p1e) v(xmod.p2e) v(xmod.xsc.lp) v(xmod.xsc.rp) v(xmod.vbe_f)
+ v(xmod.vref_f) v(xmod.vg) v(vcm) v(vbe0) v(vref0) v(vdda)
* the instants the measurement needs: the core change and the end of the static settle
echo "t_change = 40e-6" > sample.in
echo "t_static = 55.9e-6" >> sample.in
.endc
.end
