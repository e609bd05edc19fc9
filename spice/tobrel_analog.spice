* tobrel_analog: the analog top of the Tobrel temperature sensor (parent, wires only)
* pd is outb of the a_on shifter, so a missing VDD reads as power-down.

.subckt tobrel_analog vdd vdda vss a_clk a_on a_sel0 a_sel1 a_sel2 a_rst a_run bit bias_ok

* 1.2 V to VDDA
xup_on   vdd vdda vss a_on   on_h   pd     tobrel_lvlup
xup_clk  vdd vdda vss a_clk  clk_h  clk_hb tobrel_lvlup
xup_s0   vdd vdda vss a_sel0 sel0_h sel0_hb tobrel_lvlup
xup_s1   vdd vdda vss a_sel1 sel1_h sel1_hb tobrel_lvlup
xup_s2   vdd vdda vss a_sel2 sel2_h sel2_hb tobrel_lvlup
xup_rst  vdd vdda vss a_rst  rst_h  rst_hb tobrel_lvlup
xup_run  vdd vdda vss a_run  run_h  run_hb tobrel_lvlup

* bias and vcm driver
xbias vdda vss pd ib_c0 ib_c1 ib_c2 ib_f0 ib_f1 ib_i ib_v vcm_ref bias_ok_h tobrel_bias
xvcm vdda vss pd ib_v vcm_ref vcm tobrel_vcm

* three sensing cores
xcore0 vdda vss ib_c0 pd vref0 vbe0 tobrel_core
xcore1 vdda vss ib_c1 pd vref1 vbe1 tobrel_core
xcore2 vdda vss ib_c2 pd vref2 vbe2 tobrel_core

* modulator
xmod vdda vss pd clk_h run_h rst_h sel0_h sel1_h sel2_h vbe0 vbe1 vbe2 vref0 vref1 vref2
+ ib_f0 ib_f1 ib_i vcm bit_h tobrel_modulator

* VDDA to 1.2 V
xdn_bit vdd vdda vss bit_h     bit     tobrel_lvldn
xdn_ok  vdd vdda vss bias_ok_h bias_ok tobrel_lvldn

* wire estimates: top-level routes of 100-300 um
cw_pd    pd    vss 20f
cw_clk_h clk_h vss 10f
cw_vref0 vref0 vss 15f
cw_vref1 vref1 vss 15f
cw_vref2 vref2 vss 15f
cw_vbe0  vbe0  vss 15f
cw_vbe1  vbe1  vss 15f
cw_vbe2  vbe2  vss 15f
cw_vcm   vcm   vss 10f
cw_bit   bit   vss 10f
cw_ok    bias_ok vss 10f

.ends tobrel_analog
