"""The loop model against the transistor loop on a reference phase step and frequency step."""

import math
from pathlib import Path

import numpy as np

from ragwort import loopdeck, measure, model, spice, steps

N = 8
# 100 steps a ring cycle at N = 8, a 25 ps step: at 50 the records wandered 3.7 ps rms
# from cycle to cycle at tt, the phase step settled 31 % slower and the tail at ss_hot
# broke into plateaus, so the figures judged the time step and not the loop
STEPS_PER_CYCLE = 100
PHASE_STEP_S = 1e-9
FREQUENCY_STEP = 5e-3
PHASE_BAND = 0.05
FREQUENCY_BAND = 0.2
MARGIN = 1.15
MODEL_SETTLE_CYCLES = 400
# the model's own long record, from which the windows are sized
MODEL_CYCLES = 300
DIVIDER_FREE_S = 10e-9
PRERUN_AFTER_FB_S = 1.5e-9
FIRST_REFERENCE_S = 5e-9


class UnreadSteps(measure.MeasureError):
    """Step records that could not be read, after cpu_s of simulation."""

    def __init__(self, message, cpu_s):
        super().__init__(message)
        self.cpu_s = cpu_s


def locked_controls(band, code):
    return {"band": band, "code": code, "n": N, "osc_en": 1, "cp_en": 1, "preset": 0,
            "dac_en": 0, "dac_hold": 0, "div_rst": 0, "pfd_rst": 0}


def model_run(params, band, code, vctl_v, jump_s, phase_cycles, frequency_cycles):
    """Reference edge times and phase errors of the model from the phase step on.

    The loop settles at vctl_v first. The phase step is one reference period
    longer by the jump's size, which delays every later edge; the frequency
    step shortens the period from edge phase_cycles on.
    """
    loop = model.Loop(params)
    loop.vint_offset_v = vctl_v - loop.vint
    controls = locked_controls(band, code)
    t_ref = params.t_ref_s
    settled = [loop.cycle(controls).phase_error_s for _ in range(MODEL_SETTLE_CYCLES)]
    tail = np.asarray(settled[-steps.TAIL:])
    if not np.all(np.isfinite(tail)) or np.ptp(tail) > 1e-12:
        raise measure.MeasureError("the model loop has not settled before the steps")

    loop.ref_period_s = t_ref - jump_s
    loop.cycle(controls)
    loop.ref_period_s = t_ref
    times, errors = [], []
    for k in range(phase_cycles + frequency_cycles):
        if k == phase_cycles:
            loop.ref_period_s = t_ref / (1 + FREQUENCY_STEP)
        times.append(loop.time)
        errors.append(loop.cycle(controls).phase_error_s)
    return np.asarray(times), np.asarray(errors), float(np.mean(tail))


def step_figures(times_s, errors_s, phase_cycles, frequency_cycles, t_ref):
    """Both steps' figures and the phase step's tail, as every record is cut and read."""
    t_new = t_ref / (1 + FREQUENCY_STEP)
    return steps.read_steps(times_s, errors_s, phase_cycles, frequency_cycles, -PHASE_STEP_S,
                            t_ref - t_new, PHASE_BAND, FREQUENCY_BAND)


def read_record(name, record, phase_cycles, frequency_cycles, t_ref):
    try:
        return step_figures(*record, phase_cycles, frequency_cycles, t_ref)
    except measure.MeasureError as err:
        raise measure.MeasureError(f"{name} record over {phase_cycles} and {frequency_cycles} "
                                   f"cycles: {err}") from None


def window_cycles(settling_s, t_ref):
    return math.ceil(MARGIN * settling_s / t_ref) + steps.TAIL


