# ----------------------------------------------------------------------------
# harness.py    logic closed around the phase-domain plant
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import sys
from dataclasses import dataclass

from cocotb.triggers import Timer

ROOT = pathlib.Path(__file__).resolve().parent.parent
if sys.path[:1] != [str(ROOT)]:
    sys.path.insert(0, str(ROOT))

from model.parameters import Parameters          # noqa: E402
from model.plant import Plant                    # noqa: E402
from model.signals import Controls               # noqa: E402

# ----------------------------------------------------------------------------
# Registers
# ----------------------------------------------------------------------------

CTRL, DIVSEL, BAND_SET, CODE_SET, STATUS, BAND, CODE = range(7)

ENABLE        = 0x01
INJ_ENABLE    = 0x02
AUTO_RELOCK   = 0x04
BAND_OVERRIDE = 0x08
CODE_OVERRIDE = 0x10
RUNNING       = ENABLE | INJ_ENABLE | AUTO_RELOCK

S_IDLE, S_PRESET, S_SEARCH, S_FINAL, S_SETTLE, S_PUMP, S_CALIBRATE, S_LOCKED, \
    S_TRACK, S_HOLD, S_SETTLED = range(11)

PERIOD_NS = 10
DRIVE_NS  = 1                       # lead and wide change this long after the edge


def parameters_path(corner):
    folder = pathlib.Path(os.environ.get("LOGIC_PARAMETERS", ROOT / "tests" / "cases"))
    return folder / f"parameters_{corner}.json"


def load_parameters(corner):
    path = parameters_path(corner)
    if not path.exists():
        raise FileNotFoundError(f"fitted parameters missing: {path}")
    return Parameters.load(path)


@dataclass
class Status:
    locked:    bool
    injecting: bool
    cal_fail:  bool
    lock_fail: bool
    state:     int

    @classmethod
    def decode(cls, value):
        return cls(bool(value & 1), bool(value & 2), bool(value & 4), bool(value & 8),
                   value >> 4)


@dataclass
class Sample:
    cycle:    int
    controls: Controls
    error_s:  float
    lead:     bool
    wide:     bool
    vctrl:    float
    ring_hz:  float
    pulled_s: float
    status:   Status


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:
    """One reference cycle per call of cycle(): the controls that the logic
    set after the last edge drive one plant step, the edge is applied, and the
    step's comparison is driven on lead and wide just after it."""

    def __init__(self, dut, corner="tt", parameters=None):
        self.dut = dut
        self.corner = corner
        self.parameters = parameters or load_parameters(corner)
        self.plant = Plant(self.parameters)
        self.cycle_count = 0
        self.supply_offset = 0.0
        self.delay_drift_s = 0.0
        self.reference_shift_s = 0.0
        self.trace = []
        self.misses = []
        self.writes = 0
        self.ctrl = 0
        self._port = (STATUS, 0, 0)
        self._driven = [(STATUS, 0, 0), (STATUS, 0, 0)]
        self._last = None

    # ------------------------------------------------------------------------
    # checks

    def check(self, condition, message):
        if not condition:
            self.misses.append(f"cycle {self.cycle_count}: {message}")
            self.dut._log.error("miss: %s", message)
        return bool(condition)

    def finish(self):
        assert not self.misses, f"{len(self.misses)} failed checks: " + "; ".join(self.misses[:6])

    # ------------------------------------------------------------------------
    # clocking

    def controls(self):
        dut = self.dut
        return Controls(band=int(dut.band.value), code=int(dut.code.value),
                        nsel=int(dut.nsel.value), cp_en=bool(dut.cp_en.value),
                        inj_en=bool(dut.inj_en.value), preset=int(dut.preset.value),
                        div_rst=bool(dut.div_rst.value))

    async def start(self):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.lead.value = 0
        dut.wide.value = 0
        dut.addr.value = STATUS
        dut.wdata.value = 0
        dut.we.value = 0
        await Timer(PERIOD_NS, "ns")
        dut.rst_n.value = 1
        await Timer(PERIOD_NS, "ns")

    async def cycle(self):
        dut = self.dut
        controls = self.controls()
        observation = self.plant.step(controls, supply_offset=self.supply_offset,
                                      delay_drift_s=self.delay_drift_s,
                                      reference_shift_s=self.reference_shift_s)
        self.reference_shift_s = 0.0
        rdata = int(dut.rdata.value)
        # rdata was registered at the last edge from the port driven before it
        address, _, write = self._driven[0]
        status = Status.decode(rdata) if address == STATUS and not write else None
        sample = Sample(self.cycle_count, controls, observation.error_s, observation.lead,
                        observation.wide, observation.vctrl, observation.ring_hz,
                        observation.pulled_s, status)
        self.monitor(sample)
        self.trace.append(sample)

        dut.clk.value = 1
        await Timer(DRIVE_NS, "ns")
        address, data, write = self._port
        dut.lead.value = int(observation.lead)
        dut.wide.value = int(observation.wide)
        dut.addr.value = address
        dut.wdata.value = data
        dut.we.value = write
        dut.clk.value = 0
        self._driven = [self._driven[1], self._port]
        await Timer(PERIOD_NS - DRIVE_NS, "ns")
        self.cycle_count += 1

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, condition, limit):
        """Cycles until condition(sample) holds; the sample or None."""
        for _ in range(limit):
            await self.cycle()
            if condition(self.trace[-1]):
                return self.trace[-1]
        return None

    # ------------------------------------------------------------------------
    # register port, as a host drives it

    async def write(self, address, data):
        self._port = (address, data, 1)
        await self.cycle()                  # port driven after this edge
        self._port = (STATUS, 0, 0)
        await self.cycle()                  # written at this edge
        self.writes += 1
        if address == CTRL:
            self.ctrl = data

    async def read(self, address):
        self._port = (address, 0, 0)
        await self.cycle()
        await self.cycle()                  # rdata registered at this edge
        self._port = (STATUS, 0, 0)
        value = int(self.dut.rdata.value)
        await self.cycle()
        return value

    async def reset(self, cycles=3):
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        self.ctrl = 0

    async def power_up(self, ratio=8, ctrl=RUNNING):
        await self.start()
        await self.write(DIVSEL, ratio - 6)
        await self.write(CTRL, ctrl)

    # ------------------------------------------------------------------------
    # checks on every cycle

    def monitor(self, sample):
        controls = sample.controls
        self.check(controls.preset != 3, "both presets selected")
        last = self._last
        if last is not None:
            if last.controls.inj_en and controls.inj_en:
                self.check(abs(controls.code - last.controls.code) <= 1,
                           f"code moved {last.controls.code} to {controls.code} with injection on")
        self._last = sample

    # ------------------------------------------------------------------------
    # figures of the trace

    def status(self):
        for sample in reversed(self.trace):
            if sample.status is not None:
                return sample.status
        return None

    def states(self, begin=0):
        return [s.status.state for s in self.trace[begin:] if s.status is not None]

    def detuning(self, sample=None):
        sample = sample or self.trace[-1]
        target = self.parameters.reference_hz * sample.controls.ratio
        return sample.ring_hz / target - 1

    def lsb_s(self):
        delays = self.parameters.pulse_delay_s
        return (delays[-1] - delays[0]) / (len(delays) - 1)

    def ring_period_s(self, ratio=8):
        return 1 / (self.parameters.reference_hz * ratio)


def finite(value):
    return value is not None and not math.isnan(value)
