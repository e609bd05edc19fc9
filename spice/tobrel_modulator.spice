* tobrel_modulator: first-order incremental switched-capacitor delta-sigma modulator (parent,
* wires only): core mux, two unity-gain followers, SC network, integrator, comparator and
* clock generator, all in the VDDA domain.
*
* Ports: vdda vss pd clk run rst sel0 sel1 sel2 vbe0 vbe1 vbe2 vref0 vref1 vref2 ib_f0 ib_f1
*        ib_i vcm bit
*   pd, clk, run, rst, sel0..2 : VDDA-level inputs from the up-shifters (run, rst, sel change
*        just after a rising CLK edge; the clock generator retimes them to the falling edge, R4)
*   vbe0..2, vref0..2 : the three cores' outputs (they see only the mux gates, R1)
*   ib_f0, ib_f1, ib_i : bias currents pulled from the followers' and integrator's ib pins
*   vcm  : common-mode reference (integrator + input, right plate in phi1, comparator - input)
*   bit  : VDDA-level bit, valid at each rising CLK edge for the phi2 that starts there (R4)
* Current (tt, 3.3 V): two followers and the integrator (their own figures, tobrel_opamp),
*   plus clock generator and comparator about 2-3 uA; power-down: leakage only.
* Sized for: C_S 0.39 pF, C_I 0.77 pF, 1 MHz, N = 256..2048 cycles after 16 reset cycles.
* Instance names are fixed for the benches: xmux, xfbe, xfref, xint, xsc, xcmp, xclk.

.subckt tobrel_modulator vdda vss pd clk run rst sel0 sel1 sel2 vbe0 vbe1 vbe2 vref0 vref1 vref2
+ ib_f0 ib_f1 ib_i vcm bit

xclk vdda vss pd clk run rst sel0 sel1 sel2 p1 p1b p1e p1eb p2b p2e p2eb strobe rst_r rst_rb
+ run_r sel_r0 sel_r1 sel_r2 tobrel_clkgen
xmux vdda vss pd sel_r0 sel_r1 sel_r2 vbe0 vbe1 vbe2 vref0 vref1 vref2 vbe_k vref_k tobrel_mux
* followers: unity gain, output fed back to the inverting input
xfbe vdda vss vbe_k vbe_f vbe_f ib_f0 pd tobrel_opamp
xfref vdda vss vref_k vref_f vref_f ib_f1 pd tobrel_opamp
* integrator: + input on vcm, - input on the virtual ground vg, C_I inside tobrel_sc
xint vdda vss vcm vg vo ib_i pd tobrel_opamp
xsc vdda vss vbe_f vref_f vcm vg vo p1 p1b p1e p1eb p2b p2e p2eb rst_r rst_rb comp bit tobrel_sc
* comparator: 1 when the integrator output is above vcm
xcmp vdda vss vo vcm strobe comp tobrel_comparator

* wire estimates of the nets between blocks (the longer runs: follower outputs to C_S,
* the integrator output to the comparator)
cw_vbe_f vbe_f vss 5f
cw_vref_f vref_f vss 5f
cw_vo vo vss 3f
cw_comp comp vss 2f
.ends tobrel_modulator
