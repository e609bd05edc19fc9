# Tobrel datasheet (preliminary)

Die-temperature sensor hard macro for a microcontroller on IHP SG13G2. Three bipolar sensing cores,
each converted in turn by one first-order incremental switched-capacitor delta-sigma modulator; the
firmware trims each core's code at two temperatures and reports the median of the three trimmed
readings, so one stuck or drifting core is outvoted.

The figures of the README's table of results name their runs and say whether they come from the
transistor schematic or from the extraction of the drawn core. Nothing here is measured on
silicon.

## Design in a paragraph

Each sensing core is a Kuijk bandgap loop: an op-amp forces equal voltages on two npn13G2 branches,
nine Q1 units against 72 Q2 units in a 9x9 common-centroid array, so that dV_BE = V_T ln 8 appears
across R_P1 and V_REF = V_BE + (R_P2/R_P1) dV_BE with R_P2/R_P1 = 7.375. A break-before-make
multiplexer hands one core at a time to two op-amp followers, which carry every sampling kick, so
the switched-capacitor network never loads a core node. One sampling capacitor C_S takes V_BE in
phi1 and gives back 0 or V_REF in phi2 according to the previous bit; after N cycles
code / N = V_BE / V_REF, with no capacitor ratio in the gain. A 1.2 V controller (rtl/tobrel_ctrl.sv)
sequences wake-up, the three conversions and the codes; the level shifters cross the domains.

```
            VDDA 2.7-3.6 V                                                      | VDD 1.2 V
 +--------+ bias currents, bias_ok  +-----+                                      |
 | bias   |-------------------------| vcm |-> vcm                                |
 +--------+       +-----------+     +-----+     +-----------+   +-----------+    |
                  | core 0    |                 | core 1    |   | core 2    |    |
                  | kuijk+amp |                 | kuijk+amp |   | kuijk+amp |    |
                  +-vbe--vref-+                 +-vbe--vref-+   +-vbe--vref-+    |
                         \_______________________________|_____________/         |
                                   mux (sel) | vbe_k, vref_k                     |
                                 +-----------v-----------+                       |
                                 | 2 followers (op-amp)  |                       |
                                 +-----------+-----------+                       |
  +--------------------------------------v---------------------------+  shifters |  +-----------+
  | C_S, C_I, integrator (op-amp), StrongARM comparator -> bit       |<---------|--| controller|
  | clock generator: phi1/phi2, strobe                               |--------->|->| counters  |
  +------------------------------------------------------------------+          |  +-----------+
                                                                     CLK 1 MHz ->| CODE0..2, VALID, READY
```

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA (analog supply) | 2.7 | 3.3 | 3.6 | V |
| VDD (controller, level shifters' low side) | 1.08 | 1.2 | 1.32 | V |
| CLK | | 1 | | MHz |
| die temperature, specified range | -40 | | 125 | C |

## Pins

| pin | dir | domain | function |
|---|---|---|---|
| VDDA, VSS | supply | | analog supply and the common ground |
| VDD | supply | 1.2 V | controller and the low side of the level shifters; with VDD absent the analog falls to power-down by itself |
| CLK | in | 1.2 V | 1 MHz conversion clock |
| RST_N | in | 1.2 V | asynchronous reset of the controller, active low |
| PD | in | 1.2 V | power-down, active high: every VDDA branch off, codes kept |
| OSR[1:0] | in | 1.2 V | conversion length N: 0 = 2048 (the specified reading mode), 1 = 8192 (trim), 2 = 512 (fast), 3 = 32 (self-test); latched for each round; a change aborts the round |
| CODE0..2[13:0] | out | 1.2 V | count of ones of each core's last conversion, 0..N |
| VALID | out | 1.2 V | one-cycle pulse: all three codes updated together |
| READY | out | 1.2 V | a full set of codes since wake-up; cleared by PD, by a loss of bias and by an OSR change |

## Electrical characteristics

Conditions: VDDA 2.7 to 3.6 V, -40 to 125 C, CLK 1 MHz, unless a column says otherwise. The corners
are those of signoff/tobrel.limits.toml: tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, wcs passives and
bipolars) and ff_hot (3.6 V, 125 C, bcs). Every figure is a simulation of this repository, never a
measurement: "extracted" means the drawn op-amps and Kuijk networks from their extraction and every
other block from its schematic; "derived" is worked from simulated figures by the formula given.
The runs are those of the whole CI run of 2026-12-24 (README, Results) unless named.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| temperature error after trim and vote | -40 to 125 C, N = 2048 | | | | C | With one core's V_REF at a rail, the ±2.0 C limit fails at -40 C on mismatch samples with the cores as built, because each core op-amp's offset survives the two-point trim. The other cases are not simulated, because the real-number model and its error bench are not built. |
| converter error before trim, code against the same run's N V_BE/V_REF | N = 32, the three corners | | 0.34 | 0.53 | LSB | extracted, conversion |
| residue-corrected ratio against V_BE/V_REF | N = 32, the three corners | | 0.097 | 0.097 | C | extracted, conversion (0.097 / 0.062 / 0.081 C at tt / ss_cold / ff_hot) |
| resolution, one code step | N = 2048 / 8192 / 512 / 32, 27 C | | 0.36 / 0.09 / 1.5 / 23 | | C | derived: 1 / (N x 1.341e-3 /C), the slope of V_BE/V_REF at tt, 27 C (benches/measure.py, extracted) |
| active VDDA current | tt, from a_run's first rise to VALID | | 116.3 | 120 | uA | extracted, conversion; limit at tt |
| active VDDA current | ss_cold / ff_hot | 89.0 | | 152.9 | uA | extracted, conversion (printed, no limit) |
| power-down VDDA current | 125 C, 3.6 V, ff | | | 26.6 | nA | extracted, powerdown (limit 200 nA) |
| power-down VDDA current, VDD absent | 125 C, 3.6 V, ff | | | 28.1 | nA | extracted, powerdown |
| wake-up, PD release to every V_REF within 1 mV | 2.7 / 3.6 V, -40 / 125 C, three corners | 0.88 | | 1.82 | us | extracted, wakeup (12 runs; 1.86 us over 15 mismatch samples) |
| PD release to the first VALID | N = 32 | | 212.5 | 213.5 | us | extracted, conversion (tt / ff_hot 212.5, ss_cold 213.5) |
| PD release to the first VALID | N = 2048 | | 6.26 | | ms | derived: the N = 32 figure plus 3 (2048 - 32) cycles |
| V_REF | 27 C, tt | | 1.05 | | V | extracted, startup |
| V_REF drift, box method, before trim | -40 to 125 C, worst core | | | | ppm/C | extracted, drift. Below the limit of 120 and the stretch row's 60 at the three corners. No figure is given, because the drift bench's DC sweep is not at the circuit's operating point and understates the drift. |
| V_REF drift over mismatch | 5 fixed-seed samples a corner | | | | ppm/C | extracted, drift. No figure is given, because the same DC sweep is not at the operating point. |
| supply sensitivity of V_BE/V_REF | 2.7 to 3.6 V, worst core | | 0.012 | 0.117 | C/V | extracted, supply (0.401 C/V over 5 mismatch samples a corner; limit 0.5) |
| sensing-loop phase margin | three corners | 84.0 | 84.3 | | deg | extracted, loop |
| op-amp DC gain | core, follower and integrator operating points | 71.3 | 74.7 | | dB | extracted, opamp |
| modulator phase margin | five loops, three corners | 58.4 | 58.7 | | deg | extracted, modulator |

