"""Hold standby of the pump, filter and DAC at one band and code, and the wake.

The converter is left out of the hold run: with osc_en low its branches are
off, and in a run of 20 refresh periods at ss_hot in band 7 at code 31 it
moved vint's drift rate by 1 % (-124.6 V/s with it, -125.8 without) at 1.8
times the deck's cost. The wake run holds the converter, the ring and the
D2S, because osc_en's rise draws the converter's source charge from vctl.
"""

import re
from pathlib import Path

import numpy as np

from ragwort import loopdeck, measure, netlist, oscillator, spice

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
# the wake run starts this many cycles before the wake, from the hold run's state there
WAKE_START_CYCLES = 4
# once osc_en rises the ring's own edges set far shorter steps
WAKE_MAX_STEP_S = 200e-12
# the converter's supply current once woken against its leakage before
WAKE_CURRENT_RATIO = 10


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
    return checked(package_constants(path.read_text()))


def checked(c):
    """The schedule constants, when their refresh pulse fits its period."""
    if set(c) != set(SCHEDULE):
        raise HoldError(f"the schedule needs exactly {', '.join(SCHEDULE)}")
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
    # the sequencer raises osc_en on the edge at which dac_hold falls
    osc_en = np.zeros(end + 1, dtype=int)
    osc_en[wake + lead:] = 1
    return {"en": en, "hold": hold, "osc_en": osc_en, "entry": entry, "wake": wake,
            "wake_fall": wake + lead, "end": end, "start": max(wake - WAKE_START_CYCLES, 0)}


def edge_time(cycle):
    """The falling edge of ref in a cycle, ref rising at whole periods."""
    return (cycle + 0.5) * T_REF


def start_time(sched):
    """Where the hold run's record ends and the wake run begins, on a rising edge of ref."""
    return sched["start"] * T_REF


