* tobrel_sc: switched-capacitor network of the first-order incremental delta-sigma modulator:
* one sampling cap C_S, integrating cap C_I = 2 C_S, reset switch, bottom-plate switching,
* minimum right-plate switches with half-size dummies (R7), and the bit latch (R3).
*
* Ports: vdda vss vbe_f vref_f vcm vg vo p1 p1b p1e p1eb p2b p2e p2eb rst rstb comp bit
*   vbe_f, vref_f : follower outputs (V_BE 0.45-0.9 V, V_REF 1.0-1.3 V)
*   vcm           : common-mode reference (1.0-1.3 V, from the bias block)
*   vg            : integrator virtual ground (op-amp inverting input); vo: integrator output
*   p1 p1b p1e p1eb p2b p2e p2eb : phases from tobrel_clkgen (VDDA logic)
*   rst, rstb     : integrator reset (switch across C_I closed while rst = 1)
*   comp          : comparator output; bit: latched bit (transparent in phi1 only, R3)
* Operation: phi1: left plate lp on vbe_f, right plate rp on vcm. phi1e opens first, then
*   phi1. phi2: rp on vg, lp on vss (bit = 0) or vref_f (bit = 1); phi2e opens first, then
*   phi2. Charge per cycle C_S (V_BE - bit V_REF) into C_I: vo rises by (V_BE - bit V_REF)/2,
*   so bit = 1 when vo > vcm keeps vo near vcm and count V_REF ~ N V_BE.
* Current: none static; switching charge only (C_S V_REF at 1 MHz is 0.5 uA from the
*   followers, not from this block's supply).
* Sized for: C_S = 16 x 16 um cap_cmim = 0.39 pF (0.2-0.5 pF plan; 0.4 pF makes 1 fC of
*   residual injection 0.2 % of C_S V_REF); C_I = two more units of the same size, separate
*   instances, 0.77 pF (C_S/C_I = 1/2, vo within vcm +/- 0.45 V); right-plate switches at
*   0.6/0.45 um (R7: about 1 fC of channel charge, each with half-size dummies, 0.3/0.45 um,
*   on the complementary phase); left-plate and reset switches 1/0.45 NMOS with 2/0.45 PMOS
*   (settle 0.4 pF to 10 uV within 100 ns at ss, -40 C, 2.7 V).

.subckt tobrel_sc vdda vss vbe_f vref_f vcm vg vo p1 p1b p1e p1eb p2b p2e p2eb rst rstb comp bit

* ---- capacitors: C_S (top plate PLUS on the virtual-ground side) and C_I = 2 units
xcs rp lp cap_cmim w=16u l=16u
xci1 vg vo cap_cmim w=16u l=16u
xci2 vg vo cap_cmim w=16u l=16u

* ---- left plate: phi1 to the vbe follower (transmission gate)
xs1n lp p1 vbe_f vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1p lp p1b vbe_f vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* phi2 and bit = 0: to vss
xs4 lp sl0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* phi2 and bit = 1: to the vref follower (transmission gate)
xs5n lp slr vref_f vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs5p lp slrb vref_f vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- right plate (R7): minimum NMOS switches at vcm level, half-size dummies on the
* complementary phase take back the channel charge of the opening switch
xs2 rp p1e vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs2d rp p1eb rp vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3 rp p2e vg vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs3d1 rp p2eb rp vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3d2 vg p2eb vg vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- integrator reset across C_I (closed while rst)
xrn vg rst vo vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp vg rstb vo vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- bit latch, transparent only in phi1 (R3): comp -> bm -> bqb -> bq
xl1n bm p1 comp vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl1p bm p1b comp vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl2p bqb bm vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2n bqb bm vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl3p bit bqb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3n bit bqb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* feedback, closed while phi1 is low
xl4n bm p1b bit vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl4p bm p1 bit vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- steering: sl0 = nor(p2b, bit) = phi2 and not bit; slr = nor(p2b, bqb) = phi2 and bit
xg0p1 g0 p2b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg0p2 sl0 bit g0 vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg0n1 sl0 p2b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg0n2 sl0 bit vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg1p1 g1 p2b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg1p2 slr bqb g1 vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg1n1 slr p2b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg1n2 slr bqb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg2p slrb slr vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2n slrb slr vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- wire estimates
cw_lp lp vss 3f
cw_rp rp vss 3f
cw_vg vg vss 3f
cw_vo vo vss 3f
cw_bm bm vss 1f
cw_bqb bqb vss 1f
cw_bit bit vss 2f
cw_g0 g0 vss 1f
cw_g1 g1 vss 1f
cw_sl0 sl0 vss 1f
cw_slr slr vss 1f
cw_slrb slrb vss 1f
.ends tobrel_sc
