# Tobrel design review table

Findings of the plan's design review ("Tobrel plan: design review", findings R1 to R11) and of a
second reading of the plan (cases S1 to S4), each with what shows it in this project, its status
and its figure. "Row" is a row of `signoff run signoff/tobrel.toml`; "own test" is a test of
`make test`. Figures are tt / ss_cold / ff_hot from `signoff run signoff/tobrel.toml` on this
machine (schematic: transistors before layout), unless another run is named.

| finding | what shows it | status | figure |
|---|---|---|---|
| R1 sampling charge drawn from inside the Kuijk loop | the mux and two unity-gain followers stand between the cores and the SC network (spice/tobrel_modulator.spice); the whole circuit cut after core 0 (`make convert-core0`, tt, not in CI) converts within 0.75 LSB of the same run's averaged V_BE/V_REF; rows conversion_typical and conversion_corners (not run in CI: pending); the dedicated run printing the sampled V_BE and V_REF error per phase is not built yet (pending) | fixed in the circuit; shown at tt for core 0 | 0.75 LSB (core 0, tt) |
| R2 CLK entered VDDA with no level shifter | seventh tobrel_lvlup for a_clk; the controller gates the clock outside a round; row powerdown_current (CLK toggling at the pin, controller in d_cosim) | fixed | 38.3 nA at ff_hot |
| R3 strobe raced the phi2 switches | clock generator order phi2e, phi2 open, then strobe; bit latch transparent only in phi1 (tobrel_sc); benches/modconv.sp prints the phase order and the non-overlap (development run at tt with a stand-in bias; not run in CI) | fixed in the circuit; shown at tt only | strobe 3.4 ns after phi2 opens, non-overlap 23.8 ns (tt) |
| R4 counted bits and integrated charges could slip by one cycle | clock generator retimes run, rst and sel to the falling edge; the controller counts the N bits at R1..RN; own test `make logic` compares every code with the phases the VDDA stand-in integrated; modconv counted exactly 256 phi2 phases while run was high (tt, stand-in bias); rows conversion_* not run in CI | fixed | logic: 53 checks, 0 failed; n_phi2 = 256 |
| R5 error split understated curvature and quantisation | V_REF centred at +40 to +60 ppm/C (row vref_drift); error bench with four conversions per trim point is not built yet (pending: model) | circuit part done; error bench pending | drift 45.2 / 64.7 / 32.9 ppm/C (tt / ss_cold / ff_hot) |
| R6 supply sensitivity assumed 88 dB PSRR | cascoded tail and second-stage source in tobrel_opamp; benches/opamp.sp prints offset_uv_per_v, held by the project row opamp_supply_offset (<= 50 uV/V); row supply_sensitivity | fixed | 3.6 / 8.5 / 7.1 uV/V; 0.011 / 0.001 / 0.043 C/V |
| R7 converted ratio depended on VDDA through charge injection | minimum right-plate switches with half-size dummies in tobrel_sc; the make target converting at 2.7 and 3.6 V through the transistor modulator is not built yet (pending) | circuit part done; record pending | — |
| R8 controller converted an analog side that was off or ramping | bias_ok through tobrel_lvldn; WAKE ends after 64 cycles of bias_ok high; bias_ok low aborts the round; own test `make logic` (cases: late VDDA, VDDA dip); the bias block drops bias_ok on a dip to 1.0 V at every corner (development run); the conversion run with a slow VDDA ramp is not built yet (pending) | fixed in logic; ramp run pending | logic: 0 failures |
| R9 with VDD off, power-down could not be asserted | the power-down request crosses as a_on: a shifter input at 0 V reads power-down; the clock generator forces run = 0, sel = 000 under pd; project row powerdown_vdd_off | fixed | 0.45 / 0.006 / 39.1 nA |
| R10 OSR change mid-round mixed lengths | OSR latched per round; a change aborts with no VALID; own test `make logic` (OSR change case) | fixed | logic: 0 failures |
| R11 level shifters sized only at paired supply corners | current-limited tobrel_lvlup; row wakeup_time releases PD through it at VDDA 2.7 and 3.6 V, -40 and 125 C, at every corner (VDD 1.08 V at ss_cold, 1.32 V at ff_hot) | fixed | worst 2.20 us of 12 runs |
| S1 the core's start-up had no supply, so starting hung on the op-amp's offset | tobrel_kuijk gains a vdda port and two injectors that drive the core until V_REF passes a sense threshold, then turn off; row startup; project rows startup_mismatch (5 fixed-seed samples a corner) and wakeup_mismatch (3 a corner); planted fault tests/faults/startup_inject_vb.patch (caught at ss_cold) | fixed; 1 of 15 mismatch start-up runs stops in ngspice (pending) | startup 1.059 V worst; mismatch 1.02-1.06 V; wake-up 2.06 us worst |
| S2 loss of bias_ok turned off the bias that must raise it again | bias_ok low during a round sends the controller to WAKE with the analog kept on; own test `make logic` lets bias_ok rise only while a_on is high (case "VDDA dip") | fixed | logic: 0 failures |
| S3 the +/-2 C row never read at a supply other than the trim supply | the error bench (not built yet) will trim at the corner's VDDA and read at 2.7 and 3.6 V with block parameters taken at each supply, reporting the worst as error.worst_c; written into its pending row | not built yet | — |
| S4 the 64-cycle wake-up wait could run out before VDDA arrived | the wait counter is held at zero while bias_ok is low, so WAKE always lasts 64 cycles after bias_ok rises; own test `make logic` (case "late VDDA") | fixed | logic: 0 failures |
