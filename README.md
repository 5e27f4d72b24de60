# fourlane-injclock

fourlane-injclock is the receive clock of a quad serial-lane macro on SKY130.
It is an injection-locked ring PLL that delivers eight phases, 45 degrees
apart, at 600, 700 or 800 MHz from a 100 MHz reference (divide by 6, 7 or
8). A charge-pump loop with a bandwidth of about 2 MHz holds a four-stage
pseudo-differential ring at N times the reference, and a short pulse at
every reference edge shorts the outputs of stage 0, so the ring's zero
crossing is realigned once per reference cycle and its noise is suppressed
well beyond the loop bandwidth. It runs from 1.8 V +-5 % over -40 to
100 C. Every analog block is built of transistors of the SKY130 PDK, and
the ring is drawn in Magic.

The datasheet ("fourlane-injclock, injection-locked ring clock" in `doc/`)
gives the pins, registers, sequences and every figure by corner with the
run that made it.

## 1. Results

The table below gives the figure of every row of the specification and of
the project's own rows at each corner. The source is the extracted ring
(the drawn ring's netlist from Magic, capacitance only, with the other
blocks' schematics around it), the schematic (leaf cells netlisted by
xschem, with junction areas), the RTL, or the phase-domain model fitted to
block simulations of those netlists. Every figure comes from the
sign-off run, one run of `.ci/run` on a clean clone of commit be12f8a,
which ran every bench below at each corner of its figures.

| Row                                         | Limit        | tt     | ss     | ff     | Source    | Run                | Status                          |
|---------------------------------------------|--------------|--------|--------|--------|-----------|--------------------|---------------------------------|
| Ring, lowest frequency (MHz)                | at most 600  | 325.3  | 228.7  | 466.0  | extracted | sign-off, be12f8a  | met                             |
| Ring, highest frequency (MHz)               | at least 800 | 1157.3 | 896.0  | 1466.0 | extracted | sign-off, be12f8a  | met                             |
| Ring, least band overlap (%)                | at least 5   | 18.35  | 14.20  | 20.55  | extracted | sign-off, be12f8a  | met                             |
| Drawn ring, highest frequency (MHz)         | at least 800 | 1157.3 | 896.0  | 1466.0 | extracted | sign-off, be12f8a  | met, DRC zero, LVS match        |
| Phase spacing, worst of 20 samples (deg)    | at most 5    | 5.837  |        |        | extracted | sign-off, be12f8a  | missed (6 of 20 above), pending |
| Lock error, closed loop (ps)                | at most 25   | 13.10  | 20.66  | 20.43  | extracted | sign-off, be12f8a  | met                             |
| Pump drift in the locked window (ps)        | at most 10   | 2.20   | 3.16   | 8.07   | extracted | sign-off, be12f8a  | met                             |
| Reference spur (dBc)                        | at most -30  | -43.29 | -42.47 | -46.22 | extracted | sign-off, be12f8a  | met                             |
| Power at 800 MHz (mW)                       | at most 6    | 4.952  |        |        | extracted | sign-off, be12f8a  | met, stretch of 4 missed        |
| Settling, model against transistors (%)     | within 20    | 103.64 | 31.17  | 1.25   | model, behavioural run | sign-off, be12f8a | missed at tt and ss, pending |
| Phase margin, worst of N = 6, 7, 8 (deg)    | at least 55  | 60.94  | 61.69  | 60.54  | model     | sign-off, be12f8a  | met, with the vtoi's pole       |
| Relock after a 90 mV, 1 us supply step (us) | at most 8    | 6.90   | 7.31   | 6.58   | model     | sign-off, be12f8a  | met                             |
| Jitter, 10 kHz to 50 MHz, estimate (ps)     | at most 8    | 3.772  |        |        | model     | sign-off, be12f8a  | met, stretch of 7 met           |
| Logic bench, failed checks                  | 0            | 0      |        |        | RTL       | sign-off, be12f8a  | met (42 cases, 2 listed misses) |
| Logic reset test, unknown outputs           | 0            | 0      |        |        | RTL       | sign-off, be12f8a  | met                             |
| Logic flow, worst setup slack (ns)          | at least 0   | 0.681  |        |        | routed    | sign-off, be12f8a  | met                             |
| Logic flow, worst hold slack (ns)           | at least 0   | 0.158  |        |        | routed    | sign-off, be12f8a  | met                             |
| Logic flow, routing violations              | 0            | 0      |        |        | routed    | sign-off, be12f8a  | met                             |
| vtoi time constant, project row (ns)        | at most 1    | 6.293  | 8.103  | 4.876  | extracted | sign-off, be12f8a  | missed, pending                 |
| Header margin over Vdsat, project row (mV)  | at least 100 |        | -271.9 |        | extracted | sign-off, be12f8a  | missed, pending                 |
| Footer margin over Vdsat, project row (mV)  | at least 100 |        | -178.6 |        | extracted | sign-off, be12f8a  | missed, pending                 |
| Supply sensitivity, project row             | at most 0.3  | 1.396  | 1.366  | 1.226  | extracted | sign-off, be12f8a  | missed, pending                 |

