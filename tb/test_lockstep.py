#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_lockstep.py    RTL against the model's sequencer, every cycle
# ----------------------------------------------------------------------------

import copy
import pathlib
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT / "tb", ROOT):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import cocotb                                               # noqa: E402

from harness import (AUTO_RELOCK, BAND_OVERRIDE, BAND_SET, CODE_OVERRIDE, CODE_SET,  # noqa: E402
                     CTRL, DIVSEL, ENABLE, INJ_ENABLE, RUNNING, S_CALIBRATE, S_HOLD,
                     S_PUMP, S_SETTLED, S_TRACK, Bench, load_parameters)
from model.sequencer import STATE_NAMES, Sequencer, Synchroniser  # noqa: E402

TOP           = "injclock_logic"
MODULE        = "test_lockstep"
CORNERS       = ["tt", "ss", "ff"]

OUTPUTS       = ("band", "code", "nsel", "cp_en", "inj_en", "preset", "div_rst")
STATUS        = ("locked", "injecting", "cal_fail", "lock_fail", "state")

START_LIMIT   = 2500                # cycles from enable to injection
RELOCK_LIMIT  = 900
SETTLE        = 300
STEP_CYCLES   = 100                 # 1 us supply step
STEP_V        = 0.09
RETRY_CYCLES  = 2048
LOCK_TIMEOUT  = 2048
TRACK_PERIOD  = 4096


# ----------------------------------------------------------------------------
# Bench with the model alongside
# ----------------------------------------------------------------------------

class Lockstep(Bench):
    """The harness bench, with the model's synchroniser and sequencer fed the
    same lead, wide and register writes as the RTL. The first field that
    differs after an edge fails the case."""

    def __init__(self, dut, corner="tt", parameters=None):
        super().__init__(dut, corner, parameters)
        self.model = Sequencer()
        self.synchroniser = Synchroniser()
        self.compared = 0
        self.transitions = set()

    async def start(self):
        await super().start()
        self.compare(None)

    async def cycle(self):
        dut = self.dut
        synchronised = (bool(dut.lead_sync.value), bool(dut.wide_sync.value))
        await super().cycle()

        # the edge just applied, on the model
        sample = self.trace[-1]
        state = self.model.state
        used = self.synchroniser.step(sample.lead, sample.wide)
        self.model.step(*used)
        address, data, write = self._driven[0]
        if write:
            self.model.write(address, data)
        self.transitions.add((state, self.model.state))
        self.compare(synchronised, used)

    def compare(self, synchronised, used=None):
        dut, model = self.dut, self.model
        rows = [(name, int(getattr(dut, name).value), int(getattr(model, name)))
                for name in OUTPUTS + STATUS]
        if synchronised is not None:
            rows += [("lead_sync", int(synchronised[0]), int(used[0])),
                     ("wide_sync", int(synchronised[1]), int(used[1]))]
        for field, rtl, reference in rows:
            if rtl != reference:
                message = (f"cycle {self.cycle_count}: {field} is {rtl} in the RTL and "
                           f"{reference} in the model (RTL state {int(dut.state.value)}, "
                           f"model state {model.state_name})")
                self.misses.append(message)
                dut._log.error("first mismatch: %s", message)
                raise AssertionError(message)
        self.compared += 1

    def finish(self):
        moves = sorted(f"{STATE_NAMES[a]}>{STATE_NAMES[b]}" for a, b in self.transitions if a != b)
        self.dut._log.info("%s: %d edges compared, transitions %s", self.corner, self.compared,
                           " ".join(moves))
        super().finish()


def injecting(sample):
    return sample.status is not None and sample.status.injecting


def not_injecting(sample):
    return sample.status is not None and not sample.status.injecting


async def start_up(bench, ratio=8, ctrl=RUNNING):
    await bench.power_up(ratio, ctrl)
    sample = await bench.run_until(injecting, START_LIMIT)
    bench.check(sample is not None, f"no injection within {START_LIMIT} cycles")
    return sample


