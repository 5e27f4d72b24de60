# model: sequencer in lockstep with the RTL

## 1. Design

The phase-domain model gives the lock and relock times with
`model/sequencer.py` standing in for the logic, so the sequencer is now a
cycle-for-cycle copy of `rtl/injclock_seq.sv` and `rtl/injclock_regs.sv`.
Every flop of the sequencer is an attribute named as in the RTL without its
_q (step_q is scale, because step() is the edge), with the same width, wrap
and reset value, and one call of `step()` is one rising reference edge. The state numbers are those of the RTL, so status.state reads the same
in both.

The PFD holds a comparison until the next reference edge, where the first
synchroniser flop takes it. A comparison made at edge k is therefore used by
the sequencer at edge k + 3, and `Synchroniser` carries those three edges
(the hold and two flops) between the plant's step and the sequencer. The
previous model used two, one edge fewer than the RTL.

`write()` stands for the register port at the edge just stepped. A new nsel
shows on the controls of that edge, and the sequence sees every written
field from the next edge on, as with the registered ctrl and ratio_change of
the RTL.

## 2. Differences removed

The previous sequencer followed the architecture, Section 4, in its own way.
The table below lists where it left the RTL and what it does now.

| Item                    | Previous model                                        | RTL, and the model now                                           |
|-------------------------|-------------------------------------------------------|------------------------------------------------------------------|
| Synchroniser            | comparison used two edges after the PFD held it       | three edges, as in section 1                                     |
| States                  | 8 states (reset, search, pump, ...)                   | 11 states numbered as the RTL (idle 0 to settled 10)             |
| Start                   | div_rst held through the 16 preset cycles             | 16 cycles of vmid, then one div_rst pulse before each band step  |
| Band step timing        | release, 16 cycles of wait, 32 counted                | 48 cycles from the div_rst pulse, lead counted over the last 32  |
| Pump start              | straight from the vlow test, vctrl released at vlow   | 16 cycles back at vmid, then div_rst with cp_en                  |
| Pump lock               | run of 64 counted from the first cycle                | run held at 0 for the first 4 cycles                             |
| Failed calibration try  | next try at once, pump held                           | pump lock and the 256-cycle wait before each further try         |
| Third failed try        | pump lock again, then a wait state                    | hold state (pump on) with cal_fail, a single try every 2048 cycles |
| Calibration result      | highest code read early                               | the code read last of the adjacent pair (either side, 1 LSB)     |
| Calibration start       | code 64 and the pulse on at the same edge             | code set to 64 with inj_en low for one cycle                     |
| Loss counter            | kept at its value during calibration                  | cleared to 0 during calibration, counted in settled, locked, track and hold |
| Loss without auto_relock | lost state, injection kept                           | locked state with locked low, no tracking window until it is set again |
| inj_enable cleared      | locked state with inj_en low                          | hold state, from calibration, locked and track                   |
| lock_fail               | sticky while enabled                                  | cleared by a pump lock, a ratio change and enable low            |
| nsel write              | taken, 3 included, no restart                         | a changed nsel restarts at the preset, a value of 3 is dropped   |
| code_override           | code_set driven at once                               | code_set slewed one LSB a cycle while injecting                  |
| band_override           | band_set driven at once                               | band_set taken at the next edge                                  |

## 3. Lockstep test

`tb/test_lockstep.py` closes the RTL around `model.plant.Plant` with the
fitted parameters of `tests/cases/parameters_tt.json`, `_ss` and `_ff`, as
the logic bench does, and steps the model's synchroniser and sequencer beside
it on the same lead, wide and register writes. After every edge it compares
band, code, nsel, cp_en, inj_en, preset and div_rst, the status fields
locked, injecting, cal_fail, lock_fail and state, and the synchronised lead
and wide. The first field that differs fails the case with its cycle. The
module runs on Icarus through the cocotb runner with
`python3 tb/test_lockstep.py`, and `tests/test_sequencer.py` runs it too.

The cases are listed below.