def reference_pwl(edges_s, vdd):
    """PWL of the reference source, rising at each edge and falling half way to the next."""
    half = loopdeck.EDGE / 2
    points = [(0.0, 0.0)]
    for rise, following in zip(edges_s[:-1], edges_s[1:]):
        fall = 0.5 * (rise + following)
        if rise - half <= points[-1][0]:
            continue
        points += [(rise - half, 0.0), (rise + half, vdd), (fall - half, vdd), (fall + half, 0.0)]
    return "pwl(" + " ".join(f"{t:.9g} {v:.4g}" for t, v in points) + ")"


def loop_lines(header, band, code, vdd, vctl_v, edges_s, divider_free_s, pfd_free_s=None):
    """The loop held at vctl_v with the pump on and the preset off.

    The divider is released at divider_free_s and the PFD at pfd_free_s, as
    the CLOSE state orders them, so the first comparison comes where the
    reference edges put it.
    """
    waves = {"osc_en": [(0, 1)], "cp_en": [(0, 1)], "preset": [(0, 0)], "dac_en": [(0, 0)], "dac_hold": [(0, 0)],
             "div_rst": [(0, 1), (divider_free_s, 0)],
             "pfd_rst": [(0, 1)] if pfd_free_s is None else [(0, 1), (pfd_free_s, 0)]}
    reference = [f"vref ref_src 0 {reference_pwl(edges_s, vdd)}"]
    initial = {"xpll.vctl": vctl_v, "xpll.vint": vctl_v, "xpll.outp": 0}
    lines, _ = loopdeck.loop_deck(header, band, code, N, vdd, reference, waves, initial)
    return lines


def transient(folder, name, lines, stop_s, t_vco):
    probes = ["v(ref)", "v(div_clk)", "v(xpll.clk_int)", "v(xpll.vctl)"]
    deck = lines + [
        ".control",
        "save " + " ".join(probes),
        f"tran {t_vco / STEPS_PER_CYCLE:.4g} {stop_s:.9g}",
        f"wrdata {name}.txt " + " ".join(probes),
        "rusage all",
        ".endc",
        ".end",
    ]
    _, cpu = spice.run("\n".join(deck) + "\n", folder, name)
    return spice.read_wrdata(folder / f"{name}.txt", ["ref", "fb", "clk", "vctl"]), cpu


def prerun(folder, name, header, band, code, vdd, vctl_v, divider_free_s, t_ref):
    """The loop open at vctl_v until the divider's first edge.

    Gives the oscillator's frequency, its rising edges, the divider's first
    edge and the reference buffer's delay.
    """
    edges = [FIRST_REFERENCE_S + k * t_ref for k in range(3)]
    lines = loop_lines(header, band, code, vdd, vctl_v, edges, divider_free_s)
    stop = divider_free_s + (N + 2) * t_ref / N + PRERUN_AFTER_FB_S
    data, cpu = transient(folder, name, lines, stop, t_ref / N)
    t = data["time"]
    clk = measure.crossings(t, data["clk"], vdd / 2, True, 0.1 * vdd)
    fb = measure.crossings(t, data["fb"], vdd / 2, True, 0.1 * vdd)
    ref = measure.crossings(t, data["ref"], vdd / 2, True, 0.1 * vdd)
    steady = clk[clk > 2 * t_ref / N]
    if steady.size < N or fb.size < 1 or ref.size < 1:
        raise measure.MeasureError(f"{name}: the oscillator or divider gave too few edges")
    return {"f_hz": measure.frequency(steady), "clk_s": clk, "fb_s": float(fb[0]),
            "buffer_s": float(ref[0] - edges[0]), "cpu_s": cpu}


def middle_of_cycle(clk_s, near_s):
    """A time half way between two of the oscillator's rising edges, near near_s."""
    k = int(np.searchsorted(clk_s, near_s))
    k = min(max(k, 1), clk_s.size - 1)
    return float(0.5 * (clk_s[k - 1] + clk_s[k]))


