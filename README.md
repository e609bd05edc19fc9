# Tobrel: die-temperature sensor macro for IHP SG13G2

Tobrel is a die-temperature sensor hard macro for a microcontroller on IHP SG13G2. It reads -40 to
125 C on a 2.7 to 3.6 V analog supply, for ±2 C after a two-point trim. Three identical bipolar
sensing cores (1:8 npn13G2 pairs in Kuijk loops) each give V_BE and V_REF; one first-order
incremental switched-capacitor delta-sigma modulator converts each core's V_BE/V_REF in turn; the
firmware trims each core at 27 and 125 C and takes the median of the three readings, so one stuck
or drifting core is outvoted (triple modular redundancy). A power-down pin and a defined wake-up
let firmware duty-cycle it. A SystemVerilog controller on the 1.2 V domain sequences power-down,
the wake-up wait, the three conversions and the counters.

Status: first cut. Every analog block exists as transistors (schematic, no layout), the controller
exists as RTL with a directed bench, and every locked transistor row except the whole-circuit
conversion is met at the three corners in CI (on the schematic). The whole-circuit conversion deck exists but takes hours per corner
in ngspice on this machine, so it does not run in CI and its rows stand in signoff/pending (see
"Status" below). The model, the error and agreement benches, the logic bench around the model,
the OpenROAD flow and the layouts are not built yet.

## Block diagram

```
            VDDA 2.7-3.6 V (sg13_hv MOS, npn13G2, rppd, cap_cmim)                          | VDD 1.2 V
 +------------+ ib_c0..2, ib_f0, ib_f1, ib_i, vcm, bias_ok                                  |
 | tobrel_bias|------------+----------------+----------------+                              |
 | ZTC + SU   |            |                |                |                              |
 +------------+      +-----v-----+    +-----v-----+    +-----v-----+                        |
                     | core 0    |    | core 1    |    | core 2    |   tobrel_core =        |
                     | kuijk+amp |    | kuijk+amp |    | kuijk+amp |   tobrel_opamp +       |
                     +-vbe--vref-+    +-vbe--vref-+    +-vbe--vref-+   tobrel_kuijk         |
                            \______________|_______________/                               |
                             tobrel_mux (sel_r) | vbe_k, vref_k                             |
                           +-------------------v------------------+                        |
                           | 2 x tobrel_opamp followers (R1)      |                        |
                           +-------------------+------------------+                        |
 +-------------------------------------------v---------------------------------+          |  +-------------+
 | tobrel_sc: C_S, C_I = 2 C_S, reset; integrator tobrel_opamp; tobrel_        |<- 7 x     |--| tobrel_ctrl |
 | comparator (StrongARM + latch); the bit steers the next phi2 inside VDDA    |  lvlup    |  | (RTL)       |
 | tobrel_clkgen: phi1/phi2, early phases, strobe; retimes run, rst, sel (R4)  |-- 2 x  -->|->| sequencer,  |
 +-----------------------------------------------------------------------------+  lvldn    |  | counters    |
                         tobrel_modulator (parent)           tobrel_analog (parent)         |  +-------------+
                                                                          CLK 1 MHz, RST_N, PD, OSR -> CODE0..2, VALID, READY
```

## Results

