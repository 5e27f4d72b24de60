# ----------------------------------------------------------------------------
# test_logic.py    self-checking cases of the logic around the plant
# ----------------------------------------------------------------------------

import copy
import math

import cocotb
from cocotb.triggers import Timer

from harness import (AUTO_RELOCK, BAND, BAND_OVERRIDE, BAND_SET, CODE, CODE_OVERRIDE,
                     CODE_SET, CTRL, DIVSEL, ENABLE, RUNNING, S_CALIBRATE, S_HOLD,
                     S_LOCKED, S_PUMP, S_SEARCH, S_SETTLE, Bench, finite, load_parameters)

COLD_START_LIMIT = 2500             # cycles from enable to injection
RELOCK_LIMIT     = 800              # 8 us from the step's end
SETTLE           = 300              # cycles after lock before the locked checks
WINDOW           = 4096
TRACK_WINDOWS    = 6                # windows watched without drift
WALK_LIMIT       = 4                # LSB from the calibrated code
LOCK_ERROR_S     = 25e-12
MISALIGNMENT_S   = 20e-12           # residual of the spur budget
SKIP_MARGIN      = 1.5              # c(e* + D) over D at a window
BALANCE_LSB      = 1.5              # held error from lead's balance, in LSB
CORNERS          = ["tt", "ss", "ff"]


# ----------------------------------------------------------------------------
# Shared steps
# ----------------------------------------------------------------------------

def injecting(sample):
    return sample.status is not None and sample.status.injecting


async def cold_start(bench, ratio=8, ctrl=RUNNING):
    await bench.power_up(ratio, ctrl)
    begin = bench.cycle_count
    sample = await bench.run_until(injecting, COLD_START_LIMIT)
    bench.check(sample is not None, f"no injection lock within {COLD_START_LIMIT} cycles")
    if sample is not None:
        bench.dut._log.info("%s N = %d: injecting after %d cycles, band %d, code %d",
                            bench.corner, ratio, sample.cycle - begin,
                            sample.controls.band, sample.controls.code)
    return sample


async def check_locked(bench, ratio, cycles=SETTLE):
    """Locked with injection and a calibrated code, then the read-back."""
    await bench.run(cycles)
    p = bench.parameters
    tail = bench.trace[-64:]
    status = bench.status()
    bench.check(status is not None and status.locked and status.injecting,
                f"not locked with injection: {status}")
    bench.check(status is not None and not status.cal_fail and not status.lock_fail,
                f"failure flag set: {status}")
    bench.check(bench.plant.locked_injection, "plant not injection locked")
    worst = max((abs(s.error_s - p.pump_null_s) for s in tail if s.controls.cp_en),
                default=math.inf)
    bench.check(worst < LOCK_ERROR_S, f"lock error {worst * 1e12:.1f} ps from the pump null")
    centre = bench.plant.injection_centre_s
    pulls = [abs(s.pulled_s - centre) for last, s in zip(tail, tail[1:])
             if last.controls.inj_en and finite(s.pulled_s)]
    pull = max(pulls, default=math.inf)
    bench.check(pull < MISALIGNMENT_S,
                f"ring {pull * 1e12:.1f} ps from the injection's stable point after a pulse")
    grid = p.ring_vctrl_v
    bench.check(grid[0] <= tail[-1].vctrl <= grid[-1],
                f"vctrl {tail[-1].vctrl:.3f} V outside the ring's window")
    bench.check(tail[-1].controls.ratio == ratio, f"divide ratio {tail[-1].controls.ratio}")
    band = await bench.read(BAND)
    code = await bench.read(CODE)
    controls = bench.trace[-1].controls
    bench.check(band == controls.band and code == controls.code,
                f"read-back band {band} code {code} against {controls.band} {controls.code}")


def windows(trace):
    """Cycles of the skipped pulses: pump and injection dropped together from lock."""
    return [s.cycle for last, s in zip(trace, trace[1:])
            if last.controls.cp_en and last.controls.inj_en
            and not s.controls.cp_en and not s.controls.inj_en]