## Timing

- Wake-up: PD low -> the analog is switched on with the integrator held in reset; the controller
  waits until bias_ok has been high for 64 CLK cycles (the wait restarts while bias_ok is low),
  then converts.
- A round: for each core, 16 settle cycles with the integrator in reset, then N conversion cycles;
  after core 2 all three codes update and VALID pulses. The analog clock runs only during the N
  conversion cycles; a_run, a_rst and a_sel change at falling CLK edges.

| OSR | N | one core | one round at 1 MHz |
|---|---|---|---|
| 0 | 2048 | 2.05 ms | 6.2 ms |
| 1 | 8192 | 8.2 ms | 24.6 ms |
| 2 | 512 | 0.51 ms | 1.6 ms |
| 3 | 32 | 32 us | 0.14 ms |

- Every code is the number of ones among exactly N bits; code / N estimates V_BE / V_REF of that
  core, averaged over its conversion.

### Timing diagram

One wake-up and one round at OSR = 3 (N = 32), as the conversion bench runs it (tt, extracted); the
analog clock runs only in the N conversion cycles of each core.

```
PD      ‾‾‾‾‾‾|______________________________________________________________________
CLK     _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|
        10 us |<- bias_ok, then 64 cycles ->|<16>|<- N ->|<16>|<- N ->|<16>|<- N ->|
a_run   ____________________________________|‾‾‾‾‾‾‾|____|‾‾‾‾‾‾‾|____|‾‾‾‾‾‾‾|______
                                    (95 us) core 0          core 1          core 2
VALID   _____________________________________________________________________|‾|_____  (222.5 us)
READY   _____________________________________________________________________|‾‾‾‾‾‾  until PD,
                                                                                       bias loss or
                                                                                       an OSR change
```

