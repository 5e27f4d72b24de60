=======================================
Design review of the clock architecture
=======================================

1. Result
=========

Before any circuit was designed, concrete failing cases were worked through
the plan with only the specification at hand (R1 to R10), and a second
reading of the plan added S1 to S4. After the first transistor loop the
changed plan was read again with the loop's measured figures (R11 to R14),
and before the ring was drawn the changes for the layout, the CPU budget
without a run cache, the settling formula and the phase spacing were read
with the schematic's figures (R15 to R19). After the ring was drawn, its
sign-off run was read again with its saved clocks and decks and short decks
of single devices (R20 to R35). R36 and R37 are faults of the datasheet
found against the circuit afterwards. The table below keeps each failing
case, its severity, the fix that the design now carries, and the bench or
run that covers it. Where the covering part is not built yet, the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 14 40 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 4-bit bank with a 5 fF unit steps 13.9 % at cap-high, so a 17 %
       band overlaps by only 2.7 % at ss, and coverage fails once the ff/ss
       speed ratio of the ring exceeds 2.1.
     - breaks band_overlap, ring_low, ring_high
     - 5-bit bank of 32 bands, unit sized at cap-high, ring current defined
       across res_high_po, speed ratio measured.
     - ring bench at every corner, met on the extracted ring with an
       overlap of at least 14.20 % (sign-off run of 7410569)
   * - R2
     - Band bits decided at vmid leave the target up to one band step below
       the chosen band, outside the vctrl window at ss.
     - breaks cold-start lock at ss
     - Final test of the chosen band at vlow, next slower band if still fast.
     - logic bench case target_at_band_edge, and the cold starts of the logic
       bench and of the model (model.lock_time_us) at every corner
   * - R3
     - With the pump held, lead reads 0 or 16 of 16, so a 4-to-12 pass window
       never passes and cal_fail latches with injection off.
     - breaks spur and relock
     - Pass on opposite majorities at adjacent codes, three tries, retry
       every 2048 cycles.
     - logic bench cases calibration_passes and calibration_cannot_succeed
   * - R4
     - A kit flip-flop decides 30 to 120 ps before its clock, so balancing
       lead on flip-flops leaves the pulse that far off the pump's null.
     - breaks spur at ss
     - Symmetric NAND arbiter on up and dn after the pump drivers.
     - charge_pump bench at every corner (offset_ps); open: the pump's
       null lies -5.1, -20.1 and -8.2 ps from zero error at the PFD at the
       locked vctrl at tt, ss and ff, and up to -47 ps at 0.5 V, against
       10 ps (charge_pump bench, schematic, note "Charge pump: null moves
       with vctrl"; budget_pump_offset pending), while the loop bench at
       e7b86f6 holds the lock error at 13.10, 20.66 and 20.43 ps
   * - R5
     - A 16-LSB calibration step passes a quarter ring period at ss and
       moves the ring to the other crossing.
     - breaks spur and relock
     - Code slews one LSB per reference cycle from mid-scale.
     - logic bench cases calibration_passes and small_step_in_window, model
       start-up at every corner (model bench)
   * - R6
     - Six bits can't give 1.1 ns of range at ff and a 25 ps LSB at ss.
     - removes spur margin
     - 7-bit code, range at least 1.1 ns at ff, LSB at most 20 ps at ss.
     - pulse_gen bench at every corner: range 1.219 ns at ff, largest step
       12.1 ps at ss
   * - R7
     - A 0.3 ns start error is 86 degrees of ring phase, next to the point
       where injection repels.
     - breaks lock_tt, lock_corners
     - The loop starts with a 0.1 ns reference phase error.
     - loop bench, 0.1 ns reference step at every corner
   * - R8
     - The 45 degree reference step keeps wide high for 9 to 14 cycles and
       settles in 4 to 7 us, about 50 minutes of ngspice a corner.
     - breaks settle_agreement, CI time
     - Step test with auto_relock clear, loss of lock at a wide count of 16,
       two-run fallback unless measured speed allows the whole run.
     - loop bench step runs (the behavioural settling run and ten cycles on
       transistors) and the model's settling time, row settle_agreement
   * - R9
     - Buffers, taps, sampler loads and an extracted ring reach 6.2 mW.
     - breaks power with a poor layout
     - Buffers budgeted at 2.0 mW with at most 80 ps rise, ring layout held to
       1.3 times its estimated node capacitance.
     - loop bench power_mw at tt, 4.952 mW on the extracted ring (loop
       bench at e7b86f6)
   * - R10
     - A lock time-out restarts the same band search, which returns the same
       band, with no flag.
     - breaks relock without a register write
     - Restart with the band moved one step toward the last majority, and
       lock_fail after a second failure.
     - logic bench case unreachable_band
   * - S1
     - The NAND arbiter loses its decision when up and dn both fall, and wide
       ends before the logic samples it, so calibration reads the same lead
       for either sign of error and a 2 ns lag passes as locked.
     - breaks calibration and lock detection
     - lead and wide of each comparison are held in a second latch until the
       next comparison.
     - rows lead_held and wide_held (pfd bench) at every corner
   * - S2
     - A code change from 64 to 63 lands while the reference edge is in the
       delay line, and bit skew selects a code near 0 or 127 for one pulse.
     - breaks lock (the ring can be thrown to the other crossing)
     - code and inj_en are captured on the falling reference edge, when no
       edge is in the line.
     - row code_step (pulse_gen bench) at every corner, pulse_gen driving a
       stand-in of the switch gate; the same step with the ring in the deck
       was not run
   * - S3
     - The spur is read about 1 us after start, while C1 is still settling,
       so a detuned equilibrium at -28.5 dBc reads -36 dBc.
     - hides a spur failure
     - The loop bench calibrates the code on the pump's net charge per cycle,
       reads that charge again over the locked window, moves the code and
       reruns while it exceeds 10 ps of phase error, and fails if it still
       does.
     - row pump_equilibrium (loop bench) at every corner
   * - S4
     - Calibration at -40 C and 1.89 V is never repeated when the chip warms
       to 100 C at 1.71 V, so the pulse sits 65 to 125 ps off and the spur
       reaches -20 dBc.
     - breaks spur over drift
     - While locked, the logic periodically holds the pump, skips a few
       pulses, reads the drift direction from lead and moves the code one LSB.
     - logic bench cases tracking_follows_drift and
       tracking_holds_without_drift at tt, ss and ff
   * - R11
     - A four-cycle tracking window read at its end sees, through the
       synchroniser, a comparison that carries no free drift, so every window
       reads the pump's null offset with one sign and walks the code one LSB
       every 41 us until the spur is lost.
     - breaks spur in operation, false loss of lock
     - One pulse is skipped and the pump is held until the comparison after
       the skipped pulse has passed the synchroniser, and only that
       comparison moves the code. The pump's null is brought within 10 ps of
       zero error at the PFD.
     - logic bench cases tracking_holds_without_drift and
       tracking_follows_drift at tt, ss and ff, with the model carrying the
       synchroniser latency and the fitted pump null; charge_pump bench
       null_ps and the loop bench's lock error at every corner
   * - R12
     - A four-pulse window during the decay of a small supply step leaves the
       ring free for 50 ns, long enough to drift past a quarter period, so the
       next pulse pulls the opposite crossing and every phase jumps by 625 ps.
     - lock lost and lane phases inverted
     - One skipped pulse per window, so that the ring is free for two
       reference periods only.
     - logic bench case small_step_in_window at tt, ss and ff, which fails on
       a jump of half a ring period in the pulled crossing
   * - R13
     - With inj_enable cleared the tracking windows still run, read one sign,
       declare loss of lock, fail calibration three times and hold the pump
       for 9 to 23 % of the time.
     - breaks the injection-off mode
     - Tracking, calibration and retries act only while inj_enable is set.
       Clearing it freezes the code and leaves the pump running, and setting
       it starts a calibration.
     - logic bench cases inj_enable_cleared_in_calibration and
       inj_enable_cleared_while_locked
   * - R14
     - The benches summed to 171 to 189 minutes of CPU before the layout, the
       faults and the block benches, and 248 minutes were measured on a clean
       clone, over 120 minutes of wall time on two cores.
     - landing refused on a two-core machine
     - A CPU budget for every run of CI, 140 review minutes in all under a
       cap of 150 (R29, R31). The loop starts from the model's band, code
       and vctrl, ring_inj and the ring and pulse_gen benches were
       shortened, and every bench prints its own CPU time.
     - note "CPU time by run", Section 0a: the clean-clone run of
       ``.ci/run`` at be12f8a took 253.4 review minutes against the cap of
       150 (419.0 minutes of CPU, 84.2 of wall time on eight cores), where
       that of d879e3f took 121.3, and that of 14efcd1 122.4 (Section 0);
       open, the model and faults over their shares (budget_cpu and
       ci_wall_time pending)
   * - R15
     - The CPU cap was scaled by 1.7 between machines, so 150 minutes of CPU
       became 127.5 minutes of wall time on two cores, and ring_inj already
       ran over its share.
     - landing refused on a two-core machine
     - The text no longer scales CPU, and the cap stays at 150 with a
       budget of 140. The premise that CPU carries over between machines
       did not hold (R29), so both are now in review minutes.
     - note "CPU time by run", Section 0a: 253.4 review minutes and 84.2
       minutes of wall time on eight cores in the clean-clone run of
       be12f8a, on a machine that counts the unchanged benches at about
       twice their review minutes of d879e3f (121.3 and 38.8 minutes
       there)
   * - R16
     - The loop's share could not hold a settling run that runs until it
       has settled at every corner, with the fit, the locked run and the step
       runs beside it.
     - CI over budget, or settle_agreement left unmeasured
     - The loop's share is 54 review minutes (R31). The tuning decks are
       dropped where the model's start holds the pump's equilibrium, the
       locked run is 22 cycles, and no bench reads back another's decks.
     - the loop bench's printed CPU by run, and note "CPU time by run",
       Section 0a: the loop took 118.7 review minutes in the clean-clone run
       of be12f8a, its settling chains 1871.8, 2331.6 and 1450.7 s at tt,
       ss and ff; open (budget_cpu pending)
   * - R17
     - The slow-mode formula took the error at the pulse, not at the PFD,
       which compares a divided edge that left the ring t_lat earlier.
     - keeps settle_agreement pending
     - The formula carries (t_lat + t_pg)/T, and the model samples the ring
       at the divided edge.
     - open: tests/test_analysis.py holds the formula to a discrete phase
       model with a known sampling offset, and the loop bench prints the
       slip, the slow mode of the run and of the model, and the hand figure
       at every corner (note "Settling agreement, attempt 4"); the row
       stays pending
   * - R18
     - A schematic margin of 20 % does not give the extracted ring 800 MHz
       at ss, and extraction narrows the ring's range below the 3.4 that
       coverage at ff needs.
     - breaks ring_high on the extracted ring
     - The extraction ratio is measured on one drawn stage first, the
       schematic is resized for 880 MHz at ss after extraction, and the
       bank's reach grows with the ring's current.
     - ring bench on the extracted ring at every corner (896.0 MHz at ss,
       466.0 MHz lowest at ff, at least 14.20 % overlap in the sign-off run
       of 7410569), ``ring_high`` of ``signoff/ring.toml``, and the loop
       bench's power at tt (4.952 mW at e7b86f6)
   * - R19
     - A pulse held at 150 ps or more and a switch cut by at most 15 % leave
       about 10 ps of pulse-cycle shift, so phase spacing stays over 5
       degrees at the worst seed.
     - keeps phase_spacing pending
     - A sweep of pulse width from 60 ps and of switch size at tt against
       the lock range at ss sets pulse_gen's width.
     - open: the sweep is run (``make sweep_injection``, note "Injection
       pulse width and switch sweep") and found no point under 3.5 ps of
       shift that holds a 1 % lock range at ss; the 4.5 um switch of
       phase_spacing attempt 4 (9.237 degrees, every sample locked) missed
       the lock row at ss in the loop bench; the sweep ran on detuned
       seeds with over-scaled mismatch (R20, R21), so it is no analysis
       for an out-of-reach record, and R21 and R22 replace this case

   * - R20
     - The benches merged the extracted ring's parallel fingers with m = N
       and no mult, so a merged device carried one finger's threshold draw
       over all its fingers.
     - phase_spacing judged on twice the kit's mismatch
     - benches/ngspice.py writes mult = N beside m = N for transistors and
       MIM capacitors.
     - tests/test_netlist.py checks mult on a netlist with known fingers;
       ``make mismatch`` (300 draws, seed 1): Id sigma/mean 9.80 % for a
       merged five-finger device against 9.44 % for five separate fingers
       and 20.76 % with m alone (note "Merged fingers carrying one finger's
       mismatch")
   * - R21
     - The phase-spacing seeds were trimmed once before the vtoi settled
       and at band 8, so they ran 0.05 to 0.48 % off 800 MHz where the loop
       locks at band 6.
     - the 10.4 degree figure measured the bench
     - Each seed takes the logic's band search, is trimmed at the coarse
       step without injection on the settled ring and checked at the fine
       step within 0.02 %, or fails; the bench prints band, vctrl and
       detuning.
     - ring_inj on 20 seeds at commit 7b60dbe: every seed within -0.0176
       to +0.0109 % before injection (note "Phase spacing, attempt 7")
   * - R22
     - The standard injection switch barely conducts with both terminals
       at the crossing level, so the pulse must outlast a stage delay.
     - phase_spacing and the lock range
     - The switch and its dummies are the kit's low-threshold nfet (3 um,
       three 1 um fingers); the ring bench prints its conductance at the
       crossing (switch_us). The pulse under a stage delay is not taken:
       with the 3 um switch it held 0.749 % of lock range at ss, and the
       7 um switch that held 1 % took the ring's top below its margin.
     - ring bench at every corner (switch_us 729.5 uS at tt and 314.3 uS
       at ss at commit a375db3); open: budget_injection_pulse and
       phase_spacing stay pending (notes "Injection switch, attempt 1" to
       "attempt 5")
   * - R23
     - The ring is not current-starved. At the locked point the headers
       have 75 mV across them against a Vdsat of 344 mV, and the footers
       57 mV against 210 mV (tt), so the vtoi modulates a resistive drop
       and the supply sensitivity is 1.23 to 1.40.
     - a supply error of about 11 mV spends the lock range
     - The fit prints each starving device's Vds, Vdsat and margin at the
       locked point, averaged over whole ring periods, and the rows
       header_saturation, footer_saturation (at least 100 mV at ss) and
       supply_sensitivity (at most 0.3) judge them. The devices are not
       yet current sources. Eight probe attempts found a ring that holds
       the margins and the supply row with ideal bias currents (2 pF on
       every virtual rail, a core of twice the fingers), which the layout
       script does not draw yet.
     - model bench at every corner (fit at commit 1fa520e, extracted ring:
       header margin -271.9 mV and footer -178.6 mV at ss, supply
       sensitivity 1.396, 1.366 and 1.226); open, the three rows are
       pending (notes "Ring starving devices, attempt 1" to "attempt 8")
   * - R24
     - The vtoi's small diodes set the jitter and a pole that the model
       leaves out.
     - phase_margin printed with more margin than the loop has
     - A vctrl step deck in the fit measures the time to 63 % of the
       frequency's change at the locked point, and the model's open loop
       and noise transfers take it as the pole of Kvco(s).
     - the fit's step deck within the model bench at every corner (commit
       644a227, extracted ring): 6.29, 8.10 and 4.88 ns at tt, ss and ff;
       phase margin with the pole at least 60.54 degrees (ff, model bench
       in the sign-off run of be12f8a);
       tests/test_analysis.py holds the margin to a hand figure with a
       10 ns pole; open, vtoi_time_constant and budget_jitter_shares are
       pending (note "vtoi: slow vctrl-to-frequency response")
   * - R25
     - The lock figures came from a code that the bench chose and a retry.
     - lock_tt and lock_corners judged the bench's search
     - The loop bench runs one locked deck at the code that the logic's
       calibration finds on the fitted model, and prints the integrator's
       current at the end of the window. The fit's injection deck runs at
       the loop deck's step and its pump table has points 10 ps apart
       across every corner's null.
     - loop bench at every corner (commit e7b86f6): one deck each, pump
       drift 2.20, 3.16 and 8.07 ps at tt, ss and ff, integrator current
       -6.21, -7.04 and -26.43 nA, pump_equilibrium met at every corner
       (note "Pump equilibrium, attempt 3"); tests of the start code as the
       calibration's own in tests/test_loop_step.py
   * - R26
     - The settling run starts from parameters that its probe moved (pulse
       delay by up to 20 ps, reference delay, divider lag, pump null), while
       the model's settling came from the raw fit. Moving the pulse delay
       by 10 ps either way moves the model's settling by 15 to 24 %.
     - settle_agreement decided by the setup
     - The model's settling is computed from the parameter set with which
       the settling run starts.
     - tests/test_loop_step.py::test_model_and_run_share_one_parameter_set
   * - R27
     - Settling was read against a 10 ps band about the mean of four
       comparisons before the step, taken soon after the pump is enabled,
       and the run could start 2 ps off its null. At ss an offset of 1 ps
       moves the figure by 14 to 16 %.
     - settle_agreement at ss
     - Settling is measured against the final value of a fitted
       exponential tail, the run starts within 0.3 ps of its pump null,
       and it runs until it has settled at every corner.
     - tests/test_loop_step.py::test_final_value_measure_synthetic_tail
       and the loop bench's settling figures at every corner
       (settle_agreement pending)
   * - R28
     - The pump table started at -30 ps while the null at ff lay at -19 ps
       with a span of 20 ps, so the pump gain at ff was read from a clamped
       table. The slow-mode formula was tested only against a discrete
       model written from the same assumptions.
     - the hand figure at ff 25 % off the model's tail
     - The pump table reaches at least 30 ps beyond the null plus or minus
       its span at every corner, a reading outside a table is an error, and
       the formula is tested against the model's own tail on a linearised
       parameter set.
     - tests/test_fit.py::test_pump_table_reaches_past_the_span,
       tests/test_analysis.py::test_table_read_outside_fails and
       tests/test_analysis.py::test_slow_mode_against_model_tail
   * - R29
     - Minutes of CPU do not carry over between machines, as R15 assumed.
       The benches of 61a9250 took 295.8 minutes of CPU in its sign-off run
       and 253.1 in that of ee890a4 (the same benches) on the machine where
       they were developed, and 88.7 minutes in the review's run with every
       figure equal, each bench 2.2 to 3.6 times faster.
     - budget_cpu can't be judged
     - CPU is judged in review minutes, the run's user time times 26.1 s
       over the mean user time of the reference deck of the Tool notes,
       Section 6, timed alone at the start and end of the same run.
     - ``.ci/run``'s printed reference-deck times, review minutes and wall
       time, and note "CPU time by run", Section 0a: the run of be12f8a
       timed the deck at 44.5 and 41.8 s and read 419.0 minutes of CPU as
       253.4 review minutes (d879e3f: 27.9 and 28.2 s, 130.4 minutes as
       121.3); on this machine the unchanged benches took twice the
       deck's ratio, so one deck does not fix the unit (budget_cpu
       pending)
   * - R30
     - The four stages were drawn in four rotations, so matched devices of
       different stages lay at different orientations.
     - phase spacing on silicon, unseen in simulation
     - Every cell of every stage is placed at orientation 0 in slots
       mirrored about the ring's centre, so every matched device has one
       gate direction and one source and drain order.
     - layout/ring.tcl read in full for it, LVS and DRC in ``signoff run
       signoff/ring.toml`` (note "Ring layout with every device at one
       orientation")
   * - R31
     - One reference deck gives one ratio while the benches spread 2.2 to
       3.6 times between machines, so review minutes can't guard the
       120-minute landing limit. A trim to 0.02 % on a settled ring would
       also take ring_inj to 29 to 47 minutes at the fine step.
     - landing refused, ring_inj over its share
     - Review minutes judge the budget's shares (ring_inj 28 and loop 54
       within 140), and ``.ci/run`` prints its own wall time, held under 60
       minutes on the CI machine. The loop bench and the fit run their
       independent decks as separate ngspice processes of one thread each,
       and each seed's free start and trim run at the coarse step without
       injection.
     - ``.ci/run``'s printed reference-deck times, review minutes and wall
       time, and note "CPU time by run", Section 0a: 84.2 minutes of wall
       time on eight cores, ring_inj 49.1 and loop 118.7 review minutes in
       the run of be12f8a, and 34.9 minutes, ring_inj 21.7 and loop 53.6
       in the run of 14efcd1 (Section 0); open, the model and faults over
       their shares and two cores too slow for 60 minutes (budget_cpu and
       ci_wall_time pending)
   * - R32
     - A tracking window slips a ring that strong injection holds, because
       after the skipped pulse the ring returns only while c(e* + D)
       exceeds D.
     - loss of lock in ordinary operation
     - A window waits while the last four comparisons all read against
       lead's value at rest, which the logic learns at each window, and
       opens one interval later at most. Tracking keeps the code within two
       LSB of its balance, where the fitted tables give c(e* + D) > 1.5 D
       at every corner. A step toward lead's rest value leaves lead as it
       is at rest, so the logic can't hold the window off for it.
     - logic bench case step_during_tracking at tt, ss and ff in both
       directions (commit 362a356): no slip in any case, the windows
       against rest waited 332 to 1215 cycles; the two cases toward rest
       met c(e* + D) / D of 1.27 and 1.40 and are listed misses
       (logic_step_toward_rest pending); tests/test_sequencer.py checks the
       fitted tables' margin; model relock 6.90, 7.31 and 6.58 us (model
       bench in the sign-off run of be12f8a, note "Tracking: a step toward
       lead's rest value")
   * - R33
     - The phase-spacing forecast took the error against the mean of the
       phases, not the row's measure behind phase 0.
     - phase_spacing forecast too hopeful
     - The bench prints each phase's static offset behind clk0 as a
       figure, so the sign-off's summary over the seeds gives sigma per
       phase on the row's measure; the worst adjacent spacing and the error
       against the mean are printed beside the row, not in its place.
     - ring_inj on 20 seeds: sigma 2.75 to 4.21 ps per phase behind clk0,
       2.57 ps pooled against the mean, against 2.7 ps (note "Phase
       spacing, attempt 7"); open, the row stays pending
   * - R34
     - One orientation with equal links was expected to put about 51 um
       more wire on every node and take the top band at ss to about
       851 MHz.
     - breaks the ring's top margin
     - The cells are translations of stage 0's in mirrored slots, and the
       eight links are 13.2 um each, against 3.8 um with turned stages;
       each node gains 0.8 to 2.5 fF.
     - ring bench on the extracted ring at every corner: 896.0 MHz at ss
       against the 880 MHz margin, 466.0 MHz lowest at ff, overlap at
       least 14.20 % (commit a375db3)
   * - R35
     - The vtoi row's numbers conflicted, because a true mirror needs equal
       lengths and a larger diode slows the pole by the gate area it
       drives.
     - vtoi targets out of reach as written
     - The row gives targets only (time constant at most 1 ns, jitter
       share at most 1 ps at tt, power within Section 5 of the
       architecture), measured by the step deck, the noise bench and the
       loop bench's power at tt.
     - bench vtoi_step and the model bench (commit 644a227); open, the
       vtoi is not redesigned yet and the time constant and jitter share
       are pending
   * - R36
     - No wait was given before ctrl.enable, though a preset charges the
       filter through 220 kOhm for tens of microseconds.
     - wrong band at cold start
     - The datasheet, Section 7, gives the wait.
     - no check, the wait taken from the bias bench's preset_us
   * - R37
     - The fit's wide window came from alternating errors. On a steady
       error at tt, wide stays low beyond it on both signs.
     - status.locked on a large error
     - Figures withdrawn, window not yet characterised.
     - none yet (budget_pfd_wide pending)

2. Layout cases
===============

The ring is the one drawn block. The table below names the run that covers
each case of its layout. Every run listed is part of ``signoff run
signoff/ring.toml``, which ``.ci/run`` makes on every landing.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Check
     - Run
   * - Design rules of the kit, in KLayout's deck and Magic's full rules
     - drc, zero errors
     - ``signoff run signoff/ring.toml``
   * - Layout against the ring's schematic, dummies and injection switch
       included
     - lvs, a match
     - ``signoff run signoff/ring.toml``
   * - Highest frequency of the extracted ring at every corner
     - ring_high, at least 800 MHz
     - ``signoff run signoff/ring.toml``, bench ``benches/ring_top.py``
   * - A dummy switch left out of the script
     - fault ring_dummy_missing, caught by lvs
     - ``signoff run signoff/ring.toml``
   * - Extracted ring in the loop, spur, power and ring rows
     - every row of ``signoff/injclock.toml``
     - ``signoff run signoff/injclock.toml``, with the ring's layout key
   * - Equal stage-to-stage wires
     - none by a check; every stage's cells are translations of stage 0's,
       and the script draws the eight links at 13.2 um each; the extracted
       p nodes agree within 0.34 fF, and so do the n nodes (note "Ring
       layout with every device at one orientation", Section 4)
     - ``signoff run signoff/ring.toml --only pex`` at commit a88d363, its
       node capacitances read from the extraction
   * - Every matched device of the four stages at one gate direction and
       source and drain order
     - none by a check; the script places every cell at orientation 0 in
       mirrored slots (layout/ring.tcl read in full for it), and LVS matches
     - ``signoff run signoff/ring.toml``
   * - A switch that is no whole number of the script's fingers in a sweep
       copy
     - the sweep stops with its plain message
     - ``make sweep_injection``, not run since the redraw