def start_point(folder, header, params, band, code, vdd, vctl_model):
    """Control voltage and first feedback edge of the transistor loop at N times f_ref.

    Two open-loop runs refine the model's lock vctl: a step with the model's
    gain, then a secant. The divider's first edge at the final vctl is moved
    from the second run's by the change of the oscillator's period.
    """
    t_ref = params.t_ref_s
    target = N * params.f_ref_hz
    first = prerun(folder, "start0", header, band, code, vdd, vctl_model, DIVIDER_FREE_S, t_ref)
    divider_free = middle_of_cycle(first["clk_s"], DIVIDER_FREE_S)
    gain = float(model.vco_gain_hz_per_v(params, band, vctl_model))
    if not gain > 0:
        raise model.ModelError(f"band {band} has no positive gain at {vctl_model:.3f} V")
    vctl_next = vctl_model + (target - first["f_hz"]) / gain
    second = prerun(folder, "start1", header, band, code, vdd, vctl_next, divider_free, t_ref)
    if second["f_hz"] != first["f_hz"]:
        gain = (second["f_hz"] - first["f_hz"]) / (vctl_next - vctl_model)
    vctl = vctl_next + (target - second["f_hz"]) / gain

    clk = second["clk_s"]
    counted = clk[clk < second["fb_s"]]
    shift = (counted[-1] - clk[0]) * (second["f_hz"] / target - 1)
    return {"vctl_v": vctl, "fb_s": second["fb_s"] + shift, "buffer_s": second["buffer_s"],
            "divider_free_s": divider_free, "f_model_hz": first["f_hz"],
            "f_second_hz": second["f_hz"], "cpu_s": first["cpu_s"] + second["cpu_s"]}


def reference_edges(first_s, t_ref, phase_cycles, frequency_cycles, before=2):
    t_new = t_ref / (1 + FREQUENCY_STEP)
    edges = [first_s + k * t_ref for k in range(-before, phase_cycles + 1)]
    edges += [edges[-1] + k * t_new for k in range(1, frequency_cycles + 1)]
    return [e for e in edges if e > loopdeck.EDGE]


def transistor_run(folder, header, params, band, code, vdd, start, error_model_s, phase_cycles,
                   frequency_cycles):
    """Phase errors of the transistor loop from the phase step's first comparison on.

    The loop runs open at its lock vctl until the PFD is released, and the
    reference's first compared edge comes PHASE_STEP_S after the feedback
    edge less the model's static phase error. That first comparison is the
    phase step, from a loop at its lock point with no error before it, which
    saves the cycles a settle ahead of the step would take.
    """
    t_ref = params.t_ref_s
    first = start["fb_s"] - (error_model_s - PHASE_STEP_S) - start["buffer_s"]
    pfd_free = first - t_ref / 4
    if pfd_free <= start["divider_free_s"]:
        raise measure.MeasureError("the first comparison comes before the divider's release")
    edges = reference_edges(first, t_ref, phase_cycles, frequency_cycles)
    lines = loop_lines(header, band, code, vdd, start["vctl_v"], edges, start["divider_free_s"],
                       pfd_free)
    data, cpu = transient(folder, "steps", lines, edges[-1] + t_ref / 2, t_ref / N)
    t = data["time"]
    ref = measure.crossings(t, data["ref"], vdd / 2, True, 0.1 * vdd)
    fb = measure.crossings(t, data["fb"], vdd / 2, True, 0.1 * vdd)
    ref = ref[ref > pfd_free]
    errors = measure.phase_errors(ref, fb, t_ref)
    count = phase_cycles + frequency_cycles
    if ref.size != count or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"transistor loop gave {np.count_nonzero(np.isfinite(errors))} "
                                   f"paired comparisons of {count}")
    np.savez_compressed(folder / "steps.npz", time=t, vctl=data["vctl"], ref=ref, errors=errors)
    return ref, errors, cpu


