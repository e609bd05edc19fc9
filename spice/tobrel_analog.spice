* tobrel_analog: the analog top of the Tobrel temperature sensor (parent, wires only).
* Bias, three sensing cores, the modulator and the level shifters between the 1.2 V controller
* and the VDDA domain.
*
* Ports
*   vdd      1.2 V core supply (controller side of the shifters)
*   vdda     analog supply, 2.7-3.6 V
*   vss      common ground
*   a_clk    gated 1 MHz conversion clock from the controller (VDD level)
*   a_on     analog on, the complement of power-down (VDD level): low, or VDD absent, is off (R9)
*   a_sel0..2  one-hot core select (VDD level)
*   a_rst    integrator reset and settle (VDD level)
*   a_run    integrate (VDD level)
*   bit      modulator bit to the controller (VDD level)
*   bias_ok  bias running, to the controller (VDD level)
*
* Inside VDDA, pd = outb of the a_on shifter, so a missing VDD reads as power-down; the clock
* generator forces run = 0 and sel = 000 while pd is high (R9).
* Core outputs: xcore0..2 nodes vref0..2 and vbe0..2 are probed by the benches as v(x1.vref0).

.subckt tobrel_analog vdd vdda vss a_clk a_on a_sel0 a_sel1 a_sel2 a_rst a_run bit bias_ok

* ---- 1.2 V -> VDDA: seven up-shifters ----
xup_on   vdd vdda vss a_on   on_h   pd     tobrel_lvlup
xup_clk  vdd vdda vss a_clk  clk_h  clk_hb tobrel_lvlup
xup_s0   vdd vdda vss a_sel0 sel0_h sel0_hb tobrel_lvlup
xup_s1   vdd vdda vss a_sel1 sel1_h sel1_hb tobrel_lvlup
xup_s2   vdd vdda vss a_sel2 sel2_h sel2_hb tobrel_lvlup
xup_rst  vdd vdda vss a_rst  rst_h  rst_hb tobrel_lvlup
xup_run  vdd vdda vss a_run  run_h  run_hb tobrel_lvlup

* ---- bias: currents for the three core op-amps, the two followers and the integrator ----
xbias vdda vss pd ib_c0 ib_c1 ib_c2 ib_f0 ib_f1 ib_i vcm bias_ok_h tobrel_bias

* ---- three sensing cores (triple modular redundancy) ----
xcore0 vdda vss ib_c0 pd vref0 vbe0 tobrel_core
xcore1 vdda vss ib_c1 pd vref1 vbe1 tobrel_core
xcore2 vdda vss ib_c2 pd vref2 vbe2 tobrel_core

* ---- modulator: mux, followers, SC network, integrator, comparator, clock generator ----
xmod vdda vss pd clk_h run_h rst_h sel0_h sel1_h sel2_h vbe0 vbe1 vbe2 vref0 vref1 vref2
+ ib_f0 ib_f1 ib_i vcm bit_h tobrel_modulator

* ---- VDDA -> 1.2 V: two down-shifters ----
xdn_bit vdd vdda vss bit_h     bit     tobrel_lvldn
xdn_ok  vdd vdda vss bias_ok_h bias_ok tobrel_lvldn

* Estimated wire loads of the top-level routes (about 100-300 um of Metal2/3 at ~0.1 fF/um).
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
