* tobrel_sc: switched-capacitor network of the first-order incremental delta-sigma modulator
* One sampling cap C_S and C_I = 2 C_S; phi1 puts the left plate on vbe_f and the right plate on
* vcm, phi2 the right plate on vg and the left plate on vss (bit 0) or vref_f (bit 1), so vo rises
* by (V_BE - bit V_REF)/2 each cycle. The early phases open first (bottom-plate sampling).

.subckt tobrel_sc vdda vss vbe_f vref_f vcm vg vo p1 p1b p1e p1eb p2b p2e p2eb rst rstb comp bit

* C_S (top plate on the virtual-ground side) and C_I, two more units: 0.39 pF and 0.77 pF
xcs rp lp cap_cmim w=16u l=16u
xci1 vg vo cap_cmim w=16u l=16u
xci2 vg vo cap_cmim w=16u l=16u

* left plate: phi1 to the vbe follower
xs1n lp p1 vbe_f vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1p lp p1b vbe_f vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* phi2 and bit = 0: to vss
xs4 lp sl0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* phi2 and bit = 1: to the vref follower (transmission gate)
xs5n lp slr vref_f vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs5p lp slrb vref_f vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* right plate: minimum NMOS switches at vcm level, dummies on the complementary phase take back
* the channel charge of the opening switch. xs2d is wider than half of xs2 because more than half
* of xs2's charge stays on the right plate: half size left +0.72 mV at the input, 0.45 um -0.90 mV
* (SC network and integrator with ideal inputs, tt); 0.365 um is the zero.
xs2 rp p1e vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs2d rp p1eb rp vss sg13_hv_nmos w=0.365u l=0.45u ng=1 as=0.1241p ad=0.1241p ps=1.41u pd=1.41u
xs3 rp p2e vg vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs3d1 rp p2eb rp vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3d2 vg p2eb vg vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* integrator reset across C_I
xrn vg rst vo vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp vg rstb vo vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit latch, transparent only in phi1
xl1n bm p1 comp vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl1p bm p1b comp vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl2p bqb bm vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2n bqb bm vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl3p bit bqb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3n bit bqb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* feedback, closed while phi1 is low
xl4n bm p1b bit vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl4p bm p1 bit vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering: sl0 = phi2 and not bit, slr = phi2 and bit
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

* wire estimates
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
