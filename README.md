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

RESULTS_TABLE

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

The project needs `signoff`, the sign-off tool of this workplace, together
with ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`. The configuration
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
