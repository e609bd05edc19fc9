# Tobrel design notes

Each entry: the symptom, its cause, the fix, and the run that showed it (bench and corner). Runs
named dev_* or by a short name were development copies of a bench run from a scratch folder
(not committed); benches/NAME.sp are the committed decks. Every figure here is schematic unless
it says extracted.

## Op-amp and bias reference
Development decks named here (biasdc, biasstart, biasvdd, pdb, pdo, opztc) were run from a
scratch folder and are not committed; opamp is benches/opamp.sp.

1. **Core-point DC gain 59 dB with a plain NMOS mirror load.** Symptom: gain_core_db = 59.0 (opamp, tt),
   buffers ~97 dB. Cause: the Kuijk network loads the output with tens of kOhm, so the second stage gives
   only ~15 dB and the first stage (gm1 ~13 uS into ro of the NMOS load, ~30 MOhm) has to carry the rest.
   A self-cascoded NMOS load (both gates on the diode, 32x W/L) did not help enough: the bottom device sat
   in triode (Vds 0.16 V < Vdsat 0.21 V, op print). Fix: wide-swing cascode NMOS mirror biased by a
   100 kOhm rppd between the cascode gates and the mirror gates (0.1 V across it), a wider input pair
   (W/L 20) and a wider XM6: gain_core_db 76.5 (opamp, tt).

2. **Buffer phase margin 54 deg.** Symptom: pm_buffer_hi_deg = 54.0 at 7.9 MHz (opamp, tt), 52.6 (ff_hot).
   Cause: Rz = 10 kOhm left the compensation zero too high for the 0.6 pF load. Fix: Cc 0.3 pF, Rz 20 kOhm:
   61-68 deg at 6.6-7.1 MHz over the three corners.

3. **Operating point fails with op-amps in power-down at ss_cold.** Symptom: "Transient op failed, timestep
   too small", singular matrix at xo*.nc (biasstart and pdo, ss_cold). Cause: in power-down the tail and
   the mirror input of the op-amp floated between off devices, and nc (between Cc and an rppd Rz) was
   tied to the circuit only through the rppd model (see 10). Fix: XMNT (tail) and XMNX (xa) to vss in
   power-down.

4. **Operating point fails with the bias in power-down at ss_cold** ("The temperature limiting function
   received NaN", then gmin and source stepping fail; biasstart, ss_cold). Cause: npn13G2 self-heating
   node at zero current and -40 C. Fix: selft=0 on the bias's npns (their self-heating at < 1 uA is
   below 5 mK). The same message appears with the Kuijk network's npns (see the sensing core below).

5. **Start-up latched in a forced state.** Symptom: IREF 11-19 uA, vcm at 2.6-3.5 V, su high at every
   VDDA (biasvdd and biasstart, ss_cold and ff_hot). Cause: a strong injector (W/L 1/2) pulled vbp so low
   that the sense stack (which must release the injector) ran out of headroom, while the I_P/4 pull-up of
   su, a mirror of the forced cell, stayed strong: a second stable state. Fix: a long injector (two
   0.5/10 devices in series) so a forced cell stays within the sense stack's headroom.

6. **bias_ok high before the reference ran, and during a VDDA dip.** Symptoms: bias_ok rose 2.5 ns after
   pd fell, before any current (a NOR of su and pd, with su held low in power-down; biasstart, tt);
   bias_ok stayed at VDDA = 1.0 V during a dip, with IREF at 19 % (biasstart, tt and ss_cold); during the
   100 us ramp bias_ok followed VDDA from 0 V. Causes: su held low in power-down; a stopped reference
   leaves every node floating, so nothing pulled su up; bias_ok's pull-up did not depend on the
   reference. Fixes: su held high in power-down (the injector path opened by pdb instead); a weak
   always-on pull-up stack on su (W/L 0.3/600) and a headroom sense (I_P/2 through an npn on a weak NMOS
   diode, taller than the cell) that trips before the cell degrades; bias_ok pulled up only by a copy of
   the reference and held low by a weak NMOS otherwise. Now: bias_ok low during the dip at all corners,
   rises on the ramp when the core bias reaches 90 % (tt: 62.7 us vs 62.4 us; ff_hot: 41.9 vs 42.3 us).

7. **The core op-amp could not source the Kuijk load at ff_hot.** Symptom: gain_core_db 48.5, offset change
   143 uV/V (opamp, ff_hot) with a ZTC Ib of 1.09 uA and 14 Ib in the second stage. Cause: the real Kuijk
   network takes 8.1 / 10.7 / 14.7 uA at ss_cold / tt / ff_hot (it is PTAT over rppd), so a fixed
   second-stage source must be sized for ff_hot, and 15-17 Ib in every op-amp breaks the 120 uA budget.
   A half-PTAT, half-ZTC core Ib left only ~2 uA for XM6 and 58.8 dB at ff_hot (opamp, ff_hot). Fix: the
   core outputs ib_c0..2 are a PTAT copy of I_P (same rppd as R_P1, 1.15x the PTAT branch), 12 Ib in the
   second stage: 2-7 uA left for XM6 at every corner, gain_core_db 73.9 / 71.3 / 70.8.

8. **The first point of a .dc sweep through the bias is not the circuit's state.** Symptom: at the first
   point of `dc vac 2.7 3.6` the bias ran 50 % high (buffer currents 17.4 uA against 14.6 uA), whichever
   end the sweep started from, and offset_uv_per_v read 50-150 uV/V (opamp and opztc, tt). The second
   point was right. Fix: the sweep starts at 2.6 V and its first point is discarded; offset_uv_per_v
   3.0 / 6.0 / 7.6 uV/V. The sweep still reads the core op-amp's current ~7 % below the transient at tt
   (16.1-16.7 uA against 17.8 uA): not understood yet.

9. **A scripted edit deleted most of tobrel_bias.** A python replace keyed on a comment string that also
   appeared in the header and cut from there to the power-down section; signoff then refused the deck
   ("nothing but cw_na is on the node na"). Restored from the copy signoff had left in
   build/signoff/a2.sim.biasstart/.../cells.spice. Keep a copy in  before a structural edit.

10. **Singular matrix at the compensation node.** Symptom: with the power-down clamps removed, 13 failed
    operating points, "singular matrix: check node xf.x1.nc" and a gain of -198 dB (opamp, tt). Cause: nc
    is tied to the circuit in DC only through Rz, and the rppd model (r3_cmc, which also warns "V(i2,c)
    voltage is greater than specified by vmax") does not always give that node a usable conductance.
    Fix: Rz is an NMOS in triode, gate on vdda (W/L 1/4.4, 18-22 kOhm over the corners).

11. **Operating point of the bias together with op-amps fails at ss_cold, and the fallback is wrong.**
    Symptom: dynamic gmin, true gmin and source stepping all fail, the transient op lands on a state with
    the bias forced (129 uA instead of 82 uA for bias + six op-amps, vcm 0.17 V, the Kuijk-side current
    1.9 uA instead of 0.8 uA); a transient from there relaxes to the right state within 100 us (biasdc,
    biasrelax, c_v0_0, ss_cold). Each block alone converges; the two in one deck, even unconnected, do
    not: it is the global gmin/source stepping, not an interaction. Fix in the decks: `.option
    rshunt=1e12` (1 TOhm from every node to ground, at most pA): every operating point and every .dc
    point converges at all three corners (biasdc, opamp). benches/opamp.sp carries it. Every deck that
    solves an operating point of tobrel_bias with op-amps at ss_cold (drift, supply, loop, startup,
    wakeup, powerdown, conversion) should carry it too, or the project's [spice] options.

12. **No start on a power-up at -35 C, ss_cold, then "timestep too small".** Symptom: in the drift bench
    (34 power-ups, benches/drift.sp) the power-ups at 0 C (without rshunt) or -35 C and 120 C (with
    rshunt) aborted with "Timestep too small ... trouble with xbias.xq1" or "node pd" (a copy of the deck,
    ss_cold). A single power-up at -35 C showed su creeping up at 15 mV/us, the cell off, vbp
    following VDDA, until su passed the injector's threshold at 31 us and the run failed. Cause: the weak
    pull-up of su (W/L 0.3/600) gave only nA at -40 C and 1.5-2.5 V. Fix: W/L 0.3/200 (four devices),
    with the sense pull-down tripled (it must still hold su low at -40 C and 3.6 V) and the I_P/2 pull-up
    (so the trip still comes before the reference has collapsed). The -35 C power-up then gives
    V_REF = 1.0657 V; biasstart passes at all corners (start 0.17 / 0.91 / 0.19 us). Trade: the .dc VDDA
    sweep (biasvdd, no rshunt) now shows bias_ok falling only at 1.0-1.3 V, below the cell's headroom;
    the transient dip to 1.0 V still takes bias_ok low at every corner. The full drift bench was not
    re-run with this version.

## Sensing core (Kuijk network and core)
- **Ratio far too high for this npn at 4 uA.** Symptom: V_REF drift +482 ppm/C with R_P2/R_P1 = 9.5
  (dev run ddrift, tt, temporary op-amp). Cause: the npn13G2 unit carries 4 uA at V_BE = 0.705 V and a
  PTAT-biased V_BE moves only about -1.1 mV/C, so the textbook ratio for 1.2 V over-compensates by
  about 0.54 mV/C. Fix: R_P2/R_P1 = 26.5/4 = 6.625 units (V_REF about 1.07 V), from a sweep of the
  ratio in quarter units (9.25..13.5 units -> -114..+69 ppm/C); one quarter unit is about 11 ppm/C,
  so R_P2 holds a parallel pair (half unit) to reach +50 ppm/C at tt (ddrift tt 49.7, ss_cold 76.9,
  ff_hot 77.2 ppm/C with the temporary op-amp).
- **Core without start-up stalls.** Symptom: with the injection device disconnected and V_REF held
  at 0 V for 20 us after pd release, the core whose offset points down stays at 58 mV
  (dev run dkill, tt, copy without start-up); with the start-up both +5 mV and -5 mV cores reach
  V_REF (1.025 / 1.111 V) at tt, ss_cold and ff_hot. Cause: with the diodes off, va = vb and the op-amp
  sees only its offset. Fix: the start-up injects about 0.5 uA into node A until V_REF passes the
  sense threshold (0.80-0.95 V seen at release), then turns off.
- **The real op-amp is dead with both inputs near 0 V; a 0.5 uA injection into node A was not
  enough.** Symptom: drift bench V_REF 0.019 V, va 72 mV, the op-amp's first-stage node o1 at
  0.80 V holding the output low (b drift and dop2, tt, real tobrel_opamp and tobrel_bias). Cause:
  the PMOS input pair needs about 0.3-0.4 V of common mode (its NMOS mirror input sits near
  0.7 V), so with vb near 0 V the differential from the start-up never reaches the output. Fix:
  two equal injectors of 8-12 uA, one into node A and one into the Q2 node below R_P1: both
  diodes conduct, va and vb rise into the op-amp's input range and va - vb stays positive (by
  at least V_T ln 8, the injection into Q2 not crossing R_P1). Checked with +5 and -5 mV in series
  with the op-amp input, V_REF held at 0 V for 20 us after pd release: both start at tt, ss_cold,
  ff_hot (dev run dkill).
- **Release threshold too close to the stall point.** Symptom: with V_REF forced and swept, the
  sense released at 0.60 V (tt) and 0.70 V (ss_cold) while the loop stalls against a 10 mV
  offset up to 0.57 V and 0.69 V (dev run dsweep). Cause: sense NMOS w=1u l=2u too strong. Fix:
  w=0.5u l=4u: release 0.68-0.76 V tt, 0.77-0.85 ss_cold, 0.54-0.63 ff_hot, sx still below 0.05 V
  at V_REF = 0.95 V.
- **Operating points of bias + cores fail or land in a dead state.** Symptom: .op and .dc ended
  in 'temperature limiting function received NaN', gmin and source stepping failed, or V_REF at
  14 mV (b dop2/dop4 ff_hot, supply ss_cold, drift ss_cold 1604 ppm/C). Cause: the bias and core
  start-up loops make the DC problem multi-stable and the npn thermal nodes overflow in Newton
  steps. Fix: drift and supply take every point from a power-up transient (as on silicon);
  loop keeps an AC analysis and gets its operating point by ngspice's transient op
  (`optran 0 0 0 50n 100u 0`), and prints the operating point it used.
