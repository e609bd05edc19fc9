#!/usr/bin/env python3
"""Tobrel bench measurements: the figures that ngspice's own measure statements do not give.

Each bench deck writes its waveform or its scalar results into its run folder ($SIGNOFF_DIR);
signoff then runs `python3 benches/measure.py BENCH` there (the bench's `post`), which prints
the bench's figures as `name = value`. Anything missing, unparsed or non-finite is an error:
the script exits non-zero and prints no figure, so the run fails rather than passing on a zero.

    wakeup      wakeup.txt: time vref0 vref1 vref2 (wrdata); wakeup.in: t_rel
                -> time_us: last instant any V_REF is more than 1 mV from its final value,
                   after the release; every core must have started (final V_REF >= 0.9 V)
    conversion  conversion.in: n, temp, the three codes as bits; conversion.txt: time, a_run,
                valid, a_sel0 (1.2 V), run, phi2, bit, vo, vcm (VDDA side), vbe0, vref0 ..
                vbe2, vref2, qdda (VDDA charge over 10 nF), vdd, vdda, vbe_f, vref_f, vg,
                vbe_k, vref_k (wrdata)
                -> code_error_lsb = max_k |code_k - N*V_BE_k/V_REF_k| (averages over core k's
                   conversion); fine_error_c = max_k |mu_k - V_BE_k/V_REF_k| / |dr/dT| with
                   mu = (code + (u_N - u_0) C_I/(C_S V_REF))/N, u = vo - vcm just before the
                   first phi2 closes and the last one opens; phase_count_error = max_k
                   |phases_k - N| + |code_k - applied ones_k|; supply_current_ua from a_run's
                   first rise to VALID; vo at the end of WAKE and of each settle, the
                   followers' and the virtual ground's mean offsets, each core's code against
                   its ideal, signed fine error and mean VDDA (information)
    supply_conversion LOW_DIR HIGH_DIR: two conversion runs at two supplies (arguments, not
                $SIGNOFF_DIR)
                -> conversion_c_per_v: worst core's change of mu - V_BE/V_REF between the runs,
                   in C per volt of mean VDDA (the modulator's part); result_c_per_v: the same
                   for mu itself (cores and modulator together)
    ramp_conversion RAMP_DIR STEADY_DIR STEADY_DIR...: a conversion run under a VDDA ramp and
                steady runs at two or more supplies
                -> ramp_shift_c: worst core's mu under the ramp against the steady runs' mu,
                   interpolated piecewise linearly at the mean VDDA of its conversion, in C
    drift       drift.txt: temp vref0 vref1 vref2 (wrdata of a .dc temp sweep)
                -> vref_ppm_per_c: worst core's box drift (max-min)/(mean*(Tmax-Tmin))*1e6
    startup     startup.txt: time vref0 vref1 vref2 (wrdata of a slow VDDA ramp)
                -> vref_min_v: the lowest core's V_REF at the end; settle{k}_us: when each core
                   last left 1 mV of its final value (information)
    loop        loop.txt: frequency, real and imaginary parts of the loop gain T(jf)
                -> pm_deg: 180 + phase of T at |T| = 1 (phase unwrapped from DC)
    modulator   mod_int.txt, mod_rst.txt, mod_p1.txt, mod_f0.txt, mod_f1.txt: loop gains of the
                integrator (phi2, reset, phi1) and the two followers, as for loop
                -> pm_deg: the least of the five
    race        race.in: vdda, copies; race.txt: time, then per copy run, rst, sel0..2 and
                p1e, p1, p2e, p2, strobe (wrdata, one time column)
                -> margin_ns: least time between a control change and a phase edge, every
                   copy; nonoverlap_ns, bottom_plate_lead_ns, strobe_after_phi2_ns,
                   strobe_before_phi1e_ns: the least over every edge
    sample      sample.in: t_change, t_static; sample.txt: time, p1e, p2e, lp, rp, vbe_f, vref_f, vg,
                vcm, vbe0, vref0, vdda (wrdata)
                -> error_uv: worst |v(lp) - v(rp)| error when the right plate opens (p1e: against
                   v(vbe_f) - v(vcm), p2e: against v(vref_f) - v(vg) or -v(vg)), taken against
                   the static values at t_static; vcm_error_uv at the same instants;
                   disturb_vbe_mv, disturb_vref_mv: core 0's largest move after t_change
    supply      supply.in: v_lo, v_hi, t_lo, t_hi and, per core k, V_BE/V_REF at each supply
                (r_vlo k, r_vhi k) and at each temperature (r_tlo k, r_thi k)
                -> ratio_c_per_v: worst core's |change of V_BE/V_REF| per volt of VDDA,
                divided by |d(V_BE/V_REF)/dT|
"""

