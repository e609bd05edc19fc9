# Tobrel design review table

Findings of the plan's design review ("Tobrel plan: design review", findings R1 to R11) and of a
second reading of the plan (cases S1 to S4), each with what shows it in this project, its status
and its figure. "Row" is a row of `signoff run signoff/tobrel.toml`; "own test" is a test of
`make test`. Figures name the run that made them in the README's table of results; all are
schematic (transistors before layout) unless marked model.

| finding | what shows it | status | figure |
|---|---|---|---|
| R1 sampling charge drawn from inside the Kuijk loop | the mux and two unity-gain followers stand between the cores and the SC network (spice/tobrel_modulator.spice); rows conversion_typical and conversion_corners; the dedicated run printing the sampled V_BE and V_REF error per phase is not built yet (pending) | fixed in the circuit; dedicated run pending | see conversion rows |
| R2 CLK entered VDDA with no level shifter | seventh tobrel_lvlup for a_clk; the controller gates the clock outside a round; row powerdown_current (CLK toggling at the pin) prints gated_clock_max_v | fixed | see powerdown rows |
| R3 strobe raced the phi2 switches | clock generator order phi2e, phi2 open, then strobe; bit latch transparent only in phi1; benches/modconv.sp prints the phase order and the non-overlap | fixed | see modulator |
| R4 counted bits and integrated charges could slip by one cycle | clock generator retimes run, rst and sel to the falling edge; the controller counts the N bits at R1..RN; own test `make logic` compares every code with the phases the VDDA stand-in integrated; rows conversion_* | fixed | logic: 0 failures |
| R5 error split understated curvature and quantisation | V_REF centred at +40 to +60 ppm/C (row vref_drift prints it); error bench with four conversions per trim point is not built yet (pending: model) | circuit part done; error bench pending | see drift |
| R6 supply sensitivity assumed 88 dB PSRR | cascoded tail and second-stage source in tobrel_opamp; benches/opamp.sp prints offset_uv_per_v, held by the project row opamp_supply_offset (<= 50 uV/V); row supply_sensitivity | see table | see opamp, supply |
| R7 converted ratio depended on VDDA through charge injection | minimum right-plate switches with half-size dummies in tobrel_sc; the make target converting at 2.7 and 3.6 V through the transistor modulator is not built yet (pending) | circuit part done; record pending | — |
| R8 controller converted an analog side that was off or ramping | bias_ok through tobrel_lvldn; WAKE ends after 64 cycles of bias_ok high; bias_ok low aborts the round; own test `make logic` (cases: late VDDA, VDDA dip); the conversion run with a slow VDDA ramp is not built yet (pending) | fixed in logic; ramp run pending | logic: 0 failures |
| R9 with VDD off, power-down could not be asserted | the power-down request crosses as a_on: a shifter input at 0 V reads power-down; the clock generator forces run = 0, sel = 000 under pd; project row powerdown_vdd_off | see table | current_vdd_off_na |
| R10 OSR change mid-round mixed lengths | OSR latched per round; a change aborts with no VALID; own test `make logic` (OSR change case) | fixed | logic: 0 failures |
| R11 level shifters sized only at paired supply corners | current-limited tobrel_lvlup; row wakeup_time releases PD through it at VDDA 2.7 and 3.6 V, -40 and 125 C, at every corner (VDD 1.08 V at ss_cold, 1.32 V at ff_hot) | see table | wakeup.time_us |
| S1 the core's start-up had no supply, so starting hung on the op-amp's offset | tobrel_kuijk gains a vdda port and a start-up that drives the core until its diodes conduct, then turns off; row startup and the project row startup_mismatch (fixed-seed samples at every corner); planted fault tests/faults/ (startup slip) | fixed | startup.vref_min_v |
| S2 loss of bias_ok turned off the bias that must raise it again | bias_ok low during a round sends the controller to WAKE with the analog kept on; own test `make logic` lets bias_ok rise only while a_on is high (case "VDDA dip") | fixed | logic: 0 failures |
| S3 the +/-2 C row never read at a supply other than the trim supply | the error bench (not built yet) will trim at the corner's VDDA and read at 2.7 and 3.6 V with block parameters taken at each supply, reporting the worst as error.worst_c; written into its pending row | not built yet | — |
| S4 the 64-cycle wake-up wait could run out before VDDA arrived | the wait counter is held at zero while bias_ok is low, so WAKE always lasts 64 cycles after bias_ok rises; own test `make logic` (case "late VDDA") | fixed | logic: 0 failures |