The project's rows lead_held, wide_held, pfd_release and code_step hold
at every corner (pfd and pulse_gen benches, schematic, sign-off run of
be12f8a). Every item not met stands on the pending list
(`signoff/pending`) with its reason and best figure, and the datasheet,
Section 11, gives the same items. The settling figures compare the model
with a behavioural settling run after a 45 degree reference step, and the
jitter figure is an estimate from impulse sensitivity and .noise, because
ngspice's devices are silent in transient. The block benches were also run
once at the crossings of the specification's ranges, outside CI, on the
schematics of ed27af2 ("Corner crossings" in `doc/`), where the pfd, the
charge pump, the pulse generator and the ring's Kvco miss at some
crossings (budget_crossings, pending).

The ring is drawn with every matched device of the four stages at one gate
direction and one source and drain order, in slots mirrored about the
ring's centre, and measures 124.6 um by 108.4 um.

![Layout of the ring](doc/plots/ring_layout.png)

The phase noise by source at tt is plotted below from `make phase_noise`
at commit 54016d1 (the noise bench on the extracted ring, band 6, trimmed
to 0.844 V), 4.071 ps in all. The noise bench takes the committed
parameter set `tests/cases/parameters_tt.json`, an earlier fit without the
vtoi's pole (logic_parameter_sets, pending), so its total differs from the
jitter row's 3.772 ps, which the model bench computes on its own fit.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The error at the PFD inputs and vctrl in the locked deck at tt is plotted
below, from the loop bench in the sign-off run of be12f8a (extracted ring,
code 83), drawn by `doc/plots/lock_transient.py` from that run's folder.

![Locked run at tt](doc/plots/lock_tt.png)

## 2. Use

`make test` installs the Python packages, builds the netlists and the
ring's layout, and runs the tests, the lockstep test of the logic on Icarus
included. `make loop` runs the closed loop on transistors at the typical
corner and prints its figures.

```
make test
make loop
```

HOME must be set to a writable folder, because xschem keeps its settings in
`$HOME/.xschem`. Without it, every target but `clean` and `flow` stops with
one line that says so. The project also needs `signoff`, the sign-off
command of the build machine, with ngspice, xschem, Magic, Icarus Verilog,
Yosys, OpenROAD and the SKY130 PDK under `$PDK_ROOT`. The Python packages
and their major versions are listed in `requirements.txt` (NumPy 2, SciPy
1, Matplotlib 3, Pillow 13, pytest 9 and cocotb 2).

The table below gives each command with its CPU time on one core, from
the run of `.ci/run` on a clean clone of be12f8a (note "CPU time by run",
Section 0a), which ran six sign-off runs at once on eight cores and took
84.2 minutes of wall time. The machine of that run counted the same benches
at two to three times the CPU of the run of d879e3f, so the times are an
upper guide. `make parameters` is three fits, taken from the loop bench's
fits in that run.

| Command            | What it runs                                          | CPU time          |
|--------------------|-------------------------------------------------------|-------------------|
| `make test`        | pytest, the lockstep test included                    | about 1 min       |
| `make loop`        | fit, locked deck, step runs and settling run at tt    | about 65 min      |
| `make model`       | fit, phase-domain model and noise decks at tt         | about 21 min      |
| `make logic`       | cocotb bench and reset test on Icarus                 | about 3 min       |
| `make parameters`  | fit at tt, ss and ff into `tests/cases/`              | about 55 min      |
| `make flow`        | stock OpenROAD flow on the logic, two threads         | about 12 min      |
| `make signoff`     | both sign-off configurations, every corner and fault  | about 419 min     |

`make loop`, `make model` and `make logic` print the bench's own lines as
it reaches each run, then signoff's verdict on each row. A missed row ends
the target with one line that names it, such as `loop: row missed: Model
and transistors agree on settling after a 45 degree reference step (20.35 %
against at most 20)`, and the run's folder is `build/BENCH/`.

The other targets are listed below.

| Target                 | Action                                                                 |
|------------------------|------------------------------------------------------------------------|
| `make netlist`         | `build/netlist/CELL.spice` from each schematic with xschem             |
| `make layout`          | the ring's layout into `build/layout/` with Magic                      |
| `make crossings`       | block benches at the corner crossings, outside CI                      |
| `make -k -j2 ratios`   | fit, model and locked run at N = 6, 7 and 8, outside CI                |
| `make mismatch`        | a merged five-finger device against five fingers, 300 draws            |
| `make sweep_injection` | pulse width and switch size in copies of the design, outside CI        |
| `make tuning`          | tuning curves of the extracted ring at tt, ss and ff, and their plot   |
| `make phase_noise`     | noise bench at tt and the plot of phase noise by source                |