def injection_breaks(trace):
    """Cycles with injection off other than the skipped pulse of a window."""
    skipped = set(windows(trace))
    return [s.cycle for s in trace[1:] if not s.controls.inj_en and s.cycle not in skipped]


def check_decisions(bench, trace):
    """Each window moves the code by the comparison after its skipped pulse:
    down when that comparison read lead, up otherwise."""
    index = {s.cycle: k for k, s in enumerate(trace)}
    for cycle in windows(trace):
        k = index[cycle]
        if k < 1 or k + 8 >= len(trace):
            continue
        free = trace[k + 1]
        moved = trace[k + 8].controls.code - trace[k - 1].controls.code
        bench.check(moved == (-1 if free.lead else 1),
                    f"window at cycle {cycle} moved the code by {moved} after a "
                    f"free comparison of {free.error_s * 1e12:.1f} ps")


def steady(trace, state):
    """Samples in a state with both neighbours in it too, which keeps clear of
    the cycle by which the status read lags the outputs."""
    inside = [s.status is not None and s.status.state == state for s in trace]
    return [s for k, s in enumerate(trace[1:-1], 1)
            if inside[k - 1] and inside[k] and inside[k + 1]]


def lock_range(bench, fast=True):
    """Detuning that the injection still corrects, as a fraction. A fast ring
    reaches the pulse early, where the correction is positive, and a slow one
    late, where it is negative."""
    p = bench.parameters
    table = zip(p.injection_error_s, p.injection_correction_s)
    if fast:
        return max(c for e, c in table if e < 0) * p.reference_hz
    return max(-c for e, c in table if e > 0) * p.reference_hz


def skip_margin(bench, drift):
    """c(e* + D) / D for a ring drifting by drift (positive: fast) in a
    reference period, with e* the error at which the correction c(e*) holds
    that drift, nearest the injection's stable point. None where no error of
    the table holds it."""
    plant = bench.plant
    period = bench.ring_period_s()
    sign = 1 if drift > 0 else -1
    error = plant.injection_centre_s
    step = 0.1e-12
    while abs(error - plant.injection_centre_s) < period / 4:
        if sign * plant.correction(error, period) >= abs(drift):
            return sign * plant.correction(error - drift, period) / abs(drift)
        error -= sign * step
    return None


# ----------------------------------------------------------------------------
# Start-up and calibration
# ----------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(corner=CORNERS, ratio=[6, 7, 8])
async def cold_start_case(dut, corner, ratio):
    bench = Bench(dut, corner)
    await cold_start(bench, ratio)
    await check_locked(bench, ratio)
    bench.finish()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def calibration_passes(dut, corner):
    bench = Bench(dut, corner)
    begin = len(bench.trace)
    sample = await cold_start(bench)
    states = bench.states(begin)
    entries = sum(1 for a, b in zip(states, states[1:]) if b == S_CALIBRATE and a != S_CALIBRATE)
    bench.check(entries == 1, f"{entries} calibration tries")
    calibrating = steady(bench.trace[begin:], S_CALIBRATE)
    bench.check(all(not s.controls.cp_en for s in calibrating),
                "pump running during calibration")
    codes = [s.controls.code for s in calibrating if s.controls.inj_en]
    bench.check(bool(codes) and codes[0] == 64, "calibration does not start at mid-scale")

    # with the pump held, the final code puts the comparison at lead's balance
    p = bench.parameters
    balance = p.pump_null_s + p.arbiter_offset_s
    final = [s for s in calibrating[-16:] if s.controls.code == calibrating[-1].controls.code]
    miss = max((abs(s.error_s - balance) for s in final), default=math.inf)
    bench.check(miss < BALANCE_LSB * bench.lsb_s(),
                f"held error {miss * 1e12:.1f} ps from lead's balance at code "
                f"{calibrating[-1].controls.code if calibrating else None}")
    if sample is not None:
        await check_locked(bench, 8)
    bench.finish()


