# fourlane-injclock

fourlane-injclock is the receive clock of a quad serial-lane macro on SKY130.
It is an injection-locked ring PLL that delivers eight phases, 45 degrees
apart, at 600 to 800 MHz from a 100 MHz reference (divide by 6, 7 or 8). A
charge-pump loop with a 2 MHz bandwidth holds a four-stage pseudo-differential
ring at N times the reference, and a short pulse at every reference edge
shorts the outputs of stage 0, so the ring's zero crossing is realigned once
per reference cycle and its noise is suppressed well beyond the loop
bandwidth. It runs from 1.8 V +-5 % over -40 to 100 C. Every analog block is
transistors on the SKY130 PDK.

The datasheet, with pins, registers, sequences and every figure by corner, is `doc/datasheet.rst`.

## 1. Block diagram

The signal path is shown below. Leaf cells are xschem schematics in `cells/`,
and the level above is `spice/injclock.spice`. The ring, with its injection
switch and dummies, is the drawn block (`layout/ring.tcl`, a Magic script),
and every bench simulates its extracted netlist.

```
ref -> refbuf -+-> pfd <----------- div <-- divider <-- tap of phase_buffer 0
               |    | up/dn, lead, wide           ^ nsel, div_rst
               |    v                             |
               |  charge_pump -> loop_filter -> vctrl -> vtoi -> ring (drawn) -> phase_buffer x8 -> clk[7:0]
               |    ^ cp_en       ^ preset[1:0]            ^ vbp/vbn ^ band[4:0] ^ inj
               +-> pulse_gen ----------------------------------------------------+
                    ^ code[6:0], inj_en
bias: ibias_cp, ibias_vtoi, vmid, vlow
logic (rtl/, ref domain): band, code, nsel, cp_en, preset, div_rst, inj_en <- lead, wide
```

The logic in `rtl/` is SystemVerilog clocked by the buffered reference. It
presets the filter, searches the band, locks the pump loop, calibrates the
pulse delay with the pump held, tracks the delay's drift while locked, and
relocks after a loss of lock without a register write. The phase-domain model
in `model/` steps the loop once a reference cycle with parameters fitted to
block simulations at each corner, and a Python port of the logic that a
lockstep test holds equal to the RTL at every reference edge.

## 2. Results

