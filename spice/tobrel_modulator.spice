* tobrel_modulator: first-order incremental switched-capacitor delta-sigma modulator (wires only)
* Instance names are fixed for the benches: xmux, xfbe, xfref, xint, xsc, xcmp, xclk.

.subckt tobrel_modulator vdda vss pd clk run rst sel0 sel1 sel2 vbe0 vbe1 vbe2 vref0 vref1 vref2
+ ib_f0 ib_f1 ib_i vcm bit

xclk vdda vss pd clk run rst p1 p1b p1e p1eb p2b p2e p2eb strobe rstb tobrel_clkgen
xmux vdda vss pd sel0 sel1 sel2 vbe0 vbe1 vbe2 vref0 vref1 vref2 vbe_k vref_k tobrel_mux

* followers: unity gain, output fed back to the inverting input
xfbe vdda vss vbe_k vbe_f vbe_f ib_f0 pd tobrel_opamp
xfref vdda vss vref_k vref_f vref_f ib_f1 pd tobrel_opamp

* integrator: + input on vcm, - input on the virtual ground vg, C_I inside tobrel_sc
xint vdda vss vcm vg vo ib_i pd tobrel_opamp
xsc vdda vss vbe_f vref_f vcm vg vo p1 p1b p1e p1eb p2b p2e p2eb rst rstb comp bit tobrel_sc

* comparator: 1 when the integrator output is above vcm
xcmp vdda vss vo vcm strobe comp tobrel_comparator

* wire estimates: follower outputs to C_S, integrator output to the comparator
cw_vbe_f vbe_f vss 5f
cw_vref_f vref_f vss 5f
cw_vo vo vss 3f
cw_comp comp vss 2f
.ends tobrel_modulator