async def relock(bench, step_v):
    bench.supply_offset = step_v
    await bench.run(STEP_CYCLES)
    bench.supply_offset = 0.0
    await bench.run_until(not_injecting, 100)
    sample = await bench.run_until(injecting, RELOCK_LIMIT)
    bench.check(sample is not None, f"no relock within {RELOCK_LIMIT} cycles of a "
                f"{step_v * 1e3:+.0f} mV step")


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def start_and_relock(dut, corner):
    # cold start with its calibration, then one step each way
    bench = Lockstep(dut, corner)
    await start_up(bench)
    await bench.run(SETTLE)
    await relock(bench, +STEP_V)
    await bench.run(SETTLE)
    await relock(bench, -STEP_V)
    await bench.run(SETTLE)
    bench.finish()


@cocotb.test()
async def inj_enable_writes(dut):
    # cleared mid-calibration, in a tracking window and while locked, and
    # set again each time
    bench = Lockstep(dut, "tt")
    await bench.power_up(8)
    reached = await bench.run_until(
        lambda s: s.status is not None and s.status.state == S_CALIBRATE, START_LIMIT)
    bench.check(reached is not None, "no calibration")
    await bench.run(40)
    await bench.write(CTRL, ENABLE | AUTO_RELOCK)
    await bench.run(SETTLE)
    await bench.write(CTRL, RUNNING)
    bench.check(await bench.run_until(injecting, START_LIMIT) is not None,
                "no injection after inj_enable set")
    window = await bench.run_until(lambda s: not s.controls.cp_en, TRACK_PERIOD + SETTLE)
    bench.check(window is not None, "no tracking window")
    await bench.write(CTRL, ENABLE | AUTO_RELOCK)
    await bench.run(SETTLE)
    await bench.write(CTRL, RUNNING)
    bench.check(await bench.run_until(injecting, START_LIMIT) is not None,
                "no injection after the second write")
    await bench.run(SETTLE)
    await bench.write(CTRL, ENABLE | AUTO_RELOCK)
    await bench.run(SETTLE)
    await bench.write(CTRL, RUNNING)
    bench.check(await bench.run_until(injecting, START_LIMIT) is not None,
                "no injection after the third write")
    await bench.run(SETTLE)
    bench.finish()


@cocotb.test()
async def calibration_cannot_succeed(dut):
    # pulse a whole reference period early, so every code reads the same
    bench = Lockstep(dut, "tt")
    bench.delay_drift_s = -1 / bench.parameters.reference_hz
    await bench.power_up(8)
    failed = await bench.run_until(lambda s: s.status is not None and s.status.cal_fail,
                                   START_LIMIT + 2000)
    bench.check(failed is not None, "cal_fail not set")
    await bench.run(2 * RETRY_CYCLES + SETTLE)

    # loss of lock between retries
    for state in (S_CALIBRATE, S_HOLD):
        reached = await bench.run_until(
            lambda s: s.status is not None and s.status.state == state, RETRY_CYCLES + SETTLE)
        bench.check(reached is not None, f"state {state} not reached")
    await bench.run(SETTLE)
    bench.supply_offset = STEP_V
    await bench.run(STEP_CYCLES)
    bench.supply_offset = 0.0

    # and in the wait after the pump lock
    settled = await bench.run_until(
        lambda s: s.status is not None and s.status.state == S_SETTLED, RETRY_CYCLES)
    bench.check(settled is not None, "no pump lock after the loss")
    bench.supply_offset = -STEP_V
    await bench.run(STEP_CYCLES)
    bench.supply_offset = 0.0
    await bench.run(RETRY_CYCLES)
    bench.finish()


