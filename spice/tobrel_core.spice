* tobrel_core: one Tobrel sensing core, parent cell, wires only.
* Ports: vdda vss ib pd vref vbe
*   ib   : bias pin of the op-amp; the bias block pulls about 1 uA out of it
*   pd   : power-down, VDDA level, high = off (op-amp pulls vref to vss, start-up off)
*   vref : V_REF = V_BE + (R_P2/R_P1) dV_BE, about 1.19 V
*   vbe  : V_BE of Q1 (node A of the Kuijk network)
* Current: about 14 uA at 27 C (two branches of about 4 uA fed through vref, op-amp about 6 uA).
* Sized for: V_REF box drift <= 120 ppm/C (centred +40..+60 at tt), loop phase margin >= 55 deg,
*   start-up whatever the sign of the op-amp offset.
* Loop: op-amp inp = node A (Q1, 1x), inn = node B (R_P1 to Q2, 8x), out = vref: negative feedback,
*   net feedback factor about 0.05.
.subckt tobrel_core vdda vss ib pd vref vbe
xamp vdda vss vbe vb vref ib pd tobrel_opamp
xkj  vdda vss pd vref vbe vb tobrel_kuijk
.ends tobrel_core
