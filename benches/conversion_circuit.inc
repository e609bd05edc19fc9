* Tobrel whole-circuit conversion: circuit and stimulus (included by the conversion decks)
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

* VDD; each deck brings its own VDDA source, from 0 V with PD high, as a part is powered (the
* operating point at VDDA = 0 is trivial; with everything in power-down at full VDDA it is not
* found)
vdd  vdd  0 {vdd_core}

* 1.2 V pins: CLK 1 MHz with 2 ns edges (rising at 0.5 us + k us), RST_N pulsed, PD released
* at 10 us, OSR = 3 (N = 32)
vclk  clk   0 pulse(0 {vdd_core} 500n 2n 2n 498n 1u)
vrstn rst_n 0 pwl(0 {vdd_core} 0.1u {vdd_core} 0.102u 0 1u 0 1.002u {vdd_core})
vpd   pd    0 pwl(0 {vdd_core} 10u {vdd_core} 10.002u 0)
vosr1 osr1  0 {vdd_core}
vosr0 osr0  0 {vdd_core}

* controller in Icarus through d_cosim; the clock crosses with in_low = in_high
aadc [clk rst_n pd osr1 osr0 bit bias_ok] [d_clk d_rstn d_pd d_osr1 d_osr0 d_bit d_ok] adc12
.model adc12 adc_bridge in_low={vdd_core/2} in_high={vdd_core/2}
actrl [d_clk d_rstn d_pd d_osr1 d_osr0 d_bit d_ok]
+ [d_on d_aclk d_sel2 d_sel1 d_sel0 d_rst d_run
+ c0_13 c0_12 c0_11 c0_10 c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2
+ c0_1 c0_0 c1_13 c1_12 c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4
+ c1_3 c1_2 c1_1 c1_0 c2_13 c2_12 c2_11 c2_10 c2_9 c2_8 c2_7 c2_6
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ d_valid d_ready] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tobrel_ctrl.vvp"]

* the controller's outputs as 1.2 V standard-cell drivers: 1 ns edges behind about 1 kOhm
adac [d_on d_aclk d_sel0 d_sel1 d_sel2 d_rst d_run d_valid] [o_on o_clk o_sel0 o_sel1 o_sel2 o_rst o_run valid] dac12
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
rvalid valid 0 1meg

* the down-shifted bit and bias_ok load a standard-cell input and a short route
cbit bit     0 10f
cok  bias_ok 0 10f

x1 vdd vdda 0 a_clk a_on a_sel0 a_sel1 a_sel2 a_rst a_run bit bias_ok tobrel_analog

* the codes leave the controller as logic levels for the measurement
acode [c0_13 c0_12 c0_11 c0_10 c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2
+ c0_1 c0_0 c1_13 c1_12 c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4
+ c1_3 c1_2 c1_1 c1_0 c2_13 c2_12 c2_11 c2_10 c2_9 c2_8 c2_7 c2_6
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0]
+ [vc0_13 vc0_12 vc0_11 vc0_10 vc0_9 vc0_8 vc0_7 vc0_6 vc0_5 vc0_4 vc0_3 vc0_2
+ vc0_1 vc0_0 vc1_13 vc1_12 vc1_11 vc1_10 vc1_9 vc1_8 vc1_7 vc1_6 vc1_5 vc1_4
+ vc1_3 vc1_2 vc1_1 vc1_0 vc2_13 vc2_12 vc2_11 vc2_10 vc2_9 vc2_8 vc2_7 vc2_6
+ vc2_5 vc2_4 vc2_3 vc2_2 vc2_1 vc2_0] dacc
.model dacc dac_bridge out_low=0 out_high=1
rc_vc0_13 vc0_13 0 1meg
rc_vc0_12 vc0_12 0 1meg
rc_vc0_11 vc0_11 0 1meg
rc_vc0_10 vc0_10 0 1meg
rc_vc0_9 vc0_9 0 1meg
rc_vc0_8 vc0_8 0 1meg
rc_vc0_7 vc0_7 0 1meg
rc_vc0_6 vc0_6 0 1meg
rc_vc0_5 vc0_5 0 1meg
rc_vc0_4 vc0_4 0 1meg
rc_vc0_3 vc0_3 0 1meg
rc_vc0_2 vc0_2 0 1meg
rc_vc0_1 vc0_1 0 1meg
rc_vc0_0 vc0_0 0 1meg
rc_vc1_13 vc1_13 0 1meg
rc_vc1_12 vc1_12 0 1meg
rc_vc1_11 vc1_11 0 1meg
rc_vc1_10 vc1_10 0 1meg
rc_vc1_9 vc1_9 0 1meg
rc_vc1_8 vc1_8 0 1meg
rc_vc1_7 vc1_7 0 1meg
rc_vc1_6 vc1_6 0 1meg
rc_vc1_5 vc1_5 0 1meg
rc_vc1_4 vc1_4 0 1meg
rc_vc1_3 vc1_3 0 1meg
rc_vc1_2 vc1_2 0 1meg
rc_vc1_1 vc1_1 0 1meg
rc_vc1_0 vc1_0 0 1meg
rc_vc2_13 vc2_13 0 1meg
rc_vc2_12 vc2_12 0 1meg
rc_vc2_11 vc2_11 0 1meg
rc_vc2_10 vc2_10 0 1meg
rc_vc2_9 vc2_9 0 1meg
rc_vc2_8 vc2_8 0 1meg
rc_vc2_7 vc2_7 0 1meg
rc_vc2_6 vc2_6 0 1meg
rc_vc2_5 vc2_5 0 1meg
rc_vc2_4 vc2_4 0 1meg
rc_vc2_3 vc2_3 0 1meg
rc_vc2_2 vc2_2 0 1meg
rc_vc2_1 vc2_1 0 1meg
rc_vc2_0 vc2_0 0 1meg

* VDDA charge meter: v(qdda) = -(charge drawn from VDDA) / 10 nF, integrated at the simulator's own
* time steps, so the mean current is exact between any two stored points
fdda 0 qdda vdda 1
cdda qdda 0 10n
rdda qdda 0 1e12
