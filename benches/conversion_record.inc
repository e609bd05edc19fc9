* Tobrel whole-circuit conversion: options, probes, the run and what it writes (included by the
* conversion decks after the circuit)

* KLU: about 1.6 times faster than SPARSE here; interp keeps the stored vectors on the 10 ns grid
.option klu interp

* probe of the simulation temperature (own node, connected to nothing else)
btemp tsim 0 v=temper
rtemp tsim 0 1meg

.save v(a_run) v(valid) v(a_sel0) v(x1.run_h) v(x1.xmod.xclk.p2) v(x1.bit_h) v(x1.xmod.vo) v(x1.vcm)
.save v(x1.vbe0) v(x1.vref0) v(x1.vbe1) v(x1.vref1) v(x1.vbe2) v(x1.vref2) v(qdda) v(vdd) v(vdda)
.save v(x1.xmod.vbe_f) v(x1.xmod.vref_f) v(x1.xmod.vg) v(x1.xmod.vbe_k) v(x1.xmod.vref_k)
.save v(tsim) vc0_13 vc0_12 vc0_11 vc0_10 vc0_9 vc0_8 vc0_7 vc0_6 vc0_5 vc0_4 vc0_3 vc0_2 vc0_1 vc0_0
.save vc1_13 vc1_12 vc1_11 vc1_10 vc1_9 vc1_8 vc1_7 vc1_6 vc1_5 vc1_4 vc1_3 vc1_2 vc1_1 vc1_0
.save vc2_13 vc2_12 vc2_11 vc2_10 vc2_9 vc2_8 vc2_7 vc2_6 vc2_5 vc2_4 vc2_3 vc2_2 vc2_1 vc2_0
.control
* the run ends 2 us after core 2's run falls. No tmax on purpose: a longer maximum step than the
* 10 ns grid raises ngspice's smallest step (1e-11 tmax) above what the bias block's start-up needs
* on the VDDA ramp at ss_cold
tran 10n 226u
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(a_run) v(valid) v(a_sel0) v(x1.run_h) v(x1.xmod.xclk.p2) v(x1.bit_h)
+ v(x1.xmod.vo) v(x1.vcm) v(x1.vbe0) v(x1.vref0) v(x1.vbe1) v(x1.vref1) v(x1.vbe2) v(x1.vref2)
+ v(qdda) v(vdd) v(vdda) v(x1.xmod.vbe_f) v(x1.xmod.vref_f) v(x1.xmod.vg) v(x1.xmod.vbe_k) v(x1.xmod.vref_k)
let nl = length(time) - 1
let n = 32
let temp = v(tsim)[nl]
echo "n = $&n" > conversion.in
echo "temp = $&temp" >> conversion.in
* a vector named with a loop variable is copied before it is indexed: vc0_$b[nl] would index
* the loop variable and hand echo the whole vector
let bit = vc0_13[nl]
echo "b0_13 = $&bit" >> conversion.in
let bit = vc0_12[nl]
echo "b0_12 = $&bit" >> conversion.in
let bit = vc0_11[nl]
echo "b0_11 = $&bit" >> conversion.in
let bit = vc0_10[nl]
echo "b0_10 = $&bit" >> conversion.in
let bit = vc0_9[nl]
echo "b0_9 = $&bit" >> conversion.in
let bit = vc0_8[nl]
echo "b0_8 = $&bit" >> conversion.in
let bit = vc0_7[nl]
echo "b0_7 = $&bit" >> conversion.in
let bit = vc0_6[nl]
echo "b0_6 = $&bit" >> conversion.in
let bit = vc0_5[nl]
echo "b0_5 = $&bit" >> conversion.in
let bit = vc0_4[nl]
echo "b0_4 = $&bit" >> conversion.in
let bit = vc0_3[nl]
echo "b0_3 = $&bit" >> conversion.in
let bit = vc0_2[nl]
echo "b0_2 = $&bit" >> conversion.in
let bit = vc0_1[nl]
echo "b0_1 = $&bit" >> conversion.in
let bit = vc0_0[nl]
echo "b0_0 = $&bit" >> conversion.in
let bit = vc1_13[nl]
echo "b1_13 = $&bit" >> conversion.in
let bit = vc1_12[nl]
echo "b1_12 = $&bit" >> conversion.in
let bit = vc1_11[nl]
echo "b1_11 = $&bit" >> conversion.in
let bit = vc1_10[nl]
echo "b1_10 = $&bit" >> conversion.in
let bit = vc1_9[nl]
echo "b1_9 = $&bit" >> conversion.in
let bit = vc1_8[nl]
echo "b1_8 = $&bit" >> conversion.in
let bit = vc1_7[nl]
echo "b1_7 = $&bit" >> conversion.in
let bit = vc1_6[nl]
echo "b1_6 = $&bit" >> conversion.in
let bit = vc1_5[nl]
echo "b1_5 = $&bit" >> conversion.in
let bit = vc1_4[nl]
echo "b1_4 = $&bit" >> conversion.in
let bit = vc1_3[nl]
echo "b1_3 = $&bit" >> conversion.in
let bit = vc1_2[nl]
echo "b1_2 = $&bit" >> conversion.in
let bit = vc1_1[nl]
echo "b1_1 = $&bit" >> conversion.in
let bit = vc1_0[nl]
echo "b1_0 = $&bit" >> conversion.in
let bit = vc2_13[nl]
echo "b2_13 = $&bit" >> conversion.in
let bit = vc2_12[nl]
echo "b2_12 = $&bit" >> conversion.in
let bit = vc2_11[nl]
echo "b2_11 = $&bit" >> conversion.in
let bit = vc2_10[nl]
echo "b2_10 = $&bit" >> conversion.in
let bit = vc2_9[nl]
echo "b2_9 = $&bit" >> conversion.in
let bit = vc2_8[nl]
echo "b2_8 = $&bit" >> conversion.in
let bit = vc2_7[nl]
echo "b2_7 = $&bit" >> conversion.in
let bit = vc2_6[nl]
echo "b2_6 = $&bit" >> conversion.in
let bit = vc2_5[nl]
echo "b2_5 = $&bit" >> conversion.in
let bit = vc2_4[nl]
echo "b2_4 = $&bit" >> conversion.in
let bit = vc2_3[nl]
echo "b2_3 = $&bit" >> conversion.in
let bit = vc2_2[nl]
echo "b2_2 = $&bit" >> conversion.in
let bit = vc2_1[nl]
echo "b2_1 = $&bit" >> conversion.in
let bit = vc2_0[nl]
echo "b2_0 = $&bit" >> conversion.in
.endc
