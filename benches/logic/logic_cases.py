"""Cases of the control logic, with its loops closed around the loop model."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from ragwort.hold import PACKAGE, SCHEDULE, package_constants
from ragwort.model import (CONTROLS, Loop, Params, calibration_band, calibration_code,
                           lock_vctl)

T_REF_PS = 20_000
T_REF_S = 20e-9
DIV_PULSE_PS = 1_000

ADDR_CTRL = 0x00
ADDR_DIV = 0x04
ADDR_STATUS = 0x08
ADDR_CAL = 0x0C
ADDR_IRQ_EN = 0x10

CTRL_ENABLE, CTRL_STANDBY, CTRL_DEEP, CTRL_RECAL = 1, 2, 4, 8
CAL_FAIL, LOSS_OF_LOCK, CLOSE_TIMEOUT, DROPPED_EDGES = 1, 2, 4, 8
ALL_FLAGS = 0xF

STATES = ["Reset", "CalBand", "CalCode", "Close", "Locked", "Refresh", "Standby"]
RESET, CAL_BAND, CAL_CODE, CLOSE, LOCKED, REFRESH, STANDBY = range(7)

COLD_LOCK_LIMIT_US = 20.0
RELOCK_LIMIT_US = 2.0
LOCK_PHASE_S = 1e-9

# hold standby's refresh pulse and the wake from hold, in reference cycles, from the logic's package
_SCHEDULE = package_constants(PACKAGE.read_text(), SCHEDULE + ("StoreSettle",))
REFRESH_PERIOD = _SCHEDULE["RefreshPeriod"]
REFRESH_LEAD = _SCHEDULE["RefreshLead"]
REFRESH_WIDTH = _SCHEDULE["RefreshWidth"]
REFRESH_TRAIL = _SCHEDULE["RefreshTrail"]
HOLD_WAKE_HOLD = _SCHEDULE["HoldWakeHold"]
STORE_SETTLE = _SCHEDULE["StoreSettle"]


def params_path():
    path = os.environ.get("LOGIC_PARAMS")
    if not path:
        raise RuntimeError("LOGIC_PARAMS is not set")
    return Path(path)


def record(name, **figures):
    """Write a case's figures where the runner collects them."""
    folder = Path(os.environ["LOGIC_RESULTS"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(figures) + "\n")


def scaled(params, factor):
    """The same parameters with every band's frequency times factor."""
    copy = Params.from_dict(params.to_dict())
    for band in copy.bands:
        band.f_hz = band.f_hz * factor
    return copy


FIELDS = [("band", 3), ("code", 5), ("n", 5), ("osc_en", 1), ("cp_en", 1), ("preset", 1),
          ("dac_en", 1), ("dac_hold", 1), ("div_rst", 1), ("pfd_rst", 1), ("lock", 1), ("irq", 1),
          ("state", 3), ("released", 1), ("deep", 1), ("failed", 1), ("stale", 1), ("flags", 4),
          ("done", 1), ("count", 10), ("late_seen", 1), ("timed_out", 1), ("standby", 1),
          ("refresh", 9)]
DIV_SLOTS, LATE_SLOTS = 8, 2
SLOT_BITS = 16


def decode(word):
    entry = {}
    for name, width in FIELDS:
        entry[name] = word & ((1 << width) - 1)
        word >>= width
    return entry


class Waiter:
    def __init__(self, predicate, deadline):
        self.predicate = predicate
        self.deadline = deadline
        self.event = Event()
        self.result = False


class Bench:
    """The logic in Icarus and the loop model, stepped together a reference cycle at a time.

    One coroutine runs 1 ps after every ref edge: it reads the logic's outputs,
    steps the model through the cycle with them, and hands the testbench the
    delays of that cycle's divider edges and late pulses.
    """

    def __init__(self, dut, params, seed=1):
        self.dut = dut
        self.params = params
        self.loop = Loop(params, seed=seed)
        self.cycle = 0
        self.history = []
        self.counts = []
        self.enable_errors = []
        self.waiters = []
        self.on_cycle = []
        self.late_muted = False
        self.late_open = False
        # pulses on late for the coming cycles, a list a cycle, and the fall of one
        # that spans the next ref edge
        self.late_queue = []
        self.late_carry_s = None
        self.stamp = 0
        self.previous = None
        # cycles that dac_en has stood high, up to REFRESH_LEAD
        self.string_on = REFRESH_LEAD
        self.last = None
        self.release_ps = None

    async def start(self):
        dut = self.dut
        for name in ("psel", "penable", "pwrite"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.schedule.value = 0
        dut.rst_ni.value = 0
        await RisingEdge(dut.ref_clk)
        await RisingEdge(dut.ref_clk)
        cocotb.start_soon(self._run())
        await FallingEdge(dut.ref_clk)
        dut.rst_ni.value = 1
        self.release_ps = get_sim_time("ps")

    def _check_enables(self, entry):
        """The enables of the architecture's state table, against the state of the cycle before.

        The enables change on the falling edge after the state does, so an
        entry's enables belong to the state of the entry before it, and its
        div_rst, which changes with the state, to its own.
        """
        previous = self.previous
        if previous is None:
            return
        before = previous["state"]
        state = entry["state"]
        parked_before = ((before == CAL_CODE and previous["failed"])
                         or (before == CLOSE and previous["timed_out"]))
        if parked_before or (before == STANDBY and previous["deep"]):
            expect = dict(osc_en=0, cp_en=0, dac_en=0, preset=0, dac_hold=0, pfd_rst=1)
        elif before == STANDBY:
            # dac_en and dac_hold follow the refresh pulses and the wake's lead, checked below
            expect = dict(osc_en=0, cp_en=0, preset=1, pfd_rst=1)
        elif before == LOCKED or (before == CLOSE and previous["released"]):
            expect = dict(osc_en=1, cp_en=1, dac_en=0, preset=0, dac_hold=0, pfd_rst=0)
        elif before == RESET:
            expect = dict(osc_en=0, cp_en=0, dac_en=1, preset=1, dac_hold=0, pfd_rst=1)
        else:
            # CAL_BAND, CAL_CODE, REFRESH and CLOSE before the release: the loop open on the preset
            expect = dict(osc_en=1, cp_en=0, dac_en=1, preset=1, dac_hold=0, pfd_rst=1)

        parked = (state == CAL_CODE and entry["failed"]) or (state == CLOSE and entry["timed_out"])
        if state in (RESET, STANDBY) or parked:
            expect["div_rst"] = 1
        elif state == CLOSE:
            expect["div_rst"] = 0 if entry["released"] else 1
        else:
            expect["div_rst"] = 0
        if state == RESET and before == RESET:
            expect.update(band=4, code=16)
        wrong = {k: entry[k] for k, v in expect.items() if entry[k] != v}
        if wrong:
            self.enable_errors.append((self.cycle, STATES[before], STATES[state], wrong))

        # the dac's output path closes only once its string is on, and opens before it turns off
        string_on = min(self.string_on + 1, REFRESH_LEAD) if previous["dac_en"] else 0
        order = []
        if entry["preset"] and not entry["dac_en"] and not entry["dac_hold"]:
            order.append("preset on a dac that is off")
        if previous["preset"] and previous["dac_hold"] and not entry["dac_hold"] and string_on < REFRESH_LEAD:
            order.append(f"dac_hold fell with the string on {string_on} cycles, under the lead")
        if entry["preset"] and previous["dac_en"] and not entry["dac_en"] and not previous["dac_hold"]:
            order.append("dac_en fell without dac_hold high the cycle before")
        if order:
            self.enable_errors.append((self.cycle, STATES[before], STATES[state], order))
        self.string_on = string_on

    async def _run(self):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ps")
        while True:
            now = get_sim_time("ps")
            entry = decode(int(dut.observed.value))
            entry["cycle"] = self.cycle
            entry["t_ps"] = now - 1
            if entry["done"] and self.previous is not None:
                self.counts.append((self.cycle - 1, self.previous["state"], entry["count"]))
            self._check_enables(entry)

            controls = {name: entry[name] for name in CONTROLS}
            result = self.loop.cycle(controls)
            entry.update(pe=result.phase_error_s, vint=result.vint_v, vctl=result.vctl_v,
                         f=result.f_vco_hz)
            dut.schedule.value = self._schedule(result)
            self.history.append(entry)
            self.previous = self.last = entry
            for hook in list(self.on_cycle):
                hook(entry)
            for waiter in list(self.waiters):
                if waiter.predicate(entry) or self.cycle >= waiter.deadline:
                    waiter.result = bool(waiter.predicate(entry))
                    self.waiters.remove(waiter)
                    waiter.event.set()
            self.cycle += 1
            await Timer(T_REF_PS, unit="ps")

    def _schedule(self, result):
        """The cycle's events as delays from now, 1 ps after the ref edge."""
        def delay(offset_s):
            return max(1, int(round(offset_s * 1e12)) - 1)

        rises = [delay(e) for e in result.fb_edges_s]
        if len(rises) > DIV_SLOTS:
            raise RuntimeError(f"{len(rises)} divider edges in one cycle")
        falls = []
        for k, rise in enumerate(rises):
            gap = rises[k + 1] - rise if k + 1 < len(rises) else 2 * DIV_PULSE_PS
            falls.append(rise + max(1, min(DIV_PULSE_PS, gap // 2)))

        late_rises, late_falls = [], []
        pulses = [] if self.late_muted else list(result.late_pulses_s)
        if self.late_open:
            # high across the ref edge: the pulse goes on, or ends at the edge
            if pulses and pulses[0][0] * 1e12 < 1.5:
                start, stop = pulses.pop(0)
                self.late_open = False
                if stop >= self.loop.ref_period_s - 1e-13:
                    self.late_open = True
                else:
                    late_falls.append(delay(stop))
            else:
                late_falls.append(1)
                self.late_open = False
        for start, stop in pulses:
            late_rises.append(delay(start))
            if stop >= self.loop.ref_period_s - 1e-13:
                self.late_open = True
            else:
                late_falls.append(max(delay(stop), delay(start) + 1))
        if self.late_carry_s is not None:
            late_falls.append(delay(self.late_carry_s))
            self.late_carry_s = None
        for start, stop in (self.late_queue.pop(0) if self.late_queue else []):
            late_rises.append(delay(start))
            if stop >= self.loop.ref_period_s:
                self.late_carry_s = stop - self.loop.ref_period_s
            else:
                late_falls.append(delay(stop))
        if len(late_rises) > LATE_SLOTS or len(late_falls) > LATE_SLOTS:
            raise RuntimeError("more late pulses in one cycle than the testbench takes")

        slots = ((rises + [0] * DIV_SLOTS)[:DIV_SLOTS] + (falls + [0] * DIV_SLOTS)[:DIV_SLOTS]
                 + (late_rises + [0] * LATE_SLOTS)[:LATE_SLOTS]
                 + (late_falls + [0] * LATE_SLOTS)[:LATE_SLOTS])
        word = 0
        for k, value in enumerate(slots):
            if not 0 <= value < 1 << SLOT_BITS:
                raise RuntimeError(f"event delay {value} ps out of range")
            word |= value << (SLOT_BITS * k)
        self.stamp = (self.stamp + 1) & 0xFF
        return word | (self.stamp << (SLOT_BITS * len(slots)))

    # register port

    async def apb(self, addr, data=None):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await Timer(2, unit="ns")
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = addr
        dut.pwdata.value = 0 if data is None else data
        await RisingEdge(dut.ref_clk)
        await Timer(2, unit="ns")
        dut.penable.value = 1
        await FallingEdge(dut.ref_clk)
        error = int(dut.pslverr.value)
        value = int(dut.prdata.value)
        await RisingEdge(dut.ref_clk)
        await Timer(2, unit="ns")
        dut.psel.value = 0
        dut.penable.value = 0
        return value, error

    async def write(self, addr, data):
        _, error = await self.apb(addr, data)
        return error

    async def read(self, addr):
        value, _ = await self.apb(addr)
        return value

    # waiting, on the cycles that the model steps

    async def until(self, predicate, limit):
        waiter = Waiter(predicate, self.cycle + limit)
        self.waiters.append(waiter)
        await waiter.event.wait()
        return waiter.result

    async def cycles(self, count):
        await self.until(lambda entry: False, count)

    @staticmethod
    def locked(entry):
        return entry["lock"] == 1

    @staticmethod
    def in_state(*states):
        return lambda entry: entry["state"] in states

    @staticmethod
    def flagged(flag):
        return lambda entry: entry["flags"] & flag

    def now_us(self):
        return get_sim_time("ps") * 1e-6

    async def cold_start(self, n, irq_flags=ALL_FLAGS):
        await self.start()
        assert await self.write(ADDR_DIV, n) == 0
        await self.write(ADDR_IRQ_EN, irq_flags)
        await self.write(ADDR_CTRL, CTRL_ENABLE)

    async def lock_from_cold(self, n, limit_us=COLD_LOCK_LIMIT_US):
        await self.cold_start(n)
        locked = await self.until(self.locked, int(limit_us * 1e3 / 20) + 50)
        return locked, (self.last["t_ps"] - self.release_ps) * 1e-6

    def lsb_v(self):
        return self.params.lsb_v

    async def status(self):
        return await self.read(ADDR_STATUS)

    async def cal(self):
        value = await self.read(ADDR_CAL)
        return value & 7, (value >> 8) & 31


def assert_band(params, n, band):
    """The band is the model's pick, or one that a count can't tell from it.

    A count resolves one part in 64, so two bands whose code-16 counts sit
    within two counts of the same distance from 64 are a tie for the logic.
    """
    expect = calibration_band(params, n)
    target = n * params.f_ref_hz

    def distance(b):
        return abs(64 * float(np.interp(params.dac_v[16], params.bands[b].vctl_v,
                                        params.bands[b].f_hz)) / target - 64)

    assert lock_vctl(params, band, target) is not None, f"band {band} can't reach N = {n}"
    assert band == expect or abs(distance(band) - distance(expect)) <= 2, \
        f"band {band}, the model's search gives {expect}"


def phase_errors(bench, first, last):
    return [abs(h["pe"]) for h in bench.history[first:last]
            if "pe" in h and np.isfinite(h["pe"])]


# cold start (R4)

async def cold_start_case(dut, n):
    params = Params.load(params_path())
    bench = Bench(dut, params)
    locked, lock_us = await bench.lock_from_cold(n)
    assert locked, f"no lock within {COLD_LOCK_LIMIT_US} us at N = {n}"
    await bench.cycles(40)

    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"
    cal_counts = [c for c in bench.counts if c[1] in (CAL_BAND, CAL_CODE)]
    assert len(cal_counts) == 9, f"{len(cal_counts)} calibration counts, expected 9"
    assert cal_counts[0][2] > 0, "first calibration count is zero"
    status = await bench.status()
    assert status & ALL_FLAGS == 0, f"flags raised: {status & ALL_FLAGS:#x}"

    band, code = await bench.cal()
    expect_band = calibration_band(params, n)
    vint = bench.history[-1]["vint"]
    code_error_lsb = (vint - params.dac_v[code]) / params.lsb_v
    dut._log.info(f"N = {n}: band {band} code {code} (model search: band {expect_band}, code "
                  f"{calibration_code(params, expect_band, n)}), locked vint {code_error_lsb:+.2f} LSB "
                  f"from the stored code, lock {lock_us:.2f} us")
    assert_band(params, n, band)
    assert abs(code_error_lsb) <= 0.75, f"stored code {code_error_lsb:+.2f} LSB from the lock point"
    assert bench.last["n"] == n
    record(f"cold_start_n{n}", cold_lock_us=lock_us)


@cocotb.test()
async def cold_start_n8(dut):
    await cold_start_case(dut, 8)


@cocotb.test()
async def cold_start_n12(dut):
    await cold_start_case(dut, 12)


@cocotb.test()
async def cold_start_n16(dut):
    await cold_start_case(dut, 16)


# calibration ends (R8)

async def target_case(dut, name, factor_of, fail_expected):
    base = Params.load(params_path())
    n = 8
    params = scaled(base, factor_of(base, n * base.f_ref_hz))
    bench = Bench(dut, params)
    await bench.cold_start(n)
    await bench.until(lambda entry: entry["lock"] or entry["failed"], 1000)
    status = await bench.status()
    flagged = bool(status & CAL_FAIL)
    band, code = await bench.cal()
    dut._log.info(f"{name}: band {band} code {code}, cal_fail {int(flagged)}, "
                  f"state {STATES[(status >> 16) & 7]}")
    record(name, flagged=int(flagged))
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"
    if fail_expected:
        assert flagged, "target out of reach not flagged"
        assert bench.last["irq"] == 1, "cal_fail raised no irq"
        start = len(bench.history)
        await bench.cycles(300)
        assert bench.last["lock"] == 0
        assert bench.last["state"] == CAL_CODE, "left CAL_CODE after cal_fail"
        assert_parked(bench.history[start:], "after cal_fail")
        assert stale(await bench.status()), "code not marked stale after cal_fail"
    else:
        assert not flagged, "reachable target flagged"
        assert await bench.until(bench.locked, 300), "reachable target did not lock"
        assert band == 0 and code in (0, 1), f"band {band} code {code}"


def stale(status):
    return (status >> 12) & 1


def assert_parked(entries, when):
    """Ring, pump and DAC parked as in deep standby, the divider held."""
    awake = [h["cycle"] for h in entries
             if (h["osc_en"], h["cp_en"], h["dac_en"], h["preset"], h["div_rst"]) != (0, 0, 0, 0, 1)]
    assert not awake, f"not parked {when} in cycles {awake[:4]}"


def below_band0(params, target):
    return 1.1 * target / float(np.interp(params.dac_v[0], params.bands[0].vctl_v, params.bands[0].f_hz))


def between_codes(params, target):
    f0, f1 = (float(np.interp(params.dac_v[c], params.bands[0].vctl_v, params.bands[0].f_hz))
              for c in (0, 1))
    return target / (0.6 * f0 + 0.4 * f1)


def above_band7(params, target):
    return 0.9 * target / float(np.interp(params.dac_v[-1], params.bands[7].vctl_v, params.bands[7].f_hz))


@cocotb.test()
async def target_below_band0_code0_fails(dut):
    await target_case(dut, "target_below", below_band0, True)


@cocotb.test()
async def target_between_codes0_and_1_locks(dut):
    await target_case(dut, "target_between", between_codes, False)


@cocotb.test()
async def target_above_band7_code31_fails(dut):
    await target_case(dut, "target_above", above_band7, True)


# phase-judged lock (R5, S1)

@cocotb.test()
async def close_five_percent_off_waits_for_phase(dut):
    params = Params.load(params_path())
    bench = Bench(dut, params)
    await bench.cold_start(12)
    assert await bench.until(bench.in_state(CLOSE), 1000), "calibration did not end"
    # the oscillator runs 5 % fast from here on
    for band in params.bands:
        band.f_hz = band.f_hz * 1.05
    release = bench.cycle
    assert await bench.until(bench.locked, 400), "no lock after a 5 % closing error"
    lock_cycle = bench.last["cycle"]
    worst_before = max(phase_errors(bench, release, lock_cycle - 20), default=0.0)
    at_lock = phase_errors(bench, lock_cycle - 18, lock_cycle)
    dut._log.info(f"closing error up to {worst_before * 1e9:.2f} ns, at most "
                  f"{max(at_lock) * 1e9:.3f} ns over the 18 cycles before lock")
    assert worst_before > LOCK_PHASE_S, "the case never had a phase error over 1 ns"
    assert max(at_lock) < LOCK_PHASE_S, "lock asserted with a phase error of 1 ns or more"


async def locked_bench(dut, n, seed=1):
    params = Params.load(params_path())
    bench = Bench(dut, params, seed=seed)
    locked, _ = await bench.lock_from_cold(n)
    assert locked, f"no cold lock at N = {n}"
    await bench.cycles(100)
    return bench


@cocotb.test()
async def jitter_ten_thousand_cycles_no_loss(dut):
    bench = await locked_bench(dut, 16)
    bench.loop.fb_jitter_s = 100e-12
    start = bench.cycle
    await bench.cycles(10_000)
    drops = sum(1 for h in bench.history[start:] if not h["lock"])
    status = await bench.status()
    dut._log.info(f"10000 cycles at +-100 ps: lock low in {drops} cycles, flags {status & 15:#x}")
    assert drops == 0 and not status & LOSS_OF_LOCK, "false loss of lock"


@cocotb.test()
async def forced_cycle_slip_sets_loss(dut):
    bench = await locked_bench(dut, 16)
    bench.loop.slip()
    lost = await bench.until(bench.flagged(LOSS_OF_LOCK), 200)
    assert lost, "cycle slip not flagged"
    await bench.cycles(2)
    assert bench.last["irq"] == 1, "loss of lock raised no irq"
    status = await bench.status()
    assert status & LOSS_OF_LOCK
    await bench.write(ADDR_STATUS, LOSS_OF_LOCK)
    assert not (await bench.status()) & LOSS_OF_LOCK, "loss_of_lock not cleared by writing 1"
    assert await bench.until(bench.locked, 400), "no relock after the slip"


@cocotb.test()
async def count_alone_flags_loss_of_lock(dut):
    """Two cycle slips with late held low, so that only the count can see them.

    Each slip drops two divider edges at once. The phase detector wins one
    such slip back within ten cycles, but two of them two cycles apart leave
    the loop behind for good, so the count that holds both, started 24 cycles
    before them, reads two or more short.
    """
    bench = await locked_bench(dut, 16)
    bench.late_muted = True
    await bench.cycles(150)
    assert bench.last["lock"] == 1 and not (await bench.status()) & LOSS_OF_LOCK
    assert await bench.until(lambda entry: entry["done"], 70), "no count running in LOCKED"
    await bench.cycles(24)
    for _ in range(2):
        bench.loop.slip()
        bench.loop.slip()
        await bench.cycles(2)
    lost = await bench.until(bench.flagged(LOSS_OF_LOCK), 100)
    counts = [c[2] for c in bench.counts[-2:]]
    dut._log.info(f"two slips with late held low: counts {counts}")
    assert lost, "two slips not flagged by the count"
    assert bench.last["lock"] == 0
    bench.late_muted = False
    await bench.write(ADDR_STATUS, LOSS_OF_LOCK)
    assert await bench.until(bench.locked, 600), "no relock after the slips"


async def frequency_step_case(dut, factor):
    bench = await locked_bench(dut, 12)
    for band in bench.params.bands:
        band.f_hz = band.f_hz * factor
    step_cycle = bench.cycle
    lost = await bench.until(bench.flagged(LOSS_OF_LOCK), 40)
    assert lost, f"late pulses after a {(factor - 1) * 100:+.0f} % step were not seen"
    lost_cycle = bench.last["cycle"]
    assert await bench.until(bench.locked, 600), "no relock after the step"
    relock = bench.last["cycle"]
    late = phase_errors(bench, relock - 18, relock)
    worst = max(phase_errors(bench, step_cycle, relock))
    dut._log.info(f"step {(factor - 1) * 100:+.0f} %: lost after {lost_cycle - step_cycle} cycles, "
                  f"worst {worst * 1e9:.2f} ns, relock with {max(late) * 1e9:.3f} ns")
    assert max(late) < LOCK_PHASE_S, "relocked with a phase error of 1 ns or more"


@cocotb.test()
async def late_pulse_ref_leading_seen(dut):
    # a slow oscillator leaves fb behind ref, so late rises 1 ns after the ref edge
    await frequency_step_case(dut, 0.95)


@cocotb.test()
async def late_pulse_fb_leading_seen(dut):
    await frequency_step_case(dut, 1.05)


# standby, wake and refresh (S2, V1, V2, R6)

async def standby(bench, deep):
    mode = CTRL_STANDBY | (CTRL_DEEP if deep else 0)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | mode)
    assert await bench.until(bench.in_state(STANDBY), 600), "standby not reached"


async def wake(bench, limit_us=RELOCK_LIMIT_US):
    """Leave standby and time the relock from the write that clears the standby bit.

    The loop closes from the state that the model reached: the hold's drift
    and refresh kicks or deep standby's leakage, the string's lead, the
    converter's measured wake step and the model's own preset.
    """
    start_ps = get_sim_time("ps")
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    locked = await bench.until(bench.locked, int(3 * limit_us * 50))
    return locked, (bench.last["t_ps"] - start_ps) * 1e-6


# deep standby stepped by the model alone before the wake, as long as the hold case's
DEEP_STANDBY_S = 10e-3
DEEP_STEP_CYCLES = 500


def replay_deep_standby(bench, seconds=DEEP_STANDBY_S):
    """Step the model alone through deep standby with the logic's controls of the last cycle.

    Nothing in deep standby changes from cycle to cycle (no refresh, the ring,
    pump and dac off), so steps of DEEP_STEP_CYCLES cycles stand for them, with
    the measured leakage taken at each step's start; the logic does not move
    meanwhile. Returns vint's move in LSB.
    """
    loop = bench.loop
    controls = {k: bench.last[k] for k in CONTROLS}
    assert bench.last["state"] == STANDBY and bench.last["deep"], "not in deep standby"
    start = loop.vint
    steps = int(round(seconds / (DEEP_STEP_CYCLES * T_REF_S)))
    loop.ref_period_s = DEEP_STEP_CYCLES * T_REF_S
    for _ in range(steps):
        loop.cycle(controls)
    loop.ref_period_s = T_REF_S
    return (loop.vint - start) / bench.lsb_v()


async def relock_case(dut, n):
    bench = await locked_bench(dut, n)
    params = bench.params
    band, code = await bench.cal()
    lock_v = lock_vctl(params, band, n * params.f_ref_hz)
    assert lock_v is not None, f"band {band} can't reach N = {n}"
    dut._log.info(f"N = {n}: band {band}, code {code}, lock point "
                  f"{(lock_v - params.dac_v[code]) / params.lsb_v:+.2f} LSB from the code")
    times = []
    for deep in (False, True):
        await standby(bench, deep)
        # past the stored code's settle, so that the hold's own kick and drift act
        await bench.cycles(5 if deep else STORE_SETTLE + 24)
        moved = replay_deep_standby(bench) if deep else 0.0
        locked, us = await wake(bench)
        mode = f"deep ({DEEP_STANDBY_S * 1e3:g} ms, vint moved {moved:+.3f} LSB)" if deep else "hold"
        dut._log.info(f"N = {n}, {mode}: relock {us:.3f} us")
        assert locked, f"no relock from {'deep' if deep else 'hold'} standby"
        times.append(us)
        await bench.cycles(20)
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"
    record(f"relock_n{n}", relock_us=max(times))
    assert max(times) <= RELOCK_LIMIT_US, f"relock {max(times):.3f} us"


@cocotb.test()
async def relock_n8(dut):
    await relock_case(dut, 8)


@cocotb.test()
async def relock_n12(dut):
    await relock_case(dut, 12)


@cocotb.test()
async def relock_n16(dut):
    await relock_case(dut, 16)


def refresh_pattern(k):
    """dac_en and dac_hold k cycles into hold standby entered from REFRESH.

    The DAC drives the stored code for STORE_SETTLE cycles, and then hold
    standby runs from a refresh pulse's trail.
    """
    if k < STORE_SETTLE:
        return 1, 0
    phase = (REFRESH_LEAD + REFRESH_WIDTH + k - STORE_SETTLE) % REFRESH_PERIOD
    on = phase < REFRESH_LEAD + REFRESH_WIDTH + REFRESH_TRAIL
    drive = REFRESH_LEAD <= phase < REFRESH_LEAD + REFRESH_WIDTH
    return int(on), int(not drive)


def refresh_misses(bench, entry, count):
    """Cycles of hold standby whose dac controls are not the refresh pattern.

    entry is the history index of the first cycle in STANDBY; the enables of
    that cycle are read one entry later, since they change on the falling edge.
    """
    misses = []
    for k in range(count):
        if bench.history[entry + k]["state"] != STANDBY:
            misses.append((k, "left STANDBY"))
            break
        seen = bench.history[entry + k + 1]
        got = (seen["dac_en"], seen["dac_hold"])
        if got != refresh_pattern(k) or seen["preset"] != 1:
            misses.append((k, got, seen["preset"]))
    return misses


def excursion_lsb(bench, entries, code):
    return max(abs(h["vint"] - bench.params.dac_v[code]) for h in entries) / bench.lsb_v()


def control_runs(entries):
    """Consecutive cycles with equal controls, as (controls, cycles) in order."""
    runs = []
    for entry in entries:
        controls = {k: entry[k] for k in CONTROLS}
        if runs and runs[-1][0] == controls:
            runs[-1][1] += 1
        else:
            runs.append([controls, 1])
    return runs


@cocotb.test()
async def hold_standby_ten_ms_relocks(dut):
    """Ten milliseconds of hold standby on the parameter file's hold drift and refresh kick, then
    relock within 2 us.

    Run live, logic and model together, the 10 ms took 153 CPU-s at N = 16 on the tt
    parameters, so the logic runs live for two refresh periods, in which the pulse pattern
    and vint's excursion from the code are checked. The model alone then steps the rest of
    the 10 ms with the controls of the last refresh period, recorded from the logic and
    replayed whole periods at a time, so the logic's pulse phase carries on where the replay
    stops. Each run of equal controls in that period takes one model step, which is exact
    here because the ring and the pump are off, the hold drifts linearly and the kick lands
    where the controls change. The wake and relock run live again.
    """
    bench = await locked_bench(dut, 16)
    await standby(bench, deep=False)
    entry = len(bench.history) - 1
    code = bench.history[entry]["code"]
    live = 2 * REFRESH_PERIOD
    await bench.cycles(live + 1)
    misses = refresh_misses(bench, entry, live)
    assert not misses, f"refresh pattern wrong at {misses[:4]}"
    # from the end of the stored code's settle, where the hold begins
    worst_live = excursion_lsb(bench, bench.history[entry + STORE_SETTLE:], code)

    # the model alone, no await, so the logic does not move meanwhile
    loop = bench.loop
    period = bench.history[-REFRESH_PERIOD:]
    runs = control_runs(period)
    total = int(round(10e-3 / T_REF_S))
    periods = -(-(total - (len(bench.history) - entry)) // REFRESH_PERIOD)
    level = bench.params.dac_v[code]
    worst_replay = 0.0
    for _ in range(periods):
        for controls, count in runs:
            loop.ref_period_s = count * T_REF_S
            loop.cycle(controls)
            worst_replay = max(worst_replay, abs(loop.vint - level) / bench.lsb_v())
    loop.ref_period_s = T_REF_S
    held_us = (len(bench.history) - entry + periods * REFRESH_PERIOD) * T_REF_S * 1e6
    held_lsb = (loop.vint - level) / bench.lsb_v()

    assert bench.last["state"] == STANDBY
    locked, us = await wake(bench)
    drift = bench.params.hold_drift_v_s[bench.history[entry]["band"]]
    dut._log.info(f"{held_us / 1e3:.3f} ms of hold standby at {drift:.3g} V/s: worst excursion "
                  f"{worst_live:.4f} LSB live, {worst_replay:.4f} LSB replayed, vint {held_lsb:+.4f} "
                  f"LSB at the wake, relock {us:.3f} us")
    record("hold_standby_ten_ms_relocks", relock_us=us, held_ms=held_us / 1e3,
           excursion_lsb=max(worst_live, worst_replay))
    assert max(worst_live, worst_replay) <= 1 / 8, "vint left 1/8 LSB of its code in hold standby"
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"
    assert locked and us <= RELOCK_LIMIT_US, "no relock within 2 us after 10 ms of hold standby"


@cocotb.test()
async def refresh_stores_nearer_code(dut):
    base = Params.load(params_path())
    n = 8
    bench = Bench(dut, base)
    locked, _ = await bench.lock_from_cold(n)
    assert locked
    band, code = await bench.cal()
    assert band == 0, f"N = {n} calibrates in band {band}, not band 0"

    # the oscillator drifts until the loop sits 0.95 LSB above the stored code
    curve = bench.params.bands[band]
    target_v = base.dac_v[code] + 0.95 * base.lsb_v
    factor = n * base.f_ref_hz / float(np.interp(target_v, curve.vctl_v, curve.f_hz))
    curve.f_hz = curve.f_hz * factor
    await bench.cycles(400)
    offset_lsb = (bench.history[-1]["vint"] - base.dac_v[code]) / base.lsb_v
    await standby(bench, deep=False)
    _, stored = await bench.cal()
    dut._log.info(f"vint {offset_lsb:.3f} LSB above code {code}: refresh stored {stored}")
    assert abs(offset_lsb - 0.95) < 0.05, f"loop settled {offset_lsb:.3f} LSB above the code"
    assert stored == code + 1, f"refresh stored {stored}, nearer code is {code + 1}"
    assert not bench.last["stale"]
    locked, us = await wake(bench)
    dut._log.info(f"relock from the refreshed code {us:.3f} us")
    assert locked and us <= RELOCK_LIMIT_US


@cocotb.test()
async def wake_after_new_n_recalibrates(dut):
    bench = await locked_bench(dut, 8)
    await standby(bench, deep=False)
    assert await bench.write(ADDR_DIV, 16) == 0
    await bench.cycles(5)
    assert bench.last["n"] == 8, "N changed while in standby"
    start = len(bench.history)
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    assert await bench.until(bench.locked, 1200), "no lock after waking with a new N"
    states = [h["state"] for h in bench.history[start:]]
    assert CAL_BAND in states, "woke without recalibrating"
    assert bench.last["n"] == 16
    band, code = await bench.cal()
    assert_band(bench.params, 16, band)


@cocotb.test()
async def close_timeout_flags_and_recal_leaves(dut):
    params = Params.load(params_path())
    bench = Bench(dut, params)
    await bench.cold_start(12)
    assert await bench.until(bench.in_state(CLOSE), 1000)
    # feedback scattered over +-6 ns keeps late up in most cycles
    bench.loop.fb_jitter_s = 6e-9
    flagged = await bench.until(bench.flagged(CLOSE_TIMEOUT), 300)
    assert flagged, "CLOSE did not time out"
    await bench.cycles(2)
    assert bench.last["irq"] == 1, "time-out raised no irq"
    start = len(bench.history)
    await bench.cycles(100)
    assert bench.last["state"] == CLOSE and not bench.last["lock"]
    assert_parked(bench.history[start:], "after a CLOSE time-out")
    assert stale(await bench.status()), "code not marked stale after a time-out"
    bench.loop.fb_jitter_s = 0.0
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_RECAL)
    assert await bench.until(bench.in_state(CAL_BAND), 5), "recal did not leave CLOSE"
    assert await bench.until(bench.locked, 1100), "no lock after recal"
    assert (await bench.read(ADDR_CTRL)) & CTRL_RECAL == 0, "recal did not clear itself"


@cocotb.test()
async def refresh_pulses_in_hold_standby(dut):
    bench = await locked_bench(dut, 16)
    await standby(bench, deep=False)
    entry = len(bench.history) - 1
    span = 2 * REFRESH_PERIOD + 16
    await bench.cycles(span + 1)
    misses = refresh_misses(bench, entry, span)
    assert not misses, f"refresh pattern wrong at {misses[:4]}"
    seen = bench.history[entry + 1:entry + 1 + span]
    rises = [k for k in range(1, span) if seen[k]["dac_en"] and not seen[k - 1]["dac_en"]]
    widths = [sum(1 for h in seen[r:r + REFRESH_PERIOD] if not h["dac_hold"]) for r in rises]
    # from the end of the stored code's settle, where the hold begins
    worst = excursion_lsb(bench, bench.history[entry + STORE_SETTLE:], bench.history[entry]["code"])
    dut._log.info(f"refresh pulses at {rises}, path closed {widths} cycles, vint within "
                  f"{worst:.4f} LSB of the code")
    assert len(rises) == 2 and rises[1] - rises[0] == REFRESH_PERIOD
    assert widths == [REFRESH_WIDTH] * 2
    assert worst <= 1 / 8, "vint left 1/8 LSB of its code between refreshes"
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"


@cocotb.test()
async def wake_from_hold_leads_with_the_string(dut):
    bench = await locked_bench(dut, 16)
    await standby(bench, deep=False)
    await bench.cycles(40)
    start = len(bench.history)
    locked, us = await wake(bench)
    assert locked, "no relock from hold standby"
    seen = bench.history[start:]
    fall = next(k for k in range(1, len(seen)) if seen[k - 1]["dac_hold"] and not seen[k]["dac_hold"])
    lead = REFRESH_LEAD
    assert seen[fall - lead - 1]["dac_en"] == 0 and all(h["dac_en"] for h in seen[fall - lead:fall]), \
        f"dac_en did not rise exactly {lead} cycles before dac_hold fell"
    full = 0
    while seen[fall + full]["preset"] and seen[fall + full]["dac_en"] and not seen[fall + full]["dac_hold"]:
        full += 1
    after = seen[fall + full]
    dut._log.info(f"wake: dac_en {lead} cycles ahead of dac_hold, then {full} cycles of preset with the "
                  f"full dac, relock {us:.3f} us")
    assert full == HOLD_WAKE_HOLD, f"{full} cycles of preset with the full dac on the wake"
    assert (after["preset"], after["dac_en"], after["cp_en"]) == (0, 0, 1), "loop not closed after the preset"
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"


@cocotb.test()
async def disable_in_hold_standby_keeps_the_dac_order(dut):
    bench = await locked_bench(dut, 16)
    await standby(bench, deep=False)
    await bench.cycles(40)
    start = len(bench.history)
    await bench.write(ADDR_CTRL, 0)
    assert await bench.until(bench.in_state(RESET), REFRESH_LEAD + 5), "clearing enable did not reset"
    await bench.cycles(REFRESH_LEAD + 2)
    seen = bench.history[start:]
    assert any(h["dac_en"] and h["dac_hold"] for h in seen), "no cycle with the string on and the path open"
    assert (bench.last["dac_en"], bench.last["dac_hold"], bench.last["preset"]) == (1, 0, 1)
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"


@cocotb.test()
async def lock_low_through_refresh(dut):
    bench = await locked_bench(dut, 16)
    assert bench.last["lock"] == 1
    start = len(bench.history)
    await standby(bench, deep=False)
    seen = bench.history[start:]
    refresh = [h for h in seen if h["state"] == REFRESH]
    assert refresh, "standby did not pass through REFRESH"
    first = next(k for k, h in enumerate(seen) if h["state"] == REFRESH)
    assert all(h["lock"] == 0 for h in seen[first:]), "lock high in REFRESH or STANDBY"
    assert not (await bench.status()) & (1 << 8), "STATUS reads lock in standby"
    dut._log.info(f"REFRESH for {len(refresh)} cycles, lock low from its first")


async def wake_recalibrates(bench):
    """Wake from standby with a stale code: calibration runs again, then the loop locks."""
    restart = len(bench.history)
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    assert await bench.until(bench.locked, 1200), "no lock after the wake"
    assert CAL_BAND in {h["state"] for h in bench.history[restart:]}, "woke without recalibrating"
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"


@cocotb.test()
async def standby_after_cal_fail_quiets_the_tile(dut):
    base = Params.load(params_path())
    n = 8
    bench = Bench(dut, scaled(base, below_band0(base, n * base.f_ref_hz)))
    await bench.cold_start(n)
    assert await bench.until(bench.flagged(CAL_FAIL), 900), "target out of reach not flagged"
    await bench.cycles(20)
    assert bench.last["state"] == CAL_CODE and bench.last["osc_en"] == 0, "not parked after cal_fail"
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_STANDBY)
    assert await bench.until(bench.in_state(STANDBY), 5), "standby after cal_fail not reached"
    start = len(bench.history)
    await bench.cycles(REFRESH_PERIOD + 20)
    quiet = bench.history[start + 1:]
    assert all(h["state"] == STANDBY and h["osc_en"] == 0 and h["cp_en"] == 0 for h in quiet), \
        "ring or pump on in standby after cal_fail"
    assert stale(await bench.status()), "code not marked stale"

    # the wake recalibrates, and the target is still out of reach
    await bench.write(ADDR_STATUS, CAL_FAIL)
    restart = len(bench.history)
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    assert await bench.until(bench.flagged(CAL_FAIL), 900), "the wake did not recalibrate"
    assert CAL_BAND in {h["state"] for h in bench.history[restart:]}
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"


@cocotb.test()
async def standby_after_close_timeout_quiets_the_tile(dut):
    params = Params.load(params_path())
    bench = Bench(dut, params)
    await bench.cold_start(12)
    assert await bench.until(bench.in_state(CLOSE), 1000)
    bench.loop.fb_jitter_s = 6e-9
    assert await bench.until(bench.flagged(CLOSE_TIMEOUT), 300), "CLOSE did not time out"
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_STANDBY)
    assert await bench.until(bench.in_state(STANDBY), 5), "standby after a time-out not reached"
    start = len(bench.history)
    await bench.cycles(100)
    quiet = bench.history[start + 1:]
    assert all(h["state"] == STANDBY and h["osc_en"] == 0 and h["cp_en"] == 0 and h["lock"] == 0
               for h in quiet), "ring, pump or lock on in standby after a time-out"
    assert stale(await bench.status()), "code not marked stale"

    bench.loop.fb_jitter_s = 0.0
    await wake_recalibrates(bench)


@cocotb.test()
async def standby_during_close_never_raises_lock(dut):
    params = Params.load(params_path())
    bench = Bench(dut, params)
    await bench.cold_start(12)
    assert await bench.until(bench.in_state(CLOSE), 1000)
    start = len(bench.history)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_STANDBY)
    assert bench.last["state"] == CLOSE and not bench.last["lock"], "standby not set in CLOSE"
    assert await bench.until(bench.in_state(STANDBY), 600), "standby not reached"
    states = [h["state"] for h in bench.history[start:]]
    assert LOCKED not in states, "passed through LOCKED"
    assert (CLOSE, REFRESH) in set(zip(states, states[1:])), "CLOSE did not go to REFRESH"
    assert all(h["lock"] == 0 for h in bench.history[start:]), "lock raised on the way to standby"
    assert not bench.last["stale"]
    locked, us = await wake(bench)
    dut._log.info(f"CLOSE to REFRESH with lock low; relock {us:.3f} us")
    assert locked and us <= RELOCK_LIMIT_US
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"


@cocotb.test()
async def recal_in_standby_keeps_the_ring_off(dut):
    bench = await locked_bench(dut, 16)
    await standby(bench, deep=False)
    start = len(bench.history)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_STANDBY | CTRL_RECAL)
    await bench.cycles(100)
    seen = bench.history[start:]
    assert all(h["state"] == STANDBY and h["osc_en"] == 0 for h in seen), "recal left STANDBY"
    assert (await bench.read(ADDR_CTRL)) & CTRL_RECAL == 0, "recal did not clear itself"
    assert stale(await bench.status()), "recal in standby did not mark the code stale"

    await wake_recalibrates(bench)


