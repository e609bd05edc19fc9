#!/usr/bin/env python3
"""Tobrel bench measurements: the figures that ngspice's own measure statements do not give.

Each bench deck writes its waveform or its scalar results into its run folder ($SIGNOFF_DIR);
signoff then runs `python3 benches/measure.py BENCH` there (the bench's `post`), which prints
the bench's figures as `name = value`. Anything missing, unparsed or non-finite is an error:
the script exits non-zero and prints no figure, so the run fails rather than passing on a zero.

    wakeup      wakeup.txt: time vref0 vref1 vref2 (wrdata); wakeup.in: t_rel
                -> time_us: last instant any V_REF is more than 1 mV from its final value,
                   after the release; every core must have started (final V_REF >= 0.9 V)
    conversion  conversion.in: codes as bits, each core's averaged V_BE and V_REF, current
                -> code_error_lsb = max_k |code_k - N*V_BE_k/V_REF_k|, supply_current_ua
    drift       drift.txt: temp vref0 vref1 vref2 (wrdata of a .dc temp sweep)
                -> vref_ppm_per_c: worst core's box drift (max-min)/(mean*(Tmax-Tmin))*1e6
    startup     startup.txt: time vref0 vref1 vref2 (wrdata of a slow VDDA ramp)
                -> vref_min_v: the lowest core's V_REF at the end; settle{k}_us: when each core
                   last left 1 mV of its final value (information)
    loop        loop.txt: frequency, real and imaginary parts of the loop gain T(jf)
                -> pm_deg: 180 + phase of T at |T| = 1 (phase unwrapped from DC)
    modulator   mod_int.txt, mod_f0.txt, mod_f1.txt: loop gains of the integrator and the two
                followers, as for loop -> pm_deg: the least of the three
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


def bench_conversion(d):
    names = ["n"] + [f"{q}{k}" for k in range(3) for q in ("vbe", "vref")] + ["idda"]
    names += [f"b{k}_{i}" for k in range(3) for i in range(12)]
    s = read_scalars(os.path.join(d, "conversion.in"), names)
    n = int(round(s["n"]))
    out, errs = [], []
    for k in range(3):
        code = code_from_bits([s[f"b{k}_{i}"] for i in range(12)])
        vbe, vref = s[f"vbe{k}"], s[f"vref{k}"]
        errs.append(code_error_lsb(code, n, vbe, vref))
        out += [(f"code{k}", code), (f"ratio{k}", vbe / vref), (f"vbe{k}_v", vbe), (f"vref{k}_v", vref)]
    k, e = worst(errs)
    out += [("code_error_lsb", e), ("worst_core", k), ("supply_current_ua", -s["idda"] * 1e6)]
    return out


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
    for name in ("int", "f0", "f1"):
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


BENCHES = {"startup": bench_startup, "wakeup": bench_wakeup, "conversion": bench_conversion, "drift": bench_drift,
           "loop": bench_loop, "modulator": bench_modulator, "supply": bench_supply}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}  (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](d)
    except MeasureError as e:
        print(f"measure.py {argv[1]}: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
