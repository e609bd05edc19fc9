Tobrel loop: phase margin of one sensing core's loop, broken at the op-amp output
* The core's two leaves wired as in tobrel_core, with a probe between the op-amp output (o)
* and the Kuijk network's vref (r): vinj in series and iinj into r, both 0 at DC, so the
* loop keeps its operating point. Middlebrook's double injection:
*   run 1 (vinj = 1): Tv = -v(o)/v(r);  run 2 (iinj = 1): Ti = -i_f/i_l, i_f from o to r,
*   i_l = i_f + iinj into the network; T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Bias from tobrel_bias (its other outputs loaded like op-amp ib pins); vref and vbe carry
* the mux gate load (5 fF each).
* Prints: pm_deg = 180 + phase(T) at |T| = 1; crossover_hz, dc_gain_db and the operating
*         point (vref_op_v, vbe_op_v: the loop must be running, not held at 0) as information.
.include spice/tobrel_bias.spice
.include spice/tobrel_vcm.spice
.include spice/tobrel_opamp.spice
.include spice/tobrel_kuijk.spice

* KLU: SPARSE fills in on the extraction's coupling capacitors.
.option klu

vdda vdda 0 {vdd}
rpd pd 0 1k
xbias vdda 0 pd ib0 ib1 ib2 ibf0 ibf1 ibi ibv vcm_ref bias_ok tobrel_bias
xvcm vdda 0 pd ibv vcm_ref vcm tobrel_vcm
xl1  ib1  ib1  vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2  ib2  ib2  vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlf0 ibf0 ibf0 vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlf1 ibf1 ibf1 vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xli  ibi  ibi  vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cvcm vcm 0 1p
cbok bias_ok 0 5f

* one core: op-amp inp = vbe (node A), inn = vb (node B), out = o; Kuijk network from r
xamp vdda 0 vbe vb o ib0 pd tobrel_opamp
vinj r o dc 0 ac 1
iinj 0 r dc 0 ac 0
xkj  vdda 0 pd r vbe vb tobrel_kuijk
cm_vref r 0 5f
cm_vbe vbe 0 5f

.control
* operating point by a 100 us transient from power-on (the start-up circuits act as on silicon):
* plain Newton, gmin and source stepping end in NaN at ff_hot with the core's start-up loop
optran 0 0 0 50n 100u 0
save v(o) v(r) i(vinj) v(vbe)
op
let vop = v(r)
let vbop = v(vbe)
set vops = "$&vop"
set vbops = "$&vbop"
ac dec 40 1 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1 1g
let tv = -ac1.v(o) / ac1.v(r)
let iff = -i(vinj)
let ti = -iff / (iff + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
* benches/measure.py loop reads T(jf) and prints pm_deg (180 + phase of T where |T| falls
* through 1, the phase unwrapped from DC) and the crossover frequency
let tre = real(t)
let tim = imag(t)
set wr_singlescale
set wr_vecnames
wrdata loop.txt tre tim
let tdb = db(t)
meas ac dc_gain_db find tdb at=1
echo "vref_op_v = $vops"
echo "vbe_op_v = $vbops"
.endc
.end