def run(params, band, code, header, vdd, folder):
    """Phase and frequency step figures of the model and the transistor loop at one corner."""
    folder = Path(folder).resolve()
    t_ref = params.t_ref_s
    vctl_model = model.lock_vctl(params, band, N * params.f_ref_hz)
    if vctl_model is None:
        raise model.ModelError(f"band {band} can't reach N = {N} in the model")

    # windows from the model's own settling
    times, errors, error_model = model_run(params, band, code, vctl_model, -PHASE_STEP_S,
                                           MODEL_CYCLES, MODEL_CYCLES)
    phase, frequency, _ = step_figures(times, errors, MODEL_CYCLES, MODEL_CYCLES, t_ref)
    phase_cycles = window_cycles(phase.settling_s, t_ref)
    frequency_cycles = window_cycles(frequency.settling_s, t_ref)

    start = start_point(folder, header, params, band, code, vdd, vctl_model)
    ref, measured, cpu = transistor_run(folder, header, params, band, code, vdd, start,
                                        error_model, phase_cycles, frequency_cycles)
    try:
        result = agreement(params, band, code, vctl_model, ref, measured, phase_cycles,
                           frequency_cycles, folder)
    except measure.MeasureError as err:
        raise UnreadSteps(str(err), start["cpu_s"] + cpu) from None
    result.update({
        "static_error_ps_model": error_model * 1e12,
        "vctl_model_v": vctl_model,
        "vctl_start_v": start["vctl_v"],
        "f_at_model_vctl_mhz": start["f_model_hz"] / 1e6,
        "phase_cycles": phase_cycles,
        "frequency_cycles": frequency_cycles,
        "step_cycles": phase_cycles + frequency_cycles,
        "cpu_s": start["cpu_s"] + cpu,
    })
    return result


def agreement(params, band, code, vctl_model, ref, measured, phase_cycles, frequency_cycles,
              folder):
    """The model on the steps that the transistor loop saw, read as the transistor record is.

    The model starts from the jump that the transistor loop made, measured
    from the level its phase step settles to.
    """
    t_ref = params.t_ref_s
    _, _, tail = read_record("transistor", (ref, measured), phase_cycles, frequency_cycles, t_ref)
    jump = measured[0] - tail.level_s
    times, errors, _ = model_run(params, band, code, vctl_model, jump, phase_cycles,
                                 frequency_cycles)
    np.savez_compressed(Path(folder) / "model_steps.npz", time=times, errors=errors)
    result = agreement_figures((times, errors), (ref, measured), phase_cycles, frequency_cycles,
                               t_ref)
    result["phase_jump_ps"] = jump * 1e12
    return result


def agreement_figures(model_record, circuit_record, phase_cycles, frequency_cycles, t_ref):
    """Step figures of two records of phase error, cut and read the same way, and their errors."""
    model_phase, model_frequency, model_tail = read_record("model", model_record, phase_cycles,
                                                           frequency_cycles, t_ref)
    circuit_phase, circuit_frequency, tail = read_record("transistor", circuit_record,
                                                         phase_cycles, frequency_cycles, t_ref)
    return {
        "phase_step_error_pct": steps.relative_error_pct(model_phase, circuit_phase),
        "frequency_step_error_pct": steps.relative_error_pct(model_frequency, circuit_frequency),
        "phase_peak_ps_model": model_phase.peak_s * 1e12,
        "phase_peak_ps_transistor": circuit_phase.peak_s * 1e12,
        "phase_settling_ns_model": model_phase.settling_s * 1e9,
        "phase_settling_ns_transistor": circuit_phase.settling_s * 1e9,
        "frequency_peak_ps_model": model_frequency.peak_s * 1e12,
        "frequency_peak_ps_transistor": circuit_frequency.peak_s * 1e12,
        "frequency_settling_ns_model": model_frequency.settling_s * 1e9,
        "frequency_settling_ns_transistor": circuit_frequency.settling_s * 1e9,
        "static_error_ps_transistor": tail.level_s * 1e12,
        "tail_ns_model": model_tail.time_constant_s * 1e9,
        "tail_ns_transistor": tail.time_constant_s * 1e9,
    }
