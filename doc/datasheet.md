# Tobrel datasheet (preliminary: schematic figures)

Die-temperature sensor hard macro for a microcontroller on IHP SG13G2. Three bipolar sensing cores,
each converted in turn by one first-order incremental switched-capacitor delta-sigma modulator; the
firmware trims each core's code at two temperatures and reports the median of the three trimmed
readings, so one stuck or drifting core is outvoted.

Every figure here is from the transistor schematic (no layout yet), at the run named in the
README's table of results. Nothing here is extracted or measured on silicon.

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
| OSR[1:0] | in | 1.2 V | conversion length N = 2048 >> OSR (0: 2048, the specified mode; 3: 256, the short mode); latched for each round; a change aborts the round |
| CODE0..2[11:0] | out | 1.2 V | count of ones of each core's last conversion, 0..N |
| VALID | out | 1.2 V | one-cycle pulse: all three codes updated together |
| READY | out | 1.2 V | a full set of codes since wake-up; cleared by PD, by a loss of bias and by an OSR change |

## Timing

- Wake-up: PD low -> the analog is switched on; the controller waits until bias_ok has been high
  for 64 CLK cycles (the wait restarts while bias_ok is low), then converts.
- A round: for each core, 16 settle cycles then N conversion cycles; after core 2 VALID pulses.
  At OSR = 0 a round takes 3 x (16 + 2048) cycles = 6.19 ms at 1 MHz; at OSR = 3, 0.82 ms.
- Every code is the number of ones among exactly N bits; code / N estimates V_BE / V_REF of that
  core, averaged over its conversion.

## Trim and vote (firmware)

1. Per part, at 27 C and at 125 C (both at the application's VDDA), read four full conversions
   (OSR = 0) of each core and average them: mu27_k and mu125_k for k = 0, 1, 2.
2. A core whose two trim averages are equal, or out of the range 0.2 N .. 0.9 N, is marked failed.
3. In use, each core's reading is T_k = 27 + 98 (mu_k - mu27_k) / (mu125_k - mu27_k) C.
4. The reported temperature is the median of the three T_k; a failed core's reading is replaced by
   the mean of the other two before the median.

Errors: the limits of the specification (±2.0 C) apply after this trim and the vote. The V_REF drift
figure is before trim. The code error of the whole-circuit conversion (code against the same run's
V_BE/V_REF) is a converter error before trim.

The trim, the vote and the error after trim are carried by the real-number model, which is not
built yet; no error-after-trim figure is claimed here.
