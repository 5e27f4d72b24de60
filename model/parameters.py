# ----------------------------------------------------------------------------
# parameters.py    fitted block figures of the phase-domain model
# ----------------------------------------------------------------------------

import json
import pathlib
from dataclasses import asdict, dataclass, field

import numpy as np

BANDS = 32
CODES = 128


def table_value(x, xs, ys, name="table"):
    """Linear interpolation that refuses a read outside the table, where
    np.interp would hold the end value."""
    x = np.asarray(x, dtype=float)
    xs = np.asarray(xs, dtype=float)
    if np.any(x < xs[0]) or np.any(x > xs[-1]):
        raise ValueError(f"{name} read at {np.min(x):.4g} to {np.max(x):.4g}, "
                         f"outside its span {xs[0]:.4g} to {xs[-1]:.4g}")
    return np.interp(x, xs, ys)


@dataclass
class Parameters:
    """Block figures at one corner, each measured by a block simulation.

    Times are seconds, frequencies hertz. error conventions follow
    model.signals.Observation (positive: divided clock late at the PFD).
    """
    corner:        str
    vdd:           float
    reference_hz:  float

    # ring and vtoi, free-running at vddr = vdd
    ring_vctrl_v:  list             # control voltages of the table columns
    ring_hz:       list             # BANDS rows, one column per control voltage
    supply_sensitivity: float       # (df/f) / (dV/V) at the 800 MHz point

    # injection: ring crossing minus pulse centre, before and its change per pulse
    injection_error_s:      list
    injection_correction_s: list

    # charge pump and phase detector
    icp_up_a:          float        # at N = 8
    icp_dn_a:          float
    icp_ratio_a:       list         # mean pump current at N = 6, 7, 8
    pump_null_s:       float        # error at which the net pump charge is zero
    arbiter_offset_s:  float        # lead's balance minus the pump null
    wide_window_s:     float        # |error| beyond which wide is set
    pump_error_s:      list         # errors of the pump's charge table, N = 8
    pump_charge_c:     list         # net pump charge per comparison at those errors

    # loop filter, from the .ac impedance of the cell
    r_ohm:  float
    c1_f:   float
    c2_f:   float

    # pulse generator, divider and buffers
    pulse_delay_s:      list        # reference pin to pulse centre, every code
    pulse_width_s:      float
    divider_delay_s:    float       # ring tap crossing to divided edge at the PFD
    reference_delay_s:  float       # reference pin to the PFD and pulse_gen input
    vmid_v:  float
    vlow_v:  float

    # figures of the fit, printed by the model bench
    fit: dict = field(default_factory=dict)

    # vctrl to ring frequency, one pole, from the vtoi step deck
    vtoi_tau_s: float = 0.0

    # ------------------------------------------------------------------------

    def ring_frequency(self, band, vctrl, supply_offset=0.0):
        band = int(min(max(band, 0), BANDS - 1))
        row = np.asarray(self.ring_hz[band], dtype=float)
        grid = np.asarray(self.ring_vctrl_v, dtype=float)
        base = float(np.interp(vctrl, grid, row, left=np.nan, right=np.nan))
        if np.isnan(base):
            # outside the measured window: extend the end segment's slope
            end = 0 if vctrl < grid[0] else -1
            other = 1 if end == 0 else -2
            slope = (row[end] - row[other]) / (grid[end] - grid[other])
            base = row[end] + slope * (vctrl - grid[end])
        return base * (1 + self.supply_sensitivity * supply_offset / self.vdd)

    def kvco(self, band, vctrl, step=0.01):
        return (self.ring_frequency(band, vctrl + step)
                - self.ring_frequency(band, vctrl - step)) / (2 * step)

    def icp(self, ratio):
        return float(self.icp_ratio_a[int(ratio) - 6])

    def pump_gain(self, ratio):
        """Small-signal pump gain (charge per second of error), the slope of
        the measured table scaled to the ratio's current."""
        slope = np.polyfit(self.pump_error_s, self.pump_charge_c, 1)[0]
        return float(slope * self.icp(ratio) / self.icp(8))

    def pump_gain_near_null(self, ratio, span):
        """Pump gain across the null, the table's charge from span below it
        to span above it, scaled to the ratio's current."""
        charge = table_value([self.pump_null_s - span, self.pump_null_s + span],
                             self.pump_error_s, self.pump_charge_c, "pump table")
        return float((charge[1] - charge[0]) / (2 * span) * self.icp(ratio) / self.icp(8))

    def pump_excess(self):
        """Errors of the pump table and the net charge of one comparison
        there beyond the static current over the error's distance from the
        null, at N = 8. The switches deliver more charge per picosecond near
        the null than the static current does."""
        errors = np.asarray(self.pump_error_s, dtype=float)
        charges = np.asarray(self.pump_charge_c, dtype=float)
        return errors, charges - self.icp(8) * (errors - self.pump_null_s)

    def pulse_delay(self, code):
        return float(self.pulse_delay_s[int(min(max(code, 0), CODES - 1))])

    # ------------------------------------------------------------------------

    def check(self):
        rows = np.asarray(self.ring_hz, dtype=float)
        if rows.shape != (BANDS, len(self.ring_vctrl_v)):
            raise ValueError(f"ring_hz is {rows.shape}, expected {BANDS} bands")
        if len(self.pulse_delay_s) != CODES:
            raise ValueError(f"pulse_delay_s has {len(self.pulse_delay_s)} codes")
        if len(self.injection_error_s) != len(self.injection_correction_s):
            raise ValueError("injection table columns differ in length")
        if len(self.icp_ratio_a) != 3:
            raise ValueError("icp_ratio_a needs N = 6, 7 and 8")
        errors = np.asarray(self.pump_error_s, dtype=float)
        charges = np.asarray(self.pump_charge_c, dtype=float)
        if errors.size != charges.size or errors.size < 4:
            raise ValueError("pump table needs four errors and their charges")
        if not (np.all(np.diff(errors) > 0) and np.all(np.diff(charges) > 0)):
            raise ValueError("pump table must rise with the error")
        for name in ("r_ohm", "c1_f", "c2_f", "icp_up_a", "icp_dn_a", "reference_hz"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        if not np.all(np.isfinite(rows)):
            raise ValueError("ring_hz holds NaN or inf")
        return self

    def save(self, path, generator=""):
        data = asdict(self)
        if generator:
            data = {"generated_by": generator, **data}
        pathlib.Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(pathlib.Path(path).read_text())
        data.pop("generated_by", None)
        return cls(**data).check()
