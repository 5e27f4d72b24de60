# ----------------------------------------------------------------------------
# plant.py    phase-domain loop, stepped once a reference cycle
# ----------------------------------------------------------------------------

import bisect
import collections
import math

import numpy as np

from model.signals import PRESET_VLOW, PRESET_VMID, Controls, Observation

# The pull left after a pulse in lock, measured from the injection's own
# stable point, is the ring's drift over one reference cycle times
# (1 - beta) / beta, about 16 ps for one LSB of detuning at beta 0.6. A slip
# toward the other crossing passes a quarter period (over 300 ps at 800 MHz).
# 25 ps, the specification's lock error, separates the two.
INJECTION_LOCK_S      = 25e-12
INJECTION_LOCK_PULSES = 8

RING_FLOOR_HZ = 1e6                 # a starved ring never runs backwards

# The ring is linearised in vctrl over each interval, so intervals in which
# vctrl moves (pump on, or C2 still sharing charge with C1) are cut short.
MOVING_INTERVAL_S = 1e-9
MOVING_ACROSS_V   = 1e-3

# A step starts this fraction of a reference period before its reference edge,
# so that a reference moved earlier still falls inside its own step.
LEAD_IN = 0.25


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

class LoopFilter:
    """C2 from vctrl to ground, R in series with C1 from vctrl to ground.

    The state is (vctrl, v1) with v1 on C1. For a constant pump current I

        d/dt [vctrl, v1] = A [vctrl, v1] + B I,
        A = [[-1/(R C2), 1/(R C2)], [1/(R C1), -1/(R C1)]],  B = [1/C2, 0].

    A has the eigenvalues 0 and -1/tau with tau = R C1 C2 / (C1 + C2), so
    expm(A t) = I + A tau (1 - exp(-t/tau)). The solution below is that
    matrix exponential written out in the charge-weighted mean voltage and
    the voltage across R.
    """

    def __init__(self, r_ohm, c1_f, c2_f):
        self.r = r_ohm
        self.c1 = c1_f
        self.c2 = c2_f
        self.total = c1_f + c2_f
        self.share = c1_f / self.total
        self.tau = r_ohm * c1_f * c2_f / self.total

    def matrices(self):
        r, c1, c2 = self.r, self.c1, self.c2
        a = np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
        b = np.array([1 / c2, 0.0])
        return a, b

    def split(self, vctrl, v1, current):
        mean = (self.c2 * vctrl + self.c1 * v1) / self.total
        across = vctrl - v1
        final = current * self.r * self.share
        return mean, across, final

    def advance(self, vctrl, v1, current, duration):
        mean, across, final = self.split(vctrl, v1, current)
        mean += current * duration / self.total
        across = final + (across - final) * math.exp(-duration / self.tau)
        return (mean + self.share * across,
                mean - (1 - self.share) * across)

    def vctrl_area(self, vctrl, v1, current, duration):
        """Integral of vctrl(t) - vctrl(0) over duration."""
        _, across, final = self.split(vctrl, v1, current)
        decay = duration - self.tau * (1 - math.exp(-duration / self.tau))
        return (current * duration ** 2 / (2 * self.total)
                + self.share * (final - across) * decay)


# ----------------------------------------------------------------------------
# Phase detector
# ----------------------------------------------------------------------------

class PhaseDetector:
    """Tristate PFD: up set by the reference, down by the divided edge, both
    cleared once both are set. Missed edges leave a flag set, as in the
    circuit, so a frequency error keeps one sign of comparison. clear()
    drops both flags, as the reset held with div_rst does."""

    def __init__(self):
        self.up_since = None
        self.down_since = None

    def clear(self):
        self.up_since = None
        self.down_since = None

    def reference(self, time):
        if self.up_since is None:
            self.up_since = time
        return self._compare()

    def divided(self, time):
        if self.down_since is None:
            self.down_since = time
        return self._compare()

    def _compare(self):
        if self.up_since is None or self.down_since is None:
            return None
        error = self.down_since - self.up_since
        self.up_since = self.down_since = None
        return error

    def direction(self):
        return (self.up_since is not None) - (self.down_since is not None)


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

