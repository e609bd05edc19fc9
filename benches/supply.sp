Tobrel supply: supply sensitivity of V_BE/V_REF of three sensing cores, in C per V
* Bias block and three cores as in the analog top, loaded as in drift.sp; VDDA swept from
* 2.7 to 3.6 V at the corner's temperature, in a transient: power-up to 2.7 V in 100 us, held to
* 150 us, ramped to 3.6 V by 200 us, held to 270 us; r taken as its mean over 140-150 us and
* 260-270 us. dr/dT from two more power-ups (100 us) to the corner's VDDA at T-5 and T+5 C (kept
* inside -40 .. 125 C: -40 and -30 C at the cold corner, 115 and 125 C at the hot one) (mean
* over 140-150 us). A .dc of this circuit ends in NaN or a dead operating point at some corners.
* Prints (benches/measure.py supply): ratio_c_per_v = worst core's |r(3.6 V) - r(2.7 V)| / 0.9 V / |dr/dT|, r = V_BE/V_REF,
*         dr/dT from the same core at the corner's VDDA, 10 C apart about T; r is the ratio
*         of the mean V_BE and mean V_REF over each window;
*         ratio{0,1,2}_c_per_v each core; dratio_dt_ppm = core 0's dr/dT in ppm of r per C.
.include spice/tobrel_bias.spice
.include spice/tobrel_vcm.spice
.include spice/tobrel_opamp.spice
.include spice/tobrel_kuijk.spice
.include spice/tobrel_core.spice

* KLU: SPARSE fills in on the extraction's coupling capacitors.
* rshunt (1 TOhm at every node, pA at most): without it the power-up at ss_cold stops in the bias
* block under KLU; it moves the figure by less than 0.001 C/V (design notes).
.option klu rshunt=1e12

vdda vdda 0 pwl(0 0 100u 2.7 150u 2.7 200u 3.6 270u 3.6)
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

* probes of the simulation temperature and of the corner's VDDA (own nodes, connected to nothing else)
btemp tsim 0 v=temper
rtemp tsim 0 1meg
bvdd pvdd 0 v={vdd}
rvdd pvdd 0 1meg

.control
save v(vref0) v(vref1) v(vref2) v(vbe0) v(vbe1) v(vbe2) v(tsim) v(pvdd)
tran 0.1u 270u 0 0.5u
meas tran tcm avg v(tsim) from=0 to=10u
meas tran vcor avg v(pvdd) from=0 to=10u
meas tran q0la avg v(vbe0) from=140u to=150u
meas tran q0lb avg v(vref0) from=140u to=150u
let q0l = q0la / q0lb
meas tran q1la avg v(vbe1) from=140u to=150u
meas tran q1lb avg v(vref1) from=140u to=150u
let q1l = q1la / q1lb
meas tran q2la avg v(vbe2) from=140u to=150u
meas tran q2lb avg v(vref2) from=140u to=150u
let q2l = q2la / q2lb
meas tran q0ha avg v(vbe0) from=260u to=270u
meas tran q0hb avg v(vref0) from=260u to=270u
let q0h = q0ha / q0hb
meas tran q1ha avg v(vbe1) from=260u to=270u
meas tran q1hb avg v(vref1) from=260u to=270u
let q1h = q1ha / q1hb
meas tran q2ha avg v(vbe2) from=260u to=270u
meas tran q2hb avg v(vref2) from=260u to=270u
let q2h = q2ha / q2hb
let dr0 = q0h - q0l
let dr1 = q1h - q1l
let dr2 = q2h - q2l
* slope points 10 C apart around the corner's temperature, kept inside -40 .. 125 C
let tlo = tcm - 5
if tlo < -40
  let tlo = -40
end
if tlo > 115
  let tlo = 115
end
let thi = tlo + 10
set tcs = "$&tcm"
set tlos = "$&tlo"
set this = "$&thi"
set dr0s = "$&dr0"
set dr1s = "$&dr1"
set dr2s = "$&dr2"
set r0ns = "$&q0l"
set r1ns = "$&q1l"
set r2ns = "$&q2l"
set q0hs = "$&q0h"
set q1hs = "$&q1h"
set q2hs = "$&q2h"
set vcs = "$&vcor"
* two more power-ups to the corner's VDDA, at T-5 and T+5 C
alter @vdda[pwl] = [ 0 0 100u $vcs 150u $vcs ]
option temp = $tlos
tran 0.1u 150u 0 0.5u
meas tran c0a avg v(vbe0) from=140u to=150u
meas tran c0b avg v(vref0) from=140u to=150u
let c0 = c0a / c0b
meas tran c1a avg v(vbe1) from=140u to=150u
meas tran c1b avg v(vref1) from=140u to=150u
let c1 = c1a / c1b
meas tran c2a avg v(vbe2) from=140u to=150u
meas tran c2b avg v(vref2) from=140u to=150u
let c2 = c2a / c2b
set c0s = "$&c0"
set c1s = "$&c1"
set c2s = "$&c2"
option temp = $this
tran 0.1u 150u 0 0.5u
meas tran w0a avg v(vbe0) from=140u to=150u
meas tran w0b avg v(vref0) from=140u to=150u
let w0 = w0a / w0b
meas tran w1a avg v(vbe1) from=140u to=150u
meas tran w1b avg v(vref1) from=140u to=150u
let w1 = w1a / w1b
meas tran w2a avg v(vbe2) from=140u to=150u
meas tran w2b avg v(vref2) from=140u to=150u
let w2 = w2a / w2b
* benches/measure.py supply reads these and prints ratio_c_per_v (worst core) and each core's
let vlo = 2.7
let vhi = 3.6
echo "v_lo = $&vlo" > supply.in
echo "v_hi = $&vhi" >> supply.in
echo "t_lo = $tlos" >> supply.in
echo "t_hi = $this" >> supply.in
echo "r_vlo0 = $r0ns" >> supply.in
echo "r_vhi0 = $q0hs" >> supply.in
echo "r_vlo1 = $r1ns" >> supply.in
echo "r_vhi1 = $q1hs" >> supply.in
echo "r_vlo2 = $r2ns" >> supply.in
echo "r_vhi2 = $q2hs" >> supply.in
echo "r_tlo0 = $c0s" >> supply.in
echo "r_tlo1 = $c1s" >> supply.in
echo "r_tlo2 = $c2s" >> supply.in
echo "r_thi0 = $&w0" >> supply.in
echo "r_thi1 = $&w1" >> supply.in
echo "r_thi2 = $&w2" >> supply.in
let drdt = (w0 - $c0s) / 10 / $r0ns * 1e6
echo "dratio_dt_ppm = $&drdt"
.endc
.end
