Tobrel core: V_REF box-method drift of one drawn sensing core, -40 to 125 C
* The core's ib comes from the bias block's ib_c0, the cascoded NMOS sink of its PTAT branch that
* feeds a core in the analog top. The other bias outputs are loaded by diode-connected PMOS like
* an op-amp's ib pin, vcm_ref by a small capacitor, vref and vbe by the mux gates (about 5 fF).
* benches/measure.py drift reads three cores: the one core's V_REF fills each column, so
* vref_ppm_per_c is this core's (max-min)/(mean*165 C)*1e6 over -40..125 C in 5 C steps.
* The nodeset starts the first (-45 C) operating point near the running state, as in benches/drift.sp.
.include spice/tobrel_bias.spice
.include spice/tobrel_core.spice

vdda vdda 0 {vdd}
rpd pd 0 1k
xbias vdda 0 pd ib0 ib1 ib2 ibf0 ibf1 ibi ibv vcm_ref bias_ok tobrel_bias
xlc1 ib1 ib1 vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlc2 ib2 ib2 vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlf0 ibf0 ibf0 vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlf1 ibf1 ibf1 vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xli  ibi  ibi  vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlv  ibv  ibv  vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvcm vcm_ref 0 1p
cbok bias_ok 0 5f

xcore vdda 0 ib0 pd vref vbe tobrel_core
cm_vref vref 0 5f
cm_vbe vbe 0 5f

.nodeset v(vref)=1.06 v(vbe)=0.8 v(xcore.vb)=0.8 v(xcore.xkj.sy)={vdd} v(xcore.xkj.sx)=0
.control
save v(vref) v(vbe)
* the sweep starts at -45 C: its first point is the operating point, which here comes from
* ngspice's transient fallback, and the later points follow that solution, which need not be the
* circuit's operating point (in benches/drift.sp it sits several mV below a settled transient)
dc temp -45 125 5
let npts = length(v(vref))
if npts <> 35
  echo "core: the temperature sweep has $&npts points, not 35"
  quit 1
end
let vref_sweep = v(vref)[1,34]
meas dc vref_v find v(vref) at=27
meas dc vbe_v find v(vbe) at=27
echo "vref_v = $&vref_v"
echo "vbe_v = $&vbe_v"
set sweep = $curplot
setplot new
let temp = vector(34)*5 - 40
setscale temp
let vref = {$sweep}.vref_sweep
set wr_singlescale
set wr_vecnames
wrdata drift.txt vref vref vref
.endc
.end
