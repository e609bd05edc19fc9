Tobrel conversion under a VDDA ramp: the whole circuit converts one self-test round while VDDA falls
.include benches/conversion_circuit.inc

* VDDA steady at 3.6 V through the wake-up, then down to 2.7 V from half a cycle before core 0's
* conversion to the end of core 2's (6.9 mV/us), so each core converts on its own part of the
* ramp; the corner's vdd is not used
vdda vdda 0 pwl(0 0 5u 3.6 94.5u 3.6 224.5u 2.7)

.include benches/conversion_record.inc
.end
