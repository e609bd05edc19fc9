* tobrel_mux: core multiplexer, six transmission gates, break before make (VDDA domain)

.subckt tobrel_mux vdda vss pd sel0 sel1 sel2 vbe0 vbe1 vbe2 vref0 vref1 vref2 vbe_k vref_k

* Gate k closes only while sel_k is high, pd is low and both other gates are fully open: each
* enable is a NOR of its own select's complement, pd and the other two gates' late copies ek_j,
* which fall only after the other gate's PMOS enable has risen. sel comes straight from the
* up-shifters, falling in about 5 ns and rising in about 1 ns, so without this interlock two
* cores would meet for a few ns at every core change.

* core 0
xmi0p selb0 sel0 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi0n selb0 sel0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg0p1 g0a selb0 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ four in series: twice the width
xmg0p2 g0b pd g0a vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg0p3 g0c ek1 g0b vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg0p4 en0 ek2 g0c vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg0n1 en0 selb0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg0n2 en0 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg0n3 en0 ek1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg0n4 en0 ek2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb0p enb0 en0 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb0n enb0 en0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk0p ek0 enb0 vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ late copy for the interlock only
xmk0n ek0 enb0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmt0bn vbe_k en0 vbe0 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ a follower gate is the only load: on-resistance sets no figure
xmt0bp vbe_k enb0 vbe0 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt0rn vref_k en0 vref0 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt0rp vref_k enb0 vref0 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* core 1
xmi1p selb1 sel1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1n selb1 sel1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1p1 g1a selb1 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ four in series: twice the width
xmg1p2 g1b pd g1a vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg1p3 g1c ek0 g1b vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg1p4 en1 ek2 g1c vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg1n1 en1 selb1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n2 en1 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n3 en1 ek0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg1n4 en1 ek2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1p enb1 en1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1n enb1 en1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk1p ek1 enb1 vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ late copy for the interlock only
xmk1n ek1 enb1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmt1bn vbe_k en1 vbe1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ a follower gate is the only load: on-resistance sets no figure
xmt1bp vbe_k enb1 vbe1 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt1rn vref_k en1 vref1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt1rp vref_k enb1 vref1 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* core 2
xmi2p selb2 sel2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2n selb2 sel2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2p1 g2a selb2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ four in series: twice the width
xmg2p2 g2b pd g2a vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg2p3 g2c ek0 g2b vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg2p4 en2 ek1 g2c vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg2n1 en2 selb2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n2 en2 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n3 en2 ek0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2n4 en2 ek1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2p enb2 en2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2n enb2 en2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk2p ek2 enb2 vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ late copy for the interlock only
xmk2n ek2 enb2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmt2bn vbe_k en2 vbe2 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ a follower gate is the only load: on-resistance sets no figure
xmt2bp vbe_k enb2 vbe2 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2rn vref_k en2 vref2 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt2rp vref_k enb2 vref2 vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates (vbe_k and vref_k run to the followers: longer)
cw_selb0 selb0 vss 1f
cw_g0a g0a vss 1f
cw_g0b g0b vss 1f
cw_g0c g0c vss 1f
cw_en0 en0 vss 2f
cw_enb0 enb0 vss 2f
cw_ek0 ek0 vss 2f
cw_selb1 selb1 vss 1f
cw_g1a g1a vss 1f
cw_g1b g1b vss 1f
cw_g1c g1c vss 1f
cw_en1 en1 vss 2f
cw_enb1 enb1 vss 2f
cw_ek1 ek1 vss 2f
cw_selb2 selb2 vss 1f
cw_g2a g2a vss 1f
cw_g2b g2b vss 1f
cw_g2c g2c vss 1f
cw_en2 en2 vss 2f
cw_enb2 enb2 vss 2f
cw_ek2 ek2 vss 2f
cw_vbe_k vbe_k vss 5f
cw_vref_k vref_k vss 5f
.ends tobrel_mux
