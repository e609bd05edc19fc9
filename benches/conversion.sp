Tobrel conversion: the whole circuit wakes from power-down and converts one self-test round
* Every analog block as transistors; the controller rtl/tobrel_ctrl.sv (`make rtl`) in Icarus
* through d_cosim. OSR = 3, so each core converts for N = 32 cycles.
.include benches/conversion_circuit.inc

* VDDA from 0 V in 5 us
vdda vdda 0 pwl(0 0 5u {vdd})

.include benches/conversion_record.inc
.end