import math
import os
import sys


class MeasureError(Exception):
    """A figure cannot be measured from what the deck wrote."""


# ---- reading ------------------------------------------------------------------------------

def read_table(path, ncols):
    """Read a wrdata table (header line of names, then rows of numbers) of at least ncols."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    start = 1 if not _is_numbers(lines[0]) else 0
    for n, line in enumerate(lines[start:], start=start + 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            vals = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path}:{n}: not numbers: {line.strip()[:60]}")
        if len(vals) < ncols:
            raise MeasureError(f"{path}:{n}: {len(vals)} columns, need {ncols}")
        if not all(math.isfinite(v) for v in vals):
            raise MeasureError(f"{path}:{n}: a value is not finite")
        rows.append(vals[:ncols])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return [list(col) for col in zip(*rows)]


def _is_numbers(line):
    try:
        [float(x) for x in line.split()]
        return bool(line.split())
    except ValueError:
        return False


def read_scalars(path, names):
    """Read `name = value` lines; every name asked for must be there, once, and finite."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    found = {}
    with open(path) as f:
        for n, line in enumerate(f, start=1):
            if not line.strip():
                continue
            if "=" not in line:
                raise MeasureError(f"{path}:{n}: not 'name = value': {line.strip()[:60]}")
            key, _, val = line.partition("=")
            key = key.strip()
            try:
                x = float(val.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}:{n}: {key} has no number")
            if not math.isfinite(x):
                raise MeasureError(f"{path}:{n}: {key} is not finite")
            found[key] = x
    missing = [k for k in names if k not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return found


# ---- the measurements -----------------------------------------------------------------------

def settle_time(t, v, tol, t0):
    """Time after t0 at which v last leaves the band final +/- tol (final = last sample).

    Interpolates the last crossing of the band's edge. Returns 0 if v never leaves the band
    after t0.
    """
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("settle_time: unequal or short vectors")
    final = v[-1]
    last = None
    for i in range(len(t) - 1, -1, -1):
        if t[i] < t0:
            break
        if abs(v[i] - final) > tol:
            last = i
            break
    if last is None:
        return 0.0
    e0 = abs(v[last] - final) - tol
    e1 = abs(v[last + 1] - final) - tol
    frac = e0 / (e0 - e1) if e0 != e1 else 0.0
    return t[last] + frac * (t[last + 1] - t[last]) - t0


def box_drift_ppm(temp, v):
    """Box-method drift in ppm/C: (max - min) / (mean * (Tmax - Tmin)) * 1e6."""
    span = max(temp) - min(temp)
    if span <= 0:
        raise MeasureError("box_drift: no temperature span")
    mean = sum(v) / len(v)
    if mean <= 0:
        raise MeasureError("box_drift: mean is not positive (a core did not start)")
    return (max(v) - min(v)) / (mean * span) * 1e6


def worst(values):
    """(index, value) of the largest value; ties keep the first."""
    if not values:
        raise MeasureError("worst: nothing to compare")
    k = max(range(len(values)), key=lambda i: values[i])
    return k, values[k]


def least(values):
    """(index, value) of the smallest value; ties keep the first."""
    if not values:
        raise MeasureError("least: nothing to compare")
    k = min(range(len(values)), key=lambda i: values[i])
    return k, values[k]


def slope(x, y):
    """Least-squares slope of y against x."""
    n = len(x)
    if n < 2 or len(y) != n:
        raise MeasureError("slope: unequal or short vectors")
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx == 0:
        raise MeasureError("slope: no spread in x")
    return sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx


def supply_c_per_v(vdda, ratio_v, temp, ratio_t):
    """Change of the ratio over the supply sweep, per volt, in C: (max-min)/span/|dr/dT|."""
    span = max(vdda) - min(vdda)
    if span <= 0:
        raise MeasureError("supply: no VDDA span")
    drdt = abs(slope(temp, ratio_t))
    if drdt == 0:
        raise MeasureError("supply: the ratio does not move with temperature")
    return (max(ratio_v) - min(ratio_v)) / span / drdt


def code_from_bits(bits):
    """Integer from bits given least significant first, each a logic level (0..1)."""
    code = 0
    for i, b in enumerate(bits):
        if b > 0.5:
            code += 1 << i
    return code


def code_error_lsb(code, n, vbe, vref):
    if vref <= 0:
        raise MeasureError("code_error: V_REF is not positive")
    return abs(code - n * vbe / vref)


def phase_margin(freq, re, im):
    """Phase margin in degrees from the loop gain T(jf) = re + j im of a negative-feedback loop.

    At the lowest frequency the phase of T must lie between -135 and +45 degrees: a
    negative-feedback loop gain seen at DC or past at most one pole below the sweep (about
    -90 degrees). The same loop with its sign swapped lies outside that window and fails. The phase is unwrapped from there;
    PM = 180 + phase(T) at the first frequency where |T| falls through 1.
    """
    if not (len(freq) == len(re) == len(im)) or len(freq) < 2:
        raise MeasureError("phase_margin: unequal or short vectors")
    mag = [math.hypot(a, b) for a, b in zip(re, im)]
    ph = [math.degrees(math.atan2(b, a)) for a, b in zip(re, im)]
    un = [ph[0]]
    for p in ph[1:]:
        d = p - un[-1]
        d -= 360.0 * round(d / 360.0)
        un.append(un[-1] + d)
    if mag[0] <= 1:
        raise MeasureError("phase_margin: |T| at the lowest frequency is not above 1")
    shift = -360.0 * round(un[0] / 360.0)
    p0 = un[0] + shift
    if not -135.0 < p0 < 45.0:
        raise MeasureError(f"phase_margin: T at the lowest frequency has phase {ph[0]:.0f} deg: "
                           "not a negative-feedback loop gain (a sign is swapped)")
    un = [p + shift for p in un]
    for i in range(len(freq) - 1):
        if mag[i] >= 1 > mag[i + 1]:
            l0, l1 = math.log(mag[i]), math.log(mag[i + 1])
            frac = l0 / (l0 - l1)
            p = un[i] + frac * (un[i + 1] - un[i])
            fc = math.exp(math.log(freq[i]) + frac * (math.log(freq[i + 1]) - math.log(freq[i])))
            return 180.0 + p, fc
    raise MeasureError("phase_margin: |T| never falls through 1")


def crossings(t, v, level):
    """Times at which v crosses level, each with +1 (rising) or -1 (falling), interpolated."""
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("crossings: unequal or short vectors")
    out = []
    for i in range(len(t) - 1):
        a, b = v[i] - level, v[i + 1] - level
        if (a < 0 <= b) or (a >= 0 > b):
            frac = a / (a - b)
            out.append((t[i] + frac * (t[i + 1] - t[i]), 1 if b >= 0 else -1))
    return out


def last_before(edges, t):
    """The last (time, direction) of edges before t, or None."""
    best = None
    for e in edges:
        if e[0] < t:
            best = e
        else:
            break
    return best


def first_after(edges, t, direction):
    """Time of the first edge of the given direction after t, or None."""
    for e in edges:
        if e[0] > t and e[1] == direction:
            return e[0]
    return None


def race_figures(t, controls, phases, level):
    """Timing of one clock generator from its waveforms.

    controls: list of control waveforms (run, rst, sel...); phases: p1e, p1, p2e, p2, strobe.
    Returns margin (least |t_change - t_edge| over every control change and phase edge),
    nonoverlap (least time from a late phase opening to the other early phase closing),
    lead (least time from an early phase opening to its late phase opening), and the strobe's
    least delay after phi2 opens and least lead before phi1e closes, with the phi2 and strobe
    pulse counts.
    """
    ctl = [c for v in controls for c in crossings(t, v, level)]
    p1e, p1, p2e, p2, strobe = (crossings(t, v, level) for v in phases)
    edges = p1e + p1 + p2e + p2 + strobe
    if not ctl:
        raise MeasureError("race: no control changes")
    if not p2 or not strobe:
        raise MeasureError("race: the phases or the strobe never switch")
    margin = min(abs(c[0] - e[0]) for c in ctl for e in edges)
    gaps, leads, after, before = [], [], [], []
    for late, early, wave in ((p1, p2e, phases[1]), (p2, p1e, phases[3])):
        for tc, d in early:
            if d != 1:
                continue
            prev = last_before(late, tc)
            closed = prev[1] == 1 if prev is not None else wave[0] >= level
            if closed:
                raise MeasureError(f"race: phases overlap at {tc * 1e6:.4f} us")
            if prev is not None:
                gaps.append(tc - prev[0])
    for early, late in ((p1e, p1), (p2e, p2)):
        for tc, d in early:
            if d == -1:
                nxt = first_after(late, tc, -1)
                if nxt is not None:
                    leads.append(nxt - tc)
    for tc, d in strobe:
        if d != 1:
            continue
        prev = last_before(p2, tc)
        if prev is None or prev[1] != -1:
            raise MeasureError(f"race: strobe at {tc * 1e6:.4f} us with phi2 closed")
        after.append(tc - prev[0])
        close = first_after(p1e, tc, 1)
        if close is not None:
            before.append(close - tc)
    if not gaps or not leads or not after or not before:
        raise MeasureError("race: too few phase edges to time")
    pulses = sum(1 for e in p2 if e[1] == 1)
    strobes = sum(1 for e in strobe if e[1] == 1)
    return margin, min(gaps), min(leads), min(after), min(before), pulses, strobes


# ---- the benches ----------------------------------------------------------------------------

def bench_wakeup(d):
    s = read_scalars(os.path.join(d, "wakeup.in"), ["t_rel"])
    t, *vrefs = read_table(os.path.join(d, "wakeup.txt"), 4)
    finals = [v[-1] for v in vrefs]
    for k, f in enumerate(finals):
        if f < 0.9:
            raise MeasureError(f"wakeup: core {k} V_REF ends at {f:.3f} V: it did not start")
    times = [settle_time(t, v, 1e-3, s["t_rel"]) for v in vrefs]
    k, tw = worst(times)
    return [("time_us", tw * 1e6), ("worst_core", k), ("vref_final_min_v", min(finals))]


def bench_startup(d):
    t, *vrefs = read_table(os.path.join(d, "startup.txt"), 4)
    finals = [v[-1] for v in vrefs]
    k, vmin = least(finals)
    out = [("vref_min_v", vmin), ("lowest_core", k)]
    out += [(f"vref{i}_v", f) for i, f in enumerate(finals)]
    out += [(f"settle{i}_us", settle_time(t, v, 1e-3, 0.0) * 1e6) for i, v in enumerate(vrefs)]
    return out


# C_I/C_S of tobrel_sc: two C_S units in parallel
CI_OVER_CS = 2.0

# d(V_BE/V_REF)/dT per corner temperature, per C: one transient at one temperature cannot give
# it. From a DC sweep of core 0's V_BE/V_REF in 5 C steps at each corner's own models (a copy of
# the drift bench that also wrote that ratio; 2026-12-24, extracted, 9x9 Kuijk array): tt between
# 25 and 30 C, ss_cold between -40 and -35 C, ff_hot between 120 and 125 C. The curvature moves
# it by about 2e-6 per C, so the half step to the corner's temperature changes it by under 1 %
DRATIO_DT = {27: -1.341e-3, -40: -1.205e-3, 125: -1.374e-3}

# a time just before an edge: one 10 ns grid step and a margin
BEFORE_S = 20e-9


def value_at(t, v, x):
    """v at time x, linearly interpolated; x must lie inside t."""
    if not t[0] <= x <= t[-1]:
        raise MeasureError(f"value_at: {x * 1e6:.3f} us outside the run")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def high_windows(t, v, level):
    """(rise, fall) pairs of v about level; a window still open at the end is an error."""
    out, rise = [], None
    for tc, d in crossings(t, v, level):
        if d == 1:
            rise = tc
        elif rise is not None:
            out.append((rise, tc))
            rise = None
    if rise is not None:
        raise MeasureError("a conversion is still running at the end of the run")
    return out


def mean_over(t, v, a, b):
    """Time average of v over [a, b] by the trapezoid rule on the stored points."""
    if b <= a:
        raise MeasureError("mean_over: empty window")
    pts = [(a, value_at(t, v, a))] + [(x, y) for x, y in zip(t, v) if a < x < b] + [(b, value_at(t, v, b))]
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:]))
    return area / (b - a)


