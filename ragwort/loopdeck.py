"""The whole transistor loop as an ngspice deck, for the benches that run it closed.

`loop_deck` gives the loop (the pll top level with one supply rail a block),
its loads and the drive of every pin, and leaves the reference waveform and
the analysis to the caller:

    lines, rails = loop_deck(header, band, code, 16, vdd,
                             pulse_reference(vdd, delay=5e-9, period=20e-9),
                             close_sequence(ref_edge=45e-9, release_offset=2.6e-9, period=20e-9))
    deck = lines + [".control", "tran 25p 2u", "wrdata out.txt v(ref) v(div_clk)", ".endc", ".end"]

Nodes at the top of the deck: `ref_src` (the caller's reference source, which
reaches the loop's `ref` pin through 50 ohm and a kit clkbuf_1), `ref`,
`div_clk`, `clk_out`, `late` and the pins. Nodes inside the loop are
`xpll.<net>` (xpll.vctl, xpll.vint, xpll.up, xpll.dn, xpll.outp). Each block's
supply current is `i(v<rail>)` for every rail returned (vdd_pump, vdd_vco
and so on), with its sign from ngspice, so a block's power is minus vdd times
that current.

Control pins (osc_en, cp_en, preset, dac_en, dac_hold, div_rst, pfd_rst) follow
`control_waves`, a dict of pin to [(time_s, level), ...] with levels 0 or 1,
the first at time 0. `close_sequence` gives the CLOSE state's order from a
reference edge, `locked_levels` the loop closed from time 0. Each control pin
is driven by a kit inverter from a PWL with 100 ps edges, held or not, so that
every deck holds the same devices. The band, code and N pins come from a
source through R_STATIC, which has no devices to evaluate at each step.

`initial` sets node voltages at the start (`.ic`), for example
{"xpll.vctl": 0.98, "xpll.vint": 0.98, "xpll.outp": 0}; without it the ring
starts from one latch state. The deck ends with `options` (no device bypass by
default) and leaves `.control` and `.end` to the caller.
"""

from ragwort import netlist, oscillator

EDGE = 100e-12
R_STATIC = 1e3
CONTROL_PINS = ("osc_en", "cp_en", "preset", "dac_en", "dac_hold", "div_rst", "pfd_rst")
OPTIONS = ".options method=trap klu bypass=0"


def close_sequence(ref_edge, release_offset, period):
    """Pin levels over time in the order of the CLOSE state.

    The divider is released release_offset after the reference edge at
    ref_edge, the PFD on the next falling edge, then the preset opens, the DAC
    turns off and the pump turns on.
    """
    divider_free = ref_edge + release_offset
    pfd_free = ref_edge + period / 2 + 0.3e-9
    close = ref_edge + period / 2 + 2e-9
    return {
        "osc_en": [(0, 1)],
        "dac_en": [(0, 1), (close, 0)],
        "dac_hold": [(0, 0)],
        "preset": [(0, 1), (close, 0)],
        "cp_en": [(0, 0), (close, 1)],
        "div_rst": [(0, 1), (divider_free, 0)],
        "pfd_rst": [(0, 1), (pfd_free, 0)],
    }


def locked_levels():
    """Pin levels of a loop that is closed from time 0."""
    return {"osc_en": [(0, 1)], "dac_en": [(0, 0)], "dac_hold": [(0, 0)], "preset": [(0, 0)], "cp_en": [(0, 1)],
            "div_rst": [(0, 0)], "pfd_rst": [(0, 0)]}


def pwl_points(changes, vdd):
    """Corner points of a pin's driver input, inverted for the kit driver."""
    points = []
    for when, value in changes:
        v = vdd * (1 - value)
        if not points:
            points.append((0.0, v))
        elif when > 0:
            points.append((when, points[-1][1]))
            points.append((when + EDGE, v))
        else:
            points[-1] = (0.0, v)
    return points


def pwl(changes, vdd):
    """PWL text for a pin's driver input; the kit inverter flips it back."""
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pwl_points(changes, vdd)) + ")"


def pulse_reference(vdd, delay, period, edge=EDGE):
    """A square reference on ref_src, first rising at delay, with real edges."""
    return [f"vref ref_src 0 pulse(0 {vdd} {delay:.6g} {edge:.4g} {edge:.4g} "
            f"{period / 2 - edge:.6g} {period:.6g})"]


def static_pin(pin, level, vdd):
    """A pin held at one level from a source through R_STATIC."""
    return [f"v_{pin} src_{pin} 0 {vdd if level else 0}",
            f"r_{pin} src_{pin} {pin} {R_STATIC:g}"]


def drives(reference_lines, pins, control_waves, vdd):
    """The reference through 50 ohm and a kit buffer, the static pins and the control drivers."""
    lines = [
        "* reference through 50 ohm and a kit buffer",
        *reference_lines,
        "rref ref_src ref_pad 50",
        "xrefbuf ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_1",
        "* static pins",
    ]
    for pin, level in pins.items():
        lines += static_pin(pin, level, vdd)
    lines.append("* control sequence through kit drivers")
    for pin in CONTROL_PINS:
        lines.append(f"v_{pin} src_{pin} 0 {pwl(control_waves[pin], vdd)}")
        lines.append(netlist.driven(pin, f"src_{pin}"))
    return lines


