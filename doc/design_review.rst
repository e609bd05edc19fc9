Tobrel design review table
==========================

Each finding of the design reviews of the plan (R1 to R11), of the second reading of the plan
(S1 to S4), of the review of the first cut (C1 to C8), of the review of the revised plan (D1 to D4),
of the kit check of the trim (D5) and E1 of the review of the corners, mismatch and the drawn
core, with its failing case, its severity, the fix or the reason for none, and the bench, row or
test that covers it. "Row" is a row of
``signoff run signoff/tobrel.toml`` (or ``signoff/tobrel_core.toml`` where named); "own test" is a
test of ``make test``. Figures are tt / ss_cold / ff_hot; "extracted" marks those simulated with
the drawn op-amps and Kuijk networks from their extraction, as signoff/tobrel.toml now does, and
the others are schematic. The run that made each is named in the status column.

Severity: serious (a binding row or the main function fails), moderate (a budget or a figure is at
risk), minor (a figure is shown less well than it should be).

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 20 18

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - status and figure
   * - R1
     - the sampling charge was drawn from node A inside the Kuijk loop, so V_BE and V_REF were
       sampled 0.5-2 mV off, depending on the bit pattern
     - serious
     - core mux, then two unity-gain followers (tobrel_opamp) between the cores and the SC
       network; the cores see only gates
     - bench ``sample`` (project row sample_error); rows conversion_typical and
       conversion_corners
     - fixed; sample_error 14.9 / 6.6 / 18.6 uV (sample, extracted, ss_cold and ff_hot with the 3x3 Kuijk array); conversion code error 0.34 / 0.70 / 0.48 LSB (conversion, extracted, ss_cold and ff_hot with the 3x3 array)
   * - R2
     - CLK entered the VDDA clock generator with no level shifter
     - serious
     - a seventh tobrel_lvlup for CLK; the controller gates the clock outside a conversion
     - row powerdown_current (CLK toggling at the pin); conversion rows
     - fixed; powerdown_current 26.6 nA at ff_hot (powerdown, extracted)
   * - R3
     - the comparator strobe could race the phi2 switches and dump unsettled charge
     - serious
     - phi2e opens, phi2 opens, then the strobe in the gap; the bit latch is transparent only in
       phi1
     - conversion rows at every corner; project row conversion_fine
     - fixed; strobe 0.76 / 0.75 / 1.01 ns after phi2 opens and 27 / 32 / 28 ns before phi1e closes (race); conversion_fine met
   * - R4
     - counted bits and integrated charges could slip by one cycle
     - serious
     - run, rst and sel change only at a falling CLK edge (C1 moved the launch into the
       controller); a conversion starts with phi1 and counts exactly the N applied bits
     - project row conversion_count (phases and bits against N, each core); own test ``make logic``
     - fixed; conversion_phase_count 0 at every corner (conversion); ``make logic`` 100294 checks, 0 failed
   * - R5
     - the error split understated curvature and quantisation at the trim points
     - moderate
     - V_REF centred at +40 to +60 ppm/C; one 8192-cycle trim conversion at each trim point (D3);
       the rational readout with a fixed curvature correction (D5)
     - row vref_drift; the error bench (not built yet)
     - circuit part changed: nine Q1 units and R_P2/R_P1 = 7.375 put the slope near zero at tt for
       the mismatch row, below the +40 to +60 ppm/C centring of the fix; vref_drift is met at the
       three corners and vref_drift_mismatch passes in the bench (drift, extracted), with no
       figure, because the bench's DC sweep is not at the operating point and understates the
       drift; whether the curvature after trim holds is for the error bench, not built yet
   * - R6
     - a plain Miller op-amp's offset moves 160-500 uV per volt of VDDA (0.5-1.6 C/V)
     - serious
     - cascoded tail and second-stage source in tobrel_opamp
     - row supply_sensitivity; project row opamp_supply_offset
     - fixed; opamp_supply_offset 3.4 / 10.3 / 7.7 uV/V (opamp, extracted); supply_sensitivity 0.117 C/V worst (supply, extracted)
   * - R7
     - right-plate switches inject charge that depends on VDDA, about 2 C/V
     - serious
     - minimum right-plate switches with half-size dummies
     - ``make supply-conversion`` (outside CI), result in the design notes
     - measured at tt: the modulator's error moves 0.195 C/V from 2.7 to 3.6 V (0.10 C/V below
       3.3 V, 0.38 C/V above), every code 21 of 32 (supply-conversion and conversion at 3.3 V)
   * - R8
     - the controller converted an analog side that was off or ramping
     - serious
     - bias_ok through a down-shifter; WAKE ends 64 cycles after bias_ok; bias_ok low aborts
     - own test ``make logic``; ``make ramp-conversion`` (outside CI)
     - fixed; at tt each core's result under a 3.6 to 2.7 V ramp (6.9 mV/us) lies within 0.064 C
       of the steady result at its mean VDDA, no phase or bit lost (ramp-conversion)
   * - R9
     - with VDD off and VDDA on, power-down could not be asserted
     - serious
     - power-down crosses as a_on, whose shifter reads power-down without VDD; pd forces run = 0
       and sel = 000 inside VDDA
     - project row powerdown_vdd_off
     - fixed; powerdown_vdd_off 28.1 nA at ff_hot (powerdown, extracted)
   * - R10
     - an OSR change mid-round mixed conversion lengths in one VALID set
     - serious
     - OSR latched per round; a change aborts the round with no VALID
     - own test ``make logic``
     - fixed; ``make logic``, 0 failures
   * - R11
     - the up-shifter stuck at VDDA 3.6 V with VDD 1.08 V at ss and -40 C
     - serious
     - current-limited tobrel_lvlup
     - row wakeup_time (PD released through the real shifter at 2.7 and 3.6 V, -40 and 125 C)
     - fixed; wakeup_time worst of 12 runs under 2 us (wakeup)
   * - S1
     - the core's start-up had no supply, so starting hung on the op-amp's offset
     - serious
     - tobrel_kuijk has a vdda port and two injectors that drive the core until V_REF passes a
       threshold
     - rows startup, startup_mismatch, wakeup_mismatch; planted fault startup_injector_on_vb
     - fixed; with the 9x9 Kuijk array startup_mismatch starts 15 of 15 runs at 1.025-1.062 V
       (startup, 5 samples a corner, extracted; on the schematic one stops in xbias.xq1 on the ramp);
       the planted fault fails the startup row at ss_cold only (3.1 mV), the op-amp lifting V_REF
       on the ramp by itself at tt and ff_hot, and the full faults check was not completed (pending)
   * - S2
     - loss of bias_ok turned off the bias that must raise it again
     - serious
     - bias_ok low during a round sends the controller to WAKE with the analog kept on
     - own test ``make logic`` (bias_ok rises only while a_on is high)
     - fixed; ``make logic``, 0 failures
   * - S3
     - the +/-2 C row was never read at a supply other than the trim supply
     - serious
     - the error bench trims at the corner's VDDA and reads at 2.7 and 3.6 V
     - the error bench (not built yet)
     - not built yet (pending: error bench)
   * - S4
     - the 64-cycle wait could run out before VDDA arrived
     - moderate
     - the wait counter is held at zero while bias_ok is low
     - own test ``make logic`` (late VDDA)
     - fixed; ``make logic``, 0 failures
   * - C1
     - the clock generator's retiming latches raced the clock: rising run, rst and sel passed at
       R + 0.4-0.5 ns, so the N-th counted bit was never integrated and two cores met in the mux
     - serious
     - the controller launches a_run, a_rst and a_sel from falling-edge registers; the clock
       generator keeps only the phases and the strobe
     - bench ``race`` (project row race_margin); project row conversion_count
     - fixed; race_margin 494.3 / 493.9 / 494.2 ns at data skews of 0 to 5 ns (race); conversion_phase_count 0
   * - C2
     - vcm was kicked by up to 0.33 pC a cycle behind about 0.6 MOhm and hung on the reference
       core's gates
     - serious
     - a vcm driver of its own (tobrel_vcm), isolated from the reference core
     - bench ``sample`` (vcm error at the end of each phase, project row sample_error)
     - fixed; vcm error at the phase ends 12.9 / 9.7 / 18.9 uV (sample); driver 3.8 / 3.4 / 4.3 uA (kick deck)
   * - C3
     - the whole-circuit transient took 15 s a clocked cycle, hours a corner
     - serious
     - retiming moved out of the VDDA clock path, the analog clock stopped outside conversions,
       a 32-cycle self-test mode, reltol 5e-4 in the conversion bench's deck (reltol 1e-3 stops in
       the bias block)
     - rows conversion_typical and conversion_corners in CI; the bench's wall times in the design
       notes
     - in part: conversion in CI at every corner; on the extraction with the 9x9 Kuijk array 26.3 / 26.1 / 25.6 min a corner on one thread, over the 20 min planned (signoff/pending, conversion_speed, attempt 3 of 3); on the schematic with the 3x3 array 16.0 / 17.6 / 15.8 min a corner at reltol 5e-4, every one of the 96 bits as at reltol 1e-4 at each corner (conversion); a 100 ns maximum step and CLK as digital events stop in the bias block or at a_rst, so the 15 min wanted before the extracted leaves is reached at tt and ff_hot only; the ramp conversion stops in the bias block at 5e-4 and keeps 1e-4 (design notes)
   * - C4
     - the integrator ran open loop before each round
     - moderate
     - the integrator is reset whenever the modulator is on and not converting; the strobe is
       gated off while the analog clock is stopped
     - the conversion bench prints vo at the end of WAKE and of each settle; own test
       ``make logic``
     - fixed; vo at the end of WAKE and of every settle 1.166 / 1.140 / 1.189 V, the same at every core (conversion)
   * - C5
     - the modulator's stability bench missed the highest feedback factor
     - moderate
     - the bench adds the integrator in reset (beta = 1) and in phi1
     - row modulator_phase_margin (worst of every configuration)
     - fixed; modulator_phase_margin 58.7 / 63.2 / 58.4 deg (modulator, extracted; 64.0 / 68.6 / 63.5 on the schematic, reset 66.9 / 72.1 / 66.4 and phi1 67.1 / 72.2 / 66.7 deg)
   * - C6
     - operating points came from the transient fallback; one start-up mismatch run stopped in the
       bias block
     - moderate
     - a bias block whose DC problem is well posed and whose devices sit where the models behave
     - no operating-point fallback note on any bench; project row startup_mismatch
     - in part (attempt 3 of 3): the bias block's forced start-up state is gone and every start-up mismatch run finishes (startup, 5 samples); drift (11 of 15 mismatch samples, at 125 C since the sweep runs downward; its nominal runs need no fallback) and loop still use the transient operating point, and 5 of 15 supply mismatch runs stop in xbias.xq1 (supply, 5 samples, 3 at ss_cold and 2 at ff_hot). Both were traced to the Kuijk start-up sense, whose weak node lets the DC stepping pass through the dead state and which releases and re-triggers while the op-amp cannot yet regulate (design notes). A latched sense with hysteresis (attempt 3) still needed the fallback in 14 of 24 one-core operating points and stopped the nominal supply run at tt, so it was not kept; not mended (pending)
   * - C7
     - the converted ratio's own supply dependence was not measured
     - moderate
     - none in the circuit; measured
     - ``make supply-conversion`` (outside CI), result in the design notes
     - measured at tt: the result moves 0.257 C/V from 2.7 to 3.6 V, 0.062 C/V of it from the
       cores' V_BE/V_REF (0.011 C/V in the supply bench, not explained yet) (supply-conversion)
   * - C8
     - the mux could make before it breaks, about 1 pC into the next core from a failed one
     - moderate
     - a break-before-make mux
     - bench ``sample`` across a core change with the previous core's V_REF at a rail
     - fixed; core 0's V_REF moves by 382 / 224 / 510 mV on a change from a core at VDDA; after the settle cycles the sampled errors are within 20 uV (sample)
   * - D1
     - at N = 32 the conversion rows could not see the faults they are there to catch
     - serious
     - the residue-corrected error in C and a count of phases and bits against N
     - project rows conversion_fine (0.3 C) and conversion_count
     - fixed; conversion_fine 0.101 / 0.076 / 0.132 C and conversion_phase_count 0 (conversion, extracted, ss_cold and ff_hot with the 3x3 Kuijk array)
   * - D2
     - the plan's controller text brought back the S2 deadlock
     - serious as written
     - the plan and the controller send bias_ok low to WAKE with the analog on
     - own test ``make logic``
     - fixed; ``make logic``, 0 failures
   * - D3
     - four conversions at a trim point, each from reset, give four equal codes
     - moderate
     - a trim mode of 8192 cycles with no reset (OSR = 1, 14-bit codes)
     - own test ``make logic`` (every mode); the error bench (not built yet)
     - fixed in the controller (OSR = 1, 8192 cycles, 14-bit codes; ``make logic``); the error bench is not built yet
   * - D4
     - the simulation budget was not shown by the plan's own figures
     - moderate
     - the clock path made lean and measured; the bench's minutes set from recorded wall times;
       CI timed with ``signoff run -j 2``
     - the conversion bench's wall times and the CI times in the design notes
     - in part: minutes set from the recorded wall times (30); CI not yet timed with ``signoff run -j 2`` (pending)
   * - D5
     - a straight-line trim of V_BE/V_REF leaves 1.5-2.1 C at -40 C from the kit's npn
     - serious
     - the rational readout T = 1/(a/r + b), r = (1 - mu)/mu, with one fixed quadratic correction
     - the error bench (prints the curvature part; not built yet)
     - not built yet: the readout is in the datasheet, the model and error bench are pending
   * - E1
     - each core op-amp's offset survives the two-point trim, so with one core's V_REF at a rail
       the median misses ±2.0 C at -40 C on mismatch samples
     - serious
     - chopping the core op-amps, not built
     - rows error_with_failed_core and error_with_failed_core_mismatch
     - open (pending)
