Tobrel drift: V_REF box-method drift of three sensing cores, -40 to 125 C
* Bias block and three cores as in the analog top; the unused bias outputs (followers,
* integrator) are loaded by diode-connected PMOS like the op-amps' ib pins, vcm by its
* sampling-plate load, each core's vref and vbe by the mux gates (about 5 fF).
* Prints (benches/measure.py drift): vref_ppm_per_c = worst core's (max-min)/(mean*165 C)*1e6
*   over -40..125 C (step 5 C), vref{0,1,2}_ppm_per_c each; the deck: vref0_v, vref1_v, vref2_v =
*   each core's V_REF at 27 C.
* The sweep runs from 125 C down: there the operating point converges by source stepping and each
* colder point starts from the one before. Started at -40 C it needed ngspice's transient fallback,
* whose state held V_REF 0.4 mV low over the whole sweep at ss_cold, and with 36 or 81 npn units it
* could follow a spurious npn13G2 solution with every base current negative (design notes). The
* nodeset below puts the first Newton step near the running state (start-up released, V_REF about
* 1.06 V, both diode nodes about 0.8 V).
* A dead core would show as a V_REF far from 1.06 V and a drift figure in the thousands.
.include spice/tobrel_bias.spice
.include spice/tobrel_vcm.spice
.include spice/tobrel_opamp.spice
.include spice/tobrel_kuijk.spice
.include spice/tobrel_core.spice

* KLU: SPARSE fills in on the extraction's coupling capacitors and runs ten to twenty times longer.
.option klu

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
dc temp 125 -40 -5
* the sweep must reach both ends: 34 points from -40 to 125 C, else the figure is void
let npts = length(v(vref0))
if npts <> 34
  echo "drift: the temperature sweep has $&npts points, not 34"
  quit 1
end
* benches/measure.py drift reads the sweep and prints vref_ppm_per_c, the worst core's box
* drift (max-min)/(mean*(Tmax-Tmin))*1e6, and each core's
set wr_singlescale
set wr_vecnames
wrdata drift.txt v(vref0) v(vref1) v(vref2)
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