def dratio_dt(temp):
    for tk, slope_k in DRATIO_DT.items():
        if abs(temp - tk) < 0.5:
            return slope_k
    raise MeasureError(f"conversion: no d(V_BE/V_REF)/dT for {temp} C")


def conversion_core(t, w, window, la):
    """Figures of one core's conversion; window = (rise, fall) of a_run on the 1.2 V side."""
    run = [r for r in high_windows(t, w["run"], la) if r[0] < window[1] and r[1] > window[0]]
    if len(run) != 1:
        raise MeasureError("conversion: run on the VDDA side does not match a_run")
    p2 = [e for e in crossings(t, w["phi2"], la) if run[0][0] < e[0] < run[0][1] + BEFORE_S]
    rises = [e[0] for e in p2 if e[1] == 1]
    falls = [e[0] for e in p2 if e[1] == -1]
    if not rises or len(falls) != len(rises) or any(f < r for r, f in zip(rises, falls)):
        raise MeasureError("conversion: phi2 pulses inside a conversion are not whole")
    applied = sum(1 for r, f in zip(rises, falls) if value_at(t, w["bit"], (r + f) / 2) > la)
    u0 = value_at(t, w["vo"], rises[0] - BEFORE_S) - value_at(t, w["vcm"], rises[0] - BEFORE_S)
    un = value_at(t, w["vo"], falls[-1] - BEFORE_S) - value_at(t, w["vcm"], falls[-1] - BEFORE_S)
    return len(rises), applied, u0, un


