* tobrel_core: one Tobrel sensing core, parent cell, wires only.
* op-amp inp = node A (Q1), inn = node B (R_P1 to Q2), out = vref: negative feedback around the
* Kuijk network; vbe is node A
.subckt tobrel_core vdda vss ib pd vref vbe
xamp vdda vss vbe vb vref ib pd tobrel_opamp
xkj  vdda vss pd vref vbe vb tobrel_kuijk
.ends tobrel_core
