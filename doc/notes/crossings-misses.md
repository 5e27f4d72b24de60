# crossings: misses at the corner crossings

The figures are recorded in the crossings document (`doc/crossings.rst`),
written by `python3 benches/crossings.py` from runs of
`signoff sim benches/crossings.toml BENCH --corner CORNER`, on the schematic.
This note gives the cause of each miss where the run's waveforms show it.
The runs were made on 2026-12-20 between 14:36 and 15:43 UTC. The pfd and charge_pump
runs read the committed pfd and charge_pump schematics, and the ring runs
read a ring schematic with uncommitted edits (saved at 14:27), whose content
was committed unchanged at 15:31 with the open-plate bias.


## 0. Runs of 2026-12-23 on committed sources

`make crossings` ran again on a clean work tree of commit ed27af2 between
04:43 and 06:23 UTC, every cell committed and unedited, and wrote the
crossings document anew. Its misses are: the pfd's held lead wrong at
ss_cold (lead_ok 0, the project's row lead_held) and a dead zone of 20 to
40 ps at every crossing but tt; the pfd's reset pulse at 309.2 ps
(ss_passive_low) and 146.3 ps (ff_passive_high); the charge pump's offset
at 18.61 ps at ff_hot_low; the pulse 181.1 to 277.8 ps wide at every
crossing against under 150 ps; and Kvco at 390.3, 250.5 and 531.8 MHz/V at
ss_cold, ff_hot_low and ff_passive_high. The charge_pump bench ran at
ff_passive_high this time. The waveforms of these runs have not been read
for causes yet; Sections 1 to 4 below read the runs of 2026-12-20 on the
earlier design, and their causes are not shown to hold for these misses.

## 1. pfd: dead zone of 10 ps at ff_hot_low

The pfd bench prints a dead zone of 10 ps at ff, 1.71 V and 100 C, because
the -5 ps cycle puts a net positive charge on the pump. The per-cycle charges
show no loss of gain, only an offset. The charge is +0.46 fC at zero error
and rises by about 0.06 fC per ps on both sides of zero (0.214 fC at -5 ps,
0.756 fC at +5 ps, -0.080 fC at -10 ps), so the pump's null lies near -8 ps.
The bench's dead-zone figure reads such an offset as a dead zone. The pump's
offset at the locked vctrl is tracked in the pending list (budget_pump_offset),
and the charge_pump bench at the same crossing gives an arbiter offset of
8.26 ps, inside the 10 ps budget.

## 2. pfd: reset pulse at the passive crossings

The reset pulse is 304.8 ps at ss_passive_low and 145.4 ps at ff_passive_high,
exactly the values of the ss and ff sign-off corners. The reset path holds no
kit passives, so the swapped passives do not move it. Both misses stand in the
pending list (budget_pfd_reset).

## 3. charge_pump: no arbiter balance at ff_passive_high

The charge_pump bench exits with "lead does not change once across the
errors" at ff, 1.89 V, -40 C with high resistors and capacitors. Its coarse
deck at the locked vctrl (1.0 V, because the bench has no locked vctrl for a
crossing's name) gives lead high at -10 ps and low at 0 ps. The fine deck
then sweeps eleven steps from -10.05 ps to -0.09 ps and reads lead low at
every one of them, including -10.05 ps. The arbiter's balance therefore lies
within a fraction of a picosecond of -10 ps, on the edge of the coarse
bracket, and its decision there differs between a cycle that follows a -20 ps
error (coarse deck) and one that follows a zero error (fine deck).

The pump's null in the fine deck lies between -5.03 ps (-0.029 fC) and
-4.04 ps (+0.031 fC), about -4.5 ps, so the arbiter offset is about -5.5 ps,
inside the 10 ps budget. The bench did not print it. The fine deck's bracket
should reach one coarse step beyond each end of the coarse bracket so that
a balance at the edge is still found.

## 4. ring: speed margin and Kvco

The ring covers 600 to 800 MHz at every crossing with at least 8.38 % band
overlap (ss_passive_low), so the specification's ring rows hold on the
schematic. Two block figures miss.

The highest frequency is 863.5 MHz at ss, 1.71 V and -40 C, and 893.0 MHz at
ss with low passives, only 7.9 % and 11.6 % above 800 MHz. The architecture
keeps 20 % on the schematic at ss because an extracted ring runs at 0.45 to
0.8 of its schematic. At ss_cold only band 0, the fastest, holds 800 MHz
inside the control window. The ring is slower there than at the sign-off ss
corner (905.9 MHz at 1.71 V and 100 C in the sign-off run of the README's results,
made on the ring schematic before the open-plate bias). At 0.45 to 0.8 of
the schematic's speed, an extracted ring would reach only 390 to 690 MHz at
ss_cold.

Kvco at the band nearest 800 MHz is 263.1 MHz/V at ss_cold, 139.4 MHz/V at
ss_passive_low and 388.7 MHz/V at ff_passive_high, against 150 to 250 MHz/V.
The loop's phase margin depends on Kvco times Icp times R, so the last case
needs a check in the model at that crossing. The cause of the spread was not
analysed.