def conversion_run(d):
    """Read one whole-circuit run: (time, waveforms, scalars, N, d(V_BE/V_REF)/dT, a_run windows)."""
    names = ["n", "temp"] + [f"b{k}_{i}" for k in range(3) for i in range(14)]
    s = read_scalars(os.path.join(d, "conversion.in"), names)
    n = int(round(s["n"]))
    slope_t = dratio_dt(s["temp"])
    cols = ["a_run", "valid", "a_sel0", "run", "phi2", "bit", "vo", "vcm",
            "vbe0", "vref0", "vbe1", "vref1", "vbe2", "vref2", "qdda", "vdd", "vdda",
            "vbe_f", "vref_f", "vg", "vbe_k", "vref_k"]
    t, *data = read_table(os.path.join(d, "conversion.txt"), 1 + len(cols))
    w = dict(zip(cols, data))
    runs = high_windows(t, w["a_run"], w["vdd"][-1] / 2)
    if len(runs) != 3:
        raise MeasureError(f"conversion: {len(runs)} conversions, expected 3")
    return t, w, s, n, slope_t, runs


def core_result(t, w, s, n, k, window):
    """Code, V_BE, V_REF, phases, applied ones, residues and mu of core k's conversion."""
    code = code_from_bits([s[f"b{k}_{i}"] for i in range(14)])
    vbe = mean_over(t, w[f"vbe{k}"], *window)
    vref = mean_over(t, w[f"vref{k}"], *window)
    if vref <= 0:
        raise MeasureError(f"conversion: core {k} V_REF is not positive")
    phases, applied, u0, un = conversion_core(t, w, window, w["vdda"][-1] / 2)
    mu = (code + (un - u0) * CI_OVER_CS / vref) / n
    return code, vbe, vref, phases, applied, u0, un, mu