class Plant:
    """Ring, divider, PFD, pump, filter and pulse generator at one corner.

    Sign conventions, used everywhere in the model:
      error_s   divided edge minus reference edge at the PFD inputs, so a
                positive error means the divided clock is late (ring slow)
      pump      a positive error pumps up, vctrl rises and the ring speeds up
      pulled_s  ring crossing minus pulse centre after the pulse, so a
                positive value means the ring is behind the pulse. The
                injection holds it at injection_centre_s, the stable point
                of the correction table, which a fitted table can put a
                few tens of ps from zero
      phase     ring cycles. The divider tap rises at whole cycles and falls
                at half cycles, and the injection pulls the nearest of either

    One step runs for one reference period and holds one reference edge, a
    quarter period after its start. The logic's controls hold for that whole
    step. A comparison belongs to the step in which it completes, and a step
    without one repeats the held result (error_s is NaN until the first
    comparison).

    The reference reaches the PFD reference_delay_s after its pin edge, and
    the pulse centre lies pulse_delay(code) + delay_drift_s after the pin
    edge, both as Parameters defines them.

    The pump runs its own tristate PFD on the divided edges moved earlier by
    pump_null_s, so that its net charge is zero at error = pump_null_s. The
    pump current flows for exactly the up-only or down-only time, and each
    comparison adds the measured charge beyond it (Parameters.pump_excess)
    to C2.

    divider_error_s, when given, starts the divider as if it had been
    counting, with the edge of the first comparison on the whole ring cycle
    nearest that error. Otherwise the divider is released at time zero, or
    held while div_rst is set.

    div_rst holds the PFD's flags clear with the divider. The release falls
    on a reference edge, which the PFD ignores as the circuit ignores the
    edge that clears div_rst, so the first comparison pairs the first
    divided edge with the next reference edge.
    """

    def __init__(self, parameters, controls=None, vctrl=None, ring_phase=0.0,
                 divider_error_s=None):
        p = self.parameters = parameters
        controls = controls or Controls()
        self.filter = LoopFilter(p.r_ohm, p.c1_f, p.c2_f)
        self.reference_period = 1 / p.reference_hz
        if p.pump_null_s >= p.divider_delay_s:
            raise ValueError("pump_null_s must be shorter than divider_delay_s")

        # ring tables
        self._grid = [float(v) for v in p.ring_vctrl_v]
        self._rows = [[float(f) for f in row] for row in p.ring_hz]
        self._error_table = [float(e) for e in p.injection_error_s]
        self._correction_table = [float(c) for c in p.injection_correction_s]
        self.injection_centre_s = self._stable_point()

        self._pump_errors, self._pump_excess = p.pump_excess()

        # analog state
        preset = self._preset_voltage(controls)
        if vctrl is None:
            vctrl = p.vmid_v if preset is None else preset
        self.vctrl = float(vctrl)
        self.v1 = float(vctrl)
        self.phase = float(ring_phase)
        self.time_s = 0.0
        self.reference_s = math.nan
        self._edge = 0
        self._shift = 0.0
        self._band = controls.band
        self._supply = 0.0

        # divider, detectors and pending divided edges
        self._target = None
        self._flag_edges = collections.deque()
        self._pump_edges = collections.deque()
        self.flag_detector = PhaseDetector()
        self.pump_detector = PhaseDetector()
        self._held = False
        if divider_error_s is not None:
            self._start_divider(controls, divider_error_s)
        elif not controls.div_rst:
            self._target = math.floor(self.phase) + controls.ratio
        else:
            self._held = True

        # held results
        self.error_s = math.nan
        self.lead = False
        self.wide = False
        self.pulled_s = math.nan
        self.injected = False
        self._pulls = collections.deque(maxlen=INJECTION_LOCK_PULSES)
        self._since_pulse = 2
        self.locked_injection = False
        self.ring_hz = self.ring_frequency(self.vctrl)

    # ------------------------------------------------------------------------

    def _preset_voltage(self, controls):
        if controls.preset == PRESET_VMID:
            return self.parameters.vmid_v
        if controls.preset == PRESET_VLOW:
            return self.parameters.vlow_v
        return None

    def _ring(self, vctrl):
        """Ring frequency and its slope against vctrl, as
        Parameters.ring_frequency gives them, at the present band and supply."""
        grid, row = self._grid, self._rows[min(max(int(self._band), 0), len(self._rows) - 1)]
        index = min(max(bisect.bisect_right(grid, vctrl) - 1, 0), len(grid) - 2)
        slope = (row[index + 1] - row[index]) / (grid[index + 1] - grid[index])
        frequency = row[index] + slope * (vctrl - grid[index])
        scale = 1 + self.parameters.supply_sensitivity * self._supply / self.parameters.vdd
        frequency, slope = frequency * scale, slope * scale
        if frequency < RING_FLOOR_HZ:
            return RING_FLOOR_HZ, 0.0
        return frequency, slope

    def ring_frequency(self, vctrl=None):
        return self._ring(self.vctrl if vctrl is None else vctrl)[0]

    def _start_divider(self, controls, error_s):
        # The divider has been counting: the edge of the first comparison
        # comes from the whole ring cycle nearest the asked error.
        p = self.parameters
        frequency = self.ring_frequency()
        reference = LEAD_IN * self.reference_period + p.reference_delay_s
        crossing = reference + error_s - p.divider_delay_s
        count = round(self.phase + frequency * crossing)
        crossing = (count - self.phase) / frequency
        self._add_divided(crossing + p.divider_delay_s)
        self._target = count + controls.ratio

    def _add_divided(self, time):
        self._flag_edges.append(time)
        self._pump_edges.append(time - self.parameters.pump_null_s)

    # ------------------------------------------------------------------------
    # ring and filter over one interval without events

    def _pumping(self, controls):
        return controls.cp_en and self._preset_voltage(controls) is None

    def _current(self, controls):
        if not self._pumping(controls):
            return 0.0
        p = self.parameters
        mean = (p.icp_up_a + p.icp_dn_a) / 2
        direction = self.pump_detector.direction()
        if direction > 0:
            return p.icp(controls.ratio) * p.icp_up_a / mean
        if direction < 0:
            return -p.icp(controls.ratio) * p.icp_dn_a / mean
        return 0.0

    def _phase_after(self, current, duration, frequency, slope):
        area = self.filter.vctrl_area(self.vctrl, self.v1, current, duration)
        return self.phase + frequency * duration + slope * area

    def _time_of_phase(self, target, current, duration, frequency, slope):
        if target <= self.phase:
            return 0.0
        moment = min((target - self.phase) / frequency, duration)
        for _ in range(8):
            rate = frequency + slope * (
                self.filter.advance(self.vctrl, self.v1, current, moment)[0] - self.vctrl)
            miss = self._phase_after(current, moment, frequency, slope) - target
            change = miss / max(rate, RING_FLOOR_HZ)
            moment = min(max(moment - change, 0.0), duration)
            if abs(change) < 1e-18:
                break
        return moment

    def _advance(self, until, controls):
        duration = until - self.time_s
        if duration <= 0:
            return
        preset = self._preset_voltage(controls)
        if preset is not None:
            self.vctrl = self.v1 = preset
        current = self._current(controls)
        frequency, slope = self._ring(self.vctrl)
        moving = current or abs(self.vctrl - self.v1) > MOVING_ACROSS_V
        if moving and duration > MOVING_INTERVAL_S:
            duration = MOVING_INTERVAL_S
            until = self.time_s + duration

        if self._target is not None:
            end_phase = self._phase_after(current, duration, frequency, slope)
            if end_phase >= self._target:
                # stop at the counted crossing and queue its divided edge
                moment = self._time_of_phase(self._target, current, duration, frequency, slope)
                duration = moment
                until = self.time_s + moment
                self._add_divided(until + self.parameters.divider_delay_s)
                self._target += controls.ratio

        self.phase = self._phase_after(current, duration, frequency, slope)
        self.vctrl, self.v1 = self.filter.advance(self.vctrl, self.v1, current, duration)
        self.vctrl = min(max(self.vctrl, 0.0), self.parameters.vdd)
        self.time_s = until

    # ------------------------------------------------------------------------
    # events

    def _stable_point(self):
        """Offset that a pulse leaves unchanged while pulling toward it, the
        one nearest zero. A measured table need not put it at zero."""
        errors, corrections = self._error_table, self._correction_table
        points = []
        for k in range(len(errors) - 1):
            if corrections[k] >= 0 > corrections[k + 1] or corrections[k] > 0 >= corrections[k + 1]:
                share = corrections[k] / (corrections[k] - corrections[k + 1])
                points.append(errors[k] + share * (errors[k + 1] - errors[k]))
        return min(points, key=abs) if points else 0.0

    def correction(self, error, period):
        """Change of the crossing's offset from the pulse centre by one pulse.
        Outside the measured table the pull falls linearly to zero at a
        quarter period, where the two crossings repel equally."""
        errors, corrections = self._error_table, self._correction_table
        quarter = period / 4
        if errors[0] > -quarter:
            errors, corrections = [-quarter] + errors, [0.0] + corrections
        if errors[-1] < quarter:
            errors, corrections = errors + [quarter], corrections + [0.0]
        return float(np.interp(error, errors, corrections))

    def _inject(self):
        frequency = self._ring(self.vctrl)[0]
        crossing = round(2 * self.phase) / 2
        before = (crossing - self.phase) / frequency
        after = before + self.correction(before, 1 / frequency)
        self.phase = crossing - after * frequency
        self.pulled_s = after
        self.injected = True
        self._pulls.append(abs(after - self.injection_centre_s))

    def _compared(self, error, controls):
        p = self.parameters
        self.error_s = error
        self.lead = error < p.pump_null_s + p.arbiter_offset_s
        self.wide = abs(error) > p.wide_window_s

        # charge of the pump's switches beyond its static current
        if self._pumping(controls):
            # held at its end values outside the table
            excess = np.interp(error, self._pump_errors, self._pump_excess)
            self.vctrl += float(excess) * p.icp(controls.ratio) / p.icp(8) / p.c2_f

    def step(self, controls, supply_offset=0.0, delay_drift_s=0.0, reference_shift_s=0.0):
        p = self.parameters
        self._shift += reference_shift_s
        edge = (self._edge + LEAD_IN) * self.reference_period + self._shift
        end = edge + (1 - LEAD_IN) * self.reference_period
        reference = max(edge + p.reference_delay_s, self.time_s)
        self.reference_s = edge
        self._band = controls.band
        self._supply = supply_offset
        self.injected = False
        self.pulled_s = math.nan

        # divider reset and release
        events = [(reference, "reference")]
        if controls.div_rst:
            self._target = None
            self._flag_edges.clear()
            self._pump_edges.clear()
            self.flag_detector.clear()
            self.pump_detector.clear()
            self._held = True
        elif self._target is None:
            events.append((reference, "release"))
        if controls.inj_en:
            pulse = edge + p.pulse_delay(controls.code) + delay_drift_s
            events.append((max(pulse, self.time_s), "pulse"))
        events.append((end, "end"))
        events.sort(key=lambda item: item[0])

        while True:
            moment, kind = events[0]
            if self._flag_edges and self._flag_edges[0] < moment:
                moment, kind = self._flag_edges[0], "divided"
            if self._pump_edges and self._pump_edges[0] < moment:
                moment, kind = self._pump_edges[0], "pump"

            self._advance(moment, controls)
            if self.time_s < moment:
                continue                    # stopped at a counted crossing

            if kind == "divided":
                self._flag_edges.popleft()
                error = self.flag_detector.divided(moment)
                if error is not None:
                    self._compared(error, controls)
                continue
            if kind == "pump":
                self._pump_edges.popleft()
                self.pump_detector.divided(moment)
                continue

            events.pop(0)
            if kind == "reference" and not self._held:
                self.pump_detector.reference(moment)
                error = self.flag_detector.reference(moment)
                if error is not None:
                    self._compared(error, controls)
            elif kind == "release":
                self._target = math.floor(self.phase) + controls.ratio
                self._held = False
            elif kind == "pulse":
                self._inject()
            elif kind == "end":
                break

        self._edge += 1
        self.ring_hz = self.ring_frequency()
        # one skipped pulse, as tracking makes, does not clear the flag
        self._since_pulse = 0 if self.injected else self._since_pulse + 1
        self.locked_injection = bool(
            self._since_pulse < 2 and len(self._pulls) == INJECTION_LOCK_PULSES
            and max(self._pulls) < INJECTION_LOCK_S)
        return Observation(error_s=self.error_s, lead=self.lead, wide=self.wide,
                           vctrl=self.vctrl, ring_hz=self.ring_hz,
                           injected=self.injected, pulled_s=self.pulled_s)