## Code format and reading

CODE0..2 are 14-bit unsigned counts of ones, 0 to N, of the last round; code_k / N estimates core
k's V_BE/V_REF (0.614 at 27 C at tt, 0.704 at -40 C at ss_cold and 0.479 at 125 C at ff_hot,
extracted, conversion: about 1.36e-3 less per C). The temperature is read from the
ratio through the trim below; an untrimmed code is not a temperature.

## Trim and vote (firmware)

1. Per part, at 27 C and at 125 C (both at the application's VDDA), run one trim round (OSR = 1,
   one 8192-cycle conversion of each core) and store mu27_k = code_k / 8192 and mu125_k for
   k = 0, 1, 2.
2. A core whose two trim codes are equal, or out of range, is marked failed.
3. In use (OSR = 0), each core's ratio mu_k = code_k / 2048 is read as r_k = (1 - mu_k) / mu_k, and
   its temperature as T_k = 1 / (a_k / r_k + b_k) in kelvin, with a_k and b_k fixed by the two trim
   points; one fixed quadratic correction takes out the remaining V_BE curvature.
4. The reported temperature is the median of the three T_k; a failed core's reading is replaced by
   the mean of the other two before the median.

Errors: the limits of the specification (±2.0 C) apply after this trim and the vote. The V_REF drift
figure is before trim. The code error of the whole-circuit conversion (code against the same run's
V_BE/V_REF) is a converter error before trim.

The trim, the vote and the error after trim are carried by the real-number model, which is not
built yet, so no error-after-trim figure is claimed here. With one core's V_REF at a rail the
±2.0 C limit fails at -40 C on mismatch samples, because each core op-amp's offset survives the
trim.

## Fault coverage and single points

A core that is stuck, drifting or whose op-amp or Kuijk network has failed is outvoted by the median
of three, but the reading then comes from one of the other two, whose op-amp offset is not trimmed
out, so the ±2.0 C limit is not held on every mismatch sample. The failed-core rule covers a core
whose two trim codes are equal or out of range. The blocks shared by the three cores are single
points: the bias block, the vcm driver, the multiplexer and followers, the modulator (SC network,
integrator, comparator, clock generator), the level shifters and the controller. A fault there moves
all three readings alike and is not outvoted.

## Drawn core

One sensing core is drawn (layout/tobrel_opamp.py, layout/tobrel_kuijk.py): tobrel_opamp 90.9 x
114.7 um and tobrel_kuijk 158.0 x 144.5 um, 33,250 um² a core; DRC clean in the kit's KLayout decks
and LVS matched (`signoff run signoff/tobrel_core.toml`, 2026-12-24). Pictures: doc/tobrel_opamp.png
and doc/tobrel_kuijk.png. The rest of the macro is not drawn.

## Comparison with the TMR sensor of Ferreira et al.

P. M. Ferreira et al., "A -40 to 250 °C Triple Modular Redundancy Temperature Sensor for Turbofan
Engines" (SBCCI 2018, section III, "Post-layout simulation results"), report post-layout V_REF temperature coefficients of
62 ppm/°C (typical-mean), 24 ppm/°C (best corner) and 213 ppm/°C (worst corner) from -40 to
250 °C, and a sensing layout of 92 x 136 um² without its digital part.

| figure | Ferreira et al. | Tobrel |
|---|---|---|
| V_REF drift, typical / best / worst corner | 62 / 24 / 213 ppm/°C (-40 to 250 °C, post-layout) | below 60 ppm/C at every corner (-40 to 125 C, extracted cores), with no figure, because the drift bench's DC sweep understates the drift |
| redundancy | three sensing elements, weighted voter | three cores, median of three |
| layout area | 92 x 136 um², the TMR sensor without its digital part | 33,250 um² for one drawn core; the macro is not drawn |

The temperature ranges differ, so the drifts compare only as orders of magnitude. The error after
calibration is not compared until the model gives Tobrel's.

## Not yet in this datasheet

The error after trim at every corner, over mismatch and with one failed core; the trim routine's
stored bits; the curves (V_REF against temperature, error after trim, a conversion's bitstream);
the controller's timing after place and route. They need the real-number model, its error bench
and the controller's flow (signoff/pending).