def band_edge_parameters(parameters, ratio=8, flatten=0.2, spread=0.95, depth=0.7):
    """A ring that barely slows below vmid, with band steps widened by
    spread per band, scaled so that the target lies depth of the way down
    the gap between a band and the next slower one. That band reads fast at
    vmid and by more than 3 % at vlow, and cannot slow to the target even at
    0 V, while the next one reaches it above vmid. Returns the band and the
    parameters, or None."""
    p = copy.deepcopy(parameters)
    target = ratio * p.reference_hz
    middle = [p.ring_frequency(b, p.vmid_v) * spread ** b for b in range(len(p.ring_hz))]
    p.ring_hz = [[m + flatten * (f * spread ** b - m) if v < p.vmid_v else f * spread ** b
                  for v, f in zip(p.ring_vctrl_v, row)]
                 for b, (m, row) in enumerate(zip(middle, p.ring_hz))]
    for band in range(4, len(middle) - 4):
        level = middle[band] - depth * (middle[band] - middle[band + 1])
        scale = target / level
        fast_at_vlow = p.ring_frequency(band, p.vlow_v) * scale > target * 1.03
        stuck = p.ring_frequency(band, 0.0) * scale > target
        reaches = p.ring_frequency(band + 1, p.ring_vctrl_v[-1]) * scale > target
        if fast_at_vlow and stuck and reaches:
            p.ring_hz = [[f * scale for f in row] for row in p.ring_hz]
            return band, p
    return None, p


@cocotb.test()
async def target_at_band_edge(dut):
    # The search ends on a band that is fast at vmid and cannot slow to the
    # target, and the test at vlow must move to the next slower band.
    band, parameters = band_edge_parameters(load_parameters("tt"))
    bench = Bench(dut, "tt", parameters)
    if not bench.check(band is not None, "no band of the tt table fits the case"):
        bench.finish()
    begin = len(bench.trace)
    sample = await cold_start(bench)
    bench.check(sample is not None and sample.controls.band == band + 1,
                f"band {sample.controls.band if sample else None}, expected {band + 1}")
    states = bench.states(begin)
    pumps = sum(1 for a, b in zip(states, states[1:]) if b == S_PUMP and a != S_PUMP)
    bench.check(pumps == 1, f"{pumps} lock attempts")
    if sample is not None:
        await check_locked(bench, 8)
    bench.finish()


def fast_band_parameters(parameters, fast, ratio=8, margin=0.01):
    """The tt ring scaled so that one band runs fast by the fraction fast at
    vmid, the next slower band is slow there by more than margin, and the
    band reaches the target at vlow. The search must end on that band and
    the test at vlow keep it. Returns the band and the parameters, or None."""
    target = ratio * parameters.reference_hz
    for band in range(4, len(parameters.ring_hz) - 4):
        scale = target * (1 + fast) / parameters.ring_frequency(band, parameters.vmid_v)
        slower = parameters.ring_frequency(band + 1, parameters.vmid_v) * scale
        reaches = parameters.ring_frequency(band, parameters.vlow_v) * scale < target
        if slower < target * (1 - margin) and reaches:
            p = copy.deepcopy(parameters)
            p.ring_hz = [[f * scale for f in row] for row in p.ring_hz]
            return band, p
    return None, parameters


@cocotb.test()
@cocotb.parametrize(fast=[0.01, 0.03])
async def search_reads_fast_ring(dut, fast):
    # Every search step pulses div_rst, and the PFD is held with the divider,
    # so a ring only a little fast must still read fast at its band.
    band, parameters = fast_band_parameters(load_parameters("tt"), fast)
    bench = Bench(dut, "tt", parameters)
    if not bench.check(band is not None, "no band of the tt table fits the case"):
        bench.finish()
    begin = len(bench.trace)
    sample = await cold_start(bench)
    settled = [s.controls.band for s in bench.trace[begin:]
               if s.status is not None and s.status.state == S_SETTLE]
    bench.check(settled[:1] == [band],
                f"search and test at vlow ended on band {settled[:1]}, expected {band}")
    bench.check(sample is not None and sample.controls.band == band,
                f"band {sample.controls.band if sample else None}, expected {band}")
    if sample is not None:
        await check_locked(bench, 8)
    bench.finish()