def conversion_results(d):
    """Per core: mu, signed fine error mu - V_BE/V_REF in C and mean VDDA over its conversion."""
    t, w, s, n, slope_t, runs = conversion_run(d)
    cores = []
    for k, window in enumerate(runs):
        _, vbe, vref, _, _, _, _, mu = core_result(t, w, s, n, k, window)
        cores.append((mu, (mu - vbe / vref) / abs(slope_t), mean_over(t, w["vdda"], *window)))
    return cores, abs(slope_t)


def bench_conversion(d):
    t, w, s, n, slope_t, runs = conversion_run(d)
    lv = w["vdd"][-1] / 2
    valid = [e[0] for e in crossings(t, w["valid"], lv) if e[1] == 1]
    if not valid:
        raise MeasureError("conversion: no VALID")
    out, errs, fines, counts = [], [], [], []
    for k, window in enumerate(runs):
        code, vbe, vref, phases, applied, u0, un, mu = core_result(t, w, s, n, k, window)
        ratio = vbe / vref
        errs.append(code_error_lsb(code, n, vbe, vref))
        fines.append(abs(mu - ratio) / abs(slope_t))
        counts.append(abs(phases - n) + abs(code - applied))
        settle_end = window[0] - BEFORE_S
        offsets = [mean_over(t, w[a], *window) - mean_over(t, w[b], *window)
                   for a, b in (("vbe_f", "vbe_k"), ("vref_f", "vref_k"), ("vg", "vcm"))]
        out += [(f"follower_be{k}_mv", offsets[0] * 1e3), (f"follower_ref{k}_mv", offsets[1] * 1e3),
                (f"vg_vcm{k}_mv", offsets[2] * 1e3)]
        out += [(f"code{k}", code), (f"code_ideal{k}", n * ratio), (f"ratio{k}", ratio), (f"mu{k}", mu),
                (f"fine{k}_c", (mu - ratio) / abs(slope_t)), (f"vbe{k}_v", vbe), (f"vref{k}_v", vref),
                (f"phases{k}", phases), (f"applied{k}", applied), (f"u0_{k}_mv", u0 * 1e3),
                (f"un_{k}_mv", un * 1e3), (f"vo_settle{k}_v", value_at(t, w["vo"], settle_end)),
                (f"vdda{k}_v", mean_over(t, w["vdda"], *window))]
    first_sel = [e[0] for e in crossings(t, w["a_sel0"], lv) if e[1] == 1]
    if not first_sel:
        raise MeasureError("conversion: core 0 never selected")
    out.append(("vo_wake_v", value_at(t, w["vo"], first_sel[0] - BEFORE_S)))
    a, b = runs[0][0], valid[0]
    if b <= a:
        raise MeasureError("conversion: VALID before the first conversion")
    # v(qdda) falls as VDDA delivers charge (SPICE counts a source's current into its + node)
    current = -(value_at(t, w["qdda"], b) - value_at(t, w["qdda"], a)) * 10e-9 / (b - a)
    if current <= 0:
        raise MeasureError("conversion: VDDA does not deliver current")
    k, e = worst(errs)
    kf, f = worst(fines)
    kc, c = worst(counts)
    head = [("code_error_lsb", e), ("worst_core", k), ("fine_error_c", f), ("worst_fine_core", kf),
            ("phase_count_error", c), ("supply_current_ua", current * 1e6)]
    return head + out