# divider that drops edges (R2)

@cocotb.test()
async def dropped_edges_flagged(dut):
    params = Params.load(params_path())
    bench = Bench(dut, params)
    n = 12
    bench.loop.divider_max_hz = 0.8 * n * params.f_ref_hz
    await bench.cold_start(n)
    flagged = await bench.until(bench.flagged(DROPPED_EDGES), 900)
    assert flagged, "a divider dropping edges was not flagged"
    await bench.cycles(2)
    assert bench.last["irq"] == 1


# new N during calibration and close (V5)

async def new_n_case(dut, first_n, state):
    params = Params.load(params_path())
    bench = Bench(dut, params)
    await bench.cold_start(first_n)
    assert await bench.until(bench.in_state(state), 1000)
    if state == CAL_CODE:
        await bench.cycles(100)
    else:
        await bench.until(lambda entry: entry["released"], 20)
    restart = len(bench.history)
    assert await bench.write(ADDR_DIV, 16) == 0
    assert await bench.until(bench.in_state(CAL_BAND), 3), "DIV write did not restart calibration"
    assert bench.last["n"] == 16
    assert await bench.until(bench.locked, 1100), "no lock with the new N"
    status = await bench.status()
    assert not status & CAL_FAIL, "cal_fail after the restart"
    band, _ = await bench.cal()
    assert_band(params, 16, band)
    counts = [c for c in bench.counts if c[0] >= restart]
    assert len(counts) >= 9


