# ----------------------------------------------------------------------------
# sequencer.py    the logic's sequence, cycle for cycle
# ----------------------------------------------------------------------------

from types import SimpleNamespace

from model.signals import PRESET_NONE, PRESET_VLOW, PRESET_VMID, Controls

# ----------------------------------------------------------------------------
# States and constants
# ----------------------------------------------------------------------------
# Names, values and widths follow rtl/injclock_seq.sv and rtl/injclock_regs.sv.

IDLE, PRESET, SEARCH, FINAL, SETTLE, PUMP, CALIBRATE, LOCKED, TRACK, HOLD, SETTLED = range(11)
STATE_NAMES = ("idle", "preset", "search", "final", "settle", "pump", "calibrate",
               "locked", "track", "hold", "settled")

CAL_START, CAL_SLEW, CAL_MEASURE = range(3)

BANDS          = 32
CODES          = 128
BAND_START     = 16
BAND_LAST      = BANDS - 1
CODE_START     = 64
CODE_LAST      = CODES - 1
NSEL_START     = 2
CAL_FIRST_STEP = 6                  # first move 2^(6-1) = 32
CAL_TRIES      = 3

PRESET_CYCLES  = 16
SEARCH_WAIT    = 16
SEARCH_COUNT   = 32
CAL_WAIT       = 8
CAL_COUNT      = 16
LOCK_TIMEOUT   = 2048
TIMEOUT_COUNT  = 32
PUMP_SETTLE    = 256
RETRY_CYCLES   = 2048
TRACK_PERIOD   = 4096
TRACK_RESUME   = 3
TRACK_DECIDE   = 4
TRACK_WINDOW   = 4                  # edges with the pump held
TRACK_HISTORY  = 4                  # comparisons read before a window
LOCK_RUN       = 64
LOSS_LIMIT     = 16

TIMER_MASK     = 0xFFF
COUNT_MASK     = 0x3F
CODE_MASK      = 0x7F
RETRY_MASK     = 0x7FF
HISTORY_MASK   = (1 << (TRACK_HISTORY - 1)) - 1

# ctrl fields
ENABLE, INJ_ENABLE, AUTO_RELOCK, BAND_OVERRIDE, CODE_OVERRIDE = (1 << bit for bit in range(5))
CTRL, DIVSEL, BAND_SET, CODE_SET, STATUS, BAND, CODE = range(7)

# flops of the sequencer and their reset values
FLOPS = {
    "state":        IDLE,
    "band":         BAND_START,
    "code":         CODE_START,
    "cp_en":        False,
    "inj_en":       False,
    "preset":       PRESET_VMID,
    "div_rst":      False,
    "timer":        0,
    "count":        0,
    "bit":          0,
    "phase":        CAL_START,
    "target":       CODE_START,
    "scale":        0,
    "low":          0,
    "high":         0,
    "low_seen":     False,
    "high_seen":    False,
    "tries":        0,
    "failures":     0,
    "retry":        False,
    "run":          0,
    "loss":         0,
    "locked":       False,
    "cal_fail":     False,
    "lock_fail":    False,
    "history":      0,
    "rest":         False,
    "rest_seen":    False,
    "deferred":     False,
}


# ----------------------------------------------------------------------------
# Synchroniser
# ----------------------------------------------------------------------------

class Synchroniser:
    """lead and wide on their way to the sequencer. The PFD holds a
    comparison until the next reference edge, where the first of the two
    flops takes it, so a comparison made at edge k is used by the sequencer
    at edge k + 3. step() takes the comparison of one plant step and returns
    what the sequencer uses at that step's edge."""

    def __init__(self, stages=2):
        self.stages = [(False, False)] * (stages + 1)

    @property
    def output(self):
        """The values that the sequencer will use at the next edge."""
        return self.stages[-1]

    def step(self, lead, wide):
        out = self.stages[-1]
        self.stages = [(bool(lead), bool(wide))] + self.stages[:-1]
        return out


# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