def loop_deck(header, band, code, n, vdd, reference_lines, control_waves, initial=None,
              options=OPTIONS, behavioural=()):
    """Deck lines of the closed loop up to its options, and the supply rails of its blocks."""
    missing = set(CONTROL_PINS) - set(control_waves)
    if missing:
        raise ValueError(f"no waveform for {', '.join(sorted(missing))}")
    probe, ports, rails = netlist.pll_probe()
    connect = {p: p for p in ports}
    connect.update({"vdd": "vdd", "vss": "0"})
    pins = {f"band{k}": b for k, b in enumerate(oscillator.bits(band, 3))}
    pins.update({f"code{k}": b for k, b in enumerate(oscillator.bits(code, 5))})
    pins.update({f"n{k}": b for k, b in enumerate(oscillator.bits(n, 5))})
    lines = [
        "whole loop, closed",
        f".include {header}",
        netlist.cells_text(behavioural),
        f".include {netlist.ROOT / 'spice/pll.spice'}",
        probe,
        netlist.driver_cells(["sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__clkbuf_1"]),
        "* the loop",
        "xpll " + " ".join(connect[p] for p in ports) + " " + " ".join(rails) + " pll_probe",
        "vdd vdd 0 {vdd}",
        *[f"v{rail} {rail} 0 {{vdd}}" for rail in rails],
        *drives(reference_lines, pins, control_waves, vdd),
    ]
    lines += [
        "* loads: tile clock, logic inputs",
        "xtile clk_out 0 0 vdd vdd tile_clk sky130_fd_sc_hd__clkbuf_16",
        "ctile clk_out 0 150f",
        "xlogic_div div_clk 0 0 vdd vdd div_seen sky130_fd_sc_hd__inv_1",
        "xlogic_late late 0 0 vdd vdd late_seen sky130_fd_sc_hd__inv_1",
    ]
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={v:.6g}" for node, v in initial.items()))
    else:
        lines.append(".ic v(xpll.outp)=0")
    lines.append(options)
    return lines, rails


# the loop with its ring and dividers as one behavioural phase integrator

PHASE_VCO = netlist.BEHAVIOURAL / "phase_vco.spice"


def phase_loop_deck(header, band, code, vdd, reference_lines, control_waves, oscillator_params,
                    start_phase, options=OPTIONS, behavioural=(), mirror_tau=None):
    """Deck lines of the loop with the ring and dividers as one phase integrator.

    The PFD, pump, filter, DAC and the drawn block's converter are the
    blocks themselves, wired as the pll top level wires them; the ring is
    parked, so the converter's gates load vctl and its pump branch feeds the
    pump's ipump input. The phase integrator (phase_vco) takes its
    parameters from oscillator_params and drives div_clk, held by div_rst.
    Its phase starts at start_phase (cycles), and its first rising edge
    comes at the next whole cycle. Nodes are named as in pll.spice at the
    top of the deck (vctl, vint, up, dn), with the phase in cycles at
    xphase.phi. Pins and reference are driven as in loop_deck.

    With mirror_tau (seconds) the integrator follows vctl through a
    first-order pole of that time constant, the ring mirror's, at node
    vmirror; its operating point starts it at vctl.
    """
    missing = set(CONTROL_PINS) - set(control_waves)
    if missing:
        raise ValueError(f"no waveform for {', '.join(sorted(missing))}")
    cells = netlist.cells_text(behavioural)
    if "vco" in behavioural:
        converter = ["xvco vctl band0 band1 band2 osc_en vmir ipump vdd 0 converter",
                     "rmir vmir 0 500"]
    else:
        cells += netlist.vco_open(cells)
        converter = ["xvco vctl band0 band1 band2 osc_en ipump 0 0 vdd 0 vmir 0 vco_open"]
    pins = {f"band{k}": b for k, b in enumerate(oscillator.bits(band, 3))}
    pins.update({f"code{k}": b for k, b in enumerate(oscillator.bits(code, 5))})
    params = " ".join(f"{name}={value:.9g}" for name, value in oscillator_params.items())
    lines = [
        "loop with a behavioural phase integrator for the ring and dividers",
        f".include {header}",
        cells,
        f".include {PHASE_VCO}",
        netlist.driver_cells(["sky130_fd_sc_hd__clkbuf_1"]),
        "vdd vdd 0 {vdd}",
        *drives(reference_lines, pins, control_waves, vdd),
        "* blocks as the pll top level wires them",
        "xpfd ref div_clk pfd_rst up upb dn dnb late vdd 0 pfd",
        "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
        "xfilter vctl vint dac_out band0 band1 band2 preset vdd 0 filter",
        "xdac code0 code1 code2 code3 code4 dac_en dac_hold dac_out vdd 0 dac",
        "* converter with the ring parked and the mirror into a node of its own",
        *converter,
        *mirror_pole(mirror_tau),
        "* ring and dividers",
        f"xphase {'vctl' if mirror_tau is None else 'vmirror'} div_rst div_clk vdd 0 phase_vco "
        f"{params}",
        "xwires up upb dn dnb vctl vint dac_out ipump 0 0 0 div_clk 0 wires",
        "* loads: logic inputs",
        "xlogic_div div_clk 0 0 vdd vdd div_seen sky130_fd_sc_hd__inv_1",
        "xlogic_late late 0 0 vdd vdd late_seen sky130_fd_sc_hd__inv_1",
        f".ic v(xphase.phi)={start_phase:.9g}",
        options,
    ]
    return lines


def mirror_pole(tau):
    """Lines of a first-order pole from vctl to vmirror: a current (vctl - vmirror) / tau into 1 F."""
    if tau is None:
        return []
    if not tau > 0:
        raise ValueError(f"the mirror's time constant must be positive, not {tau}")
    return ["* the ring mirror's pole",
            f"bmirror 0 vmirror i = (v(vctl) - v(vmirror)) / {tau:.6g}",
            "cmirror vmirror 0 1"]