@cocotb.test()
async def div_write_mid_calibration_restarts(dut):
    await new_n_case(dut, 12, CAL_CODE)


@cocotb.test()
async def div_write_mid_close_restarts(dut):
    await new_n_case(dut, 8, CLOSE)


# registers

@cocotb.test()
async def irq_stays_low_with_its_enable_clear(dut):
    base = Params.load(params_path())
    bench = Bench(dut, scaled(base, below_band0(base, 8 * base.f_ref_hz)))
    await bench.start()
    await bench.write(ADDR_DIV, 8)
    await bench.write(ADDR_IRQ_EN, ALL_FLAGS & ~CAL_FAIL)
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    assert await bench.until(bench.flagged(CAL_FAIL), 900), "target out of reach not flagged"
    start = len(bench.history)
    await bench.cycles(50)
    seen = bench.history[start:]
    assert all(h["flags"] & CAL_FAIL for h in seen)
    assert all(h["irq"] == 0 for h in seen), "irq raised by a flag whose enable is clear"
    assert (await bench.status()) & CAL_FAIL
    await bench.write(ADDR_IRQ_EN, CAL_FAIL)
    await bench.cycles(2)
    assert bench.last["irq"] == 1, "irq not raised once its enable was set"


@cocotb.test()
async def register_writes(dut):
    base = Params.load(params_path())
    params = scaled(base, below_band0(base, 8 * base.f_ref_hz))
    bench = Bench(dut, params)
    await bench.start()
    assert await bench.write(ADDR_DIV, 12) == 0
    illegal = list(range(0, 8)) + list(range(17, 32)) + [32, 0x10C, 0x8000_000C, 0xFFFF_FFFF]
    for value in illegal:
        assert await bench.write(ADDR_DIV, value) == 1, f"DIV = {value:#x} not refused"
        assert await bench.read(ADDR_DIV) == 12, f"DIV = {value:#x} changed N"
    for value in range(8, 17):
        assert await bench.write(ADDR_DIV, value) == 0, f"DIV = {value} refused"
        assert await bench.read(ADDR_DIV) == value
    assert await bench.write(ADDR_CAL, 0) == 1, "CAL write not refused"
    assert (await bench.apb(0x14))[1] == 1, "unmapped address not refused"

    await bench.write(ADDR_DIV, 8)
    await bench.write(ADDR_IRQ_EN, CAL_FAIL)
    assert await bench.read(ADDR_IRQ_EN) == CAL_FAIL
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    assert await bench.until(bench.flagged(CAL_FAIL), 900)
    await bench.cycles(2)
    assert bench.last["irq"] == 1
    await bench.write(ADDR_STATUS, ALL_FLAGS & ~CAL_FAIL)
    assert (await bench.status()) & CAL_FAIL, "cal_fail cleared by writing 1 to other bits"
    await bench.write(ADDR_STATUS, CAL_FAIL)
    assert not (await bench.status()) & CAL_FAIL, "cal_fail not cleared by writing 1"
    await bench.cycles(2)
    assert bench.last["irq"] == 0, "irq stayed high after the clear"