def bench_supply_conversion(d_low, d_high):
    """Change per volt of each core's result mu and of its error mu - V_BE/V_REF, in C."""
    low, slope_t = conversion_results(d_low)
    high, _ = conversion_results(d_high)
    v_low = sum(c[2] for c in low) / len(low)
    v_high = sum(c[2] for c in high) / len(high)
    if v_high - v_low < 0.1:
        raise MeasureError(f"supply_conversion: VDDA {v_low:.3f} and {v_high:.3f} V are not two supplies")
    errors = [(h[1] - lo[1]) / (v_high - v_low) for lo, h in zip(low, high)]
    results = [(h[0] - lo[0]) / slope_t / (v_high - v_low) for lo, h in zip(low, high)]
    k, m = worst([abs(x) for x in errors])
    j, r = worst([abs(x) for x in results])
    out = [("conversion_c_per_v", m), ("worst_core", k), ("result_c_per_v", r), ("worst_result_core", j),
           ("vdda_low_v", v_low), ("vdda_high_v", v_high)]
    out += [(f"error{i}_low_c", c[1]) for i, c in enumerate(low)]
    out += [(f"error{i}_high_c", c[1]) for i, c in enumerate(high)]
    out += [(f"c_per_v{i}", x) for i, x in enumerate(errors)]
    out += [(f"result_c_per_v{i}", x) for i, x in enumerate(results)]
    return out