- **npn thermal node stalls the ramp.** Symptom: 'timestep too small' at xc2.xkj.xq2h at 32 us of
  the VDDA ramp (startup, tt). Cause: npn13G2 self-heating node at near-zero current. Fix:
  selft=0 on the nine Kuijk npn (the rise they leave out is 0.03 K, about 0.3 mV on V_REF).
- **PWL with a missing value.** Symptom: V_BE/V_REF = 1.0006 at 3.6 V (supply, tt). Cause: the
  VDDA PWL ended in a time with no value, VDDA collapsed after 200 us. Fix: full pairs.
- **Ratio of waveforms divides by zero.** Symptom: 'argument out of range for divide' (supply,
  ff_hot). Cause: v(vbe)/v(vref) over the whole transient, V_REF = 0 at t = 0. Fix: ratio of the
  window means.
- **Stand-in bias never ran.** Symptom: drift bench V_REF 0.61 V at every temperature, 2680 ppm/C
  (dev run bstub drift, tt). Cause: the stand-in's pd switch PMOS had its gate on pdb (off when pd
  is low), so the op-amp got no bias and only the start-up held V_REF up. Fix: gate on pd. (Stand-in
  only; it shows that a dead op-amp leaves V_REF near 0.6 V with the start-up still injecting.)
- **ngspice .control vectors are per plot.** Symptom: supply bench 'Bad syntax in .dc temp 10' and
  invalid RHS (dev run bstub supply, tt). Cause: a `let` vector made after `op` is not seen from the
  later dc plots, so `$&tlo` was empty. Fix: carry numbers between analyses in `set` variables.
- **Floating drain stops the transient.** Symptom: 'Timestep too small, trouble with node
  xn.xkj.nsu_dummy' (dev run bnosu dkill, ff_hot). Cause: the no-start-up test copy left the
  injection device's drain floating. Fix: drain to vdda in that copy (test copy only).
- **Loop measurement checked on a known loop.** tloop.sp: two-pole loop with a known answer;
  the bench's Middlebrook double injection gives 32.45 deg at 82.5 MHz against 32.44 deg at 82.5 MHz
  computed (tt).
- **Transient power-ups stall in the bias block at some temperatures.** Symptom: 'timestep too
  small, trouble with xbias.xq1' or 'node pd' in 2-27 of 34 power-ups of a transient drift
  sweep (b drift, tt and ss_cold, VDDA ramps of 10-40 us, also pd release at full VDDA), and in
  supply at every corner with tmax 1 us after the bias changed. Cause: numerical stall in the
  bias block's npn / op-amp nodes on ramps (a's cells; not a circuit failure: the same points pass
  with other steps). Fix taken: drift is a `.dc temp -40 125 5` with a .nodeset near the running
  state (tt 45.2, ss_cold 64.7, ff_hot 32.9 ppm/C); supply is a transient with tmax 0.5 us, which
  passes at all three corners. Both remain sensitive to the other blocks' numerics.
- **Ratio retuned with the real op-amp and bias.** R_P2 = 26.5 units gave 66-67 ppm/C at tt
  (b drift, tt); 26 units (6.5) gives 45.2 ppm/C at tt, inside the +40..+60 window of R5.
- **Planted fault checked in a copy.** faultcopy with tests/faults/startup_inject_vb.patch
  applied: startup.vref_min_v = 0.0032 V at ss_cold (missed), 1.0604 V tt and 1.0586 V ff_hot
  (there the op-amp lifts vref on the ramp by itself); the real design 1.0604 / 1.0597 / 1.0586 V.

## Modulator (mux, SC network, comparator, clock generator, level shifters)
- **Clock generator: no operating point with the SPARSE solver.** Symptom: `Transient op failed,
  timestep too small`, every node NaN, at tt (ss_cold and ff_hot fell back to a transient op).
  Seen in dev_clk.sp at tt, and with the clock generator alone (ideal inputs). Cause: not
  found for sure; gmin and source stepping both fail, itl1/gminsteps/rshunt/gmin changes do not
  help, and no single gate is at fault (cutting the delay elements out moves it). Fix: `.option
  klu` in the decks that hold the clock generator: dynamic gmin stepping then converges at once
  (modconv, dev_clk). KLU breaks .noise (toolnotes), so no noise analysis in those decks.
- **Whole modulator: no operating point with the integrator open.** Symptom: modconv at tt,
  `Transient op failed`. Cause: at t = 0 with run = rst = 0, phi2 and the reset switch are open,
  so the integrator's inverting input vg has no DC path: the op-amp runs open loop on a floating
  gate node. Fix: the bench holds a_rst high from t = 0 (as the controller holds the modulator in
  reset before a conversion); rst_r then closes the reset switch and the operating point exists.
- **Comparator SR latch symmetric.** Symptom: operating point hard to find with the strobe low
  (both NAND inputs high: a symmetric bistable pair). Fix: one pull-down of the latch 1.2 um
  against 1 um, a defined power-up state (q = 0); no effect on a decision.
- **Strobe held high while idle.** The first clock generator held strobe high whenever phi2 was
  low, so with run = rst = 0 the StrongARM sat in evaluation at DC with equal inputs (a
  metastable operating point). Fix: strobe = nor(phi2 delayed, not(run_r or rst_r), pd): the
  comparator stays in reset unless phi2 phases run.
- **Middlebrook bench: copies must share nothing but ideal supplies.** Symptom: modulator bench
  at tt gave 0.1-4 degrees and a loop gain flattening at 0 dB, -180 degrees; a transient step of
  the same follower rang by only 4 %. Cause: copy A (voltage injection) and copy B (current
  injection, 1 A AC) shared the follower input node behind 20 kOhm; copy B's huge AC node
  voltages coupled through the input gate into copy A. Fix: each copy has its own input sources
  (inside the subcircuit); then 62-76 degrees at tt.
- **Tian/Middlebrook sign convention checked** on a toy bilateral loop (tian_check.cir,
  plain ngspice, no kit): Tv = -v(driver)/v(load) with the source + on the load side, Ti =
  i(driver)/i(load) with the current injected into the driver side, T = (Tv Ti - 1)/(Tv + Ti + 2)
  matches the return ratio of the controlled source to 0.001 dB.
- **modconv at 1 ns time step: over 30 minutes.** Symptom: modconv tt timed out after 30 min
  (`tran 1n 283u`: ngspice caps the internal step at the print step). Fix: `tran 10n 283u`; the
  truncation-error control still resolves every edge (about 8 s of wall time per simulated us
  at tt, so about 40 min for the 283 us bench).
- **tobrel_bias stalls the modconv transient.** Symptom: `Timestep too small ... trouble with
  xbias.xq1` (later, after the npn self-heating was turned off in tobrel_bias: `trouble with node
  xbias.s1`) at 1-26 us, always about 30 ns after a rising CLK edge, when phi2 closes and the
  followers take their kick; also with reltol 1e-3 (at 1 us) and with 10 pF more on vcm (at
  4 us). Runs: dev_mc10, dev_profa, dev_profb at tt. Cause: inside tobrel_bias; the
  right plate draws C_S (V_BE - bit V_REF), about +/-0.23 pC, from vcm in every phi1, about
  +/-70 mV on its 3 pF, and vcm hangs on the bias core's PMOS gates (XMP7/XMP8 share vbp/vbc).
  Work-around for the figures: dev_mcsi.sp, the same bench with a bias stand-in (resistive ib
  sinks, vcm as 1.17 V behind 530 kOhm with 3 pF); the committed modconv keeps tobrel_bias.
- **"timestep too small" at plain nodes too.** Symptom: with the bias stand-in the transient
  still stopped (tt at 16.5 us, trouble with node a_on; ss_cold at 75 us, node a_clk). Fix:
  `.option rshunt=1e12` (1 TOhm from every node to ground): the 30 us profile then runs through
  at tt (dev_profa; a 2 ns maximum step, dev_profb, also works but 25 % slower). The likely
  cause is the sampling cap with both plates on open switches in the non-overlap gaps and the
  comparator nodes in reset; not proven. With tobrel_bias in the deck, ss_cold still stops at
  11.5 us (trouble with xbias.xqd), run mcss.
- **rshunt alone is not enough.** Symptom: dev_mcsi (stand-in bias, rshunt 1e12, 10 ns maximum
  step) stopped at tt at 48 us, trouble with node a_clk, 26 ns after a rising edge: the moment
  phi2 closes and C_S is thrown between two driven nodes. Fix tried: rshunt 1e12 and a 2 ns
  maximum step together (`tran 10n 283u 0 2n`), dev_mcsi2; the committed modconv carries both.
- **Partial results from the stopped runs** (the modulator itself works): dev_mcsi ss_cold ran
  131 of 256 conversion cycles before it stopped: 68 ones against 131 x 0.62/1.20 = 67.68
  (0.32 LSB), bitstream 1010... with an extra 1 every ~32 cycles; non-overlap 28.1 ns,
  bottom-plate lead 4.66 ns, strobe 3.94 ns after phi2 opens and 24.1 ns before phi1e closes;
  VDDA 40 uA without the bias. dev_mcsi tt ran 21 cycles: 11 ones against 10.85; first-cycle
  non-overlap 23.8 ns, leads 4.1 ns, strobe 3.4 ns after phi2; VDDA 56 uA without the bias.
- **First full conversion (tt, dev_mcsi2: bias stand-in, rshunt 1e12, 2 ns maximum step, 36 min
  of wall time):** code 132 against 132.27 (0.27 LSB), code_fine -0.22 LSB, non-overlap 23.8 ns,
  strobe 3.4 ns after phi2 opens, bottom-plate lead 4.1 ns. The committed modconv (real
  tobrel_bias) has not yet run through at any corner.

## Whole circuit and controller

- **Operating point of the whole macro fails with everything in power-down.** Symptom: "Transient op
  failed, timestep too small", the nodes behind the controller's bridges NaN (conversion, tt, first
  run). Cause: at t = 0 with a_on low every analog branch is off and the op-amps, latches and the
  npn thermal nodes have no defined state; gmin and source stepping both fail. Fix: the decks power
  VDDA up from 0 V in 5 us with PD high, as a part is powered, and release PD at 20 us
  (benches/conversion.sp, benches/powerdown.sp); the operating point at VDDA = 0 is trivial.
- **Thresholds in .control do not see .param values.** Symptom: "vector vdd_core is not available"
  and every meas on a_run failed (conversion, tt). Cause: {vdd_core} is substituted in the netlist
  but not in .control lines. Fix: the meas thresholds are 0.5 V, inside the swing of the
  controller's outputs at every VDD.
- **The whole-circuit transient costs about 15 s of wall time per CLK cycle.** Symptom: the
  conversion deck had not finished after 20 minutes (conversion, tt); a copy cut at 140 us took
  16 minutes (SPARSE) for 51 clocked cycles. Cause: about 1300 accepted time points per cycle, 550
  to 650 in the 50 ns after each clock edge, with about 560 PSP transistors and 200 resistor units
  evaluated at every point (3 ms a Newton iteration); while the clock is stopped (WAKE) the steps
  are long. XSPICE's bridges force trtol to 1 ("Reducing trtol to 1 for xspice 'A' devices"),
  which `set xtrtol` undoes. Tried, each on a copy cut at 95 us: KLU (1.6 times faster than SPARSE,
  kept in the deck), trtol 40 (no change: forced to 1), xtrtol 7 with reltol 2e-4 (1.35 times
  fewer points), method=trap (1.1 times fewer), reltol 1e-3 (1.3 times fewer points). Every looser
  setting stops with "timestep too small" in tobrel_bias (xbias.xq1, xbias.xqd, node xbias.s1)
  within a few cycles, with or without rshunt=1e12 and with self-heating on or off in the bias. No
  setting reached the 20 times that the 816-cycle run needs to fit in 10 minutes. The conversion
  rows stay pending (signoff/pending) and the deck runs by `make convert`, outside CI.
