"""The oscillator path on its own: DAC, converter, ring and D2S with their loads."""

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
        pins["dac_en"] = 1
        drive = "xdac code0 code1 code2 code3 code4 dac_en vctl vdd 0 dac"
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
        "xconverter vctl band0 band1 band2 osc_en vring ipump vdd 0 converter",
        "xring vring outp outn 0 ring",
        "xd2s outp outn clk vdd 0 d2s",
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
        "wrdata osc.txt v(clk) v(vring) i(vdd)",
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


def code_waveform(pin_bit, codes, vdd):
    """Driver input for one code bit stepping through codes; the kit inverter flips it."""
    points = []
    for k, code in enumerate(codes):
        level = vdd * (1 - ((code >> pin_bit) & 1))
        t = LEAD + k * STEP
        if k == 0:
            points.append((0.0, level))
        elif level != points[-1][1]:
            points.append((t, points[-1][1]))
            points.append((t + 100e-12, level))
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def sweep_deck(header, band, codes, vdd, behavioural=(), f_top=1.5e9):
    """One band through the DAC's codes, each held for STEP.

    The first code is held LEAD longer, because the ring starts slowly from
    its latch state at the bottom of a band.
    """
    stop = LEAD + len(codes) * STEP
    pins = {f"band{k}": b for k, b in enumerate(bits(band, 3))}
    pins.update({"osc_en": 1, "cp_en": 0, "up": 0, "dn": 0, "upb": 1, "dnb": 1, "div_rst": 0,
                 "dac_en": 1})
    pins.update({f"n{k}": b for k, b in enumerate(bits(16, 5))})
    lines = [
        "oscillator path, one band through the codes",
        f".include {header}",
        netlist.cells_text(behavioural),
        netlist.driver_cells(["sky130_fd_sc_hd__clkbuf_16"]),
        "vdd vdd 0 {vdd}",
        "vosc vdd_osc 0 {vdd}",
        "* control pins through kit drivers",
        *static_pins(pins, vdd),
        "* code steps through kit drivers",
    ]
    for k in range(5):
        lines.append(f"v_code{k} src_code{k} 0 {code_waveform(k, codes, vdd)}")
        lines.append(netlist.driven(f"code{k}", f"src_code{k}"))
    lines += [
        "* dut",
        "xdac code0 code1 code2 code3 code4 dac_en vctl vdd 0 dac",
        "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
        "xconverter vctl band0 band1 band2 osc_en vring ipump vdd_osc 0 converter",
        "xring vring outp outn 0 ring",
        "xd2s outp outn clk vdd 0 d2s",
        "* next stages",
        "xdivider clk div_clk n0 n1 n2 n3 n4 div_rst vdd 0 divider",
        "xclkbuf clk clk_out vdd 0 clkbuf",
        "xload clk_out 0 0 vdd vdd tile_clk sky130_fd_sc_hd__clkbuf_16",
        "cwire clk_out 0 150f",
        "* one latch state to start from",
        ".ic v(outp)=0",
        ".options method=trap klu bypass=1",
        ".control",
        f"tran {1 / f_top / 50:.4g} {stop:.4g}",
        "wrdata sweep.txt v(clk) v(vctl) i(vosc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
