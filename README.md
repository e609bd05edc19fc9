# Tobrel: die-temperature sensor macro for IHP SG13G2

Tobrel is a die-temperature sensor hard macro for a microcontroller on IHP SG13G2. It reads -40 to
125 C on a 2.7 to 3.6 V analog supply, for ±2 C after a two-point trim. Three identical bipolar
sensing cores (9:72 npn13G2 units in Kuijk loops) each give V_BE and V_REF; one first-order
incremental switched-capacitor delta-sigma modulator converts each core's V_BE/V_REF in turn; the
firmware trims each core at 27 and 125 C and takes the median of the three readings, so one stuck
or drifting core is outvoted (triple modular redundancy). A power-down pin and a defined wake-up
let firmware duty-cycle it. A SystemVerilog controller on the 1.2 V domain sequences power-down,
the wake-up wait, the three conversions and the counters, and launches every control that the
analog side sees from a falling clock edge.

Status: every analog block exists as transistors, and the whole circuit (every analog block as
transistors, the controller in Icarus through ngspice's d_cosim) wakes from power-down and
converts a round at all three corners in CI. One sensing core (tobrel_opamp and tobrel_kuijk) is
drawn, DRC and LVS clean, and signoff/tobrel.toml simulates the extraction of those two leaves
(`make pex`) in every bench that holds them. The real-number
model, the error and agreement benches, the controller's bench around the model and the OpenROAD
flow are not built yet.

## Block diagram

```
            VDDA 2.7-3.6 V (sg13_hv MOS, npn13G2, rppd, cap_cmim)                          | VDD 1.2 V
 +------------+ ib_c0..2, ib_f0, ib_f1, ib_i, ib_v, vcm_ref, bias_ok                        |
 | tobrel_bias|----+-------------+----------------+----------------+                        |
 | ZTC + SU   |    |             |                |                |                        |
 +------------+ +--v--------+ +--v--------+  +----v------+  +------v----+                   |
                | tobrel_vcm| | core 0    |  | core 1    |  | core 2    |  tobrel_core =    |
                | vcm driver| | kuijk+amp |  | kuijk+amp |  | kuijk+amp |  tobrel_opamp +   |
                +-----+-----+ +-vbe--vref-+  +-vbe--vref-+  +-vbe--vref-+  tobrel_kuijk    |
                      | vcm          \______________|______________/                        |
                      |               tobrel_mux, break before make | vbe_k, vref_k         |
                      |             +-------------------------------v--------+             |
                      |             | 2 x tobrel_opamp followers (R1)        |             |
                      |             +-------------------------------+--------+             |
 +--------------------v-------------------------------------------v-----------+           |  +-------------+
 | tobrel_sc: C_S, C_I = 2 C_S, reset; integrator tobrel_opamp; tobrel_        |<- 7 x     |--| tobrel_ctrl |
 | comparator (StrongARM + latch); the bit steers the next phi2 inside VDDA    |  lvlup    |  | (RTL)       |
 | tobrel_clkgen: phi1/phi2 with early copies and the strobe, no retiming      |-- 2 x  -->|->| falling-edge|
 +-----------------------------------------------------------------------------+  lvldn    |  | launch      |
                         tobrel_modulator (parent)           tobrel_analog (parent)         |  +-------------+
                                                       CLK 1 MHz, RST_N, PD, OSR -> CODE0..2[13:0], VALID, READY
```

## Results

Figures from the whole CI run of 2026-12-24 (`HOME= bash .ci/run` in a clean clone, 1885 s on
eight cores; build/signoff/tobrel/report.json and each bench's post.log), one thread a run, at the
corners of signoff/tobrel.limits.toml: tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, VDD 1.08 V, wcs
passives and bipolars) and ff_hot (3.6 V, 125 C, VDD 1.32 V, bcs); core_vref_drift from
`signoff run signoff/tobrel_core.toml` in the same run. "extracted" means that the drawn op-amps
and Kuijk networks (9x9 npn array) are simulated from their extraction (build/pex/, `make pex`)
and every other block from its schematic with estimated wire loads; "schematic" marks a bench
that holds no drawn leaf. The conversion deck runs at reltol 5e-4.

| row | limit | tt | ss_cold | ff_hot | netlist, run |
|---|---|---|---|---|---|
| conversion_typical, conversion_corners (worst core, N = 32) | <= 2 LSB | 0.34 | 0.53 | 0.34 | extracted, conversion |
| active_current (from a_run's first rise to VALID) | <= 120 uA | 116.3 | (89.0) | (152.9) | extracted, conversion; the row is tt only |
| conversion_fine (own row, residue-corrected ratio) | <= 0.3 C | 0.097 | 0.062 | 0.081 | extracted, conversion (the CI run's waveforms read again with the slopes of measure.py as now) |
| conversion_phase_count (own row, phases and bits against N) | 0 | 0 | 0 | 0 | extracted, conversion |
| race_margin (own row, control change to phase edge) | >= 100 ns | 494.3 | 493.8 | 494.2 | schematic, race |
| clock_nonoverlap (own row) | >= 10 ns | 27.6 | 32.7 | 29.1 | schematic, race |
| race_margin_hv, clock_nonoverlap_hv (own rows, ss_cold at VDDA 3.6 V) | >= 100 ns, >= 10 ns | | 494.2, 22.5 | | schematic, race |
| sample_error (own row, what C_S holds at each phase end) | <= 100 uV | 14.9 | 8.5 | 21.6 | extracted, sample |
| vref_drift (worst core, box method) | <= 120 ppm/C | met at the three corners; no figure, because the bench's DC sweep is not at the operating point and understates the drift | | | extracted, drift |
| vref_drift_stretch (the specification's stretch row) | <= 60 ppm/C | met at the three corners; no figure, as for vref_drift | | | extracted, drift |
| core_vref_drift (one drawn core alone) | <= 120 ppm/C | passes in the bench at the three corners; no figure, because the bench's DC sweep is not at the operating point and understates the drift | | | extracted, core |
| loop_phase_margin | >= 55 deg | 84.3 | 85.0 | 84.0 | extracted, loop |
| opamp_dc_gain (worst of core, follower, integrator points) | >= 60 dB | 74.7 | 72.4 | 71.3 | extracted, opamp |
| supply_sensitivity (V_BE/V_REF, 2.7 to 3.6 V) | <= 0.5 C/V | 0.012 | 0.003 | 0.117 | extracted, supply |
| modulator_phase_margin (worst of five loops) | >= 55 deg | 58.7 | 63.2 | 58.4 | extracted, modulator |
| wakeup_time (worst of 2.7/3.6 V, -40/125 C) | < 50 us | 0.88-1.82 over the 12 runs | | | extracted, wakeup |
| startup (lowest V_REF after a 100 us ramp) | >= 0.9 V | 1.049 | 1.051 | 1.042 | extracted, startup |
| powerdown_current (125 C, 3.6 V, fast) | <= 200 nA | | | 26.6 | extracted, powerdown |
| powerdown_vdd_off (own row, R9) | <= 200 nA | 0.25 | 0.006 | 28.1 | extracted, powerdown |
| startup_mismatch (own row, 5 samples a corner) | >= 0.9 V | 1.025-1.062 V over all 15 runs | | | extracted, startup |
| vref_drift_mismatch (own row, 5 samples a corner) | <= 120 ppm/C | passes in the bench on all 15 samples; no figure, because the bench's DC sweep is not at the operating point | | | extracted, drift |
| supply_sensitivity_mismatch (own row, 5 samples a corner) | <= 0.5 C/V | 0.013-0.401 over all 15 runs, worst ff_hot sample 2 | | | extracted, supply |
| wakeup_mismatch (own row, 5 samples a corner) | < 50 us | 1.17-1.86 over all 15 runs | | | extracted, wakeup |

Each block's shortest bench was also run at four corner crossings (`make crossings`: ss at -40 C
and 3.6 V, ff at 125 C and 2.7 V, and ss and ff with the passives and bipolars opposite); every
row is met there on the schematic, and the table is in doc/design-notes.md (Corner crossings).
`make crossings` now simulates the extraction as well and has not been run on it yet.

The drawn core: tobrel_opamp 90.9 x 114.7 um and tobrel_kuijk 158.0 x 144.5 um, 33,250 um² a core
(doc/tobrel_opamp.png, doc/tobrel_kuijk.png); DRC clean in the kit's two KLayout decks, LVS
matched, and its planted layout fault caught by LVS (`signoff run signoff/tobrel_core.toml`).

Long runs outside CI (benches/long.toml, tt, schematic, 2026-12-23):

| run | figure | tt |
|---|---|---|
| supply-conversion, 2.7 and 3.6 V | change of the modulator's error (result against V_BE/V_REF) | 0.195 C/V |
| supply-conversion, 2.7 and 3.6 V | change of the result | 0.257 C/V |
| ramp-conversion, 3.6 to 2.7 V at 6.9 mV/us | worst core's result against the steady runs | 0.064 C |
| modconv, the modulator alone, N = 256 | code against N V_BE/V_REF | 0.27 LSB |

Not met or not built (all in signoff/pending, with the reason): the model's rows
(error_after_trim, error_after_trim_mismatch, error_with_failed_core,
error_with_failed_core_mismatch, model_agreement), the logic rows (logic_bench, logic_reset), the
flow rows, the planted start-up fault that the startup row does not catch on the extraction, the
bias block's operating-point fallback and the conversion bench's time. The two failed-core rows
fail with the cores as built at -40 C on mismatch samples, because each core op-amp's offset
survives the two-point trim. The full CI run's report (build/signoff/tobrel/report.json) holds
every figure of every row.

## Two commands

The main job, the whole-circuit conversion at typical: it powers up, wakes the macro from
power-down and converts a self-test round (OSR = 3, N = 32 for each core), printing the three
codes, each core's V_BE/V_REF and its residue-corrected ratio, code_error_lsb, fine_error_c and
supply_current_ua. It takes about 26 minutes on one thread (25.6 to 26.3 minutes a corner alone,
extracted):

    make convert

The tests: the controller's directed bench in Icarus, the tests of the project's measurement code,
the layouts, then `signoff run` on every configuration in signoff/:

    make test

`.ci/run` installs what is missing, builds, runs `make test` and prints signoff/pending.

## Tools

- `signoff` (the project's sign-off command, installed on this machine): only a last line of
  **SIGNOFF PASS** from `signoff run` is signed off. SIGNOFF OPEN means every failing item is on
  signoff/pending; it is not a sign-off.
- ngspice 45 with XSPICE's d_cosim and ivlng (Icarus through ngspice), Icarus Verilog 13,
  KLayout (the layout scripts), Magic and Netgen (signoff's LVS and extraction), the IHP SG13G2 kit
  under $PDK_ROOT, Python 3, make.

## Repository

| folder | what |
|---|---|
| spice/ | one block a file: leaves tobrel_bias, tobrel_vcm, tobrel_opamp, tobrel_kuijk, tobrel_mux, tobrel_sc, tobrel_comparator, tobrel_clkgen, tobrel_lvlup, tobrel_lvldn; parents tobrel_core, tobrel_modulator, tobrel_analog |
| rtl/ | tobrel_ctrl.sv, the controller |
| tb/ | tobrel_ctrl_tb.sv, the controller's directed self-checking bench (behavioural stand-in of the VDDA side) |
| layout/ | tobrel_opamp.py and tobrel_kuijk.py: KLayout scripts that place the kit's PCells and draw the wires (`make layout`, GDS under build/) |
| benches/ | plain ngspice decks, one per row; measure.py, the figures that ngspice's meas does not give; crossings.toml (`make crossings`); long.toml (`make modconv`, `make supply-conversion`, `make ramp-conversion`) |
| signoff/ | tobrel.toml (cells, benches, faults, own rows), tobrel_core.toml (the drawn core), copies of the locked limits, pending |
| tests/ | test_measure.py, test_extracted_npn.py, test_extracted_merge.py; cases/ (inputs written here), faults/ (planted faults) |
| tools/ | gen_kuijk.py, the generator of spice/tobrel_kuijk.spice; extracted_npn.py (selft=0 on the Kuijk extraction's npns) and extracted_merge.py (fingers and the op-amp's RX merged, capacitors under 0.1 fF left out), which `make pex` runs on Magic's extractions |
| doc/ | blocks.md (ports and currents), datasheet.md, design-notes.md, design_review.rst (the review table), layout pictures |

## Design choices and where they leave the plan

- **Every control leaves the controller on a falling clock edge.** a_run, a_rst and a_sel change
  half a cycle before the rising edge that uses them, and the analog clock runs only for the N
  conversion cycles, so the VDDA clock generator needs no retiming latch and every change lands
  about 494 ns from the nearest phase edge it gates (race). a_run stays high one cycle after the
  clock stops, so the integrator holds its residue while the bits are counted.
- **vcm has a driver of its own.** A PMOS-input follower of the bias block's vcm_ref, 3.4-4.3 uA,
  takes the sampling plate's kick each phi1; no kick reaches the bias block's mirror gates.
- **The integrator is held in reset whenever the modulator is on and not converting**, and the
  strobe runs only while the clock does, so the StrongARM never sits in evaluation at DC.
- **Power-down crosses as a_on, the complement of a_pd.** An up-shifter whose input is low, as it
  is when VDD is absent, gives out = 0 and outb = VDDA with no current; the analog's pd is outb of
  the a_on shifter, so a missing VDD reads as power-down (R9).
- **tobrel_kuijk has a vdda port** for its start-up injectors, which drive the core until its
  diodes conduct and then turn off.
- **V_REF is about 1.05 V, not 1.2 V, and its slope is near zero at tt.** Q1 is nine npn13G2
  units, each carrying 0.44 uA of the 4 uA branch, because the kit draws each instance's emitter
  area with a 10 % sigma and one Q1 unit tilted V_REF by about 70 ppm/C (one sigma). R_P2/R_P1 =
  7.375 (29.5 units to 4) puts the slope near zero at tt, below the +40..+60 ppm/C of R5, so that
  the drift row holds over mismatch (doc/design-notes.md).
- **The core op-amps get a bias that rises with temperature**, because the Kuijk network's
  branches leave through the op-amp's output; the followers, the integrator and the vcm driver
  get a ZTC one.
- **The sampling switch's dummy is 0.365 um, not half of 0.6 um**: more than half of the
  switch's channel charge stays on the floating right plate, and a half-size dummy left a
  0.7 C offset in the converted ratio.