def bench_ramp_conversion(d_ramp, *d_steady):
    """Each core's result under a VDDA ramp against steady runs, interpolated at its mean VDDA."""
    ramp, slope_t = conversion_results(d_ramp)
    steady = sorted((conversion_results(d)[0] for d in d_steady), key=lambda run: run[0][2])
    out, shifts = [], []
    for k, r in enumerate(ramp):
        points = [(run[k][2], run[k][0]) for run in steady]
        if len(points) < 2 or any(b[0] - a[0] < 0.1 for a, b in zip(points, points[1:])):
            raise MeasureError(f"ramp_conversion: core {k} needs steady runs at two or more supplies")
        if not points[0][0] <= r[2] <= points[-1][0]:
            raise MeasureError(f"ramp_conversion: core {k} at {r[2]:.3f} V is outside the steady runs")
        (v0, mu0), (v1, mu1) = next((a, b) for a, b in zip(points, points[1:]) if r[2] <= b[0])
        mu_steady = mu0 + (r[2] - v0) / (v1 - v0) * (mu1 - mu0)
        shifts.append((r[0] - mu_steady) / slope_t)
        out += [(f"shift{k}_c", shifts[-1]), (f"error{k}_c", r[1]), (f"vdda{k}_v", r[2])]
    k, m = worst([abs(x) for x in shifts])
    return [("ramp_shift_c", m), ("worst_core", k)] + out


def bench_drift(d):
    temp, *vrefs = read_table(os.path.join(d, "drift.txt"), 4)
    ppm = [box_drift_ppm(temp, v) for v in vrefs]
    k, w = worst(ppm)
    out = [("vref_ppm_per_c", w), ("worst_core", k)]
    out += [(f"vref{i}_ppm_per_c", p) for i, p in enumerate(ppm)]
    return out


def bench_loop(d):
    f, re, im = read_table(os.path.join(d, "loop.txt"), 3)
    pm, fc = phase_margin(f, re, im)
    return [("pm_deg", pm), ("crossover_khz", fc / 1e3)]


def bench_modulator(d):
    out, pms = [], []
    for name in ("int", "rst", "p1", "f0", "f1"):
        f, re, im = read_table(os.path.join(d, f"mod_{name}.txt"), 3)
        pm, fc = phase_margin(f, re, im)
        pms.append(pm)
        out += [(f"pm_{name}_deg", pm), (f"crossover_{name}_mhz", fc / 1e6)]
    k, w = least(pms)
    return [("pm_deg", w), ("worst_loop", k)] + out


def bench_supply(d):
    names = ["v_lo", "v_hi", "t_lo", "t_hi"]
    names += [f"{q}{k}" for k in range(3) for q in ("r_vlo", "r_vhi", "r_tlo", "r_thi")]
    s = read_scalars(os.path.join(d, "supply.in"), names)
    per_core = []
    for k in range(3):
        per_core.append(supply_c_per_v([s["v_lo"], s["v_hi"]], [s[f"r_vlo{k}"], s[f"r_vhi{k}"]],
                                       [s["t_lo"], s["t_hi"]], [s[f"r_tlo{k}"], s[f"r_thi{k}"]]))
    k, w = worst(per_core)
    return [("ratio_c_per_v", w), ("worst_core", k)] + \
        [(f"ratio{i}_c_per_v", x) for i, x in enumerate(per_core)]


def sample_figures(t, w, t_change, t_static, level):
    """Sampling errors of C_S at each phase end against the static settle, and the disturbance of
    core 0 at the core change. w holds p1e, p2e, lp, rp, vbe_f, vref_f, vg, vcm, vbe0, vref0."""
    if not t[0] < t_change < t_static < t[-1]:
        raise MeasureError("sample: the core change and the static instant must lie in the run")
    static_vbe = value_at(t, w["vbe_f"], t_static) - value_at(t, w["vcm"], t_static)
    static_vref = value_at(t, w["vref_f"], t_static) - value_at(t, w["vg"], t_static)
    static_low = -value_at(t, w["vg"], t_static)
    static_vcm = value_at(t, w["vcm"], t_static)
    vbe_err, vref_err, vcm_err = [], [], []
    for name, errs in (("p1e", vbe_err), ("p2e", vref_err)):
        for tc, d in crossings(t, w[name], level):
            if d != -1 or tc <= t_static:
                continue
            x = tc - BEFORE_S / 10
            held = value_at(t, w["lp"], x) - value_at(t, w["rp"], x)
            if name == "p1e":
                errs.append(held - static_vbe)
            elif value_at(t, w["lp"], x) > level / 4:
                errs.append(held - static_vref)
            else:
                errs.append(held - static_low)
            vcm_err.append(value_at(t, w["vcm"], x) - static_vcm)
    if len(vbe_err) < 4 or len(vref_err) < 4:
        raise MeasureError(f"sample: {len(vbe_err)} phi1 and {len(vref_err)} phi2 phase ends, need 4 each")
    before = [(name, value_at(t, w[name], t_change)) for name in ("vbe0", "vref0")]
    moved = {}
    for name, v0 in before:
        moved[name] = max(abs(v - v0) for x, v in zip(t, w[name]) if t_change <= x <= t_static)
    kb, eb = worst([abs(e) for e in vbe_err])
    kr, er = worst([abs(e) for e in vref_err])
    return eb, er, max(abs(e) for e in vcm_err), moved["vbe0"], moved["vref0"], len(vbe_err)