@cocotb.test()
async def calibration_cannot_succeed(dut):
    # The pulse delay is moved a whole reference period early, far outside
    # the code's range. The plant fires no pulse before the start of its
    # cycle, so every code gives the same pulse and the same majority.
    bench = Bench(dut, "tt")
    bench.delay_drift_s = -1 / bench.parameters.reference_hz
    await bench.power_up(8)
    failed = await bench.run_until(lambda s: s.status is not None and s.status.cal_fail,
                                   COLD_START_LIMIT + 2000)
    bench.check(failed is not None, "cal_fail not set")
    begin = len(bench.trace)
    await bench.run(2 * 2048 + 1200)
    trace = bench.trace[begin:]
    states = [s.status.state for s in trace if s.status is not None]
    starts = [s.cycle for s, t in zip(trace, trace[1:])
              if s.status is not None and t.status is not None
              and t.status.state == S_CALIBRATE and s.status.state == S_HOLD]
    bench.check(len(starts) >= 2, f"{len(starts)} retries in {len(trace)} cycles")
    holds = [b - a for a, b in zip(starts, starts[1:])]
    bench.check(all(2048 <= h <= 2048 + 1000 for h in holds), f"retry spacing {holds}")
    bench.check(S_LOCKED not in states, "injecting although calibration cannot pass")
    held = steady(trace, S_HOLD)
    bench.check(all(s.controls.cp_en and not s.controls.inj_en for s in held),
                "pump held or injection on between retries")
    bench.check(all(s.status.locked and s.status.cal_fail for s in held),
                "pump loop not locked between retries")
    bench.check(all(not s.wide for s in held), "wide set between retries")
    bench.finish()


# ----------------------------------------------------------------------------
# Loss of lock and relock
# ----------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(corner=CORNERS, step_v=[0.09, -0.09])
async def supply_step_relock(dut, corner, step_v):
    bench = Bench(dut, corner)
    await cold_start(bench)
    await bench.run(SETTLE)
    writes = bench.writes
    bench.supply_offset = step_v
    begin = len(bench.trace)
    await bench.run(100)
    bench.supply_offset = 0.0
    end = bench.cycle_count
    lost = injection_breaks(bench.trace[begin:])
    bench.check(bool(lost), "injection stayed on through the supply step")
    if injecting(bench.trace[-1]):
        await bench.run_until(lambda s: not injecting(s), 100)
    sample = await bench.run_until(injecting, RELOCK_LIMIT - (bench.cycle_count - end))
    bench.check(sample is not None, f"no injection lock within {RELOCK_LIMIT} cycles of the step")
    if sample is not None:
        dut._log.info("%s %+.0f mV: injecting %.2f us after the step's end",
                      corner, step_v * 1e3, (sample.cycle - end) / 100)
    bench.check(bench.writes == writes, "register written during relock")
    await check_locked(bench, 8)
    bench.finish()


@cocotb.test()
async def unreachable_band(dut):
    # Every band at one frequency whatever vctrl, so that 800 MHz falls
    # between two bands. Each time-out moves the band one step toward the
    # last majority, the second sets lock_fail, and the retries go on.
    parameters = copy.deepcopy(load_parameters("tt"))
    middle = len(parameters.ring_vctrl_v) // 2
    parameters.ring_hz = [[row[middle]] * len(row) for row in parameters.ring_hz]
    bench = Bench(dut, "tt", parameters)
    target = 8 * parameters.reference_hz
    await bench.power_up(8)
    await bench.run(400 + 4 * (2048 + 40))
    episodes = []
    for sample in bench.trace:
        if sample.status is not None and sample.status.state == S_PUMP:
            if not episodes or episodes[-1] != sample.controls.band:
                episodes.append(sample.controls.band)
    bench.check(len(episodes) >= 4, f"{len(episodes)} lock attempts")
    for band, following in zip(episodes, episodes[1:]):
        fast = parameters.ring_hz[band][0] > target
        bench.check(following == band + (1 if fast else -1),
                    f"band {band} ({'fast' if fast else 'slow'}) followed by {following}")
    status = bench.status()
    bench.check(status is not None and not status.locked and status.lock_fail,
                f"final status {status}")
    bench.check(S_LOCKED not in bench.states(), "lock claimed with no band in reach")
    bench.finish()