# late pulses near lock (H2)

async def late_pulses_case(dut, name, pulse_s):
    """1, 2 and 3 late pulses in a row must read as 1, 2 and 3 late cycles, and lock stays."""
    bench = await locked_bench(dut, 16)
    read = []
    for count in (1, 2, 3):
        await bench.cycles(30)
        start = len(bench.history)
        bench.late_queue = [[pulse_s] for _ in range(count)]
        await bench.cycles(30)
        seen = bench.history[start:]
        read.append(sum(h["late_seen"] for h in seen))
        assert all(h["lock"] for h in seen), f"{count} late pulses dropped lock"
    status = await bench.status()
    dut._log.info(f"{name}: 1, 2 and 3 pulses read as {read} late cycles")
    assert read == [1, 2, 3], f"1, 2 and 3 late pulses read as {read} late cycles"
    assert not status & LOSS_OF_LOCK, "late pulses under the loss-of-lock run flagged loss of lock"


@cocotb.test()
async def late_pulses_ref_leading_count_once(dut):
    # ref leads fb by 3 ns: late from 1 ns after the ref edge to fb's edge and the reset
    await late_pulses_case(dut, "ref leading", (1.0e-9, 3.3e-9))


@cocotb.test()
async def late_pulses_fb_leading_count_once(dut):
    # fb leads by 3 ns: late from 1 ns after fb's edge, across the ref edge, to the reset
    await late_pulses_case(dut, "fb leading", (T_REF_S - 2.0e-9, T_REF_S + 0.3e-9))


