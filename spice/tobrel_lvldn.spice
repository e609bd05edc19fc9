* tobrel_lvldn: VDDA (2.7-3.6 V) logic to VDD (1.08-1.32 V) logic down-shifter.
*
* Ports: vdd vdda vss in out
*   in  : VDDA-level input (bit, bias_ok); out : VDD-level copy of in
*   vdda: not used by a device (kept so that both shifters share one port order)
* Current: none static (two CMOS inverters on VDD); leakage under 0.5 nA at ff_hot.
* Sized for: VDD 1.08 V at ss, -40 C (hv |Vt| about 0.74 V, so 0.34 V of overdrive at least)
*   to 1.32 V at ff, 125 C; delay well under 100 ns into a standard-cell input.
*
* The first inverter runs on VDD with its gates at VDDA level: the hv gate oxide takes VDDA,
* and with in = VDDA its PMOS sees Vgs = VDD - VDDA > 0, so it is off hard.

.subckt tobrel_lvldn vdd vdda vss in out

xmp1 inb in vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn1 inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* second inverter restores polarity and drives the core-logic input
xmp2 out inb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 out inb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
cw_inb inb vss 1f
cw_out out vss 2f
.ends tobrel_lvldn