# ----------------------------------------------------------------------------
# Injection enable from the host
# ----------------------------------------------------------------------------

async def toggle_inj_enable(dut, moment):
    bench = Bench(dut, "tt")
    await bench.power_up(8)
    if moment == "calibration":
        reached = await bench.run_until(
            lambda s: s.status is not None and s.status.state == S_CALIBRATE, COLD_START_LIMIT)
        bench.check(reached is not None, "no calibration")
        await bench.run(40)
    else:
        await bench.run_until(injecting, COLD_START_LIMIT)
        await bench.run(100)

    await bench.write(CTRL, ENABLE | AUTO_RELOCK)
    await bench.run(2)
    begin = len(bench.trace)
    await bench.run(WINDOW + 200)
    held = bench.trace[begin:]
    bench.check(all(not s.controls.inj_en for s in held), "injection on after inj_enable cleared")
    bench.check(all(s.controls.cp_en for s in held), "pump held after inj_enable cleared")
    codes = {s.controls.code for s in held}
    bench.check(len(codes) == 1, f"code moved while frozen: {sorted(codes)}")
    status = bench.status()
    bench.check(status.locked and not status.cal_fail and status.state == S_HOLD,
                f"status with injection disallowed {status}")

    await bench.write(CTRL, RUNNING)
    begin = len(bench.trace)
    sample = await bench.run_until(injecting, 1200)
    bench.check(sample is not None, "no injection after inj_enable set")
    bench.check(S_CALIBRATE in bench.states(begin), "no calibration after inj_enable set")
    await check_locked(bench, 8)
    bench.finish()


@cocotb.test()
async def inj_enable_cleared_in_calibration(dut):
    await toggle_inj_enable(dut, "calibration")


@cocotb.test()
async def inj_enable_cleared_while_locked(dut):
    await toggle_inj_enable(dut, "locked")


@cocotb.test()
async def overrides_and_read_back(dut):
    bench = Bench(dut, "tt")
    sample = await cold_start(bench)
    if sample is None:
        bench.finish()
    band, code = sample.controls.band, sample.controls.code

    await bench.write(BAND_SET, band)
    await bench.write(CODE_SET, code)
    settings = RUNNING | BAND_OVERRIDE | CODE_OVERRIDE
    await bench.write(CTRL, 0)
    await bench.write(CTRL, settings)
    values = [await bench.read(address) for address in (CTRL, DIVSEL, BAND_SET, CODE_SET)]
    bench.check(values == [settings, 2, band, code], f"read-back {values}")

    begin = len(bench.trace)
    sample = await bench.run_until(injecting, COLD_START_LIMIT)
    bench.check(sample is not None, "no injection lock with both overrides")
    states = set(bench.states(begin))
    bench.check(not states & {S_SEARCH, S_CALIBRATE}, f"search or calibration ran: {states}")
    bench.check(all(s.controls.band == band for s in bench.trace[begin:]), "band left band_set")
    await check_locked(bench, 8, cycles=WINDOW + 200)
    codes = {s.controls.code for s in bench.trace[-WINDOW:]}
    bench.check(codes == {code}, f"code moved under code_override: {sorted(codes)}")

    # a new ratio restarts the sequence
    await bench.write(CTRL, RUNNING)
    await bench.write(DIVSEL, 0)
    begin = len(bench.trace)
    await bench.run(40)
    bench.check(S_SEARCH in bench.states(begin), "no restart after a divsel write")
    bench.finish()