The table below gives the figure of every row of the specification at each
corner, with its source: the extracted ring (the drawn ring's netlist from
Magic, capacitance only, with the other blocks' schematics around it), the
schematic (leaf cells netlisted by xschem, with junction areas) or the
phase-domain model fitted to block simulations of those netlists. The
ring, phase-spacing and drawn-ring rows come from the run of `.ci/run` on
a clean clone of commit 7410569, whose ring, vtoi, buffers and pulse
generator are unchanged since. The model and loop rows come from `signoff
sim signoff/injclock.toml model` and `loop` at each corner at commit
e7b86f6, with the vtoi's measured pole in the model, one locked deck at the
calibration's code and the fit's pump biased from the bias cell. The logic
rows come from `signoff sim signoff/injclock.toml logic` at 6fea89c and the
flow rows from the flow bench at 362a356, on the RTL with the tracking
window's hold-off.

| Row                                            | Limit        | tt     | ss     | ff      | Source    | Status                         |
|------------------------------------------------|--------------|--------|--------|---------|-----------|--------------------------------|
| Ring, lowest frequency (MHz)                   | at most 600  | 325.3  | 228.7  | 466.0   | extracted | met                            |
| Ring, highest frequency (MHz)                  | at least 800 | 1157.3 | 896.0  | 1466.0  | extracted | met                            |
| Ring, least band overlap (%)                   | at least 5   | 18.35  | 14.20  | 20.55   | extracted | met                            |
| Drawn ring, highest frequency (MHz)            | at least 800 | 1157.3 | 896.0  | 1466.0  | extracted | met, DRC zero, LVS match       |
| Phase spacing, worst of 20 samples (deg)       | at most 5    | 5.837  |        |         | extracted | missed, pending                |
| Lock error, closed loop (ps)                   | at most 25   | 13.1   | 20.66  | 20.43   | extracted | met                            |
| Pump drift in the locked window (ps)           | at most 10   | 2.20   | 3.16   | 8.07    | extracted | met                            |
| Reference spur (dBc)                           | at most -30  | -43.29 | -42.47 | -46.22  | extracted | met                            |
| Power at 800 MHz (mW)                          | at most 6    | 4.952  |        |         | extracted | met, stretch of 4 missed       |
| Settling, model against transistors (%)        | within 20    | 107.83 | 97.36  | 18.03   | model, behavioural run | missed at tt and ss, pending |
| Phase margin, worst of N = 6, 7, 8 (deg)       | at least 55  | 61.26  | 61.76  | 61.12   | model     | met, with the vtoi's pole      |
| Relock after a 90 mV, 1 us supply step (us)    | at most 8    | 6.91   | 7.33   | 6.59    | model     | met                            |
| Jitter, 10 kHz to 50 MHz, estimate (ps)        | at most 8    | 3.777  |        |         | model     | met, stretch of 7 met          |
| Logic bench, failed checks                     | 0            | 0      |        |         | RTL       | met (42 cases, 2 listed misses) |
| Logic reset test, unknown outputs              | 0            | 0      |        |         | RTL       | met                            |
| Logic flow, worst setup slack (ns)             | at least 0   | 0.681  |        |         | extracted | met                            |
| Logic flow, worst hold slack (ns)              | at least 0   | 0.158  |        |         | extracted | met                            |
| Logic flow, routing violations                 | 0            | 0      |        |         | routed    | met                            |
| vtoi time constant, project row (ns)           | at most 1    | 6.293  | 8.103  | 4.876   | extracted | missed, pending                |
| Header margin over Vdsat, project row (mV)     | at least 100 |        | -271.9 |         | extracted | missed, pending                |
| Footer margin over Vdsat, project row (mV)     | at least 100 |        | -178.6 |         | extracted | missed, pending                |
| Supply sensitivity, project row                | at most 0.3  | 1.396  | 1.366  | 1.226   | extracted | missed, pending                |

The drawn ring's row comes from `signoff run signoff/ring.toml` in the same
run, on the fastest band at the top of the control window, where DRC, LVS
and the planted dummy fault also passed. The
ring is drawn with every matched device of the four stages at one gate
direction and one source and drain order, in slots mirrored about the
ring's centre, with all eight links 13.2 um long (note "Ring layout with
every device at one orientation"). It measures 124.6 um by 108.4 um. The
injection switch and its three dummies are the kit's low-threshold nfet,
3 um as three 1 um fingers, which conducts 314.3 uS at ss with its source
at half the supply and 10 mV across it (ring bench, switch_us).

The loop bench runs one locked deck at the code that the logic's
calibration finds on the fitted model (83, 43 and 57 at tt, ss and ff), and
no other. pump_equilibrium holds at ff only since the fit's pump takes its
bias from the bias cell, which raised the model's Icp there to 33.75 uA,
the clock's own, while the deck's net charge stayed as it was (note "Pump
equilibrium, attempt 3"). With that Icp the model settles more slowly than
the behavioural run at tt and ss, so settle_agreement misses there and is
met at ff.

The ring's starving devices are not yet current sources. At the locked
point at ss the header has 69.1 mV across it against a Vdsat of 341.0 mV
and the footer 56.2 mV against 234.8 mV, so the ring follows its supply
(sensitivity 1.23 to 1.40). Eight probe attempts are recorded (notes "Ring
starving devices, attempt 1" to "attempt 8"). The vtoi's vctrl-to-frequency
time constant is 4.9 to 8.1 ns against 1 ns, and the model's phase margin
takes it as a pole (note "vtoi: slow vctrl-to-frequency response").

The phase-spacing seeds run at the band that the logic's band search picks
and are trimmed on the settled ring within 0.02 % of 800 MHz before
injection, with each merged device carrying mult (note "Merged fingers
carrying one finger's mismatch"). Every seed locked. The worst edge of
every worst seed is the loop's crossing in the pulse's own cycle, which
the pulse moved by 10.2 to 16.6 ps, while the static spread alone (worst
9.29 ps, sigma 2.75 to 4.21 ps a phase behind clk0) would hold the row. A
pulse under a stage delay cut that shift to 4.0 to 4.6 ps but needs a
switch wider than 3 um for a 1 % lock range at ss, and that switch took the
redrawn ring's top at ss below its 880 MHz margin (notes "Injection switch,
attempt 1" to "attempt 5"), so the earlier pulse stays and the row is
pending after three attempts on the true bench (notes "Phase spacing,
attempt 5" to "attempt 7").

Every bench merges the extracted ring's parallel fingers into devices with
m and mult both set to the finger count before it simulates the netlist,
with the extraction's junction areas and every wire capacitor kept (note
"Extracted ring: one device a finger").

![Layout of the ring](doc/plots/ring_layout.png)

The jitter figure is an estimate from the ring's impulse sensitivity (charge
kicks in one transient) and device noise from .noise at bias points through
the cycle, shaped by the injection and the pump loop. ngspice's devices are
silent in transient, so no random jitter is simulated. Of the 3.777 ps that
the model bench gives at tt at commit e7b86f6, 3.587 ps comes from the
vtoi, 0.303 ps from the ring's own devices, 1.029 ps from pulse_gen and
0.414 ps from the reference. The vtoi's share has grown with Kvco, which the
resized ring raised. The figure below is the phase noise by source from an
earlier noise bench at tt on the extracted ring with the turned stages and
the standard switch (`signoff sim
signoff/injclock.toml noise --corner tt`, written by `doc/plots/phase_noise.py`
with `tests/cases/parameters_tt.json`, the fit of the same ring), at band 6
and the 0.798 V that the noise bench trims to, 4.141 ps in all.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The model's pump charges the filter with the net charge per comparison that
the fit's pump transient measures, run at a 10 ps step limit because a
50 ps limit put the null 2.9 ps late and the charge per picosecond across
it 1.2 times too high (note "Pump table near its null"). Over errors of -40
to +80 ps its slope is 1.2 to 1.3 times the static current (note "Pump gain
near the null"), and the phase margin takes that slope as the pump gain.
With the loop designed again for the resized ring (pump unit 3.33 uA, C1
34.6 pF, C2 0.86 pF) and the vtoi's measured pole in the open loop, the
margin is 61.12 degrees at ff, its worst corner (model bench at e7b86f6).

The loop bench fits the model at its corner and runs one locked deck at the
band and code that the model's start-up gives, the code being the one that
the logic's calibration finds on the fitted model. Its vctrl is set from
one deck of the free ring at that band, run for 40 ns, because the ring
slows by about 0.4 % over its first tens of nanoseconds while the vtoi's
gate lines settle, and the fit reads it within 5 ns of its start (note
"Ring read before its bias settled"). The reference start, the ring's
start polarity and the divider's release come from the fit's supply decks
and its injection run (the ring's free-running crossings from its start
state, and the ring crossing behind each tap edge), so that the first
pulse catches the ring crossing that puts the divided edge on the model's
lock. The lock, spur, power and drift figures come from that deck, and no
other deck is run whatever they read. Where it misses pump_equilibrium,
the model's code is wrong on transistors, and that is mended in the fit.
The bench prints the current through R into C1 over the window's last
reference period (integrator_na), which shows a lock figure taken while C1
still slews. The
locked run takes 150 time steps a ring cycle (8.33 ps), whose divided edges
lie about 3 ps from a run at 400 steps (note "CPU of the sign-off run,
attempt 4"). It enables the pump at the second reference edge, steps the
reference by 0.1 ns at the third, and ends after 22 cycles, with the last 16
as the lock, spur and power window (note "CPU of the sign-off run, attempt
5"). Ten more cycles of the same deck follow the 45 degree reference step.
In every corner they showed eight ring cycles between divided edges, an
early divided clock, lead set and C1 falling. The settling run after the
same step uses a phase-domain stand-in of the ring and divider, fitted at
that corner, with pfd, charge_pump, loop_filter, pulse_gen and bias on
transistors. It lasts 1.25 times the model's settling time, and where it had
not settled by then its figure is a lower bound (marked >). Four attempts
at the settling agreement are recorded in the notes
(settle_agreement-attempt-1 to -4). The loop bench prints the slip's
duration and the slow mode's time constant of the run and of the model,
and the hand figure of the architecture, Section 6, from the fit; at tt
they read 2.42, 3.02 and 3.38 us (loop bench at e7b86f6). The figure below shows
the error at the PFD inputs and vctrl in the locked run at tt on the
extracted ring (`signoff sim signoff/injclock.toml loop --corner tt` at
commit 7b60dbe, its second locked deck, `doc/plots/lock_transient.py`).

![Locked run at tt](doc/plots/lock_tt.png)

The project's own rows hold at every corner. lead and wide are
held until the next reference edge, the first comparison after div_rst's
release is the reference's own, and a code step of 64 to 63 and back moves
the pulse only between the two codes' positions. The pump's net charge in
the locked window stays under 10 ps of phase error at every corner. Block figures
against the architecture's budgets, the budgets still missed and the CPU
time of every run are in `signoff/pending` and in the notes under
`doc/notes/`. The block benches were also run once at the crossings of the
specification's ranges, outside CI (`make crossings`, recorded in
`doc/crossings.rst`).

## 3. Use

Two commands set up a fresh machine and run the work. The first runs the
closed loop on transistors at the typical corner and prints its figures, in
about 45 minutes of one core. The second installs the Python packages
(cocotb among them), builds the netlists and runs the tests, the lockstep
test of the logic on Icarus included, in about 3 minutes.

```
make loop
make test
```

`make loop`, `make model` and `make logic` print the bench's own lines as it
reaches each run (fit, settled deck, settling run, locked run), then
signoff's verdict on each row. A missed row ends the target with one line
such as `loop: row missed: Model and transistors agree on settling after a
45 degree reference step (20.35 % against at most 20)`, and the run's
folder is `build/loop/`. The table below gives the running time of each
command on one core of the build machine, from the runs named in the note
"CPU time by run".

| Command          | What it runs                                              | Time             |
|------------------|-----------------------------------------------------------|------------------|
| `make loop`      | fit, settling run, locked and step runs at tt             | about 45 min     |
| `make model`     | fit, phase-domain model, noise decks at tt                | about 8 min      |
| `make logic`     | cocotb bench and reset test on Icarus                     | about 2 min      |
| `make parameters`| fit at tt, ss and ff, one after another                   | about 15 min     |
| `make test`      | pytest, the lockstep test included                        | about 3 min      |
| `make flow`      | stock OpenROAD flow on the logic, two threads             | about 14 min (9 min of wall time) |
| `make signoff`   | both sign-off configurations, every corner and fault      | 39 to 115 min on eight cores |

`make netlist` writes `build/netlist/CELL.spice` from each schematic with
xschem, and `make layout` writes the ring's layout into `build/layout/` with
Magic. `make model` and `make logic` run the model and logic benches,
`make parameters` fits the model at the three corners and writes the
parameter sets that the logic bench reads (`tests/cases/parameters_*.json`),
and `make crossings` runs the block benches at the corner crossings. `make
-k -j2 ratios` runs the fit, the model and, at tt, the locked run on
transistors at N = 6, 7 and 8, outside CI (note "Loop at the three divide
ratios"). `make mismatch` compares the kit's mismatch of a merged
five-finger device with five separate fingers (300 draws, note "Merged
fingers carrying one finger's mismatch"), and `make sweep_injection` sweeps
the pulse's width and the injection switch's size in copies of the design
(outside CI, not run on the redrawn ring). `make flow` runs the logic through the stock OpenROAD flow
(Section 4), and `make signoff` runs the whole sign-off, which `.ci/run`
also does on every landing. `.ci/run` also times the reference deck of the
Tool notes, Section 6 (`tests/fixtures/reference_deck.spice`, copied
unchanged), alone at its start and end, and prints its own CPU in review
minutes against that deck (26.1 s of user time on the review machine) and
its wall time.

## 4. Logic flow

The logic is placed and routed by the PDK's stock OpenROAD flow (ORFS under
`$FLOW_HOME`, platform sky130hd), which the flow bench `benches/flow.py` runs
with the settings in `flow/config.mk` and the constraints in
`flow/constraint.sdc`. The flow times and repairs the logic at two corners of
the sky130_fd_sc_hd library, ss at 100 C and 1.60 V and ff at -40 C and
1.95 V, which lie outside the specification's supply range on both sides.
The constraints are given in the table below.

| Constraint                         | Value                                              |
|------------------------------------|----------------------------------------------------|
| clk                                | 100 MHz, uncertainty 0.2 ns setup, 0.05 ns hold    |
| Derate, cell and net delays        | 0.95 early, 1.05 late                              |
| addr, wdata, we, rst_n             | input delay 4.0 ns max, 0.1 ns min                 |
| Every output                       | output delay 4.0 ns max, 0.0 ns min, 10 fF load    |
| lead, wide                         | 2.0 ns max delay into the synchroniser, no hold    |
| Repair margins                     | 0.1 ns setup, 0.1 ns hold                          |

Port delays count from the registers' mean clock arrival once the clock tree
is built. The flow's own timing repair after clock tree synthesis is
therefore skipped, and the constraints are read again on the built tree
before the repair runs. rst_n clears the registers with no synchroniser, so
its release is timed for recovery and removal like the register port. lead
and wide change at the phase detector's comparison, whose phase against clk
is not known, so they are bounded in setup only. The flow's `make lvs` fails
as installed and is not run.

`make flow` runs the bench alone in `build/flow/`, which it empties first,
and `signoff sim signoff/injclock.toml flow --out build/flowsim` runs it as
the sign-off does. The bench reads slack from the flow's final metrics
(`6_report.json`, the worse of the two corners, timed on the OpenRCX
extraction of the routed layout) and the routing violations from the
detailed router's metrics (`5_2_route.json`). It fails when a report is
missing or unreadable. The table below gives the figures of `signoff sim
signoff/injclock.toml flow` on commit 8fa2210 with an empty HOME.

| Figure                                    | Limit      | Value  |
|-------------------------------------------|------------|--------|
| Setup slack, worse of ss and ff (ns)      | at least 0 | 0.452  |
| Hold slack, worse of ss and ff (ns)       | at least 0 | 0.162  |
| Routing violations                        | 0          | 0      |
| CPU (s)                                   | 480        | 823.1  |

The run took 9 minutes 15 seconds of wall time on eight cores shared with
other simulations. The budget of 8 minutes of the architecture, Section 6,
is in review minutes, and in the sign-off run of b453c6a the flow bench
took 9.8 minutes of CPU, 4.6 review minutes (note "CPU time by run",
Section 0), so it holds. Pin access, which the
flow runs once in global and once in detailed routing, took 6.6 minutes of
it, and the router's passes 4.0 minutes.

## 5. Sign-off

The project needs `signoff`, the sign-off command that the build machine
provides, together with ngspice, xschem, Magic, Icarus Verilog and the
SKY130 PDK under `$PDK_ROOT`. The configuration `signoff/injclock.toml`, of
kind models, includes the specification's limits in
`signoff/injclock.limits.toml` and simulates the extracted ring in every
bench. The drawn ring has its own configuration, `signoff/ring.toml` of kind
analog, which includes `signoff/ring.limits.toml` and judges its DRC, LVS and
the highest frequency of the extracted ring. Each row is judged at the
typical, slow and fast corners of process, supply and temperature. Four
planted faults are applied to copies of the project and must each fail a
check: C2 of the loop filter drawn ten times too large (phase_margin), lead
taken from the wrong arbiter output (lead_held), calibration stepping the
code the wrong way (logic_bench), and a dummy switch left out of the ring's
layout script (lvs of the drawn ring). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands on the pending list, `signoff/pending`,
with its reason and best figure, and CI prints that list.

## 6. Repository

The table below lists the folders.

| Folder      | Contents                                                           |
|-------------|--------------------------------------------------------------------|
| cells/      | leaf schematics (xschem)                                           |
| layout/     | the ring's layout script (Magic Tcl)                               |
| spice/      | hand-written level above the leaf cells                            |
| rtl/        | the logic (SystemVerilog)                                          |
| flow/       | settings and constraints of the logic's OpenROAD flow              |
| benches/    | ngspice decks and their Python drivers, one per bench              |
| model/      | phase-domain model, its fitted parameters, measurement code        |
| tb/         | cocotb bench of the logic around the model, reset test, lockstep   |
| signoff/    | sign-off configuration, locked limits and the pending list         |
| doc/        | design review, crossings, notes on failures and attempts, plots    |
| tests/      | pytest tests, test inputs (cases), the reference deck (fixtures) and planted faults |