def bench_sample(d):
    s = read_scalars(os.path.join(d, "sample.in"), ["t_change", "t_static"])
    cols = ["p1e", "p2e", "lp", "rp", "vbe_f", "vref_f", "vg", "vcm", "vbe0", "vref0", "vdda"]
    t, *data = read_table(os.path.join(d, "sample.txt"), 1 + len(cols))
    w = dict(zip(cols, data))
    eb, er, ev, mb, mr, n = sample_figures(t, w, s["t_change"], s["t_static"], w["vdda"][-1] / 2)
    return [("error_uv", max(eb, er) * 1e6), ("vbe_error_uv", eb * 1e6), ("vref_error_uv", er * 1e6),
            ("vcm_error_uv", ev * 1e6), ("disturb_vbe_mv", mb * 1e3), ("disturb_vref_mv", mr * 1e3),
            ("cycles", n)]


def bench_race(d):
    s = read_scalars(os.path.join(d, "race.in"), ["vdda", "copies"])
    copies = int(round(s["copies"]))
    if copies < 1:
        raise MeasureError("race: no copies")
    cols = read_table(os.path.join(d, "race.txt"), 1 + 10 * copies)
    t = cols[0]
    level = s["vdda"] / 2
    rows = []
    for c in range(copies):
        w = cols[1 + 10 * c: 11 + 10 * c]
        rows.append(race_figures(t, w[:5], w[5:], level))
    k, margin = least([r[0] for r in rows])
    out = [("margin_ns", margin * 1e9), ("worst_copy", k)]
    names = ["nonoverlap_ns", "bottom_plate_lead_ns", "strobe_after_phi2_ns", "strobe_before_phi1e_ns"]
    for i, name in enumerate(names, start=1):
        out.append((name, min(r[i] for r in rows) * 1e9))
    out += [("phi2_pulses", min(r[5] for r in rows)), ("strobe_pulses", min(r[6] for r in rows))]
    out += [(f"margin{c}_ns", r[0] * 1e9) for c, r in enumerate(rows)]
    return out


BENCHES = {"startup": bench_startup, "race": bench_race, "sample": bench_sample, "wakeup": bench_wakeup, "conversion": bench_conversion, "drift": bench_drift,
           "loop": bench_loop, "modulator": bench_modulator, "supply": bench_supply}

# commands on finished runs, each named by its folder: usage, least and most folders
COMPARISONS = {"supply_conversion": (bench_supply_conversion, "LOW_DIR HIGH_DIR", 2, 2),
               "ramp_conversion": (bench_ramp_conversion, "RAMP_DIR STEADY_DIR STEADY_DIR...", 3, None)}


def usage():
    print(f"usage: measure.py {{{'|'.join(BENCHES)}}}  (reads $SIGNOFF_DIR)", file=sys.stderr)
    for name, (_, args, _, _) in COMPARISONS.items():
        print(f"       measure.py {name} {args}", file=sys.stderr)
    return 2


def main(argv):
    if len(argv) == 2 and argv[1] in BENCHES:
        command, folders = BENCHES[argv[1]], [os.environ.get("SIGNOFF_DIR", ".")]
    elif len(argv) > 2 and argv[1] in COMPARISONS:
        command, _, fewest, most = COMPARISONS[argv[1]]
        folders = argv[2:]
        if len(folders) < fewest or (most is not None and len(folders) > most):
            return usage()
    else:
        return usage()
    try:
        figures = command(*folders)
    except MeasureError as e:
        print(f"measure.py {argv[1]}: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
