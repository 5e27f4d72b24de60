# Logic: sequencer and registers

## 1. Design

The logic (`rtl/`) is one clock domain on the buffered reference, rising
edge, with an active-low asynchronous reset (rst_n) on every flop. lead and
wide pass a two-flop synchroniser (`injclock_sync`). Every output to the
analog blocks and rdata comes straight from a flop, so each changes only just
after a rising reference edge and holds until the next step. The top level
`injclock_logic` holds the synchroniser, the register block (`injclock_regs`)
and the sequencer (`injclock_seq`). The sequence follows the architecture,
Section 4, and the states below report it in status.state.

| state | Name      | Outputs                                | Leaves when                                        |
|-------|-----------|----------------------------------------|----------------------------------------------------|
| 0     | idle      | preset vmid, band 16, code 64          | enable is set                                      |
| 1     | preset    | preset vmid                            | 16 cycles                                          |
| 2     | search    | preset vmid, div_rst pulse each step   | five binary steps from band 16                     |
| 3     | final     | preset vlow, div_rst pulse             | one test, next slower band if still fast           |
| 4     | settle    | preset vmid                            | 16 cycles, then div_rst pulse                      |
| 5     | pump      | cp_en 1                                | 64 cycles in a row with wide low, or 2048 cycles   |
| 10    | settled   | cp_en 1                                | 256 cycles                                         |
| 6     | calibrate | cp_en 0, inj_en 1                      | two adjacent codes with opposite majorities        |
| 7     | locked    | cp_en 1, inj_en 1                      | a window every 4096 cycles, loss, inj_enable clear |
| 8     | track     | one pulse skipped, pump held 4 edges   | one code step                                      |
| 9     | hold      | cp_en 1, inj_en 0                      | inj_enable set, or a calibration retry             |

## 2. Ports

The ports are listed below. Widths match the pins of the blocks in the
netlist, which the logic bench checks.

| Port    | Direction | Width | Function                                          |
|---------|-----------|-------|---------------------------------------------------|
| clk     | in        | 1     | buffered reference                                |
| rst_n   | in        | 1     | asynchronous reset, active low                    |
| lead    | in        | 1     | held PFD result, divided clock early              |
| wide    | in        | 1     | held PFD result, error beyond the window          |
| addr    | in        | 4     | register address                                  |
| wdata   | in        | 8     | write data                                        |
| we      | in        | 1     | write enable, sampled at the rising edge          |
| rdata   | out       | 8     | read data of the address at the last edge         |
| band    | out       | 5     | ring band, higher is more capacitance             |
| code    | out       | 7     | pulse delay code                                  |
| nsel    | out       | 2     | divide ratio 6 + nsel                             |
| cp_en   | out       | 1     | pump enable, low holds vctrl                      |
| inj_en  | out       | 1     | injection pulse enable                            |
| preset  | out       | 2     | bit 0 selects vmid, bit 1 vlow                    |
| div_rst | out       | 1     | divider reset, released on a reference edge       |

## 3. Registers

The register port is synchronous. A write takes effect at the edge where we
is high, and rdata shows the addressed register one edge after addr is set.
Reset values are given below.

| Address | Register | Bits                                                                | Reset |
|---------|----------|---------------------------------------------------------------------|-------|
| 0       | ctrl     | 0 enable, 1 inj_enable, 2 auto_relock, 3 band_override, 4 code_override | 0x00  |
| 1       | divsel   | 1:0 nsel (3 is not accepted)                                        | 0x02  |
| 2       | band_set | 4:0 band used while band_override is set                            | 0x10  |
| 3       | code_set | 6:0 code used while code_override is set                            | 0x40  |
| 4       | status   | 0 locked, 1 injecting, 2 cal_fail, 3 lock_fail, 7:4 state (read)    | 0x00  |
| 5       | band     | 4:0 band driven (read)                                              | 0x10  |
| 6       | code     | 6:0 code driven (read)                                              | 0x40  |

Clearing enable returns to idle and clears every flag. A divsel write that
changes nsel while enabled restarts the sequence at the preset, because the
band found for one ratio does not serve another.

## 4. Normal operation

Each band step pulses div_rst, waits 16 cycles and counts lead over 32. A
count above 16 means the divided clock is fast, and the step's bit is kept,
which raises the band. The chosen band is then tested once at vlow and the
next band taken if it is still fast. After 16 cycles back at vmid the divider
is reset once more and the pump is enabled with no preset.