# a wake at each phase of a refresh pulse (H4)

# cycles from the entry at which a register write starts to the entry that shows it
WRITE_LATENCY = 3


@cocotb.test()
async def wake_at_each_phase_of_a_refresh(dut):
    """A wake at each of the first 17 phases of a refresh pulse gets the string's lead and the
    whole wake preset, and dac_hold is low once the loop is closed."""
    bench = await locked_bench(dut, 16)
    phases = REFRESH_LEAD + REFRESH_WIDTH + REFRESH_TRAIL
    results = []
    for phase in range(phases):
        await standby(bench, deep=False)
        before = (phase - WRITE_LATENCY) % REFRESH_PERIOD
        assert await bench.until(lambda entry: entry["state"] == STANDBY and entry["refresh"] == before,
                                 REFRESH_PERIOD + 40), "refresh phase not reached"
        start = len(bench.history)
        locked, us = await wake(bench)
        seen = bench.history[start:]
        woke = next(k for k, h in enumerate(seen) if not h["standby"])
        assert seen[woke]["refresh"] == phase, f"woke at phase {seen[woke]['refresh']}, not {phase}"
        closed = next(k for k in range(woke, len(seen)) if not seen[k]["preset"])
        # enables belong to the state of the entry before
        full = sum(1 for k in range(woke + 1, closed)
                   if seen[k - 1]["state"] == CLOSE and not seen[k - 1]["released"]
                   and (seen[k]["preset"], seen[k]["dac_en"], seen[k]["dac_hold"]) == (1, 1, 0))
        # the string's cycles before the path closed for good, in the whole record
        first = start + closed
        while (bench.history[first - 1]["preset"], bench.history[first - 1]["dac_en"],
               bench.history[first - 1]["dac_hold"]) == (1, 1, 0):
            first -= 1
        lead = 0
        while bench.history[first - 1 - lead]["dac_en"]:
            lead += 1
        hold_in_lock = [h["cycle"] for h in seen if h["state"] == LOCKED and h["dac_hold"]]
        results.append((phase, lead, full, us))
        assert locked and us <= RELOCK_LIMIT_US, f"phase {phase}: no relock within 2 us"
        assert full == HOLD_WAKE_HOLD, f"phase {phase}: {full} cycles of the wake preset"
        assert lead >= REFRESH_LEAD, f"phase {phase}: path closed with the string on {lead} cycles"
        assert not hold_in_lock, f"phase {phase}: dac_hold high in LOCKED"
    dut._log.info("phase, string lead, preset cycles, relock us: "
                  + ", ".join(f"({p}, {lead}, {full}, {us:.3f})" for p, lead, full, us in results))
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"


