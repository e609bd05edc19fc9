* tobrel_opamp: Miller two-stage op-amp of the Tobrel temperature sensor (IHP SG13G2, hv devices).
* The PMOS mirrors are low-voltage self-cascodes: the lower device of each stack has 16 times the
* W/L of the upper one and both gates sit on ib, so the upper device keeps about 0.15-0.2 V across
* it and the output reaches vdda - 0.3 V (the 1.5 V input common mode at 2.7 V needs it).

.subckt tobrel_opamp vdda vss inp inn out ib pd

* bias stack
XMB1 nb1 ib vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit of every mirror, moderate inversion at 1 uA
XMB2 ib ib nb1 vdda sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ self-cascode, 16x the W/L of XMB1: nb1 about 0.2 V below vdda

* tail source, cascoded
XMT1 nt1 ib vdda vdda sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u  $ 2 units: tail 2 Ib
XMT2 tail ib nt1 vdda sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u  $ cascode keeps the tail current off vdda

* input pair, body on the tail
XM1 o1 inp tail tail sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u  $ W/L 10 at 1 uA: weak inversion, low Vsg
XM2 xa inn tail tail sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* first-stage load: wide-swing cascode mirror, RX drops 0.1 V at 1 uA so XM3/XM4 keep about
* 0.2 V across them whatever o1 does; the first stage carries the gain
XRX xa x vss rppd w=0.5u l=190u b=0  $ 100 kOhm
XM3 y3 x vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3C x xa y3 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 y4 x vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4C o1 xa y4 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* second stage
XM6 out o1 vss vss sg13_hv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u  $ wide for gm at 2-12 uA
XMO1 no1 ib vdda vdda sg13_hv_pmos w=24u l=2u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u  $ 12 units: 12 Ib covers the Kuijk network's 8-15 uA with the bias PTAT
XMO2 out ib no1 vdda sg13_hv_pmos w=96u l=0.5u ng=12 as=32.64p ad=32.64p ps=200.16u pd=200.16u

* Miller compensation
XCC out nc cap_cmim w=14.1u l=14.1u  $ 0.3 pF
XMRZ nc vdda o1 vss sg13_hv_nmos w=1u l=4.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 20 kOhm in triode, above 1/gm6 at every use
* Rz is an NMOS, not an rppd: with a resistor nc reached the circuit only through the resistor
* model and the operating point was singular at nc.

* power-down
XMIP pdb pd vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD ib pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNO out pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 o1 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNT tail pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNX xa pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the tail and the mirror input go to vss too: no node floats in power-down
.ends tobrel_opamp