| Case                       | Parameters           | Sequence                                                              |
|----------------------------|----------------------|-----------------------------------------------------------------------|
| start_and_relock           | tt, ss, ff           | cold start with calibration, then a +90 mV and a -90 mV supply step of 1 us, each with relock |
| inj_enable_writes          | tt                   | inj_enable cleared mid-calibration, in a tracking window and while locked, and set again each time |
| calibration_cannot_succeed | tt                   | pulse one reference period early, so three failed tries, timed retries, a loss of lock in the hold state and one in the wait after the pump lock |
| overrides_and_ratio        | tt                   | lock without injection, code_override from the hold, a code_set write slewed, nsel write to N = 6 with code_override set in its calibration, both overrides from idle, enable cleared |
| loss_without_relock        | tt                   | 90 mV step with auto_relock clear, so locked falls and returns with injection kept |
| unreachable_band           | tt, bands flat in vctrl | four pump time-outs moving the band, lock_fail                     |
| lock_fail_then_lock        | tt                   | supply 0.3 V low through two pump time-outs, then released, so lock clears lock_fail |
| tracking_to_range_end      | tt                   | code slewed to 2 under code_override with matching delay drift, then tracking windows down to code 0 and a calibration |

Every state is reached, and every transition but a loss of lock inside the
five edges of a tracking window is taken at least once. A copy of the model with
the pump released one edge early in the tracking window failed two cases
(cp_en, first at cycle 5419), one with a two-edge synchroniser failed every
case at cycle 3 or 4 (wide_sync), and one that kept lock_fail through a pump
lock failed lock_fail_then_lock at cycle 4656.

The results of one run are given below.

| Figure   | Value |
|----------|-------|
| failures | 0     |
| cases    | 10    |
| edges    | 57,000 |
| cpu_s    | 20    |

## 4. Model figures

The lock and relock times of `python3 -m model.analysis` at N = 8 before and
after the change are given below (relock is the worse of +90 mV and -90 mV).

| Parameters | Lock (us) before | Lock (us) after | Relock (us) before | Relock (us) after | Band before, after | Code before, after |
|------------|------------------|-----------------|--------------------|-------------------|--------------------|--------------------|
| tt         | 9.16             | 9.73            | 6.55               | 6.56              | 6, 6               | 84, 85             |
| ss         | 9.64             | 9.84            | 7.08               | 7.09              | 0, 0               | 45, 45             |
| ff         | 9.00             | 9.62            | 6.31               | 6.29              | 19, 18             | 59, 59             |
| synthetic  | 9.10             | 9.56            | 6.25               | 6.22              | 7, 6               | 71, 71             |

Lock takes 20 to 62 cycles longer. The preset and the vmid settle before the
pump add 11 cycles. The pump now starts at vmid in place of vlow, and its
lock took 9 (ss), 46 (tt, locked at 0.77 V) and 51 (ff) cycles more. Relock
moves by at most 0.03 us, because the relock path (lock count, 256-cycle
wait, calibration of 232 cycles) was already the same.

The extra synchroniser edge moves the counted comparisons one edge closer to
the divider release, which strengthens the band search's bias toward slow
readings. The search now ends one band faster at ff (18) and with the
synthetic set (6, locked at 0.743 V with 54.88 degrees of phase margin at
3.65 MHz, against band 7 at 56.96 degrees before). At tt the result lies on
that edge. The model's start gives band 6, while the logic bench, whose
register writes run the plant for four cycles before enable, finds band 7.
The settling time at tt rose from 4.08 to 5.27 us with the calibrated code
moving from 84 to 85.

## 5. Points against the architecture

The RTL departs from, or adds to, the architecture, Section 4, in the ways
below.

1. Each band step waits 16 cycles from its div_rst pulse, counted at the
   sequencer. With the pulse and the three edges of latency, the first
   counted comparison is made 12 reference cycles after the release. Because
   a majority of 32 is needed, a ring can then be up to about 1/28 (3.6 %)
   fast and still read slow. A wait of 20 cycles would count from the 16th
   comparison and lower that to 1/32 (3.1 %).
2. The loss counter is held at 0 during calibration (the first 32-LSB step
   crosses the 250 ps wide window at ff), which the architecture does not
   list. A real loss during a try is seen only after it ends, up to 232
   cycles later.
3. A failed third try goes to the hold state with the pump on and locked
   still set, although the ring ran free for the try. Only the loss counter
   can clear locked there.
4. lock_fail clears on the next pump lock, so a host that polls status can
   miss it. cal_fail survives a ratio change and clears only on a passed
   calibration or with enable low.
5. Setting inj_enable while locked is low in the hold state is not seen as
   a rising edge once lock returns. With cal_fail set, the calibration then
   waits for the next timed retry and makes a single try in place of three.
6. The relock path takes 2.56 us of settling and 2.32 us of calibration after
   the 0.64 us lock count, against 2.5 us and 2 us in the relock budget of
   the architecture, Section 5. The model's worst relock is 7.09 us (ss,
   -90 mV) against 8 us.
