# Tobrel datasheet (preliminary)

Die-temperature sensor hard macro for a microcontroller on IHP SG13G2. Three bipolar sensing cores,
each converted in turn by one first-order incremental switched-capacitor delta-sigma modulator; the
firmware trims each core's code at two temperatures and reports the median of the three trimmed
readings, so one stuck or drifting core is outvoted.

The figures of the README's table of results name their runs and say whether they come from the
transistor schematic or from the extraction of the drawn core. Nothing here is measured on
silicon.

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
built yet; no error-after-trim figure is claimed here.
