# ----------------------------------------------------------------------------
# signals.py    logic outputs and phase detector readings, one reference cycle
# ----------------------------------------------------------------------------

from dataclasses import dataclass

PRESET_NONE = 0
PRESET_VMID = 1                     # preset0
PRESET_VLOW = 2                     # preset1


@dataclass
class Controls:
    """What the logic drives into the analog blocks for one reference cycle."""
    band:    int  = 16
    code:    int  = 64
    nsel:    int  = 2               # divide ratio 6 + nsel
    cp_en:   bool = False
    inj_en:  bool = False
    preset:  int  = PRESET_VMID
    div_rst: bool = False

    @property
    def ratio(self):
        return 6 + self.nsel


@dataclass
class Observation:
    """The comparison at one reference edge, as the PFD stores it.

    error_s is the divided clock's edge minus the reference edge at the PFD
    inputs, so a positive error means the divided clock is late (ring slow).
    lead and wide are the values that the PFD holds until the next
    comparison; the logic sees them through its own synchroniser.
    """
    error_s:  float
    lead:     bool
    wide:     bool
    vctrl:    float
    ring_hz:  float
    injected: bool                  # a pulse reached the ring this cycle
    pulled_s: float                 # ring crossing minus pulse centre after the pulse
