"""Hold standby of the pump, filter and DAC at one band and code.

The converter is left out: with osc_en low its branches are off, and in a
run of 20 refresh periods at ss_hot in band 7 at code 31 it moved vint's
drift rate by 1 % (-124.6 V/s with it, -125.8 without) at 1.8 times the
deck's cost.
"""

import re
from pathlib import Path

import numpy as np

from ragwort import loopdeck, oscillator, spice

PACKAGE = spice.ROOT / "rtl/ragwort_pkg.sv"
SCHEDULE = ("RefreshPeriod", "RefreshLead", "RefreshWidth", "RefreshTrail", "HoldWakeHold")

F_REF = 50e6
T_REF = 1 / F_REF
# 10 ms of hold
HOLD_CYCLES = 500_000
SETTLE_CYCLES = 4
EDGE_S = 100e-12
# the record keeps a point at every schedule edge, so the step between edges can be long
MAX_STEP_S = 2e-6
# drift rate from the quiet stretch of each of the last refresh periods, from two cycles after
# hold rises (en has fallen) to the next refresh's en
RATE_PERIODS = 4
RATE_START_CYCLES = 2


class HoldError(RuntimeError):
    """A package, schedule or record that the hold deck can't use."""


# logic constants

def package_constants(text, names=SCHEDULE):
    """Integer localparams named in the package text, every one required."""
    found = {}
    for m in re.finditer(r"localparam\s+(?:int\s+unsigned|int|integer|logic\s*\[[^\]]*\])?\s*"
                         r"(\w+)\s*=\s*([^;]+);", text):
        found[m.group(1)] = m.group(2).strip()
    values = {}
    for name in names:
        if name not in found:
            raise HoldError(f"the logic's package has no {name}")
        literal = found[name].replace("_", "")
        m = re.fullmatch(r"(?:\d+)?'[dD](\d+)|(\d+)", literal)
        if not m:
            raise HoldError(f"{name} = {found[name]} is not a decimal constant")
        values[name] = int(m.group(1) or m.group(2))
    return values


def read_constants(path=PACKAGE):
    path = Path(path)
    if not path.exists():
        raise HoldError(f"missing {path}")
    c = package_constants(path.read_text())
    if c["RefreshPeriod"] <= c["RefreshLead"] + c["RefreshWidth"] + c["RefreshTrail"]:
        raise HoldError("the refresh pulse does not fit its period")
    if min(c.values()) < 1:
        raise HoldError("every schedule constant must be one cycle or more")
    return c


# schedule

def schedule(constants, hold_cycles=HOLD_CYCLES, settle=SETTLE_CYCLES):
    """en and hold for each reference cycle, and the cycles of entry, wake and end.

    A value at cycle k holds from the falling edge of ref in cycle k. Hold
    enters on the trail cycle of a refresh (hold high, en high for the
    trail), so each later refresh ends a whole period after it. A wake that
    falls in a refresh waits for its end, as the logic's does.
    """
    period = constants["RefreshPeriod"]
    lead = constants["RefreshLead"]
    width = constants["RefreshWidth"]
    trail = constants["RefreshTrail"]
    wake_hold = constants["HoldWakeHold"]
    entry = settle
    wake = entry + hold_cycles
    while (wake - entry) % period >= period - width - lead or (wake - entry) % period < trail:
        wake += 1
    end = wake + lead + wake_hold
    en = np.ones(end + 1, dtype=int)
    hold = np.zeros(end + 1, dtype=int)
    hold[entry:wake + lead] = 1
    en[entry + trail:wake] = 0
    rise = entry + period
    while rise - width - lead < wake:
        en[rise - width - lead:min(rise + trail, wake)] = 1
        hold[rise - width:min(rise, wake)] = 0
        rise += period
    return {"en": en, "hold": hold, "entry": entry, "wake": wake, "wake_fall": wake + lead,
            "end": end}


