Tobrel conversion: the whole circuit wakes from power-down and converts one self-test round
* Every analog block as transistors; the controller rtl/tobrel_ctrl.sv (`make rtl`) in Icarus
* through d_cosim. OSR = 3, so each core converts for N = 32 cycles.
.include benches/conversion_circuit.inc

* reltol 5e-4 in place of the configuration's 1e-4: at tt, ss_cold and ff_hot each of the 96
* phases applied the same bit as at 1e-4, and the run is about 1.2 times faster. The ramp deck
* keeps 1e-4, because at 5e-4 it stopped in the bias block (design notes)
.option reltol=5e-4

* VDDA from 0 V in 5 us
vdda vdda 0 pwl(0 0 5u {vdd})

.include benches/conversion_record.inc
.end
