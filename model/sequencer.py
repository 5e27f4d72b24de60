# ----------------------------------------------------------------------------
# sequencer.py    start-up, calibration and lock logic, cycle by cycle
# ----------------------------------------------------------------------------

from model.signals import PRESET_NONE, PRESET_VLOW, PRESET_VMID, Controls

BANDS         = 32
CODES         = 128
BAND_START    = 16
CODE_START    = 64

SEARCH_SETTLE = 16                  # cycles after a divider release
SEARCH_COUNT  = 32                  # cycles of lead counted per band
PUMP_QUIET    = 64                  # cycles in a row with wide low
PUMP_SETTLE   = 256                 # charge-pump settling, the architecture's relock budget
PUMP_TIMEOUT  = 2048
CAL_SETTLE    = 8
CAL_COUNT     = 16
CAL_TRIES     = 3
CAL_RETRY     = 2048
TRACK_PERIOD  = 4096
TRACK_WINDOW  = 4                   # reference edges with the pump held
LOSS_COUNT    = 16
RESET_CYCLES  = 16

# status.state
RESET, SEARCH, PUMP, CALIBRATE, LOCKED, TRACK, WAIT, LOST = range(8)
STATE_NAMES = ("reset", "search", "pump", "calibrate", "locked", "track", "wait", "lost")

# ctrl fields
ENABLE, INJ_ENABLE, AUTO_RELOCK, BAND_OVERRIDE, CODE_OVERRIDE = (1 << bit for bit in range(5))


# ----------------------------------------------------------------------------
# Synchroniser
# ----------------------------------------------------------------------------

class Synchroniser:
    """Two flops on lead and wide: a value reaches the logic two reference
    edges after the PFD held it."""

    def __init__(self, stages=2):
        self.stages = [(False, False)] * stages

    def step(self, lead, wide):
        out = self.stages[-1]
        self.stages = [(bool(lead), bool(wide))] + self.stages[:-1]
        return out


# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