class Sequencer:
    """The logic of rtl/ as a cycle-stepped model. Every flop of the RTL is an
    attribute named as there without its _q (step_q is scale here), and
    step() is one rising reference edge.

    step() takes lead and wide after the synchroniser and returns the
    controls for the next reference cycle. write() is the register port at
    the edge just stepped, so a write takes effect on the outputs of that
    edge (nsel) and on the sequence from the next edge on.
    """

    def __init__(self):
        self.enable          = False
        self.inj_enable      = False
        self.auto_relock     = False
        self.band_override   = False
        self.code_override   = False
        self.nsel            = NSEL_START
        self.band_set        = BAND_START
        self.code_set        = CODE_START
        self.ratio_change    = False
        self.inj_enable_last = False

        for name, value in FLOPS.items():
            setattr(self, name, value)
        self.cycle = 0

    # ------------------------------------------------------------------------
    # Register port
    # ------------------------------------------------------------------------

    def write(self, address, value):
        value &= 0xFF
        if address == CTRL:
            self.enable        = bool(value & ENABLE)
            self.inj_enable    = bool(value & INJ_ENABLE)
            self.auto_relock   = bool(value & AUTO_RELOCK)
            self.band_override = bool(value & BAND_OVERRIDE)
            self.code_override = bool(value & CODE_OVERRIDE)
        elif address == DIVSEL:
            # ratio 9 is not defined, so the write is dropped
            nsel = value & 0x3
            if nsel != 3:
                self.ratio_change = nsel != self.nsel
                self.nsel = nsel
        elif address == BAND_SET:
            self.band_set = value % BANDS
        elif address == CODE_SET:
            self.code_set = value % CODES

    def read(self, address):
        if address == CTRL:
            return (self.enable * ENABLE | self.inj_enable * INJ_ENABLE
                    | self.auto_relock * AUTO_RELOCK | self.band_override * BAND_OVERRIDE
                    | self.code_override * CODE_OVERRIDE)
        if address == DIVSEL:
            return self.nsel
        if address == BAND_SET:
            return self.band_set
        if address == CODE_SET:
            return self.code_set
        if address == STATUS:
            return self.status
        if address == BAND:
            return self.band
        if address == CODE:
            return self.code
        return 0

    @property
    def status(self):
        return (self.locked | self.injecting << 1 | self.cal_fail << 2
                | self.lock_fail << 3 | self.state << 4)

    @property
    def injecting(self):
        return self.state in (LOCKED, TRACK)

    @property
    def controls(self):
        return Controls(band=self.band, code=self.code, nsel=self.nsel, cp_en=self.cp_en,
                        inj_en=self.inj_en, preset=self.preset, div_rst=self.div_rst)

    @property
    def state_name(self):
        return STATE_NAMES[self.state]

    # ------------------------------------------------------------------------
    # One reference edge
    # ------------------------------------------------------------------------

    def step(self, lead, wide):
        self.cycle += 1
        lead, wide = bool(lead), bool(wide)
        new = SimpleNamespace(**{name: getattr(self, name) for name in FLOPS})
        terms = self._terms(lead, wide)
        new.div_rst = False
        new.timer = (self.timer + 1) & TIMER_MASK
        new.count = terms.count_next
        new.run = terms.run_next
        new.loss = terms.loss_next
        new.history = ((self.history << 1) | lead) & HISTORY_MASK
        new.rest_seen = self.rest_seen and self.state in (LOCKED, TRACK)
        new.deferred = False

        # lock monitor, with the pump running
        if self.state in (SETTLED, LOCKED, TRACK, HOLD):
            if terms.loss_seen:
                new.locked = False
            elif not self.locked and terms.lock_seen:
                new.locked = True
                new.loss = 0

        handler = (self._idle, self._preset, self._search, self._final, self._settle,
                   self._pump, self._calibrate, self._locked, self._track, self._hold,
                   self._settled)[self.state]
        handler(new, terms, lead)
        self._host(new)

        for name in FLOPS:
            setattr(self, name, getattr(new, name))
        self.inj_enable_last = self.inj_enable
        self.ratio_change = False
        return self.controls

    def _terms(self, lead, wide):
        if self.state in (SEARCH, FINAL):
            counting = self.timer >= SEARCH_WAIT
        elif self.state == CALIBRATE:
            counting = self.phase == CAL_MEASURE and self.timer >= CAL_WAIT
        elif self.state == PUMP:
            counting = self.timer >= LOCK_TIMEOUT - TIMEOUT_COUNT
        else:
            counting = False
        count_next = (self.count + (counting and lead)) & COUNT_MASK
        # used only at the last count of a reading, as in the RTL
        cal_fast = self.count > CAL_COUNT // 2 or (self.count == CAL_COUNT // 2 and lead)

        run_next = 0 if wide else min(self.run + 1, LOCK_RUN)
        loss_next = min(self.loss + 1, LOSS_LIMIT) if wide else max(self.loss - 1, 0)

        # calibration bracket: low holds the highest code read early, high
        # the lowest code read late
        move = (1 << ((self.scale - 1) & 0x7)) & CODE_MASK
        if cal_fast:
            broken = self.high_seen and self.code >= self.high
            tight = self.high_seen and self.high == self.code + 1
        else:
            broken = self.low_seen and self.code <= self.low
            tight = self.low_seen and self.low + 1 == self.code

        # tracking window gate, as in the RTL
        steady = self.history == (HISTORY_MASK if lead else 0)
        pulling_in = self.rest_seen and steady and lead != self.rest

        return SimpleNamespace(
            count_next=count_next,
            search_fast=count_next > SEARCH_COUNT // 2,
            cal_fast=cal_fast,
            timeout_fast=count_next > TIMEOUT_COUNT // 2,
            run_next=run_next,
            loss_next=loss_next,
            lock_seen=run_next == LOCK_RUN,
            loss_seen=self.locked and loss_next == LOSS_LIMIT,
            inj_enable_rise=self.inj_enable and not self.inj_enable_last,
            code_up=(self.code + move) & CODE_MASK,
            code_down=(self.code - move) & CODE_MASK,
            retry_due=(self.timer & RETRY_MASK) == RETRY_CYCLES - 1,
            bracket_broken=broken,
            bracket_tight=tight,
            pulling_in=pulling_in,
            window_due=self.timer == TRACK_PERIOD - 1 or self.deferred,
            window_forced=self.deferred and self.timer == TRACK_PERIOD - 1,
        )

    # ------------------------------------------------------------------------
    # 1. Reset and preset
    # ------------------------------------------------------------------------

    def _idle(self, new, terms, lead):
        if self.enable:
            new.state = PRESET
            new.timer = 0

    def _preset(self, new, terms, lead):
        if self.timer == PRESET_CYCLES - 1:
            new.timer = 0
            new.count = 0
            if self.band_override or self.retry:
                new.state = SETTLE
            else:
                new.state = SEARCH
                new.band = BAND_START
                new.bit = 4
                new.div_rst = True

    # ------------------------------------------------------------------------
    # 2. Band search
    # ------------------------------------------------------------------------

    def _search(self, new, terms, lead):
        if self.timer != SEARCH_WAIT + SEARCH_COUNT - 1:
            return
        new.timer = 0
        new.count = 0
        new.div_rst = True
        if not terms.search_fast:
            new.band &= ~(1 << self.bit)
        if self.bit == 0:
            new.state = FINAL
            new.preset = PRESET_VLOW
        else:
            new.bit = self.bit - 1
            new.band |= 1 << (self.bit - 1)

    def _final(self, new, terms, lead):
        if self.timer != SEARCH_WAIT + SEARCH_COUNT - 1:
            return
        new.state = SETTLE
        new.preset = PRESET_VMID
        new.timer = 0
        if terms.search_fast and self.band != BAND_LAST:
            new.band = self.band + 1

    def _settle(self, new, terms, lead):
        if self.timer == PRESET_CYCLES - 1:
            new.state = PUMP
            new.preset = PRESET_NONE
            new.cp_en = True
            new.div_rst = True
            new.timer = 0
            new.count = 0
            new.run = 0

    # ------------------------------------------------------------------------
    # 3. Charge-pump lock
    # ------------------------------------------------------------------------

    def _pump(self, new, terms, lead):
        if self.timer < 4:
            new.run = 0
        if self.timer < LOCK_TIMEOUT - TIMEOUT_COUNT:
            new.count = 0

        if terms.lock_seen and self.timer >= 4:
            new.state = SETTLED
            new.locked = True
            new.lock_fail = False
            new.failures = 0
            new.retry = False
            new.loss = 0
            new.timer = 0
        elif self.timer == LOCK_TIMEOUT - 1:
            # restart at the preset with the band one step toward the majority
            new.state = PRESET
            new.cp_en = False
            new.preset = PRESET_VMID
            new.timer = 0
            new.retry = True
            new.tries = 0
            new.locked = False
            new.failures = min(self.failures + 1, 2)
            if self.failures:
                new.lock_fail = True
            if terms.timeout_fast and self.band != BAND_LAST:
                new.band = self.band + 1
            elif not terms.timeout_fast and self.band != 0:
                new.band = self.band - 1

    def _settled(self, new, terms, lead):
        if terms.loss_seen and self.auto_relock:
            new.state = PUMP
            new.timer = 0
            new.run = 0
        elif self.timer == PUMP_SETTLE - 1:
            new.timer = 0
            if not self.inj_enable:
                new.state = HOLD
            elif self.code_override:
                new.state = LOCKED
                new.code = self.code_set
                new.inj_en = True
            else:
                self._start_calibration(new)

    # ------------------------------------------------------------------------
    # 4. Calibration
    # ------------------------------------------------------------------------

    def _start_calibration(self, new):
        new.state = CALIBRATE
        new.phase = CAL_START
        new.cp_en = False
        new.code = CODE_START

    def _calibrate(self, new, terms, lead):
        if self.phase == CAL_START:
            new.inj_en = True
            new.phase = CAL_MEASURE
            new.scale = CAL_FIRST_STEP
            new.low_seen = new.high_seen = False
            new.timer = 0
            new.count = 0
        elif self.phase == CAL_SLEW:
            new.timer = 0
            new.count = 0
            if self.code < self.target:
                new.code = self.code + 1
            elif self.code > self.target:
                new.code = self.code - 1
            if new.code == self.target:
                new.phase = CAL_MEASURE
        elif self.timer == CAL_WAIT + CAL_COUNT - 1:
            self._calibration_reading(new, terms)

        # The search moves the comparison past the wide window on purpose.
        new.loss = 0

        if not self.inj_enable:
            new.state = HOLD
            new.cp_en = True
            new.inj_en = False
            new.tries = 0
            new.timer = 0
        elif self.code_override:
            new.state = LOCKED
            new.cp_en = True
            new.inj_en = True
            new.tries = 0
            new.timer = 0

    def _calibration_reading(self, new, terms):
        new.timer = 0
        new.count = 0
        if terms.cal_fast:
            new.low = self.code
            new.low_seen = True
        else:
            new.high = self.code
            new.high_seen = True

        if not terms.bracket_broken and self.scale == 0 and terms.bracket_tight:
            new.state = LOCKED
            new.cp_en = True
            new.cal_fail = False
            new.tries = 0
        elif terms.bracket_broken or self.scale == 0:
            new.cp_en = True
            new.inj_en = False
            if self.tries == CAL_TRIES - 1:
                new.state = HOLD
                new.cal_fail = True
                new.tries = 0
            else:
                new.state = PUMP
                new.tries = self.tries + 1
                new.run = 0
        else:
            # an early divided clock wants a later pulse
            new.phase = CAL_SLEW
            new.scale = self.scale - 1
            new.target = terms.code_up if terms.cal_fast else terms.code_down

    # ------------------------------------------------------------------------
    # 5. Locked, with a tracking window every 4096 cycles
    # ------------------------------------------------------------------------

    def _locked(self, new, terms, lead):
        new.cp_en = True
        new.inj_en = True
        if terms.loss_seen and self.auto_relock:
            new.state = PUMP
            new.inj_en = False
            new.timer = 0
            new.run = 0
        elif not self.inj_enable:
            new.state = HOLD
            new.inj_en = False
            new.timer = 0
        elif self.code_override:
            new.timer = 0
            if self.code < self.code_set:
                new.code = self.code + 1
            elif self.code > self.code_set:
                new.code = self.code - 1
        elif not self.locked:
            new.timer = 0
        elif terms.window_due:
            # held off for one interval at most
            if terms.pulling_in and not terms.window_forced:
                new.deferred = True
                return
            new.state = TRACK
            new.inj_en = False
            new.cp_en = False
            new.timer = 0
            new.rest = lead
            new.rest_seen = True

    def _track(self, new, terms, lead):
        if self.timer == 0:
            new.inj_en = self.inj_enable
        if self.timer == TRACK_RESUME:
            new.cp_en = True

        if terms.loss_seen and self.auto_relock:
            new.state = PUMP
            new.cp_en = True
            new.inj_en = False
            new.timer = 0
            new.run = 0
        elif self.timer == TRACK_DECIDE:
            # the interval runs from window to window
            new.cp_en = True
            new.timer = TRACK_DECIDE + 1
            if not self.inj_enable:
                new.state = HOLD
                new.inj_en = False
                return
            # lead after the skipped pulse means a fast ring, so the pulse is late
            new.code = (self.code - 1 if lead else self.code + 1) & CODE_MASK
            if new.code in (0, CODE_LAST):
                self._start_calibration(new)
                new.inj_en = False
                new.tries = 0
            else:
                new.state = LOCKED

    # ------------------------------------------------------------------------
    # 6. Locked without injection, and the host
    # ------------------------------------------------------------------------

    def _hold(self, new, terms, lead):
        new.cp_en = True
        new.inj_en = False
        if terms.loss_seen and self.auto_relock:
            new.state = PUMP
            new.timer = 0
            new.run = 0
        elif self.locked and self.inj_enable:
            if self.code_override:
                new.state = LOCKED
                new.code = self.code_set
                new.inj_en = True
                new.timer = 0
            elif not self.cal_fail or terms.inj_enable_rise or terms.retry_due:
                self._start_calibration(new)
                # a timed retry makes a single try
                timed = self.cal_fail and not terms.inj_enable_rise
                new.tries = CAL_TRIES - 1 if timed else 0

    def _host(self, new):
        if self.band_override:
            new.band = self.band_set

        if not self.enable:
            new.state = IDLE
            new.band = self.band_set if self.band_override else BAND_START
            new.code = self.code_set if self.code_override else CODE_START
            new.cal_fail = False
        elif self.ratio_change:
            new.state = PRESET
        else:
            return
        new.cp_en = False
        new.inj_en = False
        new.preset = PRESET_VMID
        new.div_rst = False
        new.timer = 0
        new.retry = False
        new.failures = 0
        new.tries = 0
        new.locked = False
        new.lock_fail = False
