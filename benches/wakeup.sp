Tobrel wakeup: bias and three cores, loaded by the mux, released from power-down through the real up-shifter
* Figure (benches/measure.py wakeup): time_us, from the release of a_on on the 1.2 V side (PD released) until every core's
* V_REF is within 1 mV of its final value (R11: the release passes the real tobrel_lvlup from VDD,
* so VDDA 3.6 V with VDD 1.08 V at slow and cold, and 1.32 V at fast and hot, are both crossed).
* Run by signoff at each corner for VDDA 2.7 and 3.6 V and -40 and 125 C.
.include spice/tobrel_core.spice
.include spice/tobrel_opamp.spice
.include spice/tobrel_kuijk.spice
.include spice/tobrel_bias.spice
.include spice/tobrel_vcm.spice
.include spice/tobrel_lvlup.spice
.include spice/tobrel_mux.spice

* KLU: SPARSE fills in on the extraction's coupling capacitors.
.option klu

.param t_rel = 20u
* VDDA from 0 V in 5 us with PD high, as a part is powered: in power-down at full VDDA no
* operating point is found at ff, -40 C, 2.7 V with wcs bipolars
vdda vdda 0 pwl(0 0 5u {vdd})
vdd  vdd  0 {vdd_core}
* the controller's a_on: a 1.2 V standard-cell output, 2 ns edge, about 1 kOhm
von a_on_src 0 pwl(0 0 {t_rel} 0 {t_rel+2n} {vdd_core})
ron a_on_src a_on 1k
* t_rel as a node, so that the control block writes the deck's own value for measure.py
vtrel trel 0 {t_rel}
con a_on 0 5f
xup vdd vdda 0 a_on on_h pd tobrel_lvlup

xbias vdda 0 pd ib_c0 ib_c1 ib_c2 ib_f0 ib_f1 ib_i ib_v vcm_ref bias_ok tobrel_bias
xvcm vdda 0 pd ib_v vcm_ref vcm tobrel_vcm
xcore0 vdda 0 ib_c0 pd vref0 vbe0 tobrel_core
xcore1 vdda 0 ib_c1 pd vref1 vbe1 tobrel_core
xcore2 vdda 0 ib_c2 pd vref2 vbe2 tobrel_core
* the mux loads the cores with its gates, all open (no core selected)
xmux vdda 0 pd 0 0 0 vbe0 vbe1 vbe2 vref0 vref1 vref2 vbe_k vref_k tobrel_mux
* the followers' inputs behind the mux (gate and wiring)
cfk vbe_k 0 50f
crk vref_k 0 50f
* bias loads: the follower and integrator op-amps' ib pins are stood in by their diode loads
* inside tobrel_opamp; unused outputs here sink into PMOS diodes of the same size
xlf0 vdda 0 0 0 nf0 ib_f0 pd tobrel_opamp
xlf1 vdda 0 0 0 nf1 ib_f1 pd tobrel_opamp
xli  vdda 0 0 0 ni  ib_i  pd tobrel_opamp
cvcm vcm 0 0.5p

.save v(vref0) v(vref1) v(vref2) v(trel)
.control
set wr_singlescale
set wr_vecnames
tran 20n 140u
* benches/measure.py wakeup reads these: the time after t_rel at which the last V_REF
* settles within 1 mV of its final value, every core started (final V_REF >= 0.9 V)
wrdata wakeup.txt v(vref0) v(vref1) v(vref2)
let t_rel = v(trel)[0]
echo "t_rel = $&t_rel" > wakeup.in
.endc
.end
