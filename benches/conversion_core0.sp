Tobrel conversion of core 0: the whole circuit with its controller, cut after core 0's conversion
* The same circuit and stimulus as benches/conversion.sp (every analog block as transistors, the
* controller in Icarus through d_cosim, CLK 1 MHz, OSR = 3), run to 365 us: wake-up and core 0's
* 16 settle and 256 conversion cycles. The code is not yet on the controller's outputs then (they
* update after core 2), so the deck counts the bit at the 256 rising CLK edges after the one that
* raised a_run, as the controller does, 20 ns before each edge.
* Prints: core0_code, core0_ideal = 256 avg(V_BE)/avg(V_REF) over the conversion,
* core0_error_lsb = |core0_code - core0_ideal|, current_ua = mean VDDA current over it.
* `make convert-core0`: about 1 h 45 min at tt on one thread on this machine.
.include benches/conversion_circuit.inc

.save v(bit) v(x1.vbe0) v(x1.vbe1) v(x1.vbe2) v(x1.vref0) v(x1.vref1) v(x1.vref2) v(a_run) v(a_rst) v(valid) i(vdda)
.save vc0_11 vc0_10 vc0_9 vc0_8 vc0_7 vc0_6 vc0_5 vc0_4 vc0_3 vc0_2 vc0_1 vc0_0 vc1_11 vc1_10 vc1_9 vc1_8 vc1_7 vc1_6 vc1_5 vc1_4 vc1_3 vc1_2 vc1_1 vc1_0 vc2_11 vc2_10 vc2_9 vc2_8 vc2_7 vc2_6 vc2_5 vc2_4 vc2_3 vc2_2 vc2_1 vc2_0
.control
tran 10n 365u
meas tran trun0 when v(a_run)=0.5 rise=1
meas tran tend0 when v(a_run)=0.5 fall=1
meas tran vbe0 avg v(x1.vbe0) from=trun0 to=tend0
meas tran vref0 avg v(x1.vref0) from=trun0 to=tend0
meas tran idda avg i(vdda) from=trun0 to=tend0
* count the bit at the 256 rising CLK edges after the one that raised a_run, as the controller does
let k = 1
let ones = 0
while k <= 256
  let tk = trun0 + k * 1u - 20n
  meas tran bk find v(bit) at=$&tk
  if bk > 0.6
    let ones = ones + 1
  end
  let k = k + 1
end
let ideal = 256 * vbe0 / vref0
let err = abs(ones - ideal)
let iua = -idda * 1e6
echo "core0_code = $&ones"
echo "core0_ideal = $&ideal"
echo "core0_error_lsb = $&err"
echo "vbe0_v = $&vbe0"
echo "vref0_v = $&vref0"
echo "current_ua = $&iua"
.endc
.end