- **Start-up runs over mismatch stop at node pd.** Symptom: startup_mismatch, 2 of 15 runs
  "timestep too small ... node pd" (ff_hot samples 1 and 5, 46-62 us into the ramp); 20 fF of
  route on pd and a 0.2 us maximum step changed nothing. Fix tried: KLU and a 50 ns maximum step
  in benches/startup.sp: both ff_hot samples then run (5 values 1.018-1.053 V), but ss_cold sample
  2 stops the same way at 82 us. Cause not found; the row stays pending with 1 of 15.
- **First whole-circuit conversion, cut after core 0.** With the deck's own options (KLU,
  reltol 1e-4, no rshunt, trtol forced to 1) the transient ran through: 365 us in 1 h 46 min at
  tt (benches/conversion_core0.sp), 169 ones against 169.75 (0.75 LSB), 109.8 uA of VDDA over the
  conversion. About 19 s of wall time per clocked cycle: the full 816-cycle deck would need about
  4.5 h per corner.
- **rshunt=1e12 for every deck breaks the supply bench.** Symptom: supply, tt, "timestep too small
  ... xbias.xqd" at 36-71 us with rshunt=1e12 in the configuration's options; without it the bench
  gives 0.0106 C/V. Fix: rshunt stays out of the common options; benches/opamp.sp, which needs it
  for its ss_cold operating point, carries its own.
- **vcm kicked by the sampling plate.** Symptom: vcm moved between 1.046 and 1.142 V within a cycle
  (whole-circuit copy cut at 92 us, tt), and the modulator's own conversion with tobrel_bias stops
  in the bias core. Cause: in phi1 the right plate of C_S sits on vcm while its left plate moves by
  up to V_REF, so vcm gives or takes up to C_S V_REF = 0.23 pC each cycle; 3 pF let that be 70 mV,
  and vcm hangs on the bias core's mirror gates. Tried: 20 pF on vcm (kick about 11 mV); the
  modulator's own conversion with tobrel_bias then ran past 70 us at tt (it had stopped at 30 us),
  but the supply bench (tt and one more corner) and the loop bench (tt) stopped in the bias block
  in `signoff run`, so the bias is back at 3 pF. Not fixed: a low-impedance vcm buffer is the
  change to make (signoff/pending, vcm_buffer).

## Revision: falling-edge launch, vcm driver, self-test mode, drawn core
Runs named here by bench and corner are `signoff sim signoff/tobrel.toml BENCH --corner CORNER`
on 2026-12-23 (schematic, one thread each); diag and kick decks were scratch copies, not committed.

- **Retiming latches replaced by a falling-edge launch and a gated analog clock (C1).** Symptom:
  the clock generator's latches passed rising run, rst and sel 0.4-0.5 ns after the rising edge
  that closed them. Cause: the latches were transparent in the half cycle whose closing edge moved
  their inputs. Fix: a_run, a_rst and a_sel leave the controller from falling-edge registers; the
  analog clock is enabled (on a falling edge) only for the N conversion cycles, and a_run stays
  high one cycle after the clock stops, so every control change lands at least 490 ns from any
  phase edge. Runs: race at tt, ss_cold and ff_hot, margin 494.3 / 493.9 / 494.2 ns, the same at
  every data skew (0, 0.3, 1 and 5 ns late); `make logic`, 100294 checks, 0 failed.
- **Strobe in evaluation while the clock is stopped (C4).** Symptom: the old strobe, a NOR of the
  delayed phi2, stays high through phi1 for as long as CLK is low. Cause: a stopped clock holds
  phi1 indefinitely. Fix: strobe = nor(p2, p1e, clk, en2b), a pulse from phi2 opening until phi1e
  closes, off while the clock is stopped, run is low or pd is high. Runs: race at the three
  corners, 6 strobe pulses for 6 phi2 pulses, 0.75-1.0 ns after phi2 opens and 27-32 ns before
  phi1e closes.
- **Fine error 0.70 C from the sampling switch's channel charge (D1).** Symptom: fine_error_c =
  0.70 C at tt, the residue 13 % above (C_S/C_I)(N V_BE - code V_REF); a fit of the residue's
  steps over 32 cycles gave exactly C_S/C_I for the gain and +0.43 mV a cycle of offset
  (conversion, tt). Cause: more than half of xs2's channel charge stays on the floating right
  plate when p1e opens, so a half-size dummy leaves +0.72 mV at the input (diag deck, SC network
  and integrator with ideal inputs, tt: +0.72 / +0.68 mV at V_BE = 0.70 / 0.50 V, an offset, not a
  gain error). A wider vg-side dummy changed nothing; xs2d at 0.45 um gave -0.90 mV. Fix: xs2d =
  0.365 um. Runs: conversion at tt, ss_cold, ff_hot: 0.142 / 0.112 / 0.190 C.
- **conversion.in lost its code bits.** Symptom: "echo: too many args" and a failed measurement
  (conversion, tt). Cause: in a foreach, `vc0_$b[nl]` indexes the loop variable and hands echo
  the whole vector. Fix: the bits are copied by explicit lines before they are indexed.
- **The conversion ran into the next round.** Symptom: "a conversion is still running at the end
  of the run" (conversion, tt, stop at 240 us). Cause: the round repeats at 239 us. Fix: the run
  stops at 230 us.