Lock is 64 cycles in a row with wide low after synchronisation. The loop then
runs for 256 more cycles (2.56 us) before calibration holds the pump. Once the
pump stops, C2 and C1 share their charge, and a loop that is still settling
leaves the ring detuned while the code is searched. In the logic bench with
the fitted parameters, a calibration right after the lock count left the ring
drifting 0.4 to 8.2 ps a reference period (ff to ss) when injection began, and
one after the wait at most 1.2 ps.

Calibration sets code 64 with inj_en low for one cycle, then enables the
pulse. At each code it waits 8 cycles and counts lead over 16. A majority of
lead moves the code up, because a later pulse makes the divided edge later.
The moves are 32, 16, 8, 4, 2 and 1, slewed one LSB a cycle. The lowest code
read late and the highest code read early bound the balance, and the try
passes when they are adjacent after the last move. A reading on the wrong side
of an earlier one fails the try at once.

Tracking skips the pulse of one reference cycle every 4096 cycles and holds
the pump for four edges. In the plant, as in the circuit, the divider counts
the crossing before the pulse of its own cycle, so the comparison made at the
edge of the skipped pulse carries no extra drift. The next comparison carries
one reference period of free drift, and its lead reaches the sequencer one
edge after the pump is released. Lead then lowers the code by one LSB, because
a fast ring means the pump is keeping up with a late pulse, and no lead raises
it. A code of 0 or 127 starts a calibration.

A window is held off while the last four comparisons that reach the
sequencer all read against lead's value when the last window opened, which
is its value at rest, because the pump is then still removing a step and the
skipped pulse would meet its detuning. The timer runs on, and the window
opens at the first edge at which that no longer holds, or one interval after
it was due whatever lead reads, so that a rest value taken during a pull-in
can't stop tracking. The rest value is forgotten outside the locked and
track states, and the first window after lock takes it. A step that moves
the comparison toward the rest value is not seen (note "Tracking: a step
toward lead's rest value").

## 5. Special cases

A failed try returns to the pump state with injection off, and the next try
starts after lock and the 256-cycle wait. After three failed tries cal_fail is
set and the logic holds lock without injection, retrying one try every 2048
cycles. cal_fail clears when a try passes.

The loss counter counts up on wide and down otherwise, from 0 to 16, in the
settled, locked, track and hold states. It is held at 0 during calibration,
where the search moves the comparison past the wide window on purpose (300 ps
for the first step of 32 LSB, against a window of 250 ps in the fitted ff
parameters). At 16, locked clears. With
auto_relock the sequence returns to the pump state with injection off and
goes on to a fresh calibration. Without it the state is kept, tracking stops,
and locked is set again after 64 cycles in a row with wide low.

A pump state that does not lock within 2048 cycles counts lead over its last
32 cycles and restarts at the preset with the band moved one step toward that
majority, skipping the search. The second such failure in a row sets
lock_fail, and lock clears it.

Clearing inj_enable sets inj_en low, freezes the code and keeps the pump
running in the hold state, with no windows and no retries. Setting it again
starts a calibration with three tries, also while cal_fail is set. With
code_override the code follows code_set, one LSB a cycle while injecting, and
calibration and tracking are skipped. With band_override the band follows
band_set and the search is skipped.

## 6. Band search after a divider release

The tristate PFD keeps the up flag that the reference set while the divider
was held, and the first divided edge after a release comes up to one ring
period before the next reference edge. Each divided edge is then paired with
the reference before it and reads late, until the divided clock has gained
the rest of a reference period. With the 16-cycle wait and the 32-cycle count,
a ring less than about 3 % fast therefore reads slow, and the search can end
one band faster than the architecture, Section 4, intends. In a sweep of the
fitted tables scaled by 0.88 to 1.11 in steps of 0.01 (tt and ff, N = 8),
every cold start still locked at the first attempt, with vctrl between 0.64
and 0.92 V. A reset of the PFD flip-flops held with div_rst, so that the first
comparison pairs the next reference with the first divided edge, would remove
the bias. It is a change to the pfd and divider, not to the logic, and the pfd now
carries it (note "PFD: flags held in reset with the divider").