# stale and the standby mode (H5)

@cocotb.test()
async def recal_with_standby_in_calibration_clears_stale(dut):
    params = Params.load(params_path())
    bench = Bench(dut, params)
    await bench.cold_start(12)
    assert await bench.until(bench.in_state(CAL_CODE), 1000)
    await bench.cycles(40)
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_STANDBY | CTRL_RECAL)
    assert await bench.until(bench.in_state(CAL_BAND), 3), "recal in calibration did not restart it"
    await bench.cycles(50)
    await bench.write(ADDR_CTRL, CTRL_ENABLE)
    assert await bench.until(bench.locked, 1200), "no lock after the restarted calibration"
    assert not stale(await bench.status()), "stale after a calibration with no recal since it began"
    await standby(bench, deep=False)
    await bench.cycles(20)
    start = len(bench.history)
    locked, us = await wake(bench)
    dut._log.info(f"recal with standby restarted the calibration; relock {us:.3f} us")
    assert locked and us <= RELOCK_LIMIT_US
    assert CAL_BAND not in {h["state"] for h in bench.history[start:]}, "the wake recalibrated"
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"


def deep_in_force(status):
    return (status >> 13) & 1


@cocotb.test()
async def status_shows_the_standby_mode_in_force(dut):
    bench = await locked_bench(dut, 16)
    await standby(bench, deep=False)
    assert not deep_in_force(await bench.status())
    # deep written in hold standby is taken at the next entry
    await bench.write(ADDR_CTRL, CTRL_ENABLE | CTRL_STANDBY | CTRL_DEEP)
    await bench.cycles(5)
    assert (await bench.read(ADDR_CTRL)) & CTRL_DEEP, "deep did not read back"
    assert not deep_in_force(await bench.status()), "STATUS shows deep while hold is in force"
    locked, _ = await wake(bench)
    assert locked
    assert not deep_in_force(await bench.status()), "STATUS shows deep in lock"
    await standby(bench, deep=True)
    assert deep_in_force(await bench.status()), "STATUS does not show deep standby"
    assert bench.last["dac_en"] == 0 and bench.last["preset"] == 0
    locked, us = await wake(bench)
    assert locked and us <= RELOCK_LIMIT_US
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"


