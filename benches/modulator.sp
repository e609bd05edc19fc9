modulator: loop gain and phase margin of the integrator (phi2) and the two sampling followers
* Each of the three feedback loops is broken at its op-amp's output pin with a Middlebrook
* double injection (a 0 V series source and a shunt current source; the DC point is kept).
* Two copies of every circuit: A takes the voltage injection, B the current injection;
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(driver)/v(load), Ti = i(driver)/i(load).
* Loads are the real next stages with the switches static in the phase of interest:
*   integrator in phi2: C_I (two units) from vg to vo, C_S via the closed phi2e switch with its
*     left plate on vss (bit 0, the lowest feedback factor), the comparator input on vo,
*     and a 1 GOhm DC servo from vo to vg (its zero sits below 300 Hz);
*   vbe follower in phi1: C_S via the phi1 gate, right plate on vcm;
*   vref follower in phi2 with bit 1: C_S via the vref gate, right plate on a held vg (vcm);
*     the bit latch is held transparent with comp = 1 (so the phi1 gate, on the same
*     follower, is closed too: a little more switch capacitance, the conservative side).
* Bias currents and vcm from tobrel_bias (one per copy).
* Prints (benches/measure.py modulator) pm_deg (the least of three), pm_int_deg, pm_f0_deg (vbe
* follower), pm_f1_deg (vref follower) and the crossover frequencies (information).

.include spice/tobrel_bias.spice
.include spice/tobrel_opamp.spice
.include spice/tobrel_sc.spice
.include spice/tobrel_comparator.spice

.option klu

vdda va 0 {vdd}
vpd pd 0 0
vhi hi 0 {vdd}

.subckt mloops va hi pd io_int io_fbe io_fref jo_int jo_fbe jo_fref
* one copy of the three loops; io_* = op-amp output pins (driver side), jo_* = loads.
* Nothing but ideal supplies is shared between copies: the large responses of copy B must
* not reach copy A through a common source impedance.
* the inputs of the followers: core-like sources through 20 and 50 kOhm
vbe vbe00 0 0.62
rbe vbe00 vbe_k 20k
vref vref00 0 1.20
rref vref00 vref_k 50k
xbias va 0 pd ibc0 ibc1 ibc2 ibf0 ibf1 ibi vcm bok tobrel_bias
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
.ends mloops

* copy A: voltage injection (+ on the load side)
xa va hi pd ya_int ya_fbe ya_fref xa_int xa_fbe xa_fref mloops
vinja_int xa_int ya_int dc 0 ac 1
vinja_fbe xa_fbe ya_fbe dc 0 ac 1
vinja_fref xa_fref ya_fref dc 0 ac 1
* copy B: current injection into the driver side
xb va hi pd yb_int yb_fbe yb_fref xb_int xb_fbe xb_fref mloops
vinjb_int xb_int yb_int dc 0 ac 0
vinjb_fbe xb_fbe yb_fbe dc 0 ac 0
vinjb_fref xb_fref yb_fref dc 0 ac 0
iinj_int 0 yb_int dc 0 ac 1
iinj_fbe 0 yb_fbe dc 0 ac 1
iinj_fref 0 yb_fref dc 0 ac 1

* the integrator's sc latch holds its bit in these static phases: choose bit 0
.nodeset v(xa.biti)=0 v(xb.biti)=0

.control
* benches/measure.py modulator reads the three loop gains (mod_int.txt, mod_f0.txt for the vbe
* follower, mod_f1.txt for the vref follower) and prints pm_deg, the least phase margin, and each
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
.endc
.end
