* tobrel_opamp: Miller two-stage op-amp of the Tobrel temperature sensor (IHP SG13G2, hv devices).
* One cell for three uses: the sensing-core loop (out drives V_REF ~1.19 V into the Kuijk network,
* sourcing 8-15 uA over the corners), the two unity-gain sampling buffers and the SC integrator.
*
* Ports: vdda vss inp inn out ib pd
*   inp/inn  PMOS input pair, common mode 0.4-1.5 V at VDDA 2.7 V, -40 C (inp is non-inverting)
*   out      NMOS common-source output with a cascoded PMOS current source (sources up to 12 Ib)
*   ib       gate of the diode-connected PMOS bias stack; the bias block pulls Ib out of this pin
*            to vss (buffers and integrator: IREF ~1 uA ZTC; cores: ~1.18 uA PTAT at tt, which
*            tracks the Kuijk load). Every branch is a ratio of Ib: tail 2 Ib, second stage 12 Ib.
*   pd       VDDA-level power-down, high = off: ib pulled to vdda (every PMOS off), the tail, the
*            mirror input, the first-stage node and out pulled to vss. Leakage only (< 4 nA ff_hot).
* Current: 15 Ib from vdda. opamp bench, tt: 14.8 uA for a buffer or the integrator, 17.8 uA for
*   a core, of which the Kuijk network's 10.9 uA leave through out.
* Sized for: DC gain >= 70 dB at the core load (the Kuijk network at 1.19 V) and at the buffer
*   and integrator loads; input offset change <= 50 uV per volt of VDDA (cascoded tail and
*   second-stage source, design review R6); unity-gain PM >= 55 deg with 0.6 pF load; loop PM at
*   beta ~0.1. Cc = 0.3 pF with Rz ~20 kOhm (Rz > 1/gm6 at every use: the zero lands in the left
*   half plane). opamp bench, tt / ss_cold / ff_hot: core gain 73.4 / 70.4 / 70.4 dB, offset change
*   3.6 / 8.5 / 7.1 uV/V, buffer 7.0 / 7.2 / 6.6 MHz at 64.8 / 69.9 / 64.2 deg.
*
* PMOS mirrors are low-voltage self-cascodes: the bottom (cascode) device of each stack has 16x the
* W/L of the top one and both gates sit on ib, so the top device keeps ~0.15-0.2 V across it and the
* output compliance reaches vdda - ~0.3 V (needed for the 1.5 V input common mode at 2.7 V).

.subckt tobrel_opamp vdda vss inp inn out ib pd

* ---- bias stack: Ib enters here (unit: top W/L = 2u/2u, cascode 8u/0.5u)
XMB1 nb1 ib vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* top of the diode stack, moderate inversion at 1 uA for matching to the copies below
XMB2 ib ib nb1 vdda sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* self-cascode device, 16x W/L of XMB1: sets nb1 ~0.2 V below vdda

* ---- tail source, 2 Ib, cascoded (R6: the tail current must not follow vdda)
XMT1 nt1 ib vdda vdda sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* 2 units of XMB1
XMT2 tail ib nt1 vdda sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
* 2 units of XMB2

* ---- input pair, 1 uA each, W/L 20 for weak inversion (gm/Id, low Vsg); body tied to the tail
XM1 o1 inp tail tail sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* non-inverting input; drain on the first-stage output
XM2 xa inn tail tail sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* inverting input; drain on the mirror input

* ---- first-stage NMOS load: wide-swing cascode mirror biased by a resistor. The input current
*      enters xa (cascode gates) and drops RX (100 kOhm at 1 uA = 0.1 V) to x (gates of M3/M4), so
*      M3/M4 keep ~0.2 V across them whatever o1 does: the first stage sees gm*ro^2, the mirror
*      stays balanced, and the first stage carries the gain (the core's load leaves the second
*      stage only ~15-20 dB)
XRX xa x vss rppd w=0.5u l=190u b=0
XM3 y3 x vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3C x xa y3 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 y4 x vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4C o1 xa y4 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- second stage: NMOS common source, wide for gm at 2-12 uA (weak to moderate inversion)
XM6 out o1 vss vss sg13_hv_nmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u

* ---- second-stage source, 12 Ib, cascoded (R6). In the core it must exceed the Kuijk network's
*      two branches (8-15 uA over the corners): the cores get a PTAT Ib from the bias block, so
*      12 Ib follows that load over temperature and resistor corner with 2-7 uA left for XM6
XMO1 no1 ib vdda vdda sg13_hv_pmos w=24u l=2u ng=12 as=8.16p ad=8.16p ps=56.16u pd=56.16u
* 12 units of XMB1
XMO2 out ib no1 vdda sg13_hv_pmos w=96u l=0.5u ng=12 as=32.64p ad=32.64p ps=200.16u pd=200.16u
* 12 units of XMB2

* ---- Miller compensation: Cc 0.3 pF (14.1 x 14.1 um MIM) with Rz ~20 kOhm, an NMOS in triode
*      (gate on vdda). An rppd here left nc tied to the circuit only through the resistor model,
*      and the operating point failed ("singular matrix: check node nc", opamp bench, tt)
XCC out nc cap_cmim w=14.1u l=14.1u
XMRZ nc vdda o1 vss sg13_hv_nmos w=1u l=4.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- power-down: local inverter, ib to vdda, o1 and out to vss
XMIP pdb pd vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD ib pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pulls every PMOS gate to vdda when pd is high
XMNO out pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* out to vss in power-down
XMN1 o1 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds the second stage off in power-down
XMNT tail pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNX xa pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail and mirror input to vss: no floating node in power-down (the input pair stays off)

* ---- estimated wire loads (removed when the block is drawn)
cw_ib ib vss 3f
cw_nb1 nb1 vss 1f
cw_nt1 nt1 vss 1f
cw_tail tail vss 2f
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_x x vss 1f
cw_xa xa vss 1f
cw_y3 y3 vss 1f
cw_y4 y4 vss 1f
cw_o1 o1 vss 2f
cw_nc nc vss 1f
cw_no1 no1 vss 2f
cw_out out vss 3f
cw_pdb pdb vss 1f
cw_pd pd vss 2f
.ends tobrel_opamp
