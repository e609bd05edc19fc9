Tobrel drift: V_REF box-method drift of three sensing cores, -40 to 125 C
* Bias block and three cores as in the analog top; the unused bias outputs (followers,
* integrator) are loaded by diode-connected PMOS like the op-amps' ib pins, vcm by its
* sampling-plate load, each core's vref and vbe by the mux gates (about 5 fF).
* Prints (benches/measure.py drift): vref_ppm_per_c = worst core's (max-min)/(mean*165 C)*1e6
*   over -40..125 C (step 5 C), vref{0,1,2}_ppm_per_c each; the deck: vref0_v, vref1_v, vref2_v =
*   each core's V_REF at 27 C.
* The nodeset below puts the first Newton step of the -45 C operating point near the running
* state (start-up released, V_REF about 1.06 V, both diode nodes about 0.8 V); without it the
* bias and core start-up loops end the operating point in NaN (npn thermal nodes) at ff_hot.
* A dead core would show as a V_REF far from 1.06 V and a drift figure in the thousands.
.include spice/tobrel_bias.spice
.include spice/tobrel_vcm.spice
.include spice/tobrel_opamp.spice
.include spice/tobrel_kuijk.spice
.include spice/tobrel_core.spice

vdda vdda 0 {vdd}
rpd pd 0 1k
xbias vdda 0 pd ib0 ib1 ib2 ibf0 ibf1 ibi ibv vcm_ref bias_ok tobrel_bias
xvcm vdda 0 pd ibv vcm_ref vcm tobrel_vcm
xlf0 ibf0 ibf0 vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlf1 ibf1 ibf1 vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xli  ibi  ibi  vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cvcm vcm 0 1p
cbok bias_ok 0 5f

xc0 vdda 0 ib0 pd vref0 vbe0 tobrel_core
xc1 vdda 0 ib1 pd vref1 vbe1 tobrel_core
xc2 vdda 0 ib2 pd vref2 vbe2 tobrel_core
cm_vref0 vref0 0 5f
cm_vref1 vref1 0 5f
cm_vref2 vref2 0 5f
cm_vbe0 vbe0 0 5f
cm_vbe1 vbe1 0 5f
cm_vbe2 vbe2 0 5f

.nodeset v(vref0)=1.06 v(vref1)=1.06 v(vref2)=1.06 v(vbe0)=0.8 v(vbe1)=0.8 v(vbe2)=0.8 v(xc0.vb)=0.8 v(xc1.vb)=0.8 v(xc2.vb)=0.8 v(xc0.xkj.sy)={vdd} v(xc1.xkj.sy)={vdd} v(xc2.xkj.sy)={vdd} v(xc0.xkj.sx)=0 v(xc1.xkj.sx)=0 v(xc2.xkj.sx)=0
.control
save v(vref0) v(vref1) v(vref2) v(vbe0) v(vbe1) v(vbe2) v(xc0.vb) v(xc1.vb) v(xc2.vb)
* the sweep starts at -45 C and drops that point, as in benches/core.sp. Every point follows the
* solution of ngspice's transient fallback, several mV below a settled power-up transient, so the
* figure understates the drift. Started at -40 C,
* the sweep then left the running state for a spurious npn13G2 solution (every unit's base current
* negative, V_REF 6-170 mV low) in 4 of 42 runs with 36 and 81 npn units.
dc temp -45 125 5
let npts = length(v(vref0))
if npts <> 35
  echo "drift: the temperature sweep has $&npts points, not 35"
  quit 1
end
let vref_sweep0 = v(vref0)[1,34]
let vref_sweep1 = v(vref1)[1,34]
let vref_sweep2 = v(vref2)[1,34]
* benches/measure.py drift reads the sweep and prints vref_ppm_per_c, the worst core's box
* drift (max-min)/(mean*(Tmax-Tmin))*1e6, and each core's
set sweep = $curplot
setplot new
let temp = vector(34)*5 - 40
setscale temp
let vref0 = {$sweep}.vref_sweep0
let vref1 = {$sweep}.vref_sweep1
let vref2 = {$sweep}.vref_sweep2
set wr_singlescale
set wr_vecnames
wrdata drift.txt vref0 vref1 vref2
setplot $sweep
meas dc r0 find v(vref0) at=27
meas dc r1 find v(vref1) at=27
meas dc r2 find v(vref2) at=27
echo "vref0_v = $&r0"
echo "vref1_v = $&r1"
echo "vref2_v = $&r2"
* each core op-amp's input offset in its loop at 27 C, node A less node B, as the model takes it
let da0 = (v(vbe0) - v(xc0.vb))*1e6
let da1 = (v(vbe1) - v(xc1.vb))*1e6
let da2 = (v(vbe2) - v(xc2.vb))*1e6
meas dc offset0_uv find da0 at=27
meas dc offset1_uv find da1 at=27
meas dc offset2_uv find da2 at=27
.endc
.end
