* tobrel_bias: self-biased ZTC current reference with start-up, vcm_ref and bias_ok (Tobrel, IHP SG13G2).

.subckt tobrel_bias vdda vss pd ib_c0 ib_c1 ib_c2 ib_f0 ib_f1 ib_i ib_v vcm_ref bias_ok

* Delta-V_BE PTAT cell, 0.62 uA a branch. Every npn here has selft=0: at these currents its
* self-heating is below 5 mK, and with the thermal node on, the power-down operating point at
* -40 C fails (NaN in the npn's temperature limiter at zero current; opamp and bias benches)
XMP1 vgn vbp vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* mirror into side A; long for output resistance (its Vsd follows vdda)
XMP2 vbp vbp vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* diode on side B
XMN1 vgn vgn na vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN2 vbp vgn nb vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* MN1/MN2 matched, weak inversion, 16 um^2 each: their offset is an error on the 54 mV of R1
XQ1 na na vss vss npn13G2 Nx=1 selft=0
XR1 nb nq vss rppd w=0.5u l=168u b=0
* R1 ~87 kOhm (336 squares): V_T ln8 / 0.62 uA at 27 C
XQ2A nq nq vss vss npn13G2 Nx=1 selft=0
XQ2B nq nq vss vss npn13G2 Nx=1 selft=0
XQ2C nq nq vss vss npn13G2 Nx=1 selft=0
XQ2D nq nq vss vss npn13G2 Nx=1 selft=0
XQ2E nq nq vss vss npn13G2 Nx=1 selft=0
XQ2F nq nq vss vss npn13G2 Nx=1 selft=0
XQ2G nq nq vss vss npn13G2 Nx=1 selft=0
XQ2H nq nq vss vss npn13G2 Nx=1 selft=0

* CTAT branch: V_BE1 copied by MN3 onto R2
XMP5 vbc vbc vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3 vbc vgn nc vss sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
* 2x MN1 for ~2x its current: about the same density as MN1 at 27 C, so V(nc) ~ V_BE1
XR2 nc vss vss rppd w=0.5u l=1063u b=0
* R2 ~550 kOhm: I_C ~ V_BE/R2 ~1.2 uA; R2/R1 sets zero slope of I_P + I_C at 27 C

* IREF = (I_P + I_C)/2 summed into a cascoded NMOS mirror (cascode biased by RN: 0.1 V)
XMP3 gna vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP6 gna vbc vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN gna gnb vss rppd w=0.5u l=190u b=0
XMNR yr gnb vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNRC gnb gna yr vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PTAT branch for the cores: 1.5 I_P into a second cascoded NMOS mirror. A core op-amp's output
* source (12 Ib) must carry the Kuijk network's branches, which are PTAT over rppd like I_P,
* so a PTAT Ib follows that load over temperature and resistor corner (a ZTC Ib would need
* 15-17 Ib in every op-amp and break the 120 uA budget)
XMP9 gnp vbp vdda vdda sg13_hv_pmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRNP gnp gnpb vss rppd w=0.5u l=190u b=0
XMNP ypr gnpb vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNPC gnpb gnp ypr vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* outputs: each a separate cascoded copy; cores 1.15 x the PTAT branch (~1.18 uA at tt),
* buffers and integrator IREF (~1.0 uA ZTC)
XMOC0 yc0 gnpb vss vss sg13_hv_nmos w=4.6u l=4u ng=1 as=1.56p ad=1.56p ps=9.88u pd=9.88u
XMOC0C ib_c0 gnp yc0 vss sg13_hv_nmos w=9.2u l=1u ng=1 as=3.13p ad=3.13p ps=19.08u pd=19.08u
XMOC1 yc1 gnpb vss vss sg13_hv_nmos w=4.6u l=4u ng=1 as=1.56p ad=1.56p ps=9.88u pd=9.88u
XMOC1C ib_c1 gnp yc1 vss sg13_hv_nmos w=9.2u l=1u ng=1 as=3.13p ad=3.13p ps=19.08u pd=19.08u
XMOC2 yc2 gnpb vss vss sg13_hv_nmos w=4.6u l=4u ng=1 as=1.56p ad=1.56p ps=9.88u pd=9.88u
XMOC2C ib_c2 gnp yc2 vss sg13_hv_nmos w=9.2u l=1u ng=1 as=3.13p ad=3.13p ps=19.08u pd=19.08u
XMOF0 yf0 gnb vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOF0C ib_f0 gna yf0 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMOF1 yf1 gnb vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOF1C ib_f1 gna yf1 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMOI yi gnb vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOIC ib_i gna yi vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* vcm driver: IREF/2, its tail a multiple of it
XMOV yv gnb vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOVC ib_v gna yv vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vcm_ref = (I_P + I_C) x R3 (a ratio of rppd to R1, R2); only the vcm driver's gate loads it
XMP7 vcm_ref vbp vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP8 vcm_ref vbc vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR3 vcm_ref vss vss rppd w=0.5u l=1202u b=0
XCV vcm_ref vss cap_cmim w=44.7u l=44.7u
* 3 pF: each kick reaches this node through the driver's input gate, and what leaks through R3
* before the driver's tail returns stays as an error; it falls with the square of this cap

* start-up: su is pulled up by a weak always-on stack and pulled down by XMSD, whose gate is the
* cell's own vgn (about 1.4 V once any current flows, 0 V when stopped); while su is high the
* injector pulls vbp down. No copy of the cell current pulls su up, so a forced cell cannot hold
* its own start-up on
XMSU1A s1 vss vdda vdda sg13_hv_pmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMSU1B s2 vss s1 vdda sg13_hv_pmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMSU1C s3 vss s2 vdda sg13_hv_pmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMSU1D su vss s3 vdda sg13_hv_pmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMSD su vgn vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSU3 vbp su si vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSU4 si pdb vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* headroom sense for bias_ok: a copy of I_P/2 into an npn diode on a weak NMOS diode, a stack
* taller than the cell's side A, so its current collapses before the cell's when VDDA sags;
* okn is pulled down by 3x the sense current and up by I_P/2 and a weak stack (off: okn high)
XMDP dd vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQD dd dd dm vss npn13G2 Nx=1 selft=0
XMDN dm dm vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSU2 okn dm vss vss sg13_hv_nmos w=1.5u l=20u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMSP okn vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKU1A o1 vss vdda vdda sg13_hv_pmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMKU1B o2 vss o1 vdda sg13_hv_pmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMKU1C o3 vss o2 vdda sg13_hv_pmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMKU1D okn vss o3 vdda sg13_hv_pmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* bias_ok: pulled up only by a copy of the reference (I_P/2, through XMOK2 that okn low opens),
* pulled down by okn or pd, and held low by a weak always-on NMOS while the reference is off
XMOK1 okm vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOK2 bias_ok okn okm vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOK3 bias_ok okn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOK4 bias_ok pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOKWA bias_ok vdda k1 vss sg13_hv_nmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMOKWB k1 vdda k2 vss sg13_hv_nmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMOKWC k2 vdda k3 vss sg13_hv_nmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMOKWD k3 vdda k4 vss sg13_hv_nmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMOKWE k4 vdda k5 vss sg13_hv_nmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMOKWF k5 vdda k6 vss sg13_hv_nmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMOKWG k6 vdda k7 vss sg13_hv_nmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
XMOKWH k7 vdda vss vss sg13_hv_nmos w=0.3u l=50u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* weak pull-down, W/L = 0.3/400 (tens of nA against the 0.3 uA copy)

* power-down: PMOS gates, su and okn to vdda, NMOS gates and the sense stack to vss
XMIP pdb pd vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD1 vbp pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD2 vbc pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND1 vgn pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND2 gna pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND3 gnb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND6 gnp pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND7 gnpb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND5 dd pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* defines the sense stack in power-down (its npn would otherwise float at zero current)
XMPD4 su pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD5 okn pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* su high in power-down: the injector fires as soon as pd falls

* estimated wire loads (removed when the block is drawn)
cw_vbp vbp vss 3f
cw_vgn vgn vss 3f
cw_vbc vbc vss 2f
cw_na na vss 1f
cw_nb nb vss 1f
cw_nq nq vss 1f
cw_nc nc vss 1f
cw_gna gna vss 3f
cw_gnb gnb vss 3f
cw_yr yr vss 1f
cw_gnp gnp vss 3f
cw_gnpb gnpb vss 3f
cw_ypr ypr vss 1f
cw_yc0 yc0 vss 1f
cw_yc1 yc1 vss 1f
cw_yc2 yc2 vss 1f
cw_yf0 yf0 vss 1f
cw_yf1 yf1 vss 1f
cw_yi yi vss 1f
cw_ib_c0 ib_c0 vss 5f
cw_ib_c1 ib_c1 vss 5f
cw_ib_c2 ib_c2 vss 5f
cw_ib_f0 ib_f0 vss 5f
cw_ib_f1 ib_f1 vss 5f
cw_ib_i ib_i vss 5f
cw_vcm_ref vcm_ref vss 3f
cw_yv yv vss 1f
cw_ib_v ib_v vss 5f
cw_su su vss 1f
cw_okn okn vss 1f
cw_o1 o1 vss 1f
cw_o2 o2 vss 1f
cw_o3 o3 vss 1f
cw_si si vss 1f
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f
cw_s3 s3 vss 1f
cw_dd dd vss 1f
cw_dm dm vss 1f
cw_okm okm vss 1f
cw_k1 k1 vss 1f
cw_k2 k2 vss 1f
cw_k3 k3 vss 1f
cw_k4 k4 vss 1f
cw_k5 k5 vss 1f
cw_k6 k6 vss 1f
cw_k7 k7 vss 1f
cw_bias_ok bias_ok vss 3f
cw_pdb pdb vss 1f
cw_pd pd vss 3f
.ends tobrel_bias