# ----------------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def tracking_follows_drift(dut, corner):
    bench = Bench(dut, corner)
    await cold_start(bench)
    await bench.run(SETTLE)
    start_code = bench.trace[-1].controls.code
    lsb = bench.lsb_s()
    drift = 4 * lsb
    supply = 0.02
    cycles = 7 * WINDOW
    begin = len(bench.trace)
    for k in range(cycles):
        bench.delay_drift_s = drift * k / cycles
        bench.supply_offset = supply * k / cycles
        await bench.cycle()
    await bench.run(WINDOW)
    trace = bench.trace[begin:]
    check_decisions(bench, trace)
    bench.check(not injection_breaks(trace), "injection dropped while tracking")
    bench.check(all(s.status.locked for s in trace if s.status is not None), "loss of lock")
    moved = start_code - trace[-1].controls.code
    bench.check(abs(moved - drift / lsb) <= 2,
                f"code moved {moved} for {drift / lsb:.1f} LSB of drift")
    bench.check(bench.plant.locked_injection, "plant not injection locked after the ramp")
    bench.finish()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def tracking_holds_without_drift(dut, corner):
    # The calibrated code may lie a few LSB from the tracking balance, so the
    # first windows can move it one way. Without drift the code must then
    # dither, where a walk moves it the same way in every window.
    bench = Bench(dut, corner)
    await cold_start(bench)
    start_code = bench.trace[-1].controls.code
    begin = len(bench.trace)
    await bench.run(TRACK_WINDOWS * WINDOW + 100)
    trace = bench.trace[begin:]
    found = windows(trace)
    bench.check(len(found) == TRACK_WINDOWS,
                f"{len(found)} tracking windows in {len(trace)} cycles")
    spacing = {b - a for a, b in zip(found, found[1:])}
    bench.check(spacing <= {WINDOW}, f"window spacing {sorted(spacing)}")
    check_decisions(bench, trace)
    index = {s.cycle: k for k, s in enumerate(trace)}
    moves = [trace[min(index[c] + 8, len(trace) - 1)].controls.code
             - trace[index[c] - 1].controls.code for c in found if index[c] >= 1]
    bench.check(len(moves) >= 2 and moves[-1] != moves[-2],
                f"code still moving one way after {len(moves)} windows: {moves}")
    codes = [s.controls.code for s in trace]
    bench.check(max(abs(c - start_code) for c in codes) <= WALK_LIMIT,
                f"code walked from {start_code} to {min(codes)}..{max(codes)}")
    bench.check(not injection_breaks(trace), "injection dropped")
    bench.finish()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def small_step_in_window(dut, corner):
    # A supply step inside the injection's lock range, with a window while the
    # pump is still removing it. The ring must stay on the same crossing.
    bench = Bench(dut, corner)
    p = bench.parameters
    await cold_start(bench)
    first = await bench.run_until(lambda s: not s.controls.cp_en and not s.controls.inj_en,
                                  WINDOW + 300)
    bench.check(first is not None, "no tracking window")
    await bench.run(WINDOW - 80)
    step = 0.8 * lock_range(bench) * p.vdd / p.supply_sensitivity
    bench.supply_offset = step
    begin = len(bench.trace)
    await bench.run(1500)
    trace = bench.trace[begin:]
    bench.check(len(windows(trace)) == 1, "no window in the step's decay")
    quarter = bench.ring_period_s() / 4
    centre = bench.plant.injection_centre_s
    pulls = [abs(s.pulled_s - centre) for s in trace if finite(s.pulled_s)]
    bench.check(max(pulls) < quarter, f"pull of {max(pulls) * 1e12:.0f} ps")
    errors = [s.error_s for s in trace]
    jump = max(abs(b - a) for a, b in zip(errors, errors[1:]))
    bench.check(jump < quarter, f"error jumped {jump * 1e12:.0f} ps between comparisons")
    bench.check(not injection_breaks(trace), "injection dropped")
    bench.check(all(not s.wide for s in trace), "wide set")
    bench.finish()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, direction=["against", "along"])