@cocotb.test()
async def overrides_and_ratio(dut):
    # held without injection, then code_override from the hold, a code_set
    # write slewed while injecting, a new ratio with code_override set in its
    # calibration, and both overrides from idle
    bench = Lockstep(dut, "tt")
    await bench.power_up(8, ENABLE | AUTO_RELOCK)
    held = await bench.run_until(
        lambda s: s.status is not None and s.status.state == S_HOLD and s.status.locked,
        START_LIMIT)
    bench.check(held is not None, "no lock without injection")
    await bench.write(CODE_SET, 70)
    await bench.write(CTRL, RUNNING | CODE_OVERRIDE)
    await bench.run(SETTLE)
    await bench.write(CODE_SET, 76)
    await bench.run(SETTLE)
    await bench.write(CTRL, RUNNING)
    await bench.run(100)

    await bench.write(DIVSEL, 0)
    reached = await bench.run_until(
        lambda s: s.status is not None and s.status.state == S_CALIBRATE, START_LIMIT)
    bench.check(reached is not None, "no calibration at N = 6")
    await bench.run(40)
    await bench.write(CODE_SET, bench.controls().code + 3)
    await bench.write(CTRL, RUNNING | CODE_OVERRIDE)
    await bench.run(SETTLE)

    await bench.write(BAND_SET, bench.controls().band)
    await bench.write(CTRL, 0)
    await bench.write(CTRL, RUNNING | BAND_OVERRIDE | CODE_OVERRIDE)
    bench.check(await bench.run_until(injecting, START_LIMIT) is not None,
                "no injection with both overrides")
    await bench.run(SETTLE)
    await bench.write(CTRL, 0)
    await bench.run(50)
    bench.finish()


@cocotb.test()
async def loss_without_relock(dut):
    # auto_relock clear: locked drops and comes back with injection kept
    bench = Lockstep(dut, "tt")
    await start_up(bench, ctrl=ENABLE | INJ_ENABLE)
    await bench.run(SETTLE)
    bench.supply_offset = STEP_V
    await bench.run(STEP_CYCLES)
    bench.supply_offset = 0.0
    begin = len(bench.trace)
    await bench.run(3 * SETTLE)
    statuses = [s.status for s in bench.trace[begin:] if s.status is not None]
    bench.check(any(not s.locked for s in statuses), "lock never lost")
    bench.check(statuses[-1].locked and statuses[-1].injecting, f"final status {statuses[-1]}")
    bench.finish()


@cocotb.test()
async def unreachable_band(dut):
    # every band flat in vctrl, so each pump lock times out and moves the band
    parameters = copy.deepcopy(load_parameters("tt"))
    middle = len(parameters.ring_vctrl_v) // 2
    parameters.ring_hz = [[row[middle]] * len(row) for row in parameters.ring_hz]
    bench = Lockstep(dut, "tt", parameters)
    await bench.power_up(8)
    await bench.run(400 + 4 * (2048 + 40))
    status = bench.status()
    bench.check(status is not None and status.lock_fail, f"lock_fail not set: {status}")
    bench.finish()


@cocotb.test()
async def lock_fail_then_lock(dut):
    # the supply pulled down through two pump time-outs, then released
    bench = Lockstep(dut, "tt")
    await bench.power_up(8)
    pump = await bench.run_until(
        lambda s: s.status is not None and s.status.state == S_PUMP, START_LIMIT)
    bench.check(pump is not None, "no pump lock attempt")
    bench.supply_offset = -0.3
    failed = await bench.run_until(lambda s: s.status is not None and s.status.lock_fail,
                                   3 * LOCK_TIMEOUT)
    bench.check(failed is not None, "lock_fail not set")
    bench.supply_offset = 0.0
    bench.check(await bench.run_until(injecting, 2 * LOCK_TIMEOUT) is not None,
                "no injection after the supply returned")
    status = bench.status()
    bench.check(status is not None and not status.lock_fail, f"lock_fail kept: {status}")
    await bench.run(SETTLE)
    bench.finish()


