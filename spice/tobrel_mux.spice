* tobrel_mux: core multiplexer, six transmission gates (VDDA domain).
*
* Ports: vdda vss pd sel0 sel1 sel2 vbe0 vbe1 vbe2 vref0 vref1 vref2 vbe_k vref_k
*   sel0..2 : one-hot VDDA-level select (retimed by the clock generator); pd: 1 = power-down
*   vbe_k, vref_k : to the two follower inputs (gates only: no DC load on a core, R1)
*   gate k closed only while sel_k = 1 and pd = 0; pd or no sel: all six open
* Current: none static (CMOS gating); leakage under 1 nA at ff_hot.
* Sized for: V_BE 0.45-0.9 V and V_REF 1.0-1.3 V at VDDA 2.7-3.6 V; the load is a follower's
*   gate (tens of fF), so on-resistance only sets a settling time far below the 16 reset
*   cycles; 1/0.45 um NMOS with 2/0.45 um PMOS keep both halves conducting over that range.

.subckt tobrel_mux vdda vss pd sel0 sel1 sel2 vbe0 vbe1 vbe2 vref0 vref1 vref2 vbe_k vref_k

* gating: en_k = nor(selb_k, pd) = sel_k and not pd; enb_k = not en_k
* core 0
xmi0p selb0 sel0 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi0n selb0 sel0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg0p1 g0n selb0 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg0p2 en0 pd g0n vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg0n1 en0 selb0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg0n2 en0 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb0p enb0 en0 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb0n enb0 en0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt0bn vbe_k en0 vbe0 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt0bp vbe_k enb0 vbe0 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0rn vref_k en0 vref0 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt0rp vref_k enb0 vref0 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* core 1
xmi1p selb1 sel1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1n selb1 sel1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1p1 g1n selb1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg1p2 en1 pd g1n vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg1n1 en1 selb1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n2 en1 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1p enb1 en1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1n enb1 en1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt1bn vbe_k en1 vbe1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt1bp vbe_k enb1 vbe1 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1rn vref_k en1 vref1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt1rp vref_k enb1 vref1 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* core 2
xmi2p selb2 sel2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2n selb2 sel2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p1 g2n selb2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg2p2 en2 pd g2n vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmg2n1 en2 selb2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n2 en2 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2p enb2 en2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2n enb2 en2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt2bn vbe_k en2 vbe2 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2bp vbe_k enb2 vbe2 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2rn vref_k en2 vref2 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2rp vref_k enb2 vref2 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates (vbe_k and vref_k run to the followers: longer)
cw_selb0 selb0 vss 1f
cw_g0n g0n vss 1f
cw_en0 en0 vss 2f
cw_enb0 enb0 vss 2f
cw_selb1 selb1 vss 1f
cw_g1n g1n vss 1f
cw_en1 en1 vss 2f
cw_enb1 enb1 vss 2f
cw_selb2 selb2 vss 1f
cw_g2n g2n vss 1f
cw_en2 en2 vss 2f
cw_enb2 enb2 vss 2f
cw_vbe_k vbe_k vss 5f
cw_vref_k vref_k vss 5f
.ends tobrel_mux