Every figure is from the transistor schematic (no layout: nothing is extracted), run by
`signoff run signoff/tobrel.toml` in CI (`make test`), which runs each bench at the three corners
of signoff/tobrel.limits.toml: tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, VDD 1.08 V) and ff_hot
(3.6 V, 125 C, VDD 1.32 V). The figures below are from that run on this machine on 2026-12-23
(build/signoff/tobrel/report.json and spec/values.csv of that run; wakeup_mismatch from
`signoff sim signoff/tobrel.toml wakeup` the same day). Rows marked (extracted) in the
specification are held to the schematic until the layout exists; that item stays pending.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| vref_drift (V_REF box drift, worst core) | <= 120 ppm/C | 45.2 | 64.7 | 32.9 | met (schematic; extracted pending) |
| vref_drift_stretch | <= 60 ppm/C | 45.2 | 64.7 | 32.9 | stretch, missed at ss_cold |
| loop_phase_margin (core loop) | >= 55 deg | 85.5 | 86.2 | 85.4 | met (schematic) |
| opamp_dc_gain (worst of core, follower, integrator points) | >= 60 dB | 73.4 | 70.4 | 70.4 | met (schematic) |
| supply_sensitivity (V_BE/V_REF, 2.7 to 3.6 V) | <= 0.5 C/V | 0.011 | 0.001 | 0.043 | met (schematic) |
| wakeup_time (worst of 2.7/3.6 V, -40/125 C) | < 50 us | 1.90 | 2.20 | 1.64 | met |
| startup (lowest V_REF after a 100 us ramp) | >= 0.9 V | 1.060 | 1.060 | 1.059 | met |
| modulator_phase_margin (integrator, two followers) | >= 55 deg | 62.3 | 67.6 | 61.9 | met |
| powerdown_current (125 C, 3.6 V, fast) | <= 200 nA | | | 38.3 | met |
| powerdown_vdd_off (own row, R9) | <= 200 nA | 0.45 | 0.006 | 39.1 | met |
| opamp_supply_offset (own row, R6) | <= 50 uV/V | 3.6 | 8.5 | 7.1 | met |
| wakeup_mismatch (own row, 3 samples a corner) | < 50 us | 1.36-2.06 (9 runs, worst at ss_cold) | | | met |
| startup_mismatch (own row, 5 samples a corner) | >= 0.9 V | 1.02-1.06 over the 14 runs that finish | 1 run stops | | open: 1 of 15 runs stops in ngspice |
| conversion_typical, conversion_corners, active_current | <= 2 LSB, <= 120 uA | | | | open: not run in CI (hours per corner) |
| whole circuit cut after core 0 (`make convert-core0`, not in CI) | <= 2 LSB, <= 120 uA | 0.75 LSB, 109.8 uA | | | shown at tt for core 0 only |

Not met or not run (all in signoff/pending, with the reason): the whole-circuit conversion rows
(conversion_typical, conversion_corners, active_current), the model's rows (error_after_trim,
error_after_trim_mismatch, error_with_failed_core, model_agreement), the logic rows (logic_bench,
logic_reset), the flow rows, and the extracted versions of vref_drift, loop_phase_margin,
opamp_dc_gain and supply_sensitivity.

## Two commands

