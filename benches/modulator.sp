modulator: loop gain and phase margin of the integrator and the two sampling followers
* Each feedback loop is broken at its op-amp's output pin with a Middlebrook double injection
* (a 0 V series source and a shunt current source; the DC point is kept). Two copies of every
* circuit: A takes the voltage injection, B the current injection;
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(driver)/v(load), Ti = i(driver)/i(load).
* Loads are the real next stages with the switches static in the phase of interest:
*   integrator in phi2 with bit 0: C_I from vg to vo, C_S through the closed phi2e switch with its
*     left plate on vss (the lowest feedback factor), the comparator on vo, and a 1 GOhm DC servo
*     from vo to vg (its zero sits below 300 Hz);
*   integrator in reset: the reset switch closes vo onto vg (feedback factor 1), phi1 holds C_S
*     on vcm, as in the wake-up wait and the settle cycles while the clock is stopped;
*   integrator in phi1: C_I alone from vg to vo (C_S is on vcm), a feedback factor near 1;
*   vbe follower in phi1: C_S via the phi1 gate, right plate on vcm;
*   vref follower in phi2 with bit 1: C_S via the vref gate, right plate on a held vg (vcm);
*     the bit latch is held transparent with comp = 1 (so the phi1 gate, on the same
*     follower, is closed too: a little more switch capacitance, the conservative side).
* Bias currents and vcm from tobrel_bias and tobrel_vcm; a second bias block feeds the two
* extra integrator copies.
* Prints (benches/measure.py modulator) pm_deg (the least of the five loops), each loop's margin
* and crossover (information).

.include spice/tobrel_bias.spice
.include spice/tobrel_vcm.spice
.include spice/tobrel_opamp.spice
.include spice/tobrel_sc.spice
.include spice/tobrel_comparator.spice

.option klu

vdda va 0 {vdd}
vpd pd 0 0
vhi hi 0 {vdd}

.subckt mloops va hi pd io_int io_fbe io_fref io_rst io_p1 jo_int jo_fbe jo_fref jo_rst jo_p1
* one copy of the three loops; io_* = op-amp output pins (driver side), jo_* = loads.
* Nothing but ideal supplies is shared between copies: the large responses of copy B must
* not reach copy A through a common source impedance.
* the inputs of the followers: core-like sources through 20 and 50 kOhm
vbe vbe00 0 0.62
rbe vbe00 vbe_k 20k
vref vref00 0 1.20
rref vref00 vref_k 50k
xbias va 0 pd ibc0 ibc1 ibc2 ibf0 ibf1 ibi ibv vcm_ref bok tobrel_bias
xvcm va 0 pd ibv vcm_ref vcm tobrel_vcm
xpc0 ibc0 ibc0 va va sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc1 ibc1 ibc1 va va sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc2 ibc2 ibc2 va va sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
rbok bok 0 10meg
* integrator in phi2, bit 0
xint va 0 vcm vgi io_int ibi pd tobrel_opamp
xsci va 0 vbei vrefi vcm vgi jo_int 0 hi 0 hi 0 hi 0 0 hi cmpi biti tobrel_sc
xcmp va 0 jo_int vcm 0 cmpi tobrel_comparator
rservo jo_int vgi 1e9
vbei vbei 0 0.62
vrefi vrefi 0 1.2
* integrator in reset, phi1 (p1 = p1e = 1, rst = 1)
xbias2 va 0 pd ibc20 ibc21 ibc22 ibr ibp ibx ibv2 vcm_ref2 bok2 tobrel_bias
xpc20 ibc20 ibc20 va va sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc21 ibc21 ibc21 va va sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc22 ibc22 ibc22 va va sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpx ibx ibx va va sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpv2 ibv2 ibv2 va va sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvr2 vcm_ref2 0 10f
rbok2 bok2 0 10meg
xintr va 0 vcm vgr io_rst ibr pd tobrel_opamp
xscr2 va 0 vbei vrefi vcm vgr jo_rst hi 0 hi 0 hi 0 hi hi 0 cmpr bitr2 tobrel_sc
xcmpr va 0 jo_rst vcm 0 cmpr tobrel_comparator
* integrator in phi1, holding its charge (rst = 0)
xintp va 0 vcm vgp io_p1 ibp pd tobrel_opamp
xscp va 0 vbei vrefi vcm vgp jo_p1 hi 0 hi 0 hi 0 hi 0 hi cmpp bitp tobrel_sc
xcmpp va 0 jo_p1 vcm 0 cmpp tobrel_comparator
rservop jo_p1 vgp 1e9
* vbe follower in phi1 (p1 = p1e = 1)
xfbe va 0 vbe_k jo_fbe io_fbe ibf0 pd tobrel_opamp
xscb va 0 jo_fbe vrefb vcm vcm vob hi 0 hi 0 hi 0 hi 0 hi cmpb bitb tobrel_sc
vrefb vrefb 0 1.2
cob vob 0 10f
rcmpb cmpb 0 10meg
* vref follower in phi2 with bit 1, right plate on a held vg (vcm); latch transparent
xfref va 0 vref_k jo_fref io_fref ibf1 pd tobrel_opamp
xscr va 0 jo_fref jo_fref vcm vcm vor hi 0 0 hi 0 hi 0 0 hi hi bitr tobrel_sc
cor vor 0 10f
* wiring of the follower outputs to C_S (as in tobrel_modulator)
cw_fbe jo_fbe 0 5f
cw_fref jo_fref 0 5f
cw_int jo_int 0 3f
cw_rst jo_rst 0 3f
cw_p1 jo_p1 0 3f
.ends mloops

