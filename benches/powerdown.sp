Tobrel powerdown: VDDA current of the whole macro in power-down, from a transient
* Circuit 1: the whole macro, controller by d_cosim, PD high with CLK toggling at 1 MHz: the
* controller holds a_on low and gates the analog clock (R2).
* Circuit 2: the analog alone with VDD absent (0 V): every controller output is at 0 V, and the
* a_on shifter must read power-down by itself (R9).
* Figures: current_na (circuit 1) and current_vdd_off_na (circuit 2), the mean VDDA current over
* 40 us after 60 us of settling (VDDA powers up from 0 V in the first 5 us).
.include spice/tobrel_analog.spice
.include spice/tobrel_core.spice
.include spice/tobrel_modulator.spice
.include spice/tobrel_opamp.spice
.include spice/tobrel_kuijk.spice
.include spice/tobrel_bias.spice
.include spice/tobrel_vcm.spice
.include spice/tobrel_mux.spice
.include spice/tobrel_sc.spice
.include spice/tobrel_comparator.spice
.include spice/tobrel_clkgen.spice
.include spice/tobrel_lvlup.spice
.include spice/tobrel_lvldn.spice

* KLU: SPARSE fills in on the extraction's coupling capacitors. No rshunt here: its pA at every
* node would sit on the pA-scale power-down current.
.option klu

* ---- circuit 1: the macro in power-down ----
vdda1 vdda1 0 pwl(0 0 5u {vdd})
vdd1  vdd1  0 {vdd_core}
vclk  clk   0 pulse(0 {vdd_core} 500n 2n 2n 498n 1u)
vrstn rst_n 0 pwl(0 {vdd_core} 0.1u {vdd_core} 0.102u 0 1u 0 1.002u {vdd_core})
vpd   pd    0 {vdd_core}
vosr1 osr1  0 {vdd_core}
vosr0 osr0  0 {vdd_core}
aadc [clk rst_n pd osr1 osr0 bit bias_ok] [d_clk d_rstn d_pd d_osr1 d_osr0 d_bit d_ok] adc12
.model adc12 adc_bridge in_low={vdd_core/2} in_high={vdd_core/2}
actrl [d_clk d_rstn d_pd d_osr1 d_osr0 d_bit d_ok]
+ [d_on d_aclk d_sel2 d_sel1 d_sel0 d_rst d_run
+  c0_13 c0_12 c0_11 c0_10 c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+  c1_13 c1_12 c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+  c2_13 c2_12 c2_11 c2_10 c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+  d_valid d_ready] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tobrel_ctrl.vvp"]
adac [d_on d_aclk d_sel0 d_sel1 d_sel2 d_rst d_run] [o_on o_clk o_sel0 o_sel1 o_sel2 o_rst o_run] dac12
.model dac12 dac_bridge out_low=0 out_high={vdd_core} t_rise=1n t_fall=1n
ro_on   o_on   a_on   1k
ro_clk  o_clk  a_clk  1k
ro_sel0 o_sel0 a_sel0 1k
ro_sel1 o_sel1 a_sel1 1k
ro_sel2 o_sel2 a_sel2 1k
ro_rst  o_rst  a_rst  1k
ro_run  o_run  a_run  1k
cw_on   a_on   0 10f
cw_clk  a_clk  0 10f
cw_sel0 a_sel0 0 10f
cw_sel1 a_sel1 0 10f
cw_sel2 a_sel2 0 10f
cw_rst  a_rst  0 10f
cw_run  a_run  0 10f
cbit bit     0 10f
cok  bias_ok 0 10f
x1 vdd1 vdda1 0 a_clk a_on a_sel0 a_sel1 a_sel2 a_rst a_run bit bias_ok tobrel_analog

* ---- circuit 2: VDD absent; the unpowered controller's outputs sit at 0 V through their drivers ----
vdda2 vdda2 0 pwl(0 0 5u {vdd})
vdd2  vdd2  0 0
r2_on   b_on   0 1k
r2_clk  b_clk  0 1k
r2_sel0 b_sel0 0 1k
r2_sel1 b_sel1 0 1k
r2_sel2 b_sel2 0 1k
r2_rst  b_rst  0 1k
r2_run  b_run  0 1k
c2_bit  b_bit  0 10f
c2_ok   b_ok   0 10f
x2 vdd2 vdda2 0 b_clk b_on b_sel0 b_sel1 b_sel2 b_rst b_run b_bit b_ok tobrel_analog

.save i(vdda1) i(vdda2) v(a_on) v(a_clk)
.control
tran 100n 100u
meas tran i1 avg i(vdda1) from=60u to=100u
meas tran i2 avg i(vdda2) from=60u to=100u
meas tran aclk_max max v(a_clk) from=5u to=100u
let current_na = -i1 * 1e9
let current_vdd_off_na = -i2 * 1e9
echo "current_na = $&current_na"
echo "current_vdd_off_na = $&current_vdd_off_na"
echo "gated_clock_max_v = $&aclk_max"
.endc
.end