@cocotb.test()
async def tracking_to_range_end(dut):
    # The code is slewed to 2 under code_override while the pulse delay is
    # drifted by the same amount, so the ring stays put. Three more LSB of
    # drift then walk the tracking windows to code 0, which calibrates.
    bench = Lockstep(dut, "tt")
    p = bench.parameters
    sample = await start_up(bench)
    if sample is None:
        bench.finish()
    await bench.run(SETTLE)
    start = bench.controls().code
    await bench.write(CODE_SET, 2)
    await bench.write(CTRL, RUNNING | CODE_OVERRIDE)
    for _ in range(start + SETTLE):
        bench.delay_drift_s = p.pulse_delay(start) - p.pulse_delay(bench.controls().code)
        await bench.cycle()
    base = bench.delay_drift_s
    for k in range(SETTLE):
        bench.delay_drift_s = base + 3 * bench.lsb_s() * (k + 1) / SETTLE
        await bench.cycle()
    await bench.write(CTRL, RUNNING)
    begin = len(bench.trace)
    await bench.run(2 * TRACK_PERIOD + SETTLE)
    states = bench.states(begin)
    bench.check(any(a == S_TRACK and b == S_CALIBRATE for a, b in zip(states, states[1:])),
                "no calibration from a tracking window")
    bench.finish()


@cocotb.test()
async def tracking_held_off(dut):
    # A step inside the lock range against lead's sign at rest, due to hold
    # off a window. The arbiter's balance is then moved across the null, so
    # that the rest sign learnt at the last window is wrong, and the next
    # interval must open the window regardless.
    bench = Lockstep(dut, "tt")
    p = bench.parameters
    await start_up(bench)
    window = await bench.run_until(lambda s: not s.controls.cp_en, TRACK_PERIOD + SETTLE)
    bench.check(window is not None, "no tracking window")
    await bench.run(TRACK_PERIOD - 60)
    rest = bench.trace[-1].lead
    table = zip(p.injection_error_s, p.injection_correction_s)
    if rest:
        detuning = -max(-c for e, c in table if e > 0) * p.reference_hz
    else:
        detuning = max(c for e, c in table if e < 0) * p.reference_hz
    bench.supply_offset = 0.9 * detuning * p.vdd / p.supply_sensitivity
    deferred = 0
    for _ in range(2000):
        await bench.cycle()
        deferred += bench.model.deferred
    bench.check(deferred > 0, "no window held off in the step")
    bench.supply_offset = 0.0
    await bench.run(SETTLE)

    p.arbiter_offset_s = (10e-12 if not rest else -10e-12) + p.arbiter_offset_s
    forced = 0
    for _ in range(3 * TRACK_PERIOD):
        forcing = bench.model.deferred and bench.model.timer == TRACK_PERIOD - 1
        await bench.cycle()
        forced += forcing and bench.model.state == S_TRACK
    bench.check(forced > 0, "no window opened after a whole interval held off")
    bench.finish()


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + children.ru_utime


def main():
    from cocotb_tools.runner import get_runner

    work = ROOT / "build" / "lockstep"
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOP,
                     build_dir=work / "sim", always=True, timescale=("1ns", "1ps"),
                     log_file=work / "build.log")
        runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=work / "sim",
                    test_dir=work, results_xml=str(results), log_file=work / "cases.log",
                    seed=1, extra_env={"LOGIC_PARAMETERS": str(ROOT / "tests" / "cases")})
    except SystemExit as error:
        print(f"lockstep failed: simulator exited with {error.code}, see {work / 'cases.log'}")
        return 1
    except subprocess.CalledProcessError as error:
        print(f"lockstep failed: build failed ({error.returncode}), see {work / 'build.log'}")
        return 1

    if not results.exists():
        print(f"lockstep failed: no results in {results}")
        return 1
    cases, misses = 0, []
    for case in ElementTree.parse(results).iter("testcase"):
        cases += 1
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if failure is not None:
            lines = (failure.get("message") or failure.text or "failed").strip().splitlines()
            misses.append((case.get("name"), lines[0] if lines else "failed"))
    for name, message in misses:
        print(f"miss: {name}: {message}")
    print(f"failures = {len(misses)}")
    print(f"cases = {cases}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 1 if misses or cases == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
