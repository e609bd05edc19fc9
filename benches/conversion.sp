Tobrel conversion: the whole circuit with its controller wakes from power-down and converts each core
* Every analog block is transistors (tobrel_analog); the controller rtl/tobrel_ctrl.sv runs in Icarus
* through d_cosim (build/tobrel_ctrl.vvp, made by `make rtl`). CLK 1 MHz from the bench; OSR = 3, so
* each core is converted for N = 256 cycles after 16 settle cycles.
* Figures (benches/measure.py conversion):
*   code_error_lsb     worst over the three cores of |code - N*avg(V_BE)/avg(V_REF)|, the averages
*                      taken over that core's own conversion in this run
*   supply_current_ua  mean VDDA current from the first settle phase to the VALID pulse
* Printed too: each code, each core's V_BE/V_REF, and the wake-up to VALID time.
.include benches/conversion_circuit.inc

.save v(x1.vbe0) v(x1.vbe1) v(x1.vbe2) v(x1.vref0) v(x1.vref1) v(x1.vref2) v(a_run) v(a_rst) v(valid) i(vdda)
.save vc0_11 vc0_10 vc0_9 vc0_8 vc0_7 vc0_6 vc0_5 vc0_4 vc0_3 vc0_2 vc0_1 vc0_0 vc1_11 vc1_10 vc1_9 vc1_8 vc1_7 vc1_6 vc1_5 vc1_4 vc1_3 vc1_2 vc1_1 vc1_0 vc2_11 vc2_10 vc2_9 vc2_8 vc2_7 vc2_6 vc2_5 vc2_4 vc2_3 vc2_2 vc2_1 vc2_0
.control
tran 10n 950u
* each core's conversion: a_run high, in order core 0, 1, 2
meas tran trun0 when v(a_run)=0.5 rise=1
meas tran tend0 when v(a_run)=0.5 fall=1
meas tran trun1 when v(a_run)=0.5 rise=2
meas tran tend1 when v(a_run)=0.5 fall=2
meas tran trun2 when v(a_run)=0.5 rise=3
meas tran tend2 when v(a_run)=0.5 fall=3
meas tran trst0 when v(a_rst)=0.5 rise=1
meas tran tvalid when v(valid)=0.5 rise=1
meas tran vbe0 avg v(x1.vbe0) from=trun0 to=tend0
meas tran vref0 avg v(x1.vref0) from=trun0 to=tend0
meas tran vbe1 avg v(x1.vbe1) from=trun1 to=tend1
meas tran vref1 avg v(x1.vref1) from=trun1 to=tend1
meas tran vbe2 avg v(x1.vbe2) from=trun2 to=tend2
meas tran vref2 avg v(x1.vref2) from=trun2 to=tend2
meas tran idda avg i(vdda) from=trst0 to=tvalid
* benches/measure.py conversion reads these and prints code_error_lsb, supply_current_ua,
* each code and each core's V_BE/V_REF
let nl = length(time) - 1
let n = 256
echo "n = $&n" > conversion.in
print idda vbe0 vref0 vbe1 vref1 vbe2 vref2 >> conversion.in
foreach b 0 1 2 3 4 5 6 7 8 9 10 11
  let b0 = vc0_$b[nl]
  let b1 = vc1_$b[nl]
  let b2 = vc2_$b[nl]
  echo "b0_$b = $&b0" >> conversion.in
  echo "b1_$b = $&b1" >> conversion.in
  echo "b2_$b = $&b2" >> conversion.in
end
let valid_us = tvalid * 1e6
echo "valid_us = $&valid_us"
.endc
.end