# parking after a failure (J3)

@cocotb.test()
async def parked_tile_leaves_on_recal_new_n_or_enable(dut):
    """A target outside every band parks the tile; recal, a new N and enable each restart it."""
    base = Params.load(params_path())
    n = 8
    bench = Bench(dut, scaled(base, above_band7(base, n * base.f_ref_hz)))
    await bench.cold_start(n)
    leave = {"recal": (ADDR_CTRL, CTRL_ENABLE | CTRL_RECAL), "new N": (ADDR_DIV, 8),
             "enable": (ADDR_CTRL, 0)}
    for way, (address, value) in leave.items():
        assert await bench.until(bench.flagged(CAL_FAIL), 1000), f"not flagged before {way}"
        await bench.cycles(3)
        start = len(bench.history)
        await bench.cycles(200)
        assert_parked(bench.history[start:], f"before {way}")
        assert stale(await bench.status())
        await bench.write(ADDR_STATUS, CAL_FAIL)
        await bench.write(address, value)
        if way == "enable":
            assert await bench.until(bench.in_state(RESET), 3), "clearing enable did not reset"
            await bench.write(ADDR_CTRL, CTRL_ENABLE)
        assert await bench.until(bench.in_state(CAL_BAND), 5), f"{way} did not restart calibration"
        assert bench.last["osc_en"] == 1 or bench.history[-2]["state"] != CAL_BAND
    assert await bench.until(bench.flagged(CAL_FAIL), 1000)
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"


