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
phase-domain model fitted to block simulations of those netlists. Every
figure comes from one run of `.ci/run` on a clean clone of commit 61a9250
(the sign-off run), which took 295.8 minutes of CPU and 84.1 minutes of
wall time on eight cores, against a cap of 150 minutes of CPU (budget_cpu,
pending; note "CPU time by run"). Later commits changed documents and the
pending list only.

| Row                                            | Limit        | tt     | ss     | ff      | Source    | Status                         |
|------------------------------------------------|--------------|--------|--------|---------|-----------|--------------------------------|
| Ring, lowest frequency (MHz)                   | at most 600  | 327.7  | 230.2  | 470.1   | extracted | met                            |
| Ring, highest frequency (MHz)                  | at least 800 | 1181.4 | 913.2  | 1499.5  | extracted | met                            |
| Ring, least band overlap (%)                   | at least 5   | 18.87  | 14.54  | 21.16   | extracted | met                            |
| Drawn ring, highest frequency (MHz)            | at least 800 | 1181.4 | 913.2  | 1499.5  | extracted | met, DRC zero, LVS match       |
| Phase spacing, worst of 20 samples (deg)       | at most 5    | 10.432 |        |         | extracted | missed, pending                |
| Lock error, closed loop (ps)                   | at most 25   | 17.09  | 19.26  | 11.54   | extracted | met                            |
| Pump drift in the locked window (ps)           | at most 10   | 7.42   | 3.04   | 3.50    | extracted | met                            |
| Reference spur (dBc)                           | at most -30  | -47.41 | -44.62 | -51.54  | extracted | met                            |
| Power at 800 MHz (mW)                          | at most 6    | 4.896  |        |         | extracted | met, stretch of 4 missed       |
| Settling, model against transistors (%)        | within 20    | 15.04  | >20.31 | 14.77   | model, behavioural run | missed at ss, pending |
| Phase margin, worst of N = 6, 7, 8 (deg)       | at least 55  | 67.04  | 65.47  | 65.42   | model     | met                            |
| Relock after a 90 mV, 1 us supply step (us)    | at most 8    | 6.87   | 7.19   | 6.59    | model     | met                            |
| Jitter, 10 kHz to 50 MHz, estimate (ps)        | at most 8    | 4.154  |        |         | model     | met, stretch of 7 met          |
| Logic bench, failed checks                     | 0            | 0      |        |         | RTL       | met (36 cases)                 |
| Logic reset test, unknown outputs              | 0            | 0      |        |         | RTL       | met                            |
| Logic flow, worst setup slack (ns)             | at least 0   | 0.452  |        |         | extracted | met                            |
| Logic flow, worst hold slack (ns)              | at least 0   | 0.162  |        |         | extracted | met                            |
| Logic flow, routing violations                 | 0            | 0      |        |         | routed    | met                            |

The drawn ring's row comes from `signoff run signoff/ring.toml` in the same
run, on the fastest band at the top of the control window, where DRC, LVS
and the planted dummy fault also passed. The ring was resized for
extraction before it was drawn (notes "Ring resize for extraction, attempt
1" to "attempt 3"), and the charge-pump loop was designed again from the
extracted Kvco (note "Charge-pump loop for the resized ring"). The loop
bench's first locked deck held at tt and ss; at ff it missed
pump_equilibrium (-19.23 ps at code 57), and the bench ran a second deck
two codes later, whose figures the table gives (note "Ring read before its
bias settled"). Of 20 phase-spacing samples, sample 8 had not settled after
ten reference cycles and sample 12 did not lock (ring at 796.81 MHz), so
signoff counts them as giving no value. A sweep of the pulse's width and
the injection switch's size (`make sweep_injection`, note "Injection pulse
width and switch sweep") found no point that holds a 1 % lock range at ss
with the pulse cycle's shift under the injection's share of 3.5 ps. With a
4.5 um switch the 20 samples all locked and the worst read 9.237 degrees
(record phase_spacing-attempt-4), and the lock range rose to 1.09 to
1.25 %. The drawn ring keeps the 3 um switch, because the loop bench on
the 4.5 um one read a lock error of 28.66 ps at ss against 25 (record
phase_spacing-attempt-4).

Every bench merges the extracted ring's parallel fingers into devices with m before it simulates the netlist, with the extraction's
junction areas and every wire capacitor kept (note "Extracted ring: one
device a finger").

![Layout of the ring](doc/plots/ring_layout.png)

The jitter figure is an estimate from the ring's impulse sensitivity (charge
kicks in one transient) and device noise from .noise at bias points through
the cycle, shaped by the injection and the pump loop. ngspice's devices are
silent in transient, so no random jitter is simulated. Of the 4.154 ps that
the model bench gives at tt, 4.00 ps comes from the vtoi, 0.32 ps from the
ring's own devices, 0.96 ps from pulse_gen and 0.40 ps from the reference.
The vtoi's share has grown with Kvco, which the resized ring raised to
330.9 MHz/V at the locked point at tt. The figure below is the phase noise by
source from the noise bench at tt on the extracted ring (`signoff sim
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
34.6 pF, C2 0.86 pF) the margin is 65.42 degrees at ff, its worst corner.

The loop bench fits the model at its corner and starts the transistor loop
from the band that the model's start-up gives, at the code within three of
the model's whose divided edge the model puts nearest the pump null. Its
vctrl is set from one deck of the free ring at that band, run for 40 ns,
because the ring slows by about 0.4 % over its first tens of nanoseconds
while the vtoi's gate lines settle, and the fit reads it within 5 ns of its
start (note "Ring read before its bias settled"). The reference
start, the ring's start polarity and the divider's release come from the
fit's supply decks and its injection run (the ring's free-running crossings
from its start state, and the ring crossing behind each tap edge), so that
the first pulse catches the ring crossing that puts the divided edge on the
model's lock. No tuning deck runs where that start holds pump_equilibrium.
Elsewhere the code is moved by the pump's net charge and the locked deck
runs again, and a capture deck with the pump held runs only where the
divided edge lands more than a quarter ring period from the pump null. The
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
they read 3.38, 2.68 and 3.04 us. The figure below shows the error at the
PFD inputs and vctrl in the locked run at tt on the extracted ring
(`signoff sim signoff/injclock.toml loop --corner tt`, one locked deck,
`doc/plots/lock_transient.py`).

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
| `make signoff`   | both sign-off configurations, every corner and fault      | 84 to 115 min on eight cores |

`make netlist` writes `build/netlist/CELL.spice` from each schematic with
xschem, and `make layout` writes the ring's layout into `build/layout/` with
Magic. `make model` and `make logic` run the model and logic benches,
`make parameters` fits the model at the three corners and writes the
parameter sets that the logic bench reads (`tests/cases/parameters_*.json`),
and `make crossings` runs the block benches at the corner crossings. `make
-k -j2 ratios` runs the fit, the model and, at tt, the locked run on
transistors at N = 6, 7 and 8, outside CI (note "Loop at the three divide
ratios"). `make flow` runs the logic through the stock OpenROAD flow
(Section 4), and `make signoff` runs the whole sign-off, which `.ci/run`
also does on every landing.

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
other simulations. Its CPU time misses the budget of 8 minutes of the
architecture, Section 6 (budget_flow_cpu, pending). Pin access, which the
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
| tests/      | pytest tests, test inputs (cases) and planted faults               |