class Sequencer:
    """The logic's algorithm, one call per reference edge.

    step() takes lead and wide after the synchroniser and returns the
    controls for the next reference cycle.

    Directions, from the plant's conventions:
      band search  a lead majority means the divided clock is fast, so the
                   band number (capacitance) rises
      calibration  the pump is held and the ring follows the pulse, so a
                   later pulse makes the divided edge later. A lead
                   majority (error below the arbiter's balance) raises the code
      tracking     after a skipped pulse the comparison carries the ring's
                   free drift. Lead means the pump has made the ring fast to
                   keep up with a late pulse, so the code falls
    """

    def __init__(self):
        # registers
        self.enable        = False
        self.inj_enable    = False
        self.auto_relock   = False
        self.band_override = False
        self.code_override = False
        self.nsel          = 2
        self.band_set      = BAND_START
        self.code_set      = CODE_START

        self.cycle = 0
        self._restart()

    # ------------------------------------------------------------------------
    # register port

    def write(self, address, value):
        value &= 0xFF
        if address == 0:
            self.enable        = bool(value & ENABLE)
            self.inj_enable    = bool(value & INJ_ENABLE)
            self.auto_relock   = bool(value & AUTO_RELOCK)
            self.band_override = bool(value & BAND_OVERRIDE)
            self.code_override = bool(value & CODE_OVERRIDE)
        elif address == 1:
            self.nsel = value & 0x3
        elif address == 2:
            self.band_set = value % BANDS
        elif address == 3:
            self.code_set = value % CODES

    def read(self, address):
        if address == 0:
            return (self.enable * ENABLE | self.inj_enable * INJ_ENABLE
                    | self.auto_relock * AUTO_RELOCK | self.band_override * BAND_OVERRIDE
                    | self.code_override * CODE_OVERRIDE)
        if address == 1:
            return self.nsel
        if address == 2:
            return self.band_set
        if address == 3:
            return self.code_set
        if address == 4:
            return (self.locked | self.injecting << 1 | self.cal_fail << 2
                    | self.lock_fail << 3 | self.state << 4)
        if address == 5:
            return self.band
        if address == 6:
            return self.code
        return 0

    # ------------------------------------------------------------------------

    def _restart(self):
        self.state = RESET
        self.locked = self.injecting = self.cal_fail = self.lock_fail = False
        self.band = BAND_START
        self.code = CODE_START
        self.cp_en = self.inj_en = False
        self.preset = PRESET_VMID
        self.div_rst = True
        self.failures = 0
        self.majority = False
        self._timer = 0
        self._loss = 0
        self._retry_timer = 0
        self.calibrated = False
        self._retry_band = False
        self._was_inj_enable = False

    @property
    def controls(self):
        return Controls(band=self.band_set if self.band_override else self.band,
                        code=self.code_set if self.code_override else self.code,
                        nsel=self.nsel, cp_en=self.cp_en, inj_en=self.inj_en,
                        preset=self.preset, div_rst=self.div_rst)

    @property
    def state_name(self):
        return STATE_NAMES[self.state]

    def step(self, lead, wide):
        self.cycle += 1
        if not self.enable:
            self._restart()
            return self.controls
        lead, wide = bool(lead), bool(wide)
        handler = (self._reset, self._search, self._pump, self._calibrate,
                   self._locked, self._track, self._wait, self._lost)[self.state]
        handler(lead, wide)
        self._was_inj_enable = self.inj_enable
        return self.controls

    # ------------------------------------------------------------------------
    # 1. reset and preset

    def _enter_reset(self):
        self.state = RESET
        self.cp_en = self.inj_en = False
        self.preset = PRESET_VMID
        self.div_rst = True
        self.locked = self.injecting = False
        self._timer = 0

    def _reset(self, lead, wide):
        self._timer += 1
        if self._timer < RESET_CYCLES:
            return
        if self._retry_band or self.band_override:
            self._enter_pump()
        else:
            self._enter_search()

    # ------------------------------------------------------------------------
    # 2. band search, five binary steps and a test at vlow

    def _enter_search(self):
        self.state = SEARCH
        self._bit = BAND_START
        self._result = 0
        self._trial(self._bit)

    def _trial(self, band):
        self.band = band
        self.div_rst = True
        self._phase = "release"
        self._timer = 0
        self._leads = 0

    def _search(self, lead, wide):
        if self._phase == "release":
            self.div_rst = False
            self._phase = "settle"
            return
        self._timer += 1
        if self._phase == "settle":
            if self._timer >= SEARCH_SETTLE:
                self._phase, self._timer = "count", 0
            return
        self._leads += lead
        if self._timer < SEARCH_COUNT:
            return

        fast = self._leads > SEARCH_COUNT // 2
        self.majority = fast
        if self._bit:
            if fast:
                self._result |= self._bit
            self._bit >>= 1
            if self._bit:
                self._trial(self._result | self._bit)
            else:
                self.preset = PRESET_VLOW
                self._trial(self._result)
        else:
            # still fast at vlow: the target lies above the band's window
            if fast:
                self.band = min(self.band + 1, BANDS - 1)
            self._enter_pump()

    # ------------------------------------------------------------------------
    # 3. charge-pump lock

    def _enter_pump(self):
        self.state = PUMP
        self.preset = PRESET_NONE
        self.div_rst = False
        self.cp_en = True
        self.inj_en = False
        self.injecting = False
        self._timer = 0
        self._quiet = 0
        self._block = 0
        self._leads = 0
        self._retry_band = False

    def _pump(self, lead, wide):
        self._timer += 1
        self._retry_timer += 1
        self._quiet = 0 if wide else self._quiet + 1
        self._block += 1
        self._leads += lead
        if self._block == SEARCH_COUNT:
            self.majority = self._leads > SEARCH_COUNT // 2
            self._block = self._leads = 0

        if self.locked:
            # C2 and C1 share their charge once calibration holds the pump,
            # so the loop settles first to avoid a detuned ring.
            if self._loss_of_lock(wide):
                return
            self._settle += 1
            if self._settle < PUMP_SETTLE:
                return
            if self.cal_fail:
                self._enter_wait()
            elif self.inj_enable:
                self._enter_calibrate()
            else:
                self._enter_locked()
            return

        if self._quiet >= PUMP_QUIET:
            self.locked = True
            self._loss = 0
            self._settle = 0
        elif self._timer >= PUMP_TIMEOUT:
            # restart from the preset with the band one step toward the majority
            self.failures += 1
            self.lock_fail = self.lock_fail or self.failures >= 2
            if not self.band_override:
                step = 1 if self.majority else -1
                self.band = min(max(self.band + step, 0), BANDS - 1)
            self._retry_band = True
            self._enter_reset()

    # ------------------------------------------------------------------------
    # 4. calibration of the pulse delay

    def _enter_calibrate(self, tries=0):
        self.calibrated = False
        if self.code_override:
            self._enter_locked()
            return
        self.state = CALIBRATE
        self.cp_en = False
        if not self.inj_en:
            self.code = CODE_START          # no pulse yet, so no crossing to drag
        self.inj_en = True
        self.injecting = False
        self._tries = tries
        self._begin_try()

    def _begin_try(self):
        self._target = CODE_START
        self._step = CODE_START // 2
        self._tested = {}
        self._phase = "slew"
        self._timer = 0
        self._leads = 0

    def _calibrate(self, lead, wide):
        if not self.inj_enable:
            self.inj_en = False
            self._enter_locked()
            return
        if self._phase == "slew":
            if self.code != self._target:
                self.code += 1 if self._target > self.code else -1
            if self.code == self._target:
                self._phase, self._timer = "settle", 0
            return
        self._timer += 1
        if self._phase == "settle":
            if self._timer >= CAL_SETTLE:
                self._phase, self._timer, self._leads = "count", 0, 0
            return
        self._leads += lead
        if self._timer < CAL_COUNT:
            return

        early = self._leads > CAL_COUNT // 2
        self._tested[self.code] = early
        for code, was_early in self._tested.items():
            if was_early and self._tested.get(code + 1) is False:
                self.code = code
                self.cal_fail = False
                self.calibrated = True
                self._enter_locked()
                return
        if self._step:
            move = self._step if early else -self._step
            self._target = min(max(self.code + move, 0), CODES - 1)
            self._step //= 2
            self._phase = "slew"
            return

        self._tries += 1
        if self._tries < CAL_TRIES:
            self._begin_try()
            return

        # The ring ran free while the pump was held, so the pump must find
        # the phase again before the wait for the next try.
        self.cal_fail = True
        self._retry_timer = 0
        self.locked = False
        self._enter_pump()

    # ------------------------------------------------------------------------
    # 5. locked, with tracking of the pulse delay

    def _injection_allowed(self):
        return self.inj_enable and (self.calibrated or self.code_override)

    def _enter_locked(self):
        self.state = LOCKED
        self.cp_en = True
        self.preset = PRESET_NONE
        self.inj_en = self.injecting = self._injection_allowed()
        self._track_timer = 0

    def _loss_of_lock(self, wide):
        self._loss = min(self._loss + 1, LOSS_COUNT) if wide else max(self._loss - 1, 0)
        if self._loss < LOSS_COUNT:
            return False
        self.locked = False
        self.injecting = False
        self.cp_en = True
        if self.auto_relock:
            self._loss = 0
            self.calibrated = False
            self._enter_pump()
        else:
            self.state = LOST
            self._quiet = 0
        return True

    def _locked(self, lead, wide):
        if self._loss_of_lock(wide):
            return
        if self.inj_enable and not self._was_inj_enable and not self.code_override:
            self._enter_calibrate()
            return
        self.inj_en = self.injecting = self._injection_allowed()
        if not self.inj_en or self.code_override:
            return
        self._track_timer += 1
        if self._track_timer >= TRACK_PERIOD:
            # skip one pulse and hold the pump over the window
            self.state = TRACK
            self.inj_en = False
            self.cp_en = False
            self._window = 0

    def _track(self, lead, wide):
        if self._loss_of_lock(wide):
            return
        if not self.inj_enable:
            self._enter_locked()
            return
        self._window += 1
        self.inj_en = True
        if self._window < TRACK_WINDOW:
            return
        self.code += -1 if lead else 1
        self._enter_locked()
        if self.code in (0, CODES - 1):
            self._enter_calibrate()

    # ------------------------------------------------------------------------
    # 6. failed calibration and lost lock

    def _enter_wait(self):
        self.state = WAIT
        self.cp_en = True
        self.inj_en = False
        self.injecting = False

    def _wait(self, lead, wide):
        self._retry_timer += 1
        if self._loss_of_lock(wide):
            return
        if not self.inj_enable:
            self._enter_locked()
            return
        if self._retry_timer >= CAL_RETRY:
            self._enter_calibrate(tries=CAL_TRIES - 1)

    def _lost(self, lead, wide):
        self._quiet = 0 if wide else self._quiet + 1
        if self._cal_retry_pending():
            self._retry_timer += 1
        if self._quiet >= PUMP_QUIET:
            self.locked = True
            self._loss = 0
            if self._cal_retry_pending():
                self._enter_wait()
            else:
                self._enter_locked()

    def _cal_retry_pending(self):
        return self.cal_fail and self.inj_enable and not self.code_override
