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

## 1. Block diagram

The signal path is shown below. Leaf cells are xschem schematics in `cells/`,
and the level above is `spice/injclock.spice`.

```
ref -> refbuf -+-> pfd <----------- div <-- divider <-- tap of phase_buffer 0
               |    | up/dn, lead, wide           ^ nsel, div_rst
               |    v                             |
               |  charge_pump -> loop_filter -> vctrl -> vtoi -> ring -> phase_buffer x8 -> clk[7:0]
               |    ^ cp_en       ^ preset[1:0]            ^ vbp/vbn ^ band[4:0] ^ inj
               +-> pulse_gen -------------------------------------------------------+
                    ^ code[6:0], inj_en
bias: ibias_cp, ibias_vtoi, vmid, vlow
```

## 2. Results

The table below gives the figures of the specification's rows. Every figure
comes from the schematic (leaf cells netlisted by xschem, junction areas and
estimated wire loads included), from `signoff run signoff/injclock.toml` as
`.ci/run` makes it on a clean clone. No figure comes from an extracted layout
or from the model yet, because neither is built.

| Row                                      | Limit        | tt     | ss     | ff     | Status                   |
|------------------------------------------|--------------|--------|--------|--------|--------------------------|
| Ring, lowest frequency (MHz)             | at most 600  | 392.4  | 267.2  | 585.1  | met on the schematic     |
| Ring, highest frequency (MHz)            | at least 800 | 1166.2 | 905.9  | 1513.0 | met on the schematic     |
| Ring, least band overlap (%)             | at least 5   | 12.98  | 10.25  | 14.95  | met on the schematic     |
| Phase spacing, worst of 20 samples (deg) | at most 5    | 9.09   |        |        | pending                  |
| Lock error, closed loop (ps)             | at most 25   | 15.94  | 32.11  | 9.92   | tt met, ss pending       |
| Reference spur (dBc)                     | at most -30  | -40.36 | -38.75 | -45.81 | met on the schematic     |
| Power at 800 MHz (mW)                    | at most 6    | 4.267  |        |        | met, stretch of 4 missed |
| Settling, model against transistors (%)  | within 20    |        |        |        | pending, model not built |
| Phase margin, model (deg)                | at least 55  |        |        |        | pending, model not built |
| Relock after a supply step, model (us)   | at most 8    |        |        |        | pending, model not built |
| Jitter, model estimate (ps)              | at most 8    |        |        |        | pending, model not built |
| Logic bench, reset test and flow         | no failure   |        |        |        | pending, logic not built |

The loop bench finds the band for 800 MHz by the logic's binary search on
free-running decks, trims vctrl for 800 MHz, then calibrates the pulse code
on transistors until the pump's net charge per reference cycle is nulled, as
the logic's calibration does. The locked run starts from those presets,
steps the reference by 0.1 ns, and holds lock for at least 20 cycles after
the error has settled. At tt it chose band 9, vctrl 1.058 V and code 26,
and the pump's null lay 14.5 ps from zero error at the PFD. The loop at ss
settles at that null, 32 ps from zero error, which is why its lock row is
pending. Each corner of the loop bench takes about 25 minutes of CPU, of
which the locked run (0.36 us simulated) takes about 10. The figure below
shows the error at the PFD inputs and vctrl in the locked run at tt of the
same sign-off run, written by `doc/plots/lock_transient.py`.

![Locked run at tt](doc/plots/lock_tt.png)

The ring's speed ratio between ff and ss at band 16 and 0.9 V is 2.05
(fixed_mhz of 895.7 and 437.6 MHz). The project's own rows hold at every
corner on the schematic: lead and wide are held until the next reference edge
for errors of plus and minus 20 ps and 2 ns, a code step of 64 to 63 and back
moves the pulse only between the two codes' positions, and the pump's net
charge in the locked window stays under 10 ps of phase error. Block figures
against the plan's budgets, and the budgets still missed, are listed in
`signoff/pending` and in the notes under `doc/notes/`.

## 3. Use

Two commands set up a fresh machine and run the work. The first runs the
closed loop on transistors at the typical corner and prints its figures. The
second installs the Python packages, builds the netlists and runs the tests.

```
make loop
make test
```

`make netlist` writes `build/netlist/CELL.spice` from each schematic with
xschem. `make signoff` runs the whole sign-off, which `.ci/run` also does on
every landing.

## 4. Sign-off

The project needs `signoff`, the sign-off command that the build machine
provides, together with ngspice, xschem, Icarus Verilog and the SKY130 PDK
under `$PDK_ROOT`. The configuration
is `signoff/injclock.toml`, of kind models, which includes the specification's
limits in `signoff/injclock.limits.toml`. Each row is judged at the typical,
slow and fast corners of process, supply and temperature. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
on the pending list, `signoff/pending`, with its reason and best figure, and
CI prints that list.

## 5. Repository

The table below lists the folders.

| Folder      | Contents                                                      |
|-------------|---------------------------------------------------------------|
| cells/      | leaf schematics (xschem)                                      |
| spice/      | hand-written level above the leaf cells                       |
| benches/    | ngspice decks and their Python drivers, one per bench         |
| model/      | measurement code (period, phase error, spacing, spur)         |
| signoff/    | sign-off configuration, locked limits and the pending list    |
| doc/        | design review, notes on design failures and attempts, plots   |
| tests/      | pytest tests of the measurement code                          |