# drift since calibration (S3)

CROSSING_PARAMS = Path(__file__).resolve().parent


@cocotb.test()
async def relock_after_drift_since_calibration(dut):
    """Calibrated on a typical die at 1.89 V and -40 C, it relocks at 1.71 V and 125 C within
    2 us from the code that REFRESH counted on the drifted oscillator."""
    cold = Params.load(CROSSING_PARAMS / "params_tt_cold_1v89.json")
    hot = Params.load(CROSSING_PARAMS / "params_tt_hot_1v71.json")
    n = 16
    bench = Bench(dut, cold)
    locked, _ = await bench.lock_from_cold(n)
    assert locked, "no cold lock at 1.89 V and -40 C"
    band, code = await bench.cal()

    # the die swings to 1.71 V and 125 C with the loop closed
    bench.params = bench.loop.params = hot
    bench.loop.leakage_a = hot.leakage_a
    assert await bench.until(bench.locked, 2000), "no lock after the swing"
    await bench.cycles(100)
    await bench.write(ADDR_STATUS, ALL_FLAGS)
    await standby(bench, deep=False)
    stored_band, stored = await bench.cal()
    assert not stale(await bench.status()), "REFRESH marked the drifted code stale"
    await bench.cycles(40)
    start = len(bench.history)
    locked, us = await wake(bench)
    drift_lsb = lock_vctl(hot, band, n * hot.f_ref_hz)
    drift_lsb = (drift_lsb - hot.dac_v[code]) / hot.lsb_v if drift_lsb is not None else float("nan")
    dut._log.info(f"band {band}: code {code} at calibration, {stored} stored by REFRESH; the lock point "
                  f"after the swing is {drift_lsb:+.2f} LSB from the calibrated code; relock {us:.3f} us")
    record("relock_after_drift", relock_us=us, drift_lsb=drift_lsb, code=code, stored=stored)
    assert stored_band == band
    assert CAL_BAND not in {h["state"] for h in bench.history[start:]}, "the wake recalibrated"
    assert locked and us <= RELOCK_LIMIT_US, f"relock {us:.3f} us after the drift"
    assert not bench.enable_errors, f"enables wrong: {bench.enable_errors[:4]}"