The main job, the whole-circuit conversion at typical (every analog block as transistors, the
controller in Icarus through ngspice's d_cosim): it wakes the macro from power-down, converts each
core at OSR = 3 (256 cycles) and prints the three codes, each core's V_BE/V_REF and V_BE and V_REF,
code_error_lsb and supply_current_ua. On this machine it takes several hours on one thread:

    make convert

The tests: the controller's directed bench in Icarus, the tests of the project's measurement code,
then `signoff run` on every configuration in signoff/:

    make test

`.ci/run` installs what is missing, builds, runs `make test` and prints signoff/pending.

## Tools

- `signoff` (the project's sign-off command, installed on this machine): only a last line of
  **SIGNOFF PASS** from `signoff run` is signed off. SIGNOFF OPEN means every failing item is on
  signoff/pending; it is not a sign-off.
- ngspice 45 with XSPICE's d_cosim and ivlng (Icarus through ngspice), Icarus Verilog 13, the IHP
  SG13G2 kit under $PDK_ROOT, Python 3, make.

## Repository

| folder | what |
|---|---|
| spice/ | one block a file: leaves tobrel_bias, tobrel_opamp, tobrel_kuijk, tobrel_mux, tobrel_sc, tobrel_comparator, tobrel_clkgen, tobrel_lvlup, tobrel_lvldn; parents tobrel_core, tobrel_modulator, tobrel_analog |
| rtl/ | tobrel_ctrl.sv, the controller |
| tb/ | tobrel_ctrl_tb.sv, the controller's directed self-checking bench (behavioural stand-in of the VDDA side) |
| benches/ | plain ngspice decks, one per row; measure.py, the figures that ngspice's meas does not give; long.toml, the configuration of the long runs (`make convert`, `make modconv`) |
| signoff/ | tobrel.toml (cells, benches, faults, own rows), tobrel.limits.toml (copy of the locked limits), pending |
| tests/ | test_measure.py; cases/ (inputs written here), faults/ (planted faults) |
| tools/ | gen_kuijk.py, the generator of spice/tobrel_kuijk.spice |
| doc/ | blocks.md (ports and currents), datasheet.md, design-notes.md, review.md |

## Design choices and where they leave the plan

- **Power-down crosses as a_on, the complement of a_pd.** An up-shifter whose input is low, as it
  is when VDD is absent, gives out = 0 and outb = VDDA with no current; the analog's pd is outb of
  the a_on shifter, so a missing VDD reads as power-down (R9). The controller's output is a_on.
- **tobrel_kuijk has a vdda port.** In power-down every node of the network is at 0 V; the start-up
  needs a supply to drive the core until its diodes conduct (second review, case S1). Two equal
  injectors push node A and the Q2 node until V_REF passes a sense threshold, then turn off.
- **V_REF is about 1.06 V, not 1.2 V.** At 4 uA an npn13G2 unit sits at V_BE = 0.705 V and moves
  about -1.1 mV/C; R_P2/R_P1 = 6.5 (26 units to 4) centres the drift at +40..+60 ppm/C (R5).
- **The core op-amps get a bias that rises with temperature.** The Kuijk network takes 8 to 15 uA
  over the corners through the op-amp's output; a temperature-flat bias left 48.5 dB at ff_hot. The
  bias block gives the cores a PTAT copy, the followers and the integrator a ZTC one.
- **The integrator takes the same bias as the followers** (about 15 uA each); more would break the
  120 uA active limit. The plan's 6 uA followers could not settle a kick to 0.1 mV in 100 ns.
- **vcm is not buffered yet.** The sampling plate's right side sits on vcm in phi1 while its left
  side moves by up to V_REF: up to 0.23 pC a cycle, zero on average, about 70 mV on the bias
  block's 3 pF. A vcm buffer is the next change (signoff/pending, vcm_buffer).
- **The controller counts at R1..RN.** It raises a_run at a rising edge R0; the clock generator
  retimes run, rst and sel to the falling edge, so exactly the N counted bits are the bits applied
  in N complete phi2 phases (R4). WAKE lasts 64 cycles after bias_ok rises, the counter held at
  zero while bias_ok is low (S4); a loss of bias_ok during a round goes back to WAKE with the analog
  kept on (S2).

## Status

- The whole-circuit conversion (benches/conversion.sp) needs about 1300 accepted time points per
  CLK cycle with about 560 PSP transistors and 200 resistor units: about 15 s of wall time per
  cycle, so the 816 clocked cycles of the short mode take over three hours per corner, against
  10 minutes planned and CI's two hours in all. Looser tolerances stop with "timestep too small"
  in the bias block. doc/design-notes.md lists what was tried. Its rows stand in signoff/pending.
- The whole circuit does convert: benches/conversion_core0.sp, the same deck cut after core 0
  (`make convert-core0`, tt, schematic, 1 h 46 min on one thread on 2026-12-23), woke the macro
  from power-down through the controller in d_cosim and converted core 0 at OSR = 3: 169 ones
  counted at the controller's edges against 256 x 0.70292 / 1.0601 = 169.75, an error of
  0.75 LSB (limit 2), with a mean VDDA current of 109.8 uA over the conversion (limit 120). Cores 1
  and 2, the codes on the controller's outputs, VALID, and the other corners were not run.
- The modulator's own conversion (benches/modconv.sp, `make modconv`) converted one core's fixed
  inputs at tt with a stand-in for the bias block: 0.27 LSB of code error, exactly 256 phi2
  phases while run was high, 23.8 ns of non-overlap (development run, schematic, 36 minutes). With
  the real bias block the transient stops in the bias core; see doc/design-notes.md.
- Review findings R1 to R11 and the second review's cases S1 to S4: doc/review.md.