- **Conversion wall time.** 22 min 41 s, 22 min 30 s and 22 min 33 s at tt, ss_cold and ff_hot at
  reltol 1e-4 (conversion), about 13 s a clocked cycle for the 97 clocked cycles; the 95 us of
  power-up and wake-up with the clock stopped take about 90 s. The bench's minutes are 30.
  reltol 1e-3 stopped at 99 us in xbias.xq1 (a scratch copy of the deck, tt, before the bias
  block's start-up was changed); it has not been tried since (signoff/pending, conversion_speed).
- **Stalls come from start-up events at low VDDA, not from npn quasi-saturation (C6).** Symptom:
  "timestep too small" at xbias.xq1, xbias.xqd or node pd, always between VDDA 1.1 and 2.0 V on a
  ramp or within a few us of the pd release. Cause: on twelve perturbed ramps (maximum step and
  temperature changed) 4 stalled with the kit's model, 2 with qco = 0 and 5 with rci = 0, so the
  quasi-saturation charge is not the cause; the bias block alone with the vcm driver never stalled
  in 20 perturbed ramps; every stall fell where the bias cell had not started, or was held in a
  forced state, while a core's Kuijk start-up switched. The first cut's start-up held a forced
  state through XMSP (I_P/2 pulling su up) and released it regeneratively near VDDA = 1.9 V. Fix:
  su is pulled down by the cell's own vgn, nothing that grows with the cell pulls su up, and
  bias_ok has a detector node of its own. An ideal 5 nA trickle into the cell and no switching
  finished 22 of 22 runs as an experiment; real trickles were too weak to start the cell or moved
  I_P by up to 9 %, and a 1 pF ramp-assist cap slowed the wake-up to 4-14 us, so neither was kept.
  Runs: startup with 5 samples at each corner, 15 of 15 finish (1.0004-1.0771 V); the first cut
  had stopped 1 of 15.
- **One core alone has no well-posed operating point.** Symptom: in drift and loop, gmin stepping
  fails and ngspice's transient fallback gives the operating point. Cause: one core with an ideal
  1.18 uA bias already fails gmin stepping at 27 C (source stepping works) and at -40 C only the
  transient operating point converges; the bias block alone converges by dynamic gmin stepping.
  Not fixed (signoff/pending, bias_fallback_op).
- **The drift bench's .nodeset fought a changed bias.** Symptom: "Transient op failed" at all
  three corners with several trial bias blocks. Cause: the core nodes are set to running values
  while the bias nodes start from zero. The kept bias block passes with the nodeset.
- **A two-npn sense stack floated in power-down.** Symptom: the wakeup operating point failed at
  ff_hot, -40 C, 3.6 V. Cause: the node between two unbiased junctions has no DC path when the
  bias is off. Fix: back to one npn in the stack. Run: wakeup, ff_hot.
- **vcm driver (C2).** A single-stage PMOS-input follower of vcm_ref, 7 units of ib in its tail,
  0.5 pF on vcm. Symptom on the way: -57 uV left at the end of phi1 with the input pair's bodies
  on the tail. Cause: the tail jumps with each kick and couples through the gate into vcm_ref, and
  what leaks through R3 meanwhile does not come back. Fix: bodies on vdda and 3 pF on vcm_ref:
  -15.1 / -12.6 / -16.2 uV at tt / ss_cold / ff_hot for kicks of 0.27 and 0.336 pC (ss_cold, wcs
  caps), 3.8 / 3.4 / 4.3 uA (kick deck, real C_S, bias block included). With 1 pF on vcm the
  driver left 52 uV at ss_cold: more capacitance shrinks the kick but slows the linear settling.
- **Break-before-make mux (C8).** sel now comes straight from the up-shifters, rising in about
  1 ns and falling in about 5 ns. Each gate's enable is now a NOR of its own select's complement,
  pd and the other two gates' late copies, so a gate closes only after the others' PMOS enables
  have risen. Run: sample at the three corners, a core change from a core whose V_REF is shorted
  to VDDA: core 0's V_REF moves by 382 / 224 / 510 mV (tt / ss_cold / ff_hot) as the follower
  input's charge at VDDA comes back into it, and its V_BE by 20 / 13 / 26 mV; after the 16
  settle cycles the sampled errors are below 20 uV (next entry).
- **Sampling errors (R1, C2).** sample at tt, ss_cold, ff_hot: worst error of what C_S holds when
  its right plate opens, against the static settle, 13.7 / 6.9 / 19.2 uV; vcm at the phase ends
  12.9 / 9.7 / 18.9 uV from its static value.
- **The sample and race benches stopped in the second clock cycle.** Symptom: "timestep too small"
  at node xup_clk.x or xmod.p1eb at exactly 57.5 us, at all three corners (sample), and at node
  xc0.p1, 6.05 us, at tt (race, after the xs2d change). Cause: not found; the 10 ns maximum step
  after a CLK edge. Fix: a 2 ns maximum step in both decks (tightening, not loosening): sample
  then ran at every corner, race at tt gave the same figures as before the change (494.3 ns).
  2 ns clock edges in place of 1 ns moved the stop in sample to 63 us instead.
- **Integrator in reset and in phi1 (C5).** The modulator bench breaks the integrator's loop in
  reset with phi1 held (feedback factor 1, as in the wake-up wait and the settle cycles) and in
  phi1 holding its charge (C_I alone) besides phi2 and the two followers. Phase margins of the new
  loops at tt / ss_cold / ff_hot: reset 66.9 / 72.1 / 66.4 deg, phi1 67.1 / 72.2 / 66.7 deg; the
  worst of the five remains a follower (64.0 / 68.6 / 63.5 deg, modulator).
- **Mismatch on the drift row.** Symptom: vref_drift_mismatch 164.9 ppm/C (ss_cold sample 5),
  6 of 15 samples over 120 ppm/C, while the nominal row gives 64.8 ppm/C. Cause: the core
  op-amps' offsets spread from -2.6 to +3.1 mV (offset0..2_uv, drift with 5 samples) and change
  with temperature; V_REF carries them times 1 + R_P2/R_P1 = 7.5. Not fixed (attempt 1; signoff/
  pending). Run: drift with 5 samples at the three corners.
- **Supply bench over mismatch.** 5 of 15 fixed-seed runs stop in xbias.xq1 during the power-up
  ramps at ss_cold and ff_hot; the 10 that finish are within 0.05 C/V. Run: supply with 5 samples.

### Drawn core (tobrel_opamp, tobrel_kuijk)
Runs: the kit's KLayout decks by hand on build/layout/*.gds, and `signoff run
signoff/tobrel_core.toml` (DRC, LVS, extraction and core_vref_drift, extracted).

- **Latch-up tap distance in the op-amp's mirror row.** The maximal deck flagged LU.a four times on
  the P+ of the 2/2 um units in the middle of the mirror row: its only n-taps were at its ends,
  over 20 um away. Fix: an n-tap on each side of the tail and bias units.
- **Row wells ended at a tap's edge.** NW.e1 and TGO.a (two each) and NBL.a (four) at the n-taps
  of the Kuijk start-up PMOS row: NWell and ThickGateOx were drawn to the row's box, enclosing the
  1 um tap's active by only 0.24 um. Fix: both layers 0.4 um past the row's box.
- **A 100 um start-up pull-up far from a tap.** LU.a on xspu2's P+ between x = 31 and 96 um. Fix:
  three n-taps above its channel, 25 um apart.
- **The start-up sense node carried 74 fF of wiring.** The first Kuijk extraction gave sx 74 fF,
  22 fF of it to pd, against a 2 fF estimate, and the start-up bench on it stopped at ss_cold
  ("timestep too small" in a Q2 unit at 54 us). Cause: sx ran 140 um beside pd and vref. Fix: the
  Metal3 columns moved left of the rows and xspu2 turned round: sx 19 fF (0.3 fF to pd); startup
  met at the three corners on the extraction. Whether the coupling or the thermal node (next
  entry) caused the stop was not separated.
- **The extraction has no selft=0.** Every extracted npn13G2 is written with its Nx only, so the
  kit's default self-heating node returns on every Kuijk unit, which the schematic turns off. In
  the supply bench on the extraction the first power-ups stopped at 68-71 us in Kuijk units at tt;
  restoring selft=0 by hand let the start-up run at ss_cold pass. With KLU and a 50 ns maximum
  step the supply bench on the extraction finished at the three corners (0.0125 / 0.0030 /
  0.0493 C/V). Not applied yet (signoff/pending, extracted_rows).
- **The first point of a temperature sweep came from the transient fallback.** In the core bench
  V_REF at -40 C sat 0.2-0.35 mV above the line of the next points, because its operating point
  converged only through ngspice's transient fallback. Fix: the sweep starts at -45 C and drops
  that point, so -40 C is a DC solution; ss_cold rose from 62.3 to 64.4 ppm/C. The drift bench
  still starts at -40 C.
- **Results.** core_vref_drift 45.8 / 64.4 / 34.4 ppm/C extracted (46.7 / 65.7 / 34.8 on the
  schematic); the planted fault opamp_pair_drain_swap is caught by LVS. Areas: tobrel_opamp
  90.9 x 114.7 um (10,426 um2), tobrel_kuijk 148.7 x 75.4 um (11,213 um2), 21,639 um2 a core.

## Corner crossings
Run: `make crossings` (benches/crossings.toml, schematic, no mismatch samples) on 2026-12-23, each
block's shortest bench at four corners that the three sign-off corners do not reach: ss_cold_hv
(ss, -40 C, VDDA 3.6 V, VDD 1.08 V, wcs passives and bipolars), ff_hot_lv (ff, 125 C, 2.7 V,
1.32 V, bcs), ss_cold_bcs (ss, -40 C, 2.7 V, 1.08 V, bcs) and ff_hot_wcs (ff, 125 C, 3.6 V,
1.32 V, wcs). The wake-up bench sets its own temperature and supply (-40 and 125 C, 2.7 and
3.6 V), so only the process and the passives change there; its figure is the worst of the four.
The supply and conversion benches were not run at the crossings.

| row (limit) | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| opamp_dc_gain, dB (>= 60) | 73.9 | 69.3 | 69.0 | 71.8 |
| opamp_supply_offset, uV/V (<= 50) | 8.5 | 7.1 | 17.0 | 1.8 |
| vref_drift, ppm/C (<= 120) | 63.6 | 34.3 | 31.2 | 64.3 |
| loop_phase_margin, deg (>= 55) | 85.9 | 86.8 | 86.1 | 86.6 |
| startup, V (>= 0.9) | 1.060 | 1.059 | 1.053 | 1.071 |
| wakeup_time, us (<= 50) | 1.65 | 1.26 | 1.29 | 1.53 |
| powerdown_current, nA (<= 200) | 0.006 | 21.6 | 0.006 | 36.6 |
| powerdown_vdd_off, nA (<= 200) | 0.008 | 22.1 | 0.007 | 37.1 |
| modulator_phase_margin, deg (>= 55) | 61.4 | 69.0 | 65.2 | 65.7 |
| race_margin, ns (>= 100) | 494.2 | 493.9 | 493.8 | 494.2 |
| clock_nonoverlap, ns (>= 10) | 22.5 | 40.6 | 30.1 | 32.0 |
| sample_error, uV (<= 100) | 19.8 | 18.8 | 12.3 | 22.1 |

Every row is met at every crossing once the two failures below were mended. The stretch goal on
V_REF drift (60 ppm/C) is missed at ss_cold_hv and ff_hot_wcs, as it is at ss_cold. The op-amp
figures are those of the core op-amp, the lowest of the op-amp bench.

- **The race bench found no operating point at ss_cold_hv.** Symptom: gmin and source stepping
  failed and the transient operating point stopped at node xc0.a_clk. Cause: the bench started at
  full VDDA, where the up-shifters' and the clock generator's latches have several solutions, and
  at 3.6 V with VDD at 1.08 V none was found. Fix: VDDA rises from 0 V in 1 us, as a part is
  powered, and the results are kept from 1.5 us. With only VDDA ramped, the stand-in sources of
  the analog levels stood at their values on an unpowered VDDA side, and the operating point at
  tt and ss_cold came from ngspice's transient fallback (signoff's note in the CI run); PD is now
  held until 1.2 us and the stand-ins rise with VDDA, and every operating point converges
  directly (race at tt, ss_cold, ff_hot at 2.7 and 3.6 V, the same figures). Runs: race at ss_cold_hv (494.2 ns, 22.5 ns) and
  at tt, ss_cold, ff_hot (494.3 / 493.8 / 494.2 ns, as before). The case is kept as the project
  rows race_margin_hv and clock_nonoverlap_hv (ss_cold at VDDA 3.6 V, the same corner).
- **The wake-up bench found no power-down operating point at ff_hot_wcs, -40 C, 2.7 V.** Symptom:
  the transient operating point stopped in xbias.xq1 after gmin stepping had failed on floating
  Kuijk nodes. Cause: the bench started in power-down at full VDDA, where the bias cell's npn and
  the cores' junctions carry almost no current. Fix: VDDA rises from 0 V in 5 us with PD high and
  PD is released at 20 us; the figure still counts from the release. Runs: wakeup at ff_hot_wcs,
  -40 C (1.46 us at 2.7 V, 1.15 us at 3.6 V) and at the three corners (0.93 to 1.65 us, the same
  as before within 0.02 us). The table's wake-up figures for the other points came from the deck
  before the change. The case needs a fifth corner, which the sign-off run does not have, so it
  is held only by `make crossings`.

## Operating points and ramp stalls (C6, attempt 2)
Runs named by bench and corner are `signoff sim signoff/tobrel.toml BENCH --corner CORNER` on
2026-12-23 (schematic, one thread each). The diagnostic decks (core1, loopop, loopdc and the traced
copies of the stopped runs) were scratch decks outside the repository, with the corner's models and
the configuration's options. core1 is one core (tobrel_opamp and tobrel_kuijk) with an ideal 1.18 uA
pulled out of its ib pin. Nothing below changed the circuit.

- **The failed operating points come from the Kuijk start-up sense, not from the bias block.**
  Symptom: drift at tt reaches its -40 C point only through ngspice's transient operating point
  (dynamic gmin, true gmin and source stepping fail), and the loop bench's circuit without `optran`
  converges at tt and ff_hot by source stepping and at ss_cold only by the transient (loopop).
  Cause: core1 alone fails the same way with the tt models at -45 to -20 C and with the ss models at
  -45 to 0 C (with the tt models at 0 C and with both at 27 C only source stepping converges), so
  the bias block is not needed for the failure. The same core with the start-up removed converges by
  dynamic gmin stepping, into the dead state at tt and ff_hot (V_REF 16.7 and 23.1 mV). With the
  sense replaced by an ideal source that sets sy from V_REF directly (VDDA below 0.75 V, 0 V above,
  10 mV wide), core1 converges without the fallback in 11 of 12 cases (tt at -45 to 27 C, ss at -40
  to 0 C, ff_hot, not ss at -45 C), and lands on the running state where that was printed (tt and ss
  at -40 C). The sense node sx is held high only by xspu2's 0.05-0.13 uA, so under the large gmin of
  the first steps it sits low, the injectors are off and the core relaxes into its dead state. When
  gmin has fallen far enough for sx to rise, the injectors turn on and the dead state vanishes, a
  fold that the stepping cannot cross. Source stepping meets the same kind of fold at low VDDA: a
  quasi-static VDDA sweep of the loop circuit at ss_cold (loopdc) needed the transient operating
  point at 14 points between 0.55 and 0.71 V, and above 0.71 V the sense had released with V_REF at
  0.58 V, lifted by the injectors alone while the op-amp could not yet regulate. Ideal resistors in
  place of the rppd units changed which temperatures failed (tt models: -40 and -20 C converged, -45
  and -35 C did not), so the rppd model is not the cause. Its warning "V(i2,c) voltage is greater
  than specified by vmax" only means that a Newton iterate had put a Kuijk node beyond 9.9e9 V.
  Tried on core1 and not kept: a second pull-up on sx switched by sy (0.3/40 um, on only while
  injecting) with the sense device widened to 2/4 um, which still needed the fallback at every point
  from -45 to 0 C with either model set (8 of 12 cases), because the inverter drives sy high
  whenever sx collapses. Not fixed: the mend is a start-up sense in tobrel_kuijk whose weakly held
  state is the injecting one and whose release needs a running loop, with the layout and the drawn
  core's sign-off to follow. loop.sp must then lose its `optran` line (signoff/pending,
  bias_fallback_op).
- **Ramp stalls in xbias.xq1 come with the cores' start-up switching.** Symptom: supply with 5
  samples stops in 3 of 5 runs at ss_cold (47.4, 54.2 and 56.6 us, VDDA 1.28-1.53 V, xbias.xq1 or
  node xbias.vbp) and in 2 of 5 at ff_hot (27.5 and 30.6 us, VDDA 0.74 and 0.83 V). The fault copy
  with tests/faults/startup_inject_vb.patch stops at ff_hot at 31.3 us (VDDA 1.13 V), while at tt
  and ss_cold it finishes and is caught (startup.vref_min_v 5.8 mV and 3.2 mV). Cause: traced copies
  of these decks show every core's sx swinging rail to rail within about 50 ns, again and again,
  while V_REF hovers at 0.4-0.9 V and the op-amp has too little headroom to reach 1.06 V. The
  injectors lift V_REF past the release threshold by themselves, turn off, and it falls back. The
  start-up has no hysteresis, so it relaxes as long as VDDA stays in that range. In the fault copy
  at ff_hot this lasts from 24 to 31 us (VDDA 0.85-1.13 V) and the stop falls at its end, where the
  bias cell starts. At ss_cold, supply samples 2, 3 and 5 stop. A copy of sample 5 stops exactly as
  in its run (47.36 us, xbias.xq1), 1.8 us after the bias cell started and while the three cores'
  injectors first turn on together (sx rising through the inverter's threshold, sy falling from 1.27
  to 0.6 V). With the cores fed from ideal 1.18 uA sinks instead of ib_c0..2, or with the cores
  taken out and the bias outputs loaded alone, the same copy runs through. A copy of sample 2 (it
  ran through with a shorter save list) chattered at 47.3-48.0 and 56.2-57.7 us; sample 3's stop
  (56.6 us, node xbias.vbp) falls in the second window, sample 2's own stop at 54.2 us in neither.
  The ff_hot supply stops were not traced. So every traced stop falls at a switching event of the
  cores' start-up, and it needs the cores' ib pins on the bias block's output cascodes, which carry
  each event to its mirror gates. Tried and not kept: PMOS clamps holding ib_c0..2 at VDDA until
  bias_ok rose (2 of 10 ramps still stopped, fault copy and healthy core at ff_hot, five maximum
  steps each); 20 fF on sx, the extracted value (0 of 13 fault-copy ramps stopped against 3 of 13
  without it, but supply at ss_cold still lost 2 of 5 samples); 1 pF MIM caps from gnp and gnpb to
  vss, so that a kick on an ib_c pin would not move the output mirrors' gates (supply with 5 samples
  still lost 3 at ss_cold and 2 at ff_hot); 1 pF from vbp to vdda and from vgn to vss (the first two
  ss_cold samples had not finished after 8 and 16 minutes against under a minute, and the run was
  stopped). Not fixed (signoff/pending, supply_sensitivity_mismatch and the fault row).

## Start-up sense with hysteresis (C6, attempt 3)
The runs below are `signoff sim signoff/tobrel.toml BENCH --corner CORNER` on 2026-12-23
(schematic, one thread each), on scratch copies of the repository with the trial netlist of
tobrel_kuijk in place. core1 is the one-core deck of attempt 2 (tobrel_opamp and tobrel_kuijk
with an ideal 1.18 uA bias), here run with the tt, ss and ff model sets at -45, -40, -35, -20, 0,
27, 85 and 125 C. None of the trials is in the repository.

The trial sense is a latch. sx is held high by a PMOS gated by sy (xsfb) for as long as the
injectors run, and xssn, gated by V_REF, has to pull it down against that current. Once sx falls,
sy rises and turns xsfb off, so the released state draws no current through xsfb. The state re-arms
only when V_REF falls far enough for xspu2 (0.3/100 um) to win over xssn again, and xspu2 still
draws its 0.05-0.13 uA through xssn while the core runs. A DC sweep of the
latch alone put the release at V_REF 0.69-0.97 V and the re-arming at 0.50-0.78 V, from ff at 125 C
and 2.7 V up to ss at -45 C and 3.6 V, with xssn 0.5/2.4 um and xsfb 0.3/30 um. The injectors and
xspu2 take their supply through the pd switch xspu1, so pd high stops the injection and leaves the
latch armed for the next wake-up (xspd is removed).

- **The hysteresis does not remove the operating-point fallback.** Symptom: with the latch, core1
  still needs ngspice's transient operating point in 14 of 24 cases (tt and ss from -45 to 0 C, ff
  from -45 to -20 C). At tt that is one point more than attempt 2 found (0 C). Every case lands on
  the released, running state (V_REF 1.052-1.071 V, sy high). Cause: the injecting state itself does
  not converge by stepping. With the sense device removed, so that the injectors never turn off,
  core1 still failed gmin and source stepping at tt -45 C (no solution at all), ss 0 C and ff -20 C,
  and V_REF settled 34 mV higher on the injectors' current. A plain pull-up of 1-2 uA on sx, gated
  by V_REF and without feedback, converged by stepping at ss 0 C, ff -20 C and tt 27 C, but not at
  tt -45 C, and it draws its current for as long as the core runs. Not fixed: the fold lies in the
  core with its injectors on at low temperature, so the sense alone cannot remove it.
- **The ramp stalls in the bias block move with the sizing and do not go away.** Symptom: with the
  latch the start-up bench is met at tt, ss_cold and ff_hot (1.0604 / 1.0597 / 1.0586 V), as before.
  The supply bench, met nominally at every corner before, stops at tt ("timestep too small" at 39.2
  us in xbias.xq2a), while ss_cold and ff_hot are met (0.00098 and 0.0427 C/V, as before). The loop
  bench without its `optran` line is met at tt and ff_hot (86.1 and 86.0 deg), but at ss_cold its
  operating point fails even through the transient. The drift bench at tt gives 44.0 ppm/C (43.9
  before). Supply with 5 samples lost 2 of 5 at ss_cold (samples 3 and 5, xbias.xq1 at 54.3 and 54.9
  us) and 1 of 5 at ff_hot (sample 1, xbias.xq1 at 25.0 us), against 3 and 2 of 5 before. A first
  sizing (xssn 0.5/1.2 um, xsfb 0.3/10 um) stopped in xbias.xq1 in startup at ff_hot (24.3 us) and
  in supply at tt (46.8 us) and ss_cold (54.1 us), and its wakeup bench at tt had no operating point
  at -40 C and 2.7 V. Two other sizings (xssn 0.5/3.6 um with xsfb 0.3/30 um, and the first sizing
  with the injectors on VDDA and xspd kept) each passed startup at tt and ff_hot, supply at tt and
  ss_cold and loop at ff_hot without `optran`, but were not run further. Cause: not found. Every
  stop is again in the bias block, and small changes of the start-up move the stops between benches
  and corners, so the latch does not make the ramp robust. Not fixed.
- **The planted start-up fault is not caught with the latch.** Symptom: the fault copy (the injector
  for node A wired to node B, the patch rewritten for the new netlist) gives the healthy figures at
  tt and ss_cold (startup.vref_min_v 1.0604 and 1.0597 V) and is caught only at ff_hot (13.9 mV,
  without a stop). Cause: not traced. With the nominal op-amp the latch lets the core reach V_REF at
  tt and ss_cold with the B side lifted, so the row no longer goes from pass to fail at every
  corner. Not fixed.
- **The wake-up from power-down loses its operating point at -40 C.** Symptom: with the latch, the
  wakeup bench has no operating point at -40 C at tt (2.7 V) and at ff_hot (2.7 and 3.6 V), even
  through the transient fallback, while the other points are met (ss_cold 1.21-1.64 us). Before,
  wakeup at tt was met at all four points (1.08-1.41 us). Cause: not checked. In power-down the
  trial leaves spu, the supply node of the injectors and of xspu2, held only by devices that are
  off, which is a likely cause. Not fixed. With the same netlist, startup with 5 samples is met at
  ss_cold (1.0261-1.0758 V) and ff_hot (1.0004-1.0748 V), and drift gives 44.0 / 64.8 / 34.8 ppm/C
  at tt, ss_cold and ff_hot (43.9 / 64.8 / 32.7 before). The powerdown bench was started at the
  three corners but stopped before it finished, so it has no figure.
- **Layout.** The trial cell was drawn (tobrel_kuijk 181.6 x 75.0 um, the 0.3/30 um xsfb added to
  the PMOS row). LVS passed, but DRC failed LU.a on it, because no nwell tie lies within 20 um of
  part of its active area. A tap beside it, as for xspu2, would mend that. The circuit was not kept,
  so neither was the layout.

## Mismatch of the drift row and the extraction in the main configuration
Runs are `signoff sim signoff/tobrel.toml BENCH` on 2026-12-23, one thread each. The perturbation
and mm_ok decks were scratch copies of the drift bench (schematic, not committed); one core in each
copy carries the change and the other two stay nominal.

- **The drift row over mismatch is set by the npn areas, not by the op-amp.** Symptom:
  vref_drift_mismatch 75.5-164.9 ppm/C at ss_cold, 3 of 5 samples over 120 ppm/C (drift with 5
  samples, ss_cold, schematic). Cause: the kit draws the emitter area of every npn13G2 instance
  with a standard deviation of 10 % (qarea in its mismatch library), whatever Nx is. Q1 is one unit
  against the mean of eight Q2 units, so dV_BE carries an error of about 0.106 V_T (one sigma),
  which is PTAT and is multiplied by R_P2/R_P1 = 6.5. One sigma of Q1's area alone (+10 %) tilts
  V_REF by -67 ppm/C (perturbation deck, ss_cold). The op-amp's terms, per unit change of one
  device, are listed below; with the kit's sigmas they add up to about 9 ppm/C of slope (one
  sigma), against about 70 ppm/C from the npns. The Vth mismatch of the pair shifts V_REF by a
  constant and does not tilt it; the mirror's Vth and the current factors of pair and mirror tilt
  it, the mirror's Vth most.

  | change in one core's op-amp or network | V_REF at 27 C | V_REF slope | kit sigma of the device |
  |---|---|---|---|
  | XM1 Vth +1 mV (gate source) | +8.5 mV | 0.0 ppm/C | 0.71 mV |
  | XM4 Vth +1 mV | +5.3 mV | +2.8 ppm/C | 1.75 mV |
  | XM4C Vth +1 mV | +0.3 mV | -0.1 ppm/C | 2.5 mV |
  | XM1 W +1 % | -5.4 mV | -18.9 ppm/C | 0.063 % (current factor) |
  | XM1 L +1 % | +6.5 mV | +17.3 ppm/C | 0.15 % |
  | XM4 W +1 % | +5.5 mV | +19.0 ppm/C | 0.125 % (current factor) |
  | Q1 area +10 % (Nx = 1.1) | -20.2 mV | -67.1 ppm/C | 10 % |
  | R_P1 +0.25 % (one unit +1 %) | -0.9 mV | -3.1 ppm/C | |

  A statistical check agrees (ss_cold, the 5 fixed seeds, mismatch switched off with mm_ok=0 in a
  copy): with the npns matched and the op-amp mismatched, 47-77 ppm/C, all 15 cores met; with the
  op-amp matched and the npns mismatched, 10-114 ppm/C. Switching mm_ok may shift the random
  sequence, so the two are compared as spreads, not sample by sample. Fix: none yet. A larger
  op-amp can remove at most its 9 ppm/C, so tobrel_opamp and its layout were left as they are. The
  spread falls only with the number of npn instances: n Q1 units against 8n Q2 units give about
  71/sqrt(n) ppm/C (signoff/pending, vref_drift_mismatch, attempt 2).
- **The extraction's npns keep their self-heating node.** Magic writes each npn13G2 with its Nx
  only, so the kit's default selft=1 came back on every Kuijk unit of the extraction. Fix:
  tools/extracted_npn.py copies the extraction with selft=0 on each npn13G2, as in the schematic
  (`make pex`, build/pex/tobrel_kuijk.spice), which the `extracted` key of tobrel_kuijk is to
  name. With its layout keys and that key in a scratch copy of the configuration, signoff
  simulated the project's netlist ("extracted by the project").
- **SPARSE is slow on the extracted leaves.** Symptom: the wakeup bench at tt, -40 C had not
  finished after 18 minutes with selft=0 (48-90 s on the schematic). Cause: not convergence. A
  30 us window of that run took 1911 timepoints and about 5000 iterations on both netlists, but
  280 s with the extracted Kuijk network against 25 s on the schematic; without the extraction's
  552 capacitors it took 26 s, and with KLU 11.5 s. The coupling capacitors make SPARSE's
  factorisation fill in. The drift bench on SPARSE also took 382 s a run against about 15 s.
- **KLU alone fails two operating points on the extraction.** Symptom: "singular matrix" at the
  nodes between the op-amp's RX segments, then every operating-point method fails at -40 C (drift
  at tt, and wakeup at ff_hot, -40 C, 2.7 V, extracted, KLU). Cause: the drawn RX is a chain of
  rppd segments whose inner nodes reach the circuit only through the resistor model, as in entry
  10 of the op-amp. Fix found: `.option klu rshunt=1e12`. Scratch copies on the extraction: drift
  44.4 / 62.9 / 34.3 ppm/C in 16 / 20 / 25 s (SPARSE: 44.1 / 64.1 / 34.6 ppm/C), and the failed
  wakeup run 1.34 us in 69 s.
- **Extracted rows, first full pass.** With the extraction (selft=0), KLU in opamp, loop, supply,
  wakeup and powerdown and SPARSE in drift: vref_drift 44.1 / 64.1 / 34.6 ppm/C, loop_phase_margin
  84.3 / 85.0 / 84.1 deg, opamp_dc_gain 73.7 / 70.9 / 70.5 dB, supply_sensitivity 0.0135 /
  0.0039 / 0.0484 C/V, startup 1.0604 / 1.0597 / 1.0585 V and wakeup_time within 1.0-1.7 us in 11
  of 12 runs (the twelfth is the failed operating point above); powerdown 0.069 nA at tt. These
  benches took 3 min 15 s at tt on two threads and 23 min 47 s for ss_cold and ff_hot on one, most
  of it drift on SPARSE. The conversion at tt on the extraction (with its own KLU) had not
  finished when the bench's 50 minutes ran out (22.5 minutes on the schematic), so the layout keys
  stay out of signoff/tobrel.toml (signoff/pending, extracted_rows). The modulator, sample and race
  benches and the other mismatch rows have not been run on the extraction.
- **The drift row over mismatch on the extraction.** vref_drift_mismatch 53.3-281.8 ppm/C, 9 of
  15 over 120 ppm/C, worst ss_cold sample 4 (drift with 5 samples at the three corners, extracted,
  a scratch copy of the configuration with KLU and rshunt=1e12 in the drift deck, 6 min 24 s). The
  extraction holds other device instances than the schematic (split fingers, RX segments), so each
  seed gives other draws; the spread agrees with the npn sigma of the first entry.
- **The planted start-up fault reaches the extraction but does not fail its row.** The fault now
  patches the schematic and the layout script alike, so LVS still matches and the extraction
  carries the injector on node B. Startup with the fault gives 1.0604 / 1.0597 / 1.0585 V at tt /
  ss_cold / ff_hot (extracted, `signoff run --only faults`): on the ramp the op-amp lifts V_REF by
  itself at every corner, so the startup row cannot see this slip (signoff/pending,
  startup_injector_on_vb).

## Nine Q1 units in the Kuijk network (drift over mismatch, attempt 3)
Runs are `signoff sim signoff/tobrel.toml BENCH` on 2026-12-24, schematic, one thread each. The
ratio sweeps and the ten-sample estimates ran in scratch copies of the project, each with the
netlist that tools/gen_kuijk.py writes for its case (not committed).

- **Nine Q1 units against 72 Q2 units.** Symptom: vref_drift_mismatch up to 164.9 ppm/C with one
  Q1 unit (attempt 2). Cause: the area of each npn13G2 instance is drawn on its own, so the tilt
  falls only as sqrt(1/n + 1/(8n)) for n Q1 units. Estimate before simulating, from the figures of
  the entry on the npn areas: one sigma of tilt is 71 ppm/C x (R_P2/R_P1 / 6.5) / sqrt(n) from the
  npns and 9 ppm/C from the op-amp, so about 39 ppm/C with 4 units and 28 ppm/C with 9. With the
  nominal box near 30 ppm/C, the worst of 15 cores lies about two sigma out, near 110 ppm/C with
  4 units and 85 ppm/C with 9. Measured on seeds 1 to 10 (10 samples, 30 cores, drift): the
  slope's sigma is 41.5 ppm/C with 4 units at ss_cold and 28.3 / 29.7 ppm/C with 9 units at
  ss_cold / ff_hot. Fix: 9 Q1 units, each in the centre of its own 3x3 tile of a 9x9 array, every
  unit its own instance. The cost is area (layout entry below) and 243 npn instances in the whole circuit
  against 27, about a fifth more device evaluation per Newton iteration of the conversion, by the
  per-device times in the tool notes (the conversion's wall times are in an entry below). Each Q2 unit now carries about
  55 nA at 27 C, below the model's stated V_BE range at 125 C.
- **Ratio retuned for the lower V_BE1.** With 9 units each Q1 unit carries 1/9 of its branch, so
  V_BE1 is V_T ln 9 lower and falls faster with temperature. A quarter unit of R_P2 moves the slope
  by about 11 ppm/C with 4 or 9 units. R_P2 = 29.5 units (R_P2/R_P1 = 7.375) puts the slope near
  zero at tt: box drift 16.3 / 28.5 / 20.6 ppm/C at tt / ss_cold / ff_hot. R_P1 and so the branch
  current are unchanged. V_REF is now about 1.05 V at tt. This is below the +40 to +60 ppm/C window
  at tt that R5 chose for the curvature after trim: held there (31 units), the worst corner sits
  at 70 to 90 ppm/C and the mismatch row keeps little margin (signoff/pending, vref_drift_mismatch).
- **Drift sweep on a spurious npn13G2 solution.** Symptom: a V_REF curve that steps or drifts away
  from its neighbours, up to 1180 ppm/C (drift, ss_cold, 28 units with 4 Q1 units, V_REF 0.886 V
  at 27 C), in 4 of 42 nominal runs of the ratio sweeps. Cause: swept up from -40 C, whose
  operating point comes from ngspice's transient fallback, the continuation followed a solution
  in which every npn unit's base current is negative (-85 nA against +1 nA) with 25 nA leaving at
  its substrate node. It is not the running state: an operating point of the same case at 25 C,
  and a 2 ms transient from it, sit at 1.056 V. Fix: the drift bench sweeps from -45 C and drops
  that point, as benches/core.sp does. The four failed cases then give smooth curves. Sweeping
  down from 125 or 140 C was tried and not kept: at 125 C the first point sat 1 to 12 mV off the
  curve in 23 of 42 mismatch runs, and at 140 C the operating point stopped in 5 of the first 11
  (in xbias.xq1 where looked at). The drift bench's V_REF lies 1.0-1.3 mV below the power-up
  transient's at the same temperature (ff_hot, -40 C, four samples), the same at every core, so
  the box figure is not changed by it.
- **Layout of the array.** The 9x9 array is drawn as nine rows of nine units with a substrate tap
  at each end and between tiles. layout/tobrel_kuijk.py reads the resistor chains and the npn
  count from spice/tobrel_kuijk.spice, so the two cannot differ, and places R_P1's units
  symmetrically in the R_P2 ABBA row (66 units and two dummies). tobrel_kuijk is 157.97 x
  144.48 um (22,824 um2, from 11,213), so a core is 33,250 um2. The array fills the left half of
  its rows, and the area to its right is left empty.
- **Results.** Nominal, schematic (wall time for the three corners on three cores): vref_drift
  16.3 / 28.5 / 20.6 ppm/C (drift, 27 s), startup 1.0492 / 1.0511 / 1.0423 V (22 s), wakeup_time
  0.95-1.76 us over the 12 runs (236 s), supply_sensitivity 0.0116 / 0.0017 / 0.108 C/V (20 s),
  loop_phase_margin 86.9 / 87.2 / 86.1 deg (15 s). vref_drift_mismatch (5 samples at tt, ss_cold,
  ff_hot, 130 s): 22.7-65.8 / 23.2-80.0 / 33.7-152.4 ppm/C, 14 of 15 met. The one miss is ff_hot
  sample 4 (152.4 ppm/C): its -40 C point lies 7 to 10 mV above the rest of the curve in all three
  cores alike, so it comes from the bias block rather than the Kuijk network. Without that point
  the sample gives 87.7 ppm/C. A power-up transient of that sample at ff_hot and -40 C stops in
  xbias.xq1 at 40.8 us, so the point could not be checked (signoff/pending, bias_fallback_op).
- **Other mismatch rows on the new array.** With 5 samples at tt, ss_cold and ff_hot (schematic,
  wall time for the 15 runs on three cores): loop_phase_margin_mismatch 85.9-87.4 deg, all met
  (92 s). wakeup_mismatch 1.15-1.83 us, all met (531 s with the 12 nominal wakeup runs). startup_mismatch starts 14 of 15 runs at 1.003-1.036 V, and ff_hot sample 4 stops in
  xbias.xq1 at 28.3 us of the ramp (104 s); with the 3x3 array all 15 started.
  supply_sensitivity_mismatch finishes 11 of 15 runs at 0.027-0.202 C/V, and 4 stop in xbias.xq1
  (tt sample 2, ff_hot samples 2, 4 and 5; 149 s); before, 10 of 15 finished within 0.05 C/V. The
  stops are the bias block's stall on the ramp (signoff/pending, supply_sensitivity_mismatch and
  startup_mismatch). Why the supply figures rose, nominally 0.043 to 0.108 C/V at ff_hot, was not
  traced.
- **Whole-circuit conversion on the new array.** conversion at tt, ss_cold and ff_hot (schematic,
  three runs side by side on three cores of a shared machine): code_error_lsb 0.34 / 0.53 / 0.33,
  fine_error_c 0.131 / 0.098 / 0.151 C, phase_count_error 0, supply_current_ua 116.2 at tt (116.1
  before). They took 33.5 / 32.2 / 32.0 minutes, against 22.5-22.7 minutes alone on one thread
  with the 3x3 array; the runs shared the machine, so the array's own share is not separated
  (signoff/pending, conversion_speed).
- **The planted start-up fault on the new array.** tests/faults/startup_inject_vb.patch was
  regenerated for the netlist, its generator and the layout script. The faulty copy now finishes
  at every corner: startup.vref_min_v 1.049 V at tt, 3.1 mV at ss_cold and 1.042 V at ff_hot
  (`signoff run signoff/tobrel.toml --only faults`, schematic), so the row fails only at ss_cold.
  At ff_hot it used to stop in xbias.xq1. The run was stopped in its clean pass, which reruns the
  whole specification, so the check's verdict is not recorded (signoff/pending,
  startup_injector_on_vb). With the drawn core, the planted LVS fault opamp_pair_drain_swap is
  still caught, and `signoff run signoff/tobrel_core.toml` passes in 57 s: core_vref_drift
  13.5 / 26.4 / 23.6 ppm/C (extracted).

## The extraction in the main configuration
Runs are `signoff sim signoff/tobrel.toml BENCH` on 2026-12-24, one thread each, at most three
side by side, extracted unless marked schematic. The window runs were scratch copies of the
conversion deck stopped at 115 us (wake-up to 95 us, then core 0's first 20 cycles), tt, KLU, one
thread each, with ngspice's `rusage all` (not committed). Every entry but the last was run with
the 3x3 Kuijk array; the last gives the figures with the 9x9 array.

- **The conversion on the extraction was slow from the op-amp's fingers, not from convergence.**
  Symptom: the conversion at tt on the extraction had not finished within its 50 minutes (22.5 on
  the schematic). Cause: Magic writes every finger as a device of its own, so the extracted
  tobrel_opamp had 56 MOS against the schematic's 21 (XMO1 and XMO2 as 12 each), and each of the
  six op-amps added 35 PSP evaluations to every Newton iteration. The windows took the same
  timepoints and iterations on both netlists; only the time a point differed:

  | netlist in the window | wall | iterations | accepted points | load | factor |
  |---|---|---|---|---|---|
  | schematic | 405.7 s | 129,166 | 34,446 | 331.6 s | 33.2 s |
  | extraction as signoff writes it | 689.6 s | 128,798 | 34,241 | 548.5 s | 64.5 s |
  | fingers merged | 477.5 s | 128,806 | 34,344 | 369.4 s | 49.2 s |
  | and capacitors under 0.1 fF left out | 439.7 s | 128,804 | 34,346 | 347.3 s | 40.9 s |
  | and the op-amp's RX as one resistor | 421.1 s | 128,602 | 34,337 | 338.1 s | 36.8 s |

  The wake-up part alone (0 to 95 us) took 98.6 s on the schematic and 161.3 s on the extraction
  as written, again at equal timepoints. Fix: tools/extracted_merge.py in `make pex` writes
  build/pex/tobrel_opamp.spice and build/pex/tobrel_kuijk.spice, which the `extracted` keys of
  both leaves name. It merges parallel fingers with the same terminals and length into one device
  with their total w, ng, junction areas and perimeters, and drops devices whose terminals are all
  one net, as LVS does; both are exact. It leaves out capacitors under 0.1 fF, as Magic's ext2spice
  cthresh would: 131 of 281 in the op-amp and 279 of 552 in the Kuijk network, which keeps 98.5 %
  and 97.6 % of Magic's capacitance (360.5 of 366.1 fF and 388.2 of 397.6 fF). For the op-amp it
  merges the 20 drawn RX units (9.5 um each) into one rppd of 190 um, as the schematic has it and
  as LVS merges them, and splits each capacitor on an inner node in halves onto the two ends; the
  merged resistor lacks the 38 inner contact heads (70 Ohm each in the kit's model), so it is
  about 2.6 % (2.7 kOhm) below the drawn chain, like the schematic. signoff matched both netlists
  to their schematics. The last two steps cost little at tt (fingers merged only, against all
  three steps): vref_drift 44.78 and 45.10 ppm/C, loop_phase_margin 84.27 and 84.58 deg,
  opamp_dc_gain 73.72 and 73.54 dB, opamp_supply_offset 2.96 and 3.20 uV/V, supply_sensitivity
  0.0115 and 0.0106 C/V, startup 1.0604 V in both (runs tt_a and all_tt).
- **The conversion on the extraction at the three corners.** conversion (conv_tt, conv_ss_cold,
  conv_ff_hot, extracted): code_error_lsb 0.216 / 0.700 / 0.479, fine_error_c 0.105 / 0.076 /
  0.132 C, conversion_phase_count 0 and active current 116.2 uA at tt (0.216 / 0.700 / 0.479 LSB
  and 0.142 / 0.112 / 0.190 C on the schematic). The three ran side by side on three cores while
  other simulations kept the machine's other five cores busy (load about 9.5), in 28.8 / 28.7 /
  29.2 minutes. By the window's ratio (421.1 s against 405.7 s) the extraction costs 1.04 times
  the schematic, so a run alone takes about 23.4 minutes at reltol 1e-4, an estimate from the
  schematic's 22.5 minutes; with reltol 5e-4 (1.2 to 1.5 times faster on the schematic, see Long
  runs) it would come to about 16 to 20 minutes, which was not run on the extraction.
- **Every bench at the three corners on the extraction, 3x3 array.** all_tt, all_ss_cold and
  all_ff_hot (opamp, drift, loop, supply, startup, wakeup, modulator, powerdown, sample, race, each
  corner on one thread, 18.7 / 16.9 / 26.3 minutes for the set, most of it sample, race and
  powerdown) met every row. The modulator's worst loop lost about 5 deg against the schematic
  (58.7 / 63.2 / 58.4 deg against 64.0 / 68.6 / 63.5), 3.4 deg above its 55 deg at ff_hot; the
  modulator bench holds no Kuijk network, so this stands with the 9x9 array. The race bench holds
  no drawn leaf and is schematic. Over mismatch (5 samples a corner): startup_mismatch 1.001 to
  1.074 V (mm_a), loop_phase_margin_mismatch 84.0 to 85.5 deg (mm_loop), vref_drift_mismatch
  64.2 to 184.0 ppm/C with 8 of 15 over 120 ppm/C (mm_b, one Q1 unit).
- **KLU's singular warnings sit on the drawn RX units.** Symptom: under KLU alone the drift deck
  on the extraction printed "singular matrix" at the inner nodes of the op-amp's RX units
  (xc0.xamp.net_6_2_43_75 and others), then every operating-point method failed at -40 C.
  Findings (scratch copies of the drift deck at tt, KLU): the warnings come in the first Newton
  step at every temperature, also when the sweep starts at 125 C, where the stepping then
  converges. The extraction holds one floating piece a rppd unit (20 in the op-amp, 58 in the
  Kuijk network, capacitors only, tied down by Magic's 1e15 Ohm); with those left out the warnings
  stay, and with the RX units merged into one resistor they are gone. A two-unit rppd chain alone
  is not singular under KLU, so the cause was not traced below the RX chain. Fix: the RX merge
  above.
- **The -40 C failure is the start of the sweep, not the extraction.** With the RX merged the
  drift deck under KLU still failed every operating-point method at -40 C, and so does the
  schematic's: SPARSE reaches that point only through the transient fallback (bias_fallback_op),
  and KLU's fallback stops in xbias.xq1 unless rshunt is set. The state that fallback left held
  V_REF 0.42 to 0.44 mV low over the whole sweep at ss_cold, against the same deck swept from
  125 C down (62.83 against 65.33 ppm/C). Swept down, the nominal runs converged by source
  stepping at every corner under KLU alone (46.31 / 65.33 / 35.01 ppm/C), but 11 of the 15
  mismatch samples still reached their 125 C point through the fallback (mm_b), as the entry on
  the spurious npn solution reports for the 9x9 array. With the 9x9 array the bench's start at
  -45 C under KLU and rshunt lost the nominal tt run (its transient fallback stopped, q9_drift).
  Fix: the drift deck is left as it was, on SPARSE with its -45 C start and no rshunt. With the
  fingers merged and the small capacitors left out, SPARSE runs it in 23 s at tt (382 s on
  Magic's netlist as written), so KLU is not needed there.
- **Where rshunt stays, and what it moves.** Scratch copies of each deck with rshunt 1e14 (rs14)
  and without it (rs0), against 1e12, extracted, KLU, 3x3 array:

  | bench, corner | no rshunt | 1e14 | 1e12 |
  |---|---|---|---|
  | drift (from 125 C), ss_cold | 65.335 ppm/C | 65.335 ppm/C | 65.328 ppm/C |
  | loop, tt / ss_cold / ff_hot | 84.74 / 85.10 / 84.19 deg | 84.74 / 85.13 / 84.21 deg | 84.58 / 85.10 / 84.21 deg |
  | supply, tt / ss_cold / ff_hot | 0.0115 / stops / 0.0455 C/V | 0.0115 / stops / 0.0446 C/V | 0.0106 / 0.0020 / 0.0446 C/V |
  | wakeup, 12 runs (tt, ss_cold, ff_hot) | 1.0241-1.7088 us | 1.3353-1.7088 us (ss_cold) | 1.0241-1.7087 us |

  rshunt 1e12 moves V_REF in the drift deck by 1.8 to 3.0 uV (1e14: 0.02 to 0.03 uV), 0.007 ppm/C
  of the figure. Loop and wakeup converge at every corner without it and run KLU alone (the wakeup
  run that failed at ff_hot, -40 C, 2.7 V in the first pass was on the extraction with the RX
  units). Without it the supply power-up at ss_cold stops in the bias block ("xbias.okn" at
  55.5 us, the C6 stall), so supply keeps it, and it moves supply_sensitivity by less than
  0.001 C/V against its 0.5 C/V. The op-amp deck keeps SPARSE and the rshunt it already had: under
  KLU it found no operating point at tt and ss_cold without rshunt, and with the 9x9 array none at
  ss_cold with it, while SPARSE runs it in about 13 s a corner. The powerdown deck runs KLU
  without rshunt, whose pA at every node would sit on its figure (0.069 nA at tt).
- **Results with the 9x9 array.** After the merge of the nine-Q1 Kuijk network `make pex` keeps
  329 of its 820 capacitors (97.6 % of Magic's 780.8 fF). Extracted, tt / ss_cold / ff_hot
  (q9_tt, q9_corners, q9_drift2, opq_sparse, q9_ff, q9_conv_tt): vref_drift 12.90 / 22.10 /
  21.43 ppm/C (schematic 16.3 / 28.5 / 20.6), loop_phase_margin 84.26 / 85.04 / 83.95 deg,
  opamp_dc_gain 74.69 / 72.42 / 71.32 dB and opamp_supply_offset 3.35 / 10.35 / 7.70 uV/V (SPARSE),
  supply_sensitivity 0.0125 / 0.0034 / 0.1172 C/V, startup 1.0492 / 1.0511 / 1.0421 V,
  wakeup_time 0.88 to 1.82 us over the 12 runs, powerdown 0.069 nA and powerdown_vdd_off
  0.249 nA at tt, sample_error 14.9 uV at tt. vref_drift_mismatch is met on the extraction: 23.0
  to 58.1 / 30.7 to 74.0 / 34.9 to 46.2 ppm/C, 15 of 15 (q9_drift2, 387 s for the 18 runs), where
  the schematic missed ff_hot sample 4 at 152.4 ppm/C; the extraction holds other device instances,
  so each seed draws other values, and its -45 C fallback point is dropped as on the schematic.
  The conversion at tt (q9_conv_tt): code_error_lsb 0.338, fine_error_c 0.101 C,
  conversion_phase_count 0, active current 116.2 uA, in 34.9 minutes on a busy machine against
  28.8 with the 3x3 array, the 243 npn instances costing about a fifth more, as the array's own
  entry estimated. Over mismatch (q9_mm, 617 s for 36 runs): startup_mismatch
  1.025 to 1.062 V, all 15 start, and loop_phase_margin_mismatch 83.9 to 85.7 deg. powerdown_current
  26.6 nA and powerdown_vdd_off 28.1 nA at ff_hot, sample_error 21.6 uV at ff_hot (q9_ff, 20.0
  minutes for the two). Both mismatch rows that the schematic misses with the 9x9 array
  (vref_drift_mismatch, startup_mismatch) are met on the extraction, so their pending rows went.

## Long runs: the modulator alone, other supplies, a ramp, looser tolerances
Runs named here are `signoff sim` on 2026-12-23 at tt, schematic, one thread each with at most
two side by side on a shared machine, so their wall times run above those of a run alone:
modconv, supply-conversion and ramp-conversion (benches/long.toml), conversion
(signoff/tobrel.toml), and reltol3 and reltol5e4, scratch copies of that configuration with
reltol 1e-3 and 5e-4 (not committed).

- **modconv drove the modulator as the first cut's controller did.** Symptom: the deck probed
  the clock generator's retiming latches, which are gone, and changed run, rst and sel 5 ns
  after a rising CLK edge. Fix: the controls leave at F + 1 ns as the falling-edge registers
  launch them, the analog clock is gated to the N cycles and run stays high one cycle past the
  last pulse; the probes are the modulator's own phase nodes. modconv (39 min 25 s, real
  tobrel_bias and vcm driver, N = 256): code 132 against 132.27 (0.27 LSB), residue-corrected
  0.046 LSB, 256 phi2 phases, phase order kept, non-overlap 27.6 ns, bottom-plate lead 6.4 ns,
  strobe 0.7 ns after phi2 opens and 26.9 ns before phi1e closes, 68.0 uA from VDDA without the
  cores. It is the deck's first run through with the real bias block; the first cut's ran only
  with a stand-in.

- **Converted result against VDDA (R7, C7).** supply-conversion at 2.7 and 3.6 V (31 min 30 s
  and 32 min 2 s) and conversion at 3.3 V (27 min 13 s): every core counts 21 ones of 32 at each
  supply, and the error of the residue-corrected result against the same run's V_BE/V_REF is
  +0.081 / +0.142 / +0.257 C at 2.7 / 3.3 / 3.6 V, the same on the three cores within 0.003 C. From
  2.7 to 3.6 V that is 0.195 C/V for the modulator (conversion_c_per_v), a tenth of the 2 C/V
  estimated for the right-plate switches, but it is not linear: 0.10 C/V below 3.3 V and
  0.38 C/V above. The result itself moves 0.257 C/V (result_c_per_v), because the cores'
  V_BE/V_REF over the conversion adds 0.062 C/V here against 0.011 C/V in the supply bench
  (the cores and the bias alone, tt). That difference is not explained yet.
- **Conversion under a VDDA ramp (R8).** ramp-conversion (26 min 41 s): VDDA steady at 3.6 V
  through the wake-up, then falling to 2.7 V at 6.9 mV/us over the three conversions, so the
  cores convert at a mean 3.48, 3.15 and 2.82 V. Every core counts 21 ones, no phase or bit is
  lost, and each result lies 0.061 to 0.064 C below the steady result interpolated at its mean
  VDDA between the 2.7, 3.3 and 3.6 V runs (ramp_shift_c 0.064 C, core 2).
- **reltol 1e-3 stops in the bias block (C3).** Symptom: reltol3 (KLU from the deck, gear)
  stopped after 1 min 43 s with "timestep too small" in x1.xbias.xq1 at 97.03 us, as phi2 opened
  in core 0's second conversion cycle, after singular-matrix warnings inside the core op-amp's
  mirror-bias resistor (x1.xcore0.xamp.xrx). The run before the bias block's start-up was
  changed had stopped at 99 us, so that change did not remove the stall. A copy of the deck with
  a 2 ns maximum step as well stopped at the same instant after 7 min 10 s. No bits beyond the
  first cycle exist at reltol 1e-3, so the 30-cycle comparison with reltol 1e-4 could not be
  made; the reltol 1e-4 run of the same deck gave the committed tt figures exactly
  (fine_error_c 0.142 C, code_error_lsb 0.216 LSB).
- **reltol 5e-4 runs through with the same bits (C3).** reltol5e4 (KLU from the deck, gear)
  finished in 21 min 57 s beside modconv, against 27 min 13 s for reltol 1e-4 beside
  ramp-conversion; started together on the two cores, reltol 5e-4 took 25 min 6 s and
  reltol 1e-4 37 min 0 s. So reltol 5e-4 is 1.2 to 1.5 times faster here, and neither fits
  20 minutes on this shared machine. Every one of the 96 phases (32 a core) applied the same
  bit as at reltol 1e-4, so every 30-cycle window agrees, the integrator output before each
  phi2 opens differs by at most 0.19 mV, and fine_error_c reads 0.150 C against 0.142 C. Each
  setting gave the same figures when run again. The sign-off options stay at reltol 1e-4
  (signoff/pending, conversion_speed).

## Conversion bench speed (C3, attempt 3)
Runs named here are `signoff sim` on 2026-12-24 at the schematic, one thread each, two at a time
on two cores of their own of a shared machine. conversion is the committed deck; r5e4 is a scratch
copy of the configuration with reltol 5e-4 and the deck of 2026-12-23; prof_base and prof_tmax are
scratch copies of the deck at reltol 5e-4 that write every accepted point and print ngspice's
rusage (not committed). The references are the reltol 1e-4 runs of the same circuit (commit
f79e047) at the three corners.

- **reltol 5e-4 keeps every bit at the three corners.** r5e4 at ss_cold and ff_hot (18 min 42 s and
  18 min 43 s) applied the same bit as the reference in each of the 96 phases, as the tt run of
  2026-12-23 had. The integrator output before each phi2 opens differs by at most 0.048 mV (ss_cold)
  and 0.081 mV (ff_hot), against 0.186 mV at tt. fine_error_c reads 0.150 / 0.115 / 0.194 C against
  0.142 / 0.112 / 0.190 C, code_error_lsb changes by less than 1e-4 LSB, phase_count_error stays 0
  and the supply current moves by 0.05 % or less (116.26 / 88.95 / 152.91 uA). benches/conversion.sp
  now carries `.option reltol=5e-4`; the configuration keeps 1e-4 for every other bench.
- **Where the time goes.** prof_base at tt (18 min 18 s): 83,048 accepted and 26,860 rejected steps,
  354,152 Newton iterations (3.2 a step), and device evaluation 83 % of the 1094 s of analysis
  (factor 8 %, solve 3 %). The 99 clocked us hold 80 % of the accepted points, 685 a cycle, in four
  groups: 123 within 20 ns of the rising CLK edge and 100 at 40-70 ns, 104 within 10 ns of the
  falling edge and about 220 at 520-590 ns (the phase edges, the strobe and the bit's down-shift).
  The idle 133 us (VDDA ramp, wake-up, settle cycles, tail) hold the other 20 % at 118 to 135 points
  a us: 100 of them because ngspice limits the step to the 10 ns output step when no maximum step is
  given, the rest after each breakpoint of the CLK pulse source. The rejected steps are mostly
  truncation-error rejections, not Newton failures: at 10 iterations for each failure and two or
  more for each accepted step, the run would have needed over 430,000.
- **Which blocks set the step.** A scratch deck wrote every node at every step from 95.4 to 97.6 us
  (tt, core 0's first two cycles, 1668 steps), and each step was given to the node whose third
  difference, the gear-2 error term, was largest against 5e-4 |v| + 1 uV. That is a proxy, not
  ngspice's own charge-based test: the clock generator led 37 % of the steps, the SC network's
  switches 20 %, the CLK up-shifter 16 %, the comparator 13 %, and the nets between blocks and the
  bench's nodes 8 %; the cores, the bias block and the op-amps led 3 % together. Half of the steps
  were under 100 ps, in the bursts above. What is left to cut is the clock path's own switching
  (fewer devices on it), not the solver.
- **A 100 ns maximum step stops the ss_cold run on the VDDA ramp.** Symptom: with `tran 10n 226u 0
  100n` the tt run went through in 15 min 33 s with 66,956 accepted steps (prof_tmax), but the
  ss_cold run stopped after 9 s with "timestep too small" in x1.xbias.xq1 at 1.44 us, at a step of
  1.25e-19 s (conversion, ss_cold, that deck). Cause: ngspice sets the smallest step to 1e-11 of the
  maximum step, so 100 ns raises it from 1e-19 to 1e-18 s, and the bias block's start-up on the ramp
  at ss_cold cut its step below that (the C6 fragility). Fix: no maximum step; the deck says why. On
  the tt run the 100 ns step cut the idle points by two thirds (43 against 125 a us).
- **CLK as digital events stops at the controller's first output.** Symptom: with CLK fed to the
  controller by a d_source (its events at the instants the pulse once reached d_clk) and the 100 ns
  maximum step, the run stopped at 13.003 us, as the controller's first outputs changed, with
  "timestep too small" on node a_rst at tt and in x1.xbias.xq1 at ss_cold, and again at tt with the
  events moved by 0.08 ns (scratch copies). Cause not traced; with the pulse source, its breakpoints
  hold the step short around each controller edge. Not kept: at 23 points a us over the idle 127 us
  it would have saved under 4 % of the points.
- **Core 0's first phase applies the comparator latch's power-up state.** Symptom: in prof_tmax core
  0's first phase applied 0 where the reference applied 1, and its second phase 1 where the
  reference applied 0; the code, every later bit and the last residue were the same. Cause: bit_h is
  set when the modulator powers up (13.0 us in the references) and no strobe fires before core 0's
  first phi2, so that phase applies whatever state the latch settled in; cores 1 and 2 start from
  the previous core's last decision. The count and the residue-corrected result do not depend on it,
  but a comparison of bits phase by phase must read core 0's first phase as undefined. Not changed
  here (comparator and controller).
- **fine_error_c depends on the output grid by 0.05 C.** Symptom: prof_base, which writes every
  accepted point, gives fine_error_c 0.204 C where the same simulation on the 10 ns grid gives 0.150
  C (tt). Cause: measure.py takes V_BE and V_REF as their mean over the conversion, kicks included
  (9 to 17 mV for a few ns at each phase edge on vbe0 and vref0), and the 10 ns grid samples those
  kicks only in part: over one cycle the mean of vref0 lies 87 uV under its median on every point
  and 118 uV under it on the grid. The deck keeps the 10 ns grid, so its figures stay comparable
  with earlier runs. Next: the ratio taken from the settled values before each phase edge, with its
  own tests.
- **reltol 5e-4 stops the ramp conversion in the bias block.** Symptom: ramp_conversion at tt
  (benches/long.toml) with reltol 5e-4 in the shared record file stopped after 16 min 6 s with
  "timestep too small" in x1.xbias.xq1 at 217.03 us, at a step of 1.25e-20 s, with VDDA falling
  through 2.75 V in core 2's conversion (ramp_tt, scratch folder). Cause: the bias block's fragility
  on a moving supply (C6); the 96 matching bits at the three steady corners say nothing about a
  ramp. Fix: the option sits in benches/conversion.sp alone, and conversion_ramp.sp keeps the
  configuration's 1e-4; run so, with the record file's stop at 226 us, it repeated its figures of
  2026-12-23 exactly (ramp4_tt, 24 min 47 s). The supply conversion at 2.7 and 3.6 V (`make
  supply-conversion`) runs conversion.sp and so now runs at 5e-4; it has not been run at that
  setting.
- **The committed deck.** reltol 5e-4 and the run cut at 226 us, 2 us after core 2's run falls (it
  ran to 232 us). conversion at tt / ss_cold / ff_hot: 15 min 58 s / 17 min 38 s / 15 min 48 s
  (ss_cold again: 17 min 22 s), every bit the same as the reference in the 96 phases at each corner,
  and the figures of r5e4 above to the last printed digit. Against 22.5 to 22.7 minutes at reltol
  1e-4 that is 1.3 to 1.4 times faster. The same setting run to 232 us took 18 min 42 s and 18 min
  43 s earlier in the night, far more than its 6 us of idle time explain, so wall times on this
  shared machine spread by about 15 %. The goal of about 15 minutes, which would leave room for the
  extracted leaves, is reached at tt and ff_hot only. The bench's minutes in signoff/tobrel.toml are
  40, about twice the slowest corner, because in the whole sign-off run on eight cores a conversion
  took over 30 minutes against 22.5 alone.

## The merged configuration: conversion, supply and wake-up over mismatch, the start-up fault
Runs are `signoff sim signoff/tobrel.toml BENCH` on 2026-12-24 on the merged repository: both drawn
leaves simulated from `make pex` (extracted), the 9x9 Kuijk array, the conversion deck at reltol
5e-4, one thread a run.

- **The conversion on the extraction takes 26 minutes a corner.** conversion at tt, ss_cold and
  ff_hot, the three side by side on their own cores of an otherwise idle machine: 26.3 / 26.1 /
  25.6 min; code_error_lsb 0.338 / 0.530 / 0.336, fine_error_c 0.112 / 0.066 / 0.093 C, phase
  count error 0, supply current 116.3 / 89.0 / 152.9 uA. The schematic with the 3x3 array took
  15.8-17.6 min (entry above), the extraction alone costs 1.04 times the schematic (entry on the
  extraction), so most of the rise is the 9x9 array's 243 npns, which were not timed apart. Over
  the 20 minutes planned (signoff/pending, conversion_speed).
- **supply_sensitivity_mismatch is met on the extraction.** supply with 5 samples at the three
  corners: all 15 runs finish, 0.013-0.401 C/V, worst ff_hot sample 2, nominal 0.003-0.117 C/V. On
  the schematic with the same array 4 of 15 had stopped in xbias.xq1 (entry on the nine Q1 units):
  the extraction's netlist draws other samples, so the bias block's stall on the ramp is not shown
  mended by this, only not met here (signoff/pending, bias_fallback_op). The worst figure lies
  0.1 C/V under the row; its rise at ff_hot with the array (0.043 to 0.117 C/V nominal) is not
  traced.
- **wakeup_mismatch on the extraction:** 1.17-1.86 us over the 15 runs (wakeup with 5 samples).
- **The planted start-up fault is not caught on the extraction.** With
  tests/faults/startup_inject_vb.patch applied to a copy and `make layout pex`, the startup bench
  gives 1.049 / 1.051 / 1.042 V at tt / ss_cold / ff_hot, the healthy figures: on the ramp the
  op-amp lifts V_REF by itself, as on the 3x3 extraction (signoff/pending,
  startup_injector_on_vb).
- **A pending row under which nothing fails fails the run.** signoff reports "nothing fails under
  the pending row ...: remove the row" and the configuration fails (a scratch copy of
  signoff/tobrel_core.toml with a row for core_vref_drift). The rows met on the extraction were
  removed before the whole run for that reason.
- **measure.py's d(V_BE/V_REF)/dT is that of the 3x3 array.** Symptom: the whole CI run of
  2026-12-24 gives V_BE/V_REF 0.614 / 0.704 / 0.479 at tt 27 C / ss_cold -40 C / ff_hot 125 C
  (extracted, conversion), a mean slope of about 1.36e-3 per C, while DRATIO_DT in
  benches/measure.py holds 1.128-1.196e-3 per C from the supply runs of the 3x3 array. Cause: the
  nine Q1 units run at a ninth of the current density, so V_BE falls faster with temperature.
  Effect: fine_error_c, which divides by that slope, read about 15 % high, on the safe side of its
  row. Fix: DRATIO_DT from a DC sweep of core 0's V_BE/V_REF (a copy of the drift bench that also
  wrote the ratio, the three corners, extracted): -1.341e-3 at 27 C (tt), -1.205e-3 at -40 C
  (ss_cold), -1.374e-3 at 125 C (ff_hot) per C. The CI run's conversion waveforms read again with
  them give fine_error_c 0.097 / 0.062 / 0.081 C (0.112 / 0.066 / 0.093 before); the tests of
  measure.py now state their ratio changes in C through the 27 C slope.
