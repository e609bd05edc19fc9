* tobrel_vcm: vcm driver, a single-stage PMOS-input follower of vcm_ref (Tobrel, IHP SG13G2).

.subckt tobrel_vcm vdda vss pd ib vcm_ref vcm

* bias diode: the bias block pulls ib_v (about 0.5 uA) out of this pin
XMB ib ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, 7 units of XMB: 3.5 uA slews a 0.33 pC kick off 0.9 pF in under 100 ns
XMT tail ib vdda vdda sg13_hv_pmos w=14u l=4u ng=7 as=4.76p ad=4.76p ps=30.04u pd=30.04u

* input pair, wide for gm at 1.75 uA each. Bodies on vdda, not on the tail: the tail jumps with
* every kick, and a body on it couples the jump through the gate into vcm_ref
XM1 xd vcm_ref tail vdda sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XM2 vcm vcm tail vdda sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* nmos mirror load, short of area so its pole stays far above gm/C
XM3 xd xd vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 vcm xd vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* decoupling, 0.5 pF: the only compensation. More cap shrinks the kick but slows the linear
* settling as C/gm; with 1 pF the 50 uV came only at the very end of phi1 at ss_cold
XCD vcm vss cap_cmim w=18u l=18u

* power-down: ib to vdda, vcm, tail and mirror to vss
XMIP pdb pd vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD ib pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO vcm pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNT tail pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNX xd pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads (removed when the block is drawn)
cw_ib ib vss 3f
cw_tail tail vss 2f
cw_xd xd vss 1f
cw_vcm_ref vcm_ref vss 3f
cw_vcm vcm vss 10f
cw_pdb pdb vss 1f
cw_pd pd vss 2f
.ends tobrel_vcm