def pwl_points(levels, vdd):
    """Time and voltage pairs of a PWL that follows levels with EDGE_S edges.

    levels[k] holds from the falling edge of ref in cycle k of the deck's own time.
    """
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
              ".options method=trap klu",
              ".save v(vint) v(vctl) v(dac) i(vdd)",
              ".control",
              "* deep standby: en low, hold low, preset off",
              f"alter v_deep dc={-vdd}", "alter v_preset dc=0", "op",
              f"let p_deep = -i(vdd)*{vdd}", 'echo "deep_power_w = $&p_deep"',
              "alter v_deep dc=0", f"alter v_preset dc={vdd}",
              f"tran {MAX_STEP_S:g} {start_time(sched):.10g} 0 {MAX_STEP_S:g}",
              "wrdata hold.txt v(vint) v(vctl) v(dac) i(vdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wake_deck(header, cells, vdd, band, code, sched, state):
    """The wake from the hold run's state, with the converter, ring and D2S.

    The deck's time 0 is the schedule's start cycle. Its operating point
    holds vint, vctl and dac at the hold run's values there; every other node
    follows from them with the enables of that cycle.
    """
    first = sched["start"]
    pins = {f"band{k}": b for k, b in enumerate(oscillator.bits(band, 3))}
    pins.update({f"code{k}": b for k, b in enumerate(oscillator.bits(code, 5))})
    pins.update({"cp_en": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, "preset": 1})
    lines = [f"wake from hold standby, band {band}, code {code}", f".include {header}", cells,
             netlist.driver_cells(), f"vdd vdd 0 {vdd}", f"vosc vdd_osc 0 {vdd}",
             "* static pins through 1 kohm"]
    for pin, level in pins.items():
        lines += loopdeck.static_pin(pin, level, vdd)
    lines += ["* en, hold and osc_en on the logic's schedule, from the start cycle"]
    for pin in ("en", "hold", "osc_en"):
        lines += pwl_lines(f"v_{pin}", f"src_{pin}", pwl_points(sched[pin][first:], vdd))
        lines += [f"r_{pin} src_{pin} {pin} {loopdeck.R_STATIC:g}"]
    lines += ["* pump off, filter in preset on the dac, converter and ring woken by osc_en",
              "xfilter vctl vint dac band0 band1 band2 preset vdd 0 filter",
              "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
              "xdac code0 code1 code2 code3 code4 en hold dac vdd 0 dac",
              "xvco vctl band0 band1 band2 osc_en ipump outp outn vdd_osc 0 vco",
              "xd2s outp outn osc_en clk_int vdd 0 d2s",
              "* divider input",
              f"xload clk_int 0 0 vdd vdd clk_seen {netlist.DRIVER}",
              "* wires between blocks",
              *[f"cwire_{net} {net} 0 5f" for net in ("vctl", "vint", "dac", "ipump", "outp",
                                                      "outn", "clk_int")],
              "* the hold run's state",
              f".ic v(vint)={state['vint']:.9g} v(vctl)={state['vctl']:.9g} v(dac)={state['dac']:.9g}",
              ".options method=trap klu",
              ".save v(vint) v(vctl) v(clk_int) i(vosc)",
              ".control",
              f"tran 10p {edge_time(sched['end'] - first):.10g} 0 {WAKE_MAX_STEP_S:g}",
              "wrdata wake.txt v(vint) v(vctl) v(clk_int) i(vosc)",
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


def clean_record(t, *vectors):
    """Record vectors as arrays, checked, with ngspice's doubled breakpoints taken out."""
    t = np.asarray(t, float)
    vectors = [np.asarray(v, float) for v in vectors]
    if t.ndim != 1 or t.size < 4 or any(v.shape != t.shape for v in vectors):
        raise HoldError("record vectors differ in length or are too short")
    if np.any(np.diff(t) < 0) or not all(np.all(np.isfinite(v)) for v in vectors):
        raise HoldError("record time falls back or values are not finite")
    # ngspice writes a breakpoint twice; the later point stands
    keep = np.r_[np.diff(t) > 0, True]
    return [t[keep]] + [v[keep] for v in vectors]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    return float(values[np.argmax(np.abs(values))])


def record_figures(t, vint, i_vdd, vdd, sched, constants):
    """Level, drift, drift rate, refresh kick and hold power from the hold run's record."""
    t, vint, i_vdd = clean_record(t, vint, i_vdd)
    t_entry = edge_time(sched["entry"])
    t_start = start_time(sched)
    if t[0] > 0.5 * t_entry or t[-1] < t_start * (1 - 1e-9):
        raise HoldError("record does not cover the schedule")
    lsb = lsb_v(vdd)

    level = value_at(t, vint, t_entry)
    held = (t >= t_entry) & (t <= t_start)
    drift = float(np.max(np.abs(np.r_[vint[held], value_at(t, vint, t_start)] - level)))

    # the last refresh periods before the wake, each from its quiet start to the next en
    period = constants["RefreshPeriod"]
    width = constants["RefreshWidth"]
    lead = constants["RefreshLead"]
    rises = sched["entry"] + period * np.arange(0, (sched["wake"] - sched["entry"]) // period + 1)
    quiet = [(r + RATE_START_CYCLES, r + period - width - lead) for r in rises
             if r + period - width - lead <= sched["start"]]
    if len(quiet) < 1:
        raise HoldError("the hold holds no whole refresh period")
    rates = []
    for start, stop in quiet[-RATE_PERIODS:]:
        a, b = edge_time(start), edge_time(stop)
        rates.append((value_at(t, vint, b) - value_at(t, vint, a)) / (b - a))
    rate = max(rates, key=abs)

    # what each refresh leaves once its path has opened, the entry's own start left out
    kicks = [value_at(t, vint, edge_time(start)) - level for start, _ in quiet
             if start > sched["entry"] + RATE_START_CYCLES]
    if not kicks:
        raise HoldError("the hold holds no refresh")
    kick = worst(kicks[-RATE_PERIODS:])

    # departure at the end of each quiet stretch, where the refreshes' own kicks have died away
    ends = [edge_time(stop) for _, stop in quiet] + [t_start]
    settled = max(abs(value_at(t, vint, e) - level) for e in ends)

    power = -vdd * window_charge(t, i_vdd, t_entry, t_start) / (t_start - t_entry)
    # the same over the quiet stretches alone, so that the refreshes' share is the difference
    stretches = [(edge_time(start), edge_time(stop)) for start, stop in quiet]
    quiet_charge = sum(window_charge(t, i_vdd, a, b) for a, b in stretches)
    quiet_power = -vdd * quiet_charge / sum(b - a for a, b in stretches)

    return {"level_v": level, "drift_v": drift, "drift_lsb": drift / lsb,
            "settled_drift_lsb": settled / lsb, "drift_rate_v_per_s": float(rate),
            "kick_v": kick, "kick_lsb": kick / lsb, "hold_power_w": power,
            "quiet_power_w": quiet_power}


def wake_figures(t, vint, vctl, clk, i_osc, vdd, sched, level):
    """vint and vctl against the code from the wake to the preset's end, from the wake run.

    t is the deck's own time, which starts at the schedule's start cycle. The
    converter must have woken: its supply current in the preset's last cycle
    must be WAKE_CURRENT_RATIO times that of the cycle before the wake. The
    ring's first D2S edge can come after the preset's end (band 0 at code 0),
    so the edges are counted, not required.
    """
    t, vint, vctl, clk, i_osc = clean_record(t, vint, vctl, clk, i_osc)
    t = t + start_time(sched)
    t_wake = edge_time(sched["wake"])
    t_fall = edge_time(sched["wake_fall"])
    t_end = edge_time(sched["end"])
    if abs(t[0] - start_time(sched)) > 1e-12 or t[-1] < t_end * (1 - 1e-9):
        raise HoldError("wake record does not cover the wake")
    lsb = lsb_v(vdd)

    woken = (t >= t_wake) & (t <= t_end)
    step = worst(np.r_[value_at(t, vint, t_wake), vint[woken], value_at(t, vint, t_end)] - level)
    dip = worst(np.r_[value_at(t, vctl, t_wake), vctl[woken], value_at(t, vctl, t_end)] - level)
    residue = value_at(t, vint, t_end) - level
    # the restart's own move, before anything of the wake acts
    restart = value_at(t, vint, t_wake) - vint[0]
    before = -window_charge(t, i_osc, t_wake - T_REF, t_wake) / T_REF
    woken = -window_charge(t, i_osc, t_end - T_REF, t_end) / T_REF
    if not abs(woken) > WAKE_CURRENT_RATIO * abs(before):
        raise HoldError(f"the converter drew {woken * 1e6:.3g} uA after osc_en rose, "
                        f"against {before * 1e6:.3g} uA before")
    edges = measure.crossings(t, clk, vdd / 2, True, 0.1 * vdd)
    return {"wake_step_v": step, "wake_step_lsb": abs(step) / lsb,
            "wake_residue_v": residue, "wake_residue_lsb": abs(residue) / lsb,
            "vctl_dip_v": dip, "vctl_dip_lsb": abs(dip) / lsb, "restart_v": restart,
            "converter_a": woken, "ring_edges": int(np.count_nonzero(edges > t_fall))}


def hold_run(folder, header, cells, vdd, band, code, sched, constants):
    """The hold deck's figures, the deep standby power, its state at the wake run's start and cpu_s."""
    name = f"hold_b{band}_c{code}"
    folder = Path(folder) / name
    log, cpu = spice.run(deck(header, cells, vdd, band, code, sched), folder, name)
    deep = spice.figures(log, ["deep_power_w"])["deep_power_w"]
    data = spice.read_wrdata(folder / "hold.txt", ["vint", "vctl", "dac", "i_vdd"])
    result = record_figures(data["time"], data["vint"], data["i_vdd"], vdd, sched, constants)
    t_start = start_time(sched)
    state = {node: value_at(data["time"], data[node], t_start) for node in ("vint", "vctl", "dac")}
    result["deep_power_w"] = deep
    result["cpu_s"] = cpu
    return result, state


def wake_run(folder, header, cells, vdd, band, code, sched, state, level):
    """The wake deck's figures and wake_cpu_s."""
    name = f"wake_b{band}_c{code}"
    folder = Path(folder) / name
    _, cpu = spice.run(wake_deck(header, cells, vdd, band, code, sched, state), folder, name)
    data = spice.read_wrdata(folder / "wake.txt", ["vint", "vctl", "clk_int", "i_osc"])
    result = wake_figures(data["time"], data["vint"], data["vctl"], data["clk_int"], data["i_osc"],
                          vdd, sched, level)
    result["wake_cpu_s"] = cpu
    return result


def run(folder, header, cells, vdd, band, code, package=PACKAGE, hold_cycles=HOLD_CYCLES,
        constants=None):
    """Hold and wake decks for one band and code; their figures and cpu_s.

    The hold run starts from the operating point with the DAC on and preset
    at the code, enters hold on a refresh's trail cycle and refreshes on the
    logic's schedule up to a few cycles before the wake. The wake run takes
    its state from there, adds the converter, ring and D2S, and wakes with
    the lead and the wake preset. constants, when given, stands in for the
    package's schedule.
    """
    constants = checked(dict(constants)) if constants is not None else read_constants(package)
    sched = schedule(constants, hold_cycles)
    result, state = hold_run(folder, header, cells, vdd, band, code, sched, constants)
    result.update(wake_run(folder, header, cells, vdd, band, code, sched, state, result["level_v"]))
    result["lead_cycles"] = constants["RefreshLead"]
    result["preset_cycles"] = constants["HoldWakeHold"]
    result["cpu_s"] += result["wake_cpu_s"]
    return result
