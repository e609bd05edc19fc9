Tobrel startup: bias and three sensing cores on a slow VDDA ramp, pd low
* VDDA ramps 0 -> vdd in 100 us, held to 200 us; pd tied low through 1 kOhm. Bias outputs
* not used by the cores are loaded like op-amp ib pins; vref and vbe carry the mux gate load.
* Prints (benches/measure.py startup): vref_min_v = lowest V_REF of the three cores at 200 us;
*         settle{0,1,2}_us = last time each core's V_REF was 1 mV or more from its value at
*         200 us (information); vref{0,1,2}_v at 200 us; the deck: core{0,1,2}_ua = each core's
*         VDDA current (op-amp, ib and both branches), mean over 190-200 us (information).
.include spice/tobrel_bias.spice
.include spice/tobrel_vcm.spice
.include spice/tobrel_opamp.spice
.include spice/tobrel_kuijk.spice
.include spice/tobrel_core.spice

* KLU: two mismatch samples at ff_hot stop with SPARSE (design notes)
.option klu
vdda vdda 0 pwl(0 0 100u {vdd} 200u {vdd})
rpd pd 0 1k
* the pd route from its up-shifter, as in tobrel_analog (cw_pd)
cpd pd 0 20f
xbias vdda 0 pd ib0 ib1 ib2 ibf0 ibf1 ibi ibv vcm_ref bias_ok tobrel_bias
xvcm vdda 0 pd ibv vcm_ref vcm tobrel_vcm
xlf0 ibf0 ibf0 vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlf1 ibf1 ibf1 vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xli  ibi  ibi  vdda vdda sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cvcm vcm 0 1p
cbok bias_ok 0 5f

vm0 vdda vdda_c0 0
xc0 vdda_c0 0 ib0 pd vref0 vbe0 tobrel_core
vm1 vdda vdda_c1 0
xc1 vdda_c1 0 ib1 pd vref1 vbe1 tobrel_core
vm2 vdda vdda_c2 0
xc2 vdda_c2 0 ib2 pd vref2 vbe2 tobrel_core
cm_vref0 vref0 0 5f
cm_vref1 vref1 0 5f
cm_vref2 vref2 0 5f
cm_vbe0 vbe0 0 5f
cm_vbe1 vbe1 0 5f
cm_vbe2 vbe2 0 5f

.control
save v(vref0) v(vref1) v(vref2) i(vm0) i(vm1) i(vm2)
tran 0.1u 200u 0 50n
* benches/measure.py startup reads these: vref_min_v (the lowest core's V_REF at 200 us) and
* each core's V_REF and settling time
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vref0) v(vref1) v(vref2)
meas tran i0 avg i(vm0) from=190u to=200u
meas tran i1 avg i(vm1) from=190u to=200u
meas tran i2 avg i(vm2) from=190u to=200u
let c0 = i0 * 1e6
let c1 = i1 * 1e6
let c2 = i2 * 1e6
echo "core0_ua = $&c0"
echo "core1_ua = $&c1"
echo "core2_ua = $&c2"
.endc
.end
