* tobrel_comparator: StrongARM latch comparator with an SR latch, VDDA domain.
*
* Ports: vdda vss inp inn strobe bit
*   inp, inn : inputs (integrator output and vcm: 0.6-1.8 V)
*   strobe   : VDDA logic; low = reset (precharge to vss), rising edge = decide
*   bit      : VDDA logic, 1 when inp > inn at the last rising strobe edge; held while strobe low
* Current: dynamic only, about 0.2 uA average at 1 MHz and 3.3 V (about 0.5 pJ a decision);
*   no static path in either strobe state (leakage only, under 2 nA at ff_hot).
* Sized for: decision in under 10 ns for 1 mV at ss, -40 C, 2.7 V; offset of a first-order
*   loop's comparator (< 50 mV, benign) so modest 2/0.45 um input devices; inputs from 0.6 to
*   1.8 V, hence PMOS inputs with the tail on VDDA (at least 0.9 V of source-gate voltage).
*
* Topology (the StrongARM upside down, PMOS input): strobe high turns the PMOS tail on; the
* input pair charges p/q; the PMOS then NMOS cross pair regenerates on op/oq. The side with
* the LOWER input voltage wins, so oq rises when inp > inn. strobe low resets dp, dq, op, oq to
* vss. Inverters buffer op/oq (equal loads on both sides) into a NAND SR latch.

.subckt tobrel_comparator vdda vss inp inn strobe bit

* strobe inverter: stb = not strobe (gates the tail PMOS and the reset NMOS)
xmps stb strobe vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmns stb strobe vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail switch
xmt t stb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input pair: separate matched devices
xm1 dp inp t vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 dq inn t vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled PMOS (sources on p, q) and NMOS
xm3 op oq dp vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 oq op dq vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 op oq vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm6 oq op vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset switches to vss while strobe is low
xmr1 op stb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2 oq stb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr3 dp stb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr4 dq stb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffers, equal on both sides: np = not op, nq = not oq (both high in reset)
xmp7 np op vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn7 np op vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp8 nq oq vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn8 nq oq vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NAND SR latch: s = nq low sets q = 1 (inp > inn); r = np low sets q = 0
* q = nand(nq, qb); xmn10 is 1.2 um against 1 um on the other side: a defined power-up
* state (q = 0) for the operating point, no effect on a decision
xmp9 q nq vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp10 q qb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn9 q nq n9 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn10 n9 qb vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* qb = nand(np, q)
xmp11 qb np vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp12 qb q vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn11 qb np n11 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn12 n11 q vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output buffer: bit = q through two inverters (keeps the latch load fixed)
xmp13 bitb q vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn13 bitb q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp14 bit bitb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn14 bit bitb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
cw_stb stb vss 2f
cw_t t vss 1f
cw_dp dp vss 1f
cw_dq dq vss 1f
cw_op op vss 1f
cw_oq oq vss 1f
cw_np np vss 1f
cw_nq nq vss 1f
cw_q q vss 1f
cw_qb qb vss 1f
cw_n9 n9 vss 1f
cw_n11 n11 vss 1f
cw_bitb bitb vss 1f
cw_bit bit vss 2f
.ends tobrel_comparator
