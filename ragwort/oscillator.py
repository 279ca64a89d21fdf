"""The oscillator path on its own: DAC, the drawn block (converter and ring) and D2S with their loads."""

import numpy as np

from ragwort import measure, netlist, spice

CODES = 32
BANDS = 8


def dac_voltage(code, vdd):
    return vdd * (0.29 + 0.45 * code / (CODES - 1))


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def static_pins(values, vdd):
    """Sources and kit drivers for static digital pins; each source is the pin's complement."""
    lines = []
    for pin, level in values.items():
        lines.append(f"v_{pin} src_{pin} 0 {0 if level else vdd}")
        lines.append(netlist.driven(pin, f"src_{pin}"))
    return lines


def deck(header, band, code=None, vctl=None, vdd=1.8, cycles=24, f_guess=800e6, behavioural=()):
    """Converter, ring and D2S at one band, vctl from the DAC at code or from a source.

    The pump's bias diode loads ipump as in the loop, and the D2S drives the
    divider and the clock buffer with its kit load.
    """
    period = 1.0 / f_guess
    start = max(20e-9, 16 * period)
    stop = start + cycles * period * 1.6
    pins = {f"band{k}": b for k, b in enumerate(bits(band, 3))}
    pins.update({"osc_en": 1, "cp_en": 0, "up": 0, "dn": 0, "upb": 1, "dnb": 1, "div_rst": 0})
    pins.update({f"n{k}": b for k, b in enumerate(bits(16, 5))})
    if vctl is None:
        pins.update({f"code{k}": b for k, b in enumerate(bits(code, 5))})
        pins.update({"dac_en": 1, "dac_hold": 0})
        drive = "xdac code0 code1 code2 code3 code4 dac_en dac_hold vctl vdd 0 dac"
    else:
        drive = f"vvctl vctl 0 {vctl}"
    lines = [
        "oscillator path at one band",
        f".include {header}",
        netlist.cells_text(behavioural),
        netlist.driver_cells(["sky130_fd_sc_hd__clkbuf_16"]),
        "vdd vdd 0 {vdd}",
        "* control pins through kit drivers",
        *static_pins(pins, vdd),
        "* dut",
        drive,
        "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
        "xvco vctl band0 band1 band2 osc_en ipump outp outn vdd 0 vco",
        "xd2s outp outn osc_en clk vdd 0 d2s",
        "* next stages",
        "xdivider clk div_clk n0 n1 n2 n3 n4 div_rst vdd 0 divider",
        "xclkbuf clk clk_out vdd 0 clkbuf",
        "xload clk_out 0 0 vdd vdd tile_clk sky130_fd_sc_hd__clkbuf_16",
        "cwire clk_out 0 150f",
        "* one latch state to start from",
        ".ic v(outp)=0",
        ".options method=trap klu bypass=1",
        ".control",
        f"tran {period / 50:.4g} {stop:.4g}",
        "wrdata osc.txt v(clk) v(xvco.vring) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", start, stop


def run_point(folder, header, band, code=None, vctl=None, vdd=1.8, behavioural=(), f_guess=800e6):
    """Frequency, duty cycle and supply power of the oscillator path at one point.

    The time step and the run's length follow f_guess. A point that runs well
    above its guess is run again at the measured frequency, so every result
    has at least 40 steps a cycle.
    """
    cpu = 0.0
    for _ in range(2):
        text, start, stop = deck(header, band, code, vctl, vdd, f_guess=f_guess,
                                 behavioural=behavioural)
        name = f"osc_b{band}_" + (f"c{code}" if vctl is None else f"v{vctl:.3f}")
        _, used = spice.run(text.replace("osc.txt", f"{name}.txt"), folder, name)
        cpu += used
        data = spice.read_wrdata(folder / f"{name}.txt", ["clk", "vring", "idd"])
        t = data["time"]
        rises = measure.crossings(t, data["clk"], vdd / 2, True, 0.1 * vdd)
        falls = measure.crossings(t, data["clk"], vdd / 2, False, 0.1 * vdd)
        settled = rises[rises > start]
        if settled.size < 4:
            raise measure.MeasureError(f"oscillator at band {band} gave {settled.size} edges after start-up")
        freq = measure.frequency(settled)
        if freq <= 1.25 * f_guess:
            break
        f_guess = freq
    window = (settled[0], settled[-1])
    duty = measure.duty_cycle(settled, falls[(falls > window[0]) & (falls < window[1])])
    power = -measure.mean_power(t, vdd + 0 * t, data["idd"], *window)
    return {"f_hz": freq, "duty": duty, "power_w": power, "cpu_s": cpu}


STEP = 30e-9
SETTLE = 10e-9
LEAD = 80e-9

# the dac's switch tree settles into the converter's gates with a tail of about 18 ns, from
# the operating point and after a code step (vco bench at ff_cold of commit f8cde2d, where
# 20 ns left vctl 14 mV short of code 16 and three points without a steady period)
START_MIN = 80e-9
START_CYCLES = 3
WINDOW_CYCLES = 5
CODE_SETTLE = 80e-9
STEADY_EDGES = 4
STEADY_SPREAD = 0.05
STEADY_DRIFT = 0.01
STEADY_GAP = 1.5
LATCH_STATES = ("outp_low", "outp_high")
# steps no longer than the clock's edge: at 50 steps of a 6.7 ns period the 50 ps edges fell
# between steps, and their interpolated crossings moved the period by up to 1.5 %, past
# STEADY_DRIFT (vco bench at ff_cold, band 0 from outp high)
CLOCK_EDGE_STEP = 25e-12


def steady_frequency(rises, falls, lo, hi):
    """Frequency of a steady oscillation in the window [lo, hi], or None, with the reason.

    Steady means at least STEADY_EDGES rising edges, exactly one fall in each
    period, every period within STEADY_SPREAD of the window's mean, the mean
    periods of the window's two halves within STEADY_DRIFT of each other, and
    no stretch longer than STEADY_GAP periods without an edge at either end
    of the window. A ring that starts late, dies or is still settling inside
    the window is not steady.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if not (np.isfinite(lo) and np.isfinite(hi)) or hi <= lo:
        raise measure.MeasureError("oscillation window must have a finite start before its end")
    for edges in (rises, falls):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise measure.MeasureError("edges must be finite and rise strictly")
    inside = rises[(rises >= lo) & (rises <= hi)]
    if inside.size < STEADY_EDGES:
        return None, f"{inside.size} rising edges in the window"
    periods = np.diff(inside)
    mean = float(np.mean(periods))
    spread = float(np.max(np.abs(periods / mean - 1)))
    if spread > STEADY_SPREAD:
        return None, f"periods spread {100 * spread:.1f} % about their mean"
    half = periods.size // 2
    drift = float(np.mean(periods[-half:]) / np.mean(periods[:half]) - 1)
    if abs(drift) > STEADY_DRIFT:
        return None, f"period drifts {100 * drift:+.1f} % across the window"
    lead, tail = inside[0] - lo, hi - inside[-1]
    if max(lead, tail) > STEADY_GAP * mean:
        return None, f"no edge for {max(lead, tail) / mean:.1f} periods at an end of the window"
    for a, b in zip(inside[:-1], inside[1:]):
        if np.count_nonzero((falls > a) & (falls < b)) != 1:
            return None, "a period without exactly one fall"
    return 1.0 / mean, "steady"


def hold_schedule(periods, start_cycles=START_CYCLES):
    """Start, window start and window end for codes held one after another.

    The first code starts from a latch state and gets start_cycles periods,
    at least START_MIN. Each later code gets CODE_SETTLE after its step, for
    the dac's output and the ring supply to settle. Each window holds
    WINDOW_CYCLES expected periods.
    """
    schedule = []
    t = 0.0
    for k, period in enumerate(periods):
        lead = max(START_MIN, start_cycles * period) if k == 0 else CODE_SETTLE
        lo = t + lead
        hi = lo + WINDOW_CYCLES * period
        schedule.append((t, lo, hi))
        t = hi
    return schedule


def code_waveform(pin_bit, codes, vdd, starts=None):
    """Driver input for one code bit stepping through codes; the kit inverter flips it.

    starts are the times at which each code begins; by default the first code
    is held LEAD + STEP and each later one STEP.
    """
    if starts is None:
        starts = [0.0] + [LEAD + k * STEP for k in range(1, len(codes))]
    points = []
    for k, (code, t) in enumerate(zip(codes, starts)):
        level = vdd * (1 - ((code >> pin_bit) & 1))
        if k == 0:
            points.append((0.0, level))
        elif level != points[-1][1]:
            points.append((t, points[-1][1]))
            points.append((t + 100e-12, level))
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def path_deck(header, band, vdd, stop, f_top, codes=(0,), starts=(0.0,), vctl=None, latch="outp_low",
              behavioural=(), divider=True, max_step=None):
    """Converter, ring and D2S at one band, vctl from the DAC stepping through codes or from a source.

    The D2S drives the clock buffer with its kit load and, with divider, the
    divider. Without it the deck costs about half as much a step. The
    divider sits behind the D2S's two gain stages, and in schematic runs at
    tt leaving it out moved band 7, code 31 by 0.02 %. The ring starts from
    one latch state, outp_low or outp_high.
    """
    if latch not in LATCH_STATES:
        raise ValueError(f"unknown latch state {latch}")
    pins = {f"band{k}": b for k, b in enumerate(bits(band, 3))}
    pins.update({"osc_en": 1, "cp_en": 0, "up": 0, "dn": 0, "upb": 1, "dnb": 1})
    if divider:
        pins["div_rst"] = 0
        pins.update({f"n{k}": b for k, b in enumerate(bits(16, 5))})
    lines = [
        "oscillator path, one band",
        f".include {header}",
        netlist.cells_text(behavioural),
        netlist.driver_cells(["sky130_fd_sc_hd__clkbuf_16"]),
        "vdd vdd 0 {vdd}",
        "vosc vdd_osc 0 {vdd}",
    ]
    if vctl is None:
        pins.update({"dac_en": 1, "dac_hold": 0})
        lines += ["* control pins through kit drivers", *static_pins(pins, vdd), "* code steps through kit drivers"]
        for k in range(5):
            lines.append(f"v_code{k} src_code{k} 0 {code_waveform(k, codes, vdd, starts)}")
            lines.append(netlist.driven(f"code{k}", f"src_code{k}"))
        lines += ["* dut", "xdac code0 code1 code2 code3 code4 dac_en dac_hold vctl vdd 0 dac"]
    else:
        lines += [
            "* control pins through kit drivers",
            *static_pins(pins, vdd),
            "* control voltage through about a kilohm, of the order of the dac's source",
            f"vvctl src_vctl 0 {vctl:.4g}",
            "xrvctl src_vctl vctl 0 sky130_fd_pr__res_high_po w=0.69 l=2",
            "* dut",
        ]
    lines += [
        "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
        "xvco vctl band0 band1 band2 osc_en ipump outp outn vdd_osc 0 vco",
        "xd2s outp outn osc_en clk vdd 0 d2s",
        "* next stages",
    ]
    if divider:
        lines.append("xdivider clk div_clk n0 n1 n2 n3 n4 div_rst vdd 0 divider")
    lines += [
        "xclkbuf clk clk_out vdd 0 clkbuf",
        "xload clk_out 0 0 vdd vdd tile_clk sky130_fd_sc_hd__clkbuf_16",
        "cwire clk_out 0 150f",
        "* latch state to start from",
        ".ic v(outp)=0" if latch == "outp_low" else ".ic v(outn)=0",
        ".options method=trap klu bypass=1",
        ".control",
        f"tran {1 / f_top / 50:.4g} {stop:.4g}" + (f" 0 {max_step:.4g}" if max_step else ""),
        "wrdata path.txt v(clk) v(vctl) i(vosc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_deck(header, band, codes, vdd, behavioural=(), f_top=1.5e9):
    """One band through the DAC's codes, each held for STEP.

    The first code is held LEAD longer, because the ring starts slowly from
    its latch state at the bottom of a band.
    """
    starts = [0.0] + [LEAD + k * STEP for k in range(1, len(codes))]
    return path_deck(header, band, vdd, LEAD + len(codes) * STEP, f_top, codes, starts,
                     behavioural=behavioural).replace("path.txt", "sweep.txt")


def sweep_band(folder, header, band, vdd, codes=tuple(range(CODES)), behavioural=(), f_top=1.5e9):
    """Frequency at each code of one band; 0 where the ring gives under two edges.

    f_top, the band's highest frequency, sets the time step.
    """
    name = f"sweep_b{band}"
    text = sweep_deck(header, band, codes, vdd, behavioural, f_top).replace("sweep.txt", f"{name}.txt")
    _, cpu = spice.run(text, folder, name)
    data = spice.read_wrdata(folder / f"{name}.txt", ["clk", "vctl", "iosc"])
    t = data["time"]
    rises = measure.crossings(t, data["clk"], vdd / 2, True, 0.1 * vdd)
    result = []
    for k, code in enumerate(codes):
        lo, hi = LEAD + k * STEP + SETTLE, LEAD + (k + 1) * STEP
        edges = rises[(rises >= lo) & (rises <= hi)]
        keep = (t >= lo) & (t <= hi)
        freq = measure.frequency(edges) if edges.size >= 2 else 0.0
        result.append({"code": code, "f_hz": freq, "vctl": float(np.mean(data["vctl"][keep])),
                       "i_converter": -float(np.mean(data["iosc"][keep]))})
    return result, cpu


def hold_points(folder, name, header, band, vdd, periods, f_top, codes=(0,), vctl=None, latch="outp_low",
                behavioural=(), start_cycles=START_CYCLES):
    """The oscillator path through codes held one after another in one transient, without the divider.

    periods are the expected ones, which set each hold with start_cycles
    for the first; f_top sets the time step. Each point gives its steady frequency, or 0 with the reason it has
    none, the mean spacing of the rising edges over its whole hold, which
    shows a ring that runs too slowly for its window, and the vctl and
    converter current of its window.
    """
    schedule = hold_schedule(periods, start_cycles)
    max_step = CLOCK_EDGE_STEP if 1 / f_top / 50 > CLOCK_EDGE_STEP else None
    text = path_deck(header, band, vdd, schedule[-1][2], f_top, codes, [s[0] for s in schedule], vctl,
                     latch, behavioural, divider=False, max_step=max_step)
    _, cpu = spice.run(text.replace("path.txt", f"{name}.txt"), folder, name)
    data = spice.read_wrdata(folder / f"{name}.txt", ["clk", "vctl", "iosc"])
    t = data["time"]
    rises = measure.crossings(t, data["clk"], vdd / 2, True, 0.1 * vdd)
    falls = measure.crossings(t, data["clk"], vdd / 2, False, 0.1 * vdd)
    result = []
    for code, (begin, lo, hi) in zip(codes, schedule):
        freq, why = steady_frequency(rises, falls, lo, hi)
        keep = (t >= lo) & (t <= hi)
        if np.count_nonzero(keep) < 2:
            raise measure.MeasureError(f"{name}: window {lo:.3g} to {hi:.3g} s holds under two points")
        held = rises[(rises >= begin) & (rises <= hi)]
        result.append({"code": code, "steady": freq is not None, "f_hz": freq or 0.0, "why": why,
                       "edges": int(np.count_nonzero((rises >= lo) & (rises <= hi))),
                       "spacing_s": float(np.mean(np.diff(held))) if held.size > 1 else 0.0,
                       "first_rise_s": float(rises[0]) if rises.size else -1.0,
                       "vctl": float(np.mean(data["vctl"][keep])),
                       "i_converter": -float(np.mean(data["iosc"][keep]))})
    return result, cpu