async def step_during_tracking(dut, corner, direction):
    # A supply step at 0.9 of the lock range, 60 cycles before a window is
    # due. Against lead's sign at rest the pump's pull-in shows on lead, and
    # the window must wait for it. With that sign lead shows nothing.
    bench = Bench(dut, corner)
    p = bench.parameters
    await cold_start(bench)
    first = await bench.run_until(lambda s: not s.controls.cp_en and not s.controls.inj_en,
                                  WINDOW + 300)
    if not bench.check(first is not None, "no tracking window"):
        bench.finish()
    await bench.run(WINDOW - 200)
    rest = bench.trace[-1].lead
    bench.check(all(s.lead == rest for s in bench.trace[-100:]), "lead not steady before the step")
    await bench.run(140)
    due = first.cycle + WINDOW

    # lead reads an early divided clock, so a fast ring sets it
    fast = (not rest) == (direction == "against")
    detuning = 0.9 * lock_range(bench, fast) * (1 if fast else -1)
    bench.supply_offset = detuning * p.vdd / p.supply_sensitivity
    begin = len(bench.trace)
    offsets = []
    for _ in range(3000):
        await bench.cycle()
        sample = bench.trace[-1]
        offsets.append(bench.plant.phase - sample.controls.ratio * bench.plant.reference_s
                       * p.reference_hz)
    trace = bench.trace[begin:]

    # every phase held: the ring keeps its count of cycles against the reference
    quarter = bench.ring_period_s() / 4
    bench.check(max(offsets) - min(offsets) < 0.25,
                f"ring moved {max(offsets) - min(offsets):.2f} cycles against the reference")
    centre = bench.plant.injection_centre_s
    pulls = [abs(s.pulled_s - centre) for s in trace if finite(s.pulled_s)]
    bench.check(max(pulls) < quarter, f"pull of {max(pulls) * 1e12:.0f} ps")
    bench.check(not injection_breaks(trace), "injection dropped")
    bench.check(all(not s.wide for s in trace), "wide set")
    bench.check(all(s.status.locked for s in trace if s.status is not None), "loss of lock")

    # held off while lead kept the sign against its rest, read through the
    # synchroniser (a comparison reaches the sequencer three edges later)
    found = windows(trace)
    index = {s.cycle: k for k, s in enumerate(trace)}
    for cycle in found:
        k = index[cycle]
        read = [s.lead for s in trace[max(k - 7, 0):k - 3]]
        bench.check(not (len(read) == 4 and all(lead != rest for lead in read)),
                    f"window at cycle {cycle} opened after four comparisons against rest")
    if direction == "against":
        pulled_in = [s.cycle for s in trace if s.lead != rest]
        bench.check(bool(pulled_in) and pulled_in[0] < due < pulled_in[-1],
                    "no window due while lead read against rest")
        bench.check(bool(found) and found[0] > due, f"windows at {found}, due at {due}")

    # the injection table's margin at the detuning each window met
    for cycle in found:
        sample = trace[index[cycle]]
        drift = bench.detuning(sample) / p.reference_hz
        margin = skip_margin(bench, drift)
        dut._log.info("%s %s: window at cycle %d, due at %d, drift %.1f ps, margin %s",
                      corner, direction, cycle, due, drift * 1e12,
                      margin if margin is None else f"{margin:.2f}")
        bench.check(margin is not None and margin > SKIP_MARGIN,
                    f"window at cycle {cycle} met {drift * 1e12:.1f} ps of drift a period, "
                    f"c(e* + D) / D = {margin if margin is None else round(margin, 2)}")
    bench.finish()


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

@cocotb.test()
async def reset_mid_calibration(dut):
    bench = Bench(dut, "tt")
    await bench.power_up(8)
    reached = await bench.run_until(
        lambda s: s.status is not None and s.status.state == S_CALIBRATE, COLD_START_LIMIT)
    bench.check(reached is not None, "no calibration")
    await bench.run(30)

    dut.rst_n.value = 0
    await Timer(1, "ns")
    controls = bench.controls()
    bench.check((controls.band, controls.code, controls.nsel, controls.cp_en, controls.inj_en,
                 controls.preset, controls.div_rst) == (16, 64, 2, False, False, 1, False),
                f"outputs in reset {controls}")
    await bench.run(3)
    dut.rst_n.value = 1
    await bench.run(3)
    bench.check(await bench.read(CTRL) == 0, "ctrl not cleared by reset")
    await bench.run(50)
    bench.check(all(s.status.state == 0 for s in bench.trace[-50:] if s.status is not None),
                "sequencer left idle without enable")

    await bench.write(CTRL, RUNNING)
    sample = await bench.run_until(injecting, COLD_START_LIMIT)
    bench.check(sample is not None, "no injection lock after reset")
    await check_locked(bench, 8)
    bench.finish()