* copy A: voltage injection (+ on the load side)
xa va hi pd ya_int ya_fbe ya_fref ya_rst ya_p1 xa_int xa_fbe xa_fref xa_rst xa_p1 mloops
vinja_int xa_int ya_int dc 0 ac 1
vinja_fbe xa_fbe ya_fbe dc 0 ac 1
vinja_fref xa_fref ya_fref dc 0 ac 1
vinja_rst xa_rst ya_rst dc 0 ac 1
vinja_p1 xa_p1 ya_p1 dc 0 ac 1
* copy B: current injection into the driver side
xb va hi pd yb_int yb_fbe yb_fref yb_rst yb_p1 xb_int xb_fbe xb_fref xb_rst xb_p1 mloops
vinjb_int xb_int yb_int dc 0 ac 0
vinjb_fbe xb_fbe yb_fbe dc 0 ac 0
vinjb_fref xb_fref yb_fref dc 0 ac 0
vinjb_rst xb_rst yb_rst dc 0 ac 0
vinjb_p1 xb_p1 yb_p1 dc 0 ac 0
iinj_int 0 yb_int dc 0 ac 1
iinj_fbe 0 yb_fbe dc 0 ac 1
iinj_fref 0 yb_fref dc 0 ac 1
iinj_rst 0 yb_rst dc 0 ac 1
iinj_p1 0 yb_p1 dc 0 ac 1

* the integrator's sc latch holds its bit in these static phases: choose bit 0
.nodeset v(xa.biti)=0 v(xb.biti)=0

.control
* benches/measure.py modulator reads the five loop gains (mod_int.txt, mod_rst.txt, mod_p1.txt
* for the integrator, mod_f0.txt for the vbe follower, mod_f1.txt for the vref follower) and
* prints pm_deg, the least phase margin, and each
set wr_singlescale
set wr_vecnames
ac dec 40 1e3 1e9
* loop int
let tv = -v(ya_int)/v(xa_int)
let ix = -i(vinjb_int)
let iy = 1 + i(vinjb_int)
let tt = (tv*(iy/ix) - 1)/(tv + iy/ix + 2)
let tre = real(tt)
let tim = imag(tt)
wrdata mod_int.txt tre tim
let tdb = db(tt)
meas ac tdc_int find tdb at=1e3
echo "t_dc_int_db = $&tdc_int"
* loop fbe
let tv = -v(ya_fbe)/v(xa_fbe)
let ix = -i(vinjb_fbe)
let iy = 1 + i(vinjb_fbe)
let tt = (tv*(iy/ix) - 1)/(tv + iy/ix + 2)
let tre = real(tt)
let tim = imag(tt)
wrdata mod_f0.txt tre tim
let tdb = db(tt)
meas ac tdc_fbe find tdb at=1e3
echo "t_dc_fbe_db = $&tdc_fbe"
* loop fref
let tv = -v(ya_fref)/v(xa_fref)
let ix = -i(vinjb_fref)
let iy = 1 + i(vinjb_fref)
let tt = (tv*(iy/ix) - 1)/(tv + iy/ix + 2)
let tre = real(tt)
let tim = imag(tt)
wrdata mod_f1.txt tre tim
let tdb = db(tt)
meas ac tdc_fref find tdb at=1e3
echo "t_dc_fref_db = $&tdc_fref"
* loop rst
let tv = -v(ya_rst)/v(xa_rst)
let ix = -i(vinjb_rst)
let iy = 1 + i(vinjb_rst)
let tt = (tv*(iy/ix) - 1)/(tv + iy/ix + 2)
let tre = real(tt)
let tim = imag(tt)
wrdata mod_rst.txt tre tim
let tdb = db(tt)
meas ac tdc_rst find tdb at=1e3
echo "t_dc_rst_db = $&tdc_rst"
* loop p1
let tv = -v(ya_p1)/v(xa_p1)
let ix = -i(vinjb_p1)
let iy = 1 + i(vinjb_p1)
let tt = (tv*(iy/ix) - 1)/(tv + iy/ix + 2)
let tre = real(tt)
let tim = imag(tt)
wrdata mod_p1.txt tre tim
let tdb = db(tt)
meas ac tdc_p1 find tdb at=1e3
echo "t_dc_p1_db = $&tdc_p1"
.endc
.end