The plot scripts are in `doc/plots/`. `phase_noise.py`,
`lock_transient.py` and `tuning_curves.py` need Matplotlib and NumPy, and
`tuning_curves.py` also Pillow. `ring_layout.py` needs the klayout Python
module, which the machine's `$PYTHON_EXE` carries, so it is run as
`$PYTHON_EXE doc/plots/ring_layout.py` after `make layout`.

## 3. Block diagram

The signal path is shown below. Leaf cells are xschem schematics in
`cells/`, and the level above is `spice/injclock.spice`. The ring, with
its injection switch and dummies, is drawn by `layout/ring.tcl`, and every
bench simulates its extracted netlist.

```
ref -> refbuf -+-> pfd <----------- div <-- divider <-- tap of phase_buffer 0
               |    | up/dn, lead, wide           ^ nsel, div_rst
               |    v                             |
               |  charge_pump -> loop_filter -> vctrl -> vtoi -> ring (drawn) -> phase_buffer x8 -> clk[7:0]
               |    ^ cp_en       ^ preset[1:0]            ^ vbp/vbn ^ band[4:0] ^ inj
               +-> pulse_gen ----------------------------------------------------+
                    ^ code[6:0], inj_en
bias: ibias_cp, ibias_vtoi, ibias_pg, vmid, vlow
logic (rtl/, ref domain): band, code, nsel, cp_en, preset, div_rst, inj_en <- lead, wide
```

The logic in `rtl/` is SystemVerilog clocked by the buffered reference. It
presets the filter, searches the band, locks the pump loop, calibrates the
pulse delay with the pump held, tracks the delay's drift while locked, and
relocks after a loss of lock without a register write. Its presets move
vctrl through the bias chain's resistance over tens of microseconds, so
ctrl.enable must wait for them after power-up, after en rises and after
enable is cleared (the datasheet, Section 7). The phase-domain
model in `model/` steps the loop once a reference cycle with parameters
fitted to block simulations at each corner, and carries a Python port of
the logic that a lockstep test holds equal to the RTL at every reference
edge.

## 4. Logic flow

The logic is placed and routed by the PDK's stock OpenROAD flow (ORFS under
`$FLOW_HOME`, platform sky130hd), which the flow bench `benches/flow.py`
runs with the settings in `flow/config.mk` and the constraints in
`flow/constraint.sdc`. The flow times and repairs the logic at two corners
of the sky130_fd_sc_hd library, ss at 100 C and 1.60 V and ff at -40 C and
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

Port delays count from the registers' mean clock arrival once the clock
tree is built. The flow's own timing repair after clock tree synthesis is
therefore skipped, and the constraints are read again on the built tree
before the repair runs. rst_n clears the registers with no synchroniser, so
its release is timed for recovery and removal like the register port. lead
and wide change at the phase detector's comparison, whose phase against clk
is not known, so they are bounded in setup only. The flow's `make lvs` fails
as installed and is not run.

`make flow` runs the bench alone in `build/flow/`, which it empties first,
and `signoff sim signoff/injclock.toml flow` runs it as the sign-off does,
in signoff's default folder (flow_bench_folder, pending). The bench reads
slack from the flow's final metrics (`6_report.json`, the worse of the two
corners, timed on the OpenRCX extraction of the routed layout) and the
routing violations from the detailed router's metrics (`5_2_route.json`).
It fails when a report is missing or unreadable. Its figures are the flow
rows of Section 1.

## 5. Sign-off

The configuration `signoff/injclock.toml`, of kind models, includes the
specification's limits in `signoff/injclock.limits.toml` and simulates the
extracted ring in every bench. The drawn ring has its own configuration,
`signoff/ring.toml` of kind analog, which includes
`signoff/ring.limits.toml` and judges its DRC, LVS and the highest
frequency of the extracted ring. Each row is judged at the typical, slow
and fast corners of process, supply and temperature. Four planted faults
are applied to copies of the project and must each fail a check: C2 of the
loop filter drawn ten times too large (phase_margin), lead taken from the
wrong arbiter output (lead_held), calibration stepping the code the wrong
way (logic_bench), and a dummy switch left out of the ring's layout script
(lvs of the drawn ring).

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands on the pending list, `signoff/pending`, with its
reason and best figure, and CI prints that list. `.ci/run` runs the whole
sign-off on every landing. It times the reference deck of the Tool notes,
Section 6 (`tests/fixtures/reference_deck.spice`, copied unchanged), alone
at its start and end, and prints its own CPU in review minutes against that
deck (26.1 s of user time on the review machine) and its wall time.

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
| doc/        | datasheet, design review, crossings, notes, plots                  |
| tests/      | pytest tests, test inputs (cases), the reference deck (fixtures) and planted faults |