def edge_time(cycle):
    """The falling edge of ref in a cycle, ref rising at whole periods."""
    return (cycle + 0.5) * T_REF


def pwl_points(levels, vdd):
    """Time and voltage pairs of a PWL that follows levels with EDGE_S edges."""
    points = [(0.0, vdd * levels[0])]
    changes = np.flatnonzero(np.diff(levels)) + 1
    for k in changes:
        t = edge_time(k)
        points += [(t, vdd * levels[k - 1]), (t + EDGE_S, vdd * levels[k])]
    return points


def pwl_lines(name, node, points):
    words = [f"{t:.10g} {v:.6g}" for t, v in points]
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[k:k + 8]))
    lines.append("+ )")
    return lines


# deck

def deck(header, cells, vdd, band, code, sched):
    pins = {f"band{k}": b for k, b in enumerate(oscillator.bits(band, 3))}
    pins.update({f"code{k}": b for k, b in enumerate(oscillator.bits(code, 5))})
    pins.update({"cp_en": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, "preset": 1})
    lines = [f"hold standby, band {band}, code {code}", f".include {header}", cells,
             f"vdd vdd 0 {vdd}", "* static pins through 1 kohm"]
    for pin, level in pins.items():
        lines += loopdeck.static_pin(pin, level, vdd)
    lines += ["* en and hold on the logic's schedule; v_deep turns en off for the deep standby op"]
    lines += pwl_lines("v_en", "src_en_pwl", pwl_points(sched["en"], vdd))
    lines += ["v_deep src_en src_en_pwl 0", f"r_en src_en en {loopdeck.R_STATIC:g}"]
    lines += pwl_lines("v_hold", "src_hold", pwl_points(sched["hold"], vdd))
    lines += [f"r_hold src_hold hold {loopdeck.R_STATIC:g}",
              "* pump off, filter in preset on the dac",
              "xfilter vctl vint dac band0 band1 band2 preset vdd 0 filter",
              "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
              "xdac code0 code1 code2 code3 code4 en hold dac vdd 0 dac",
              "cwire vctl 0 5f", "cwire_int vint 0 5f", "cwire_dac dac 0 5f",
              ".options method=trap",
              ".save v(vint) v(vctl) v(dac) i(vdd)",
              ".control",
              "* deep standby: en low, hold low, preset off",
              f"alter v_deep dc={-vdd}", "alter v_preset dc=0", "op",
              f"let p_deep = -i(vdd)*{vdd}", 'echo "deep_power_w = $&p_deep"',
              "alter v_deep dc=0", f"alter v_preset dc={vdd}",
              f"tran {MAX_STEP_S:g} {edge_time(sched['end']):.10g} 0 {MAX_STEP_S:g}",
              "wrdata hold.txt v(vint) v(vctl) v(dac) i(vdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# figures from the record

def lsb_v(vdd):
    return 0.45 * vdd / 31


def value_at(t, v, when):
    return float(np.interp(when, t, v))


def window_charge(t, i, start, stop):
    """Integral of i from start to stop, with its ends interpolated."""
    inside = (t > start) & (t < stop)
    tw = np.r_[start, t[inside], stop]
    iw = np.r_[value_at(t, i, start), i[inside], value_at(t, i, stop)]
    return float(np.sum(0.5 * (iw[1:] + iw[:-1]) * np.diff(tw)))


def record_figures(t, vint, i_vdd, vdd, sched, constants):
    """Level, drift, drift rate, wake step and hold power from one record."""
    t = np.asarray(t, float)
    vint = np.asarray(vint, float)
    i_vdd = np.asarray(i_vdd, float)
    if t.ndim != 1 or t.size < 4 or vint.shape != t.shape or i_vdd.shape != t.shape:
        raise HoldError("record vectors differ in length or are too short")
    if np.any(np.diff(t) < 0) or not np.all(np.isfinite(vint)) or not np.all(np.isfinite(i_vdd)):
        raise HoldError("record time falls back or values are not finite")
    # ngspice writes a breakpoint twice; the later point stands
    keep = np.r_[np.diff(t) > 0, True]
    t, vint, i_vdd = t[keep], vint[keep], i_vdd[keep]
    t_entry = edge_time(sched["entry"])
    t_wake = edge_time(sched["wake"])
    t_fall = edge_time(sched["wake_fall"])
    t_end = edge_time(sched["end"])
    if t[0] > 0.5 * t_entry or t[-1] < t_end * (1 - 1e-9):
        raise HoldError("record does not cover the schedule")
    lsb = lsb_v(vdd)

    level = value_at(t, vint, t_entry)
    held = (t >= t_entry) & (t <= t_wake)
    drift = float(np.max(np.abs(np.r_[vint[held], value_at(t, vint, t_wake)] - level)))

    # the last refresh periods before the wake, each from its quiet start to the next en
    period = constants["RefreshPeriod"]
    width = constants["RefreshWidth"]
    lead = constants["RefreshLead"]
    rises = sched["entry"] + period * np.arange(0, (sched["wake"] - sched["entry"]) // period + 1)
    quiet = [(r + RATE_START_CYCLES, r + period - width - lead) for r in rises
             if r + period - width - lead <= sched["wake"]]
    if len(quiet) < 1:
        raise HoldError("the hold holds no whole refresh period")
    rates = []
    for start, stop in quiet[-RATE_PERIODS:]:
        a, b = edge_time(start), edge_time(stop)
        rates.append((value_at(t, vint, b) - value_at(t, vint, a)) / (b - a))
    rate = max(rates, key=abs)

    # departure at the end of each quiet stretch, where the refreshes' own kicks have died away
    ends = [edge_time(stop) for _, stop in quiet] + [t_wake]
    settled = max(abs(value_at(t, vint, e) - level) for e in ends)

    woken = (t >= t_fall) & (t <= t_end)
    step = float(np.max(np.abs(np.r_[value_at(t, vint, t_fall), vint[woken]] - level)))
    residue = abs(value_at(t, vint, t_end) - level)

    power = -vdd * window_charge(t, i_vdd, t_entry, t_wake) / (t_wake - t_entry)
    # the same over the quiet stretches alone, so that the refreshes' share is the difference
    stretches = [(edge_time(start), edge_time(stop)) for start, stop in quiet]
    quiet_charge = sum(window_charge(t, i_vdd, a, b) for a, b in stretches)
    quiet_power = -vdd * quiet_charge / sum(b - a for a, b in stretches)

    return {"level_v": level, "drift_v": drift, "drift_lsb": drift / lsb,
            "settled_drift_lsb": settled / lsb,
            "drift_rate_v_per_s": float(rate), "wake_step_lsb": step / lsb,
            "wake_residue_lsb": residue / lsb, "hold_power_w": power,
            "quiet_power_w": quiet_power}


def run(folder, header, cells, vdd, band, code, package=PACKAGE, hold_cycles=HOLD_CYCLES):
    """Hold deck for one band and code; its figures and cpu_s.

    The transient starts from the operating point with the DAC on and preset
    at the code, enters hold on a refresh's trail cycle, refreshes on the
    logic's schedule and wakes with the lead and the wake preset.
    """
    constants = read_constants(package)
    sched = schedule(constants, hold_cycles)
    name = f"hold_b{band}_c{code}"
    folder = Path(folder) / name
    log, cpu = spice.run(deck(header, cells, vdd, band, code, sched), folder, name)
    deep = spice.figures(log, ["deep_power_w"])["deep_power_w"]
    data = spice.read_wrdata(folder / "hold.txt", ["vint", "vctl", "dac", "i_vdd"])
    result = record_figures(data["time"], data["vint"], data["i_vdd"], vdd, sched, constants)
    result["deep_power_w"] = deep
    result["cpu_s"] = cpu
    return result
