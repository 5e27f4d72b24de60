================
Corner crossings
================

Each block's shortest bench is run at the crossings of process, supply,
temperature and passives that the specification's ranges allow, beyond the
three sign-off corners. Every figure below comes from the schematic (leaf
netlists from xschem with junction areas and estimated wire loads), and none
from an extracted layout or the model. The crossings are run outside CI by
``python3 benches/crossings.py``, which calls
``signoff sim benches/crossings.toml BENCH --corner CORNER --out
build/crossings/BENCH/CORNER`` for every bench and corner, one run at a time.

This document is written by ``benches/crossings.py`` (``make crossings``)
from the runs that it keeps in ``build/crossings/results.json``. The row
"committed" of Section 2.6, the marks on the ring's misses in
Section 3 and this paragraph were added by hand afterwards, and a rerun
writes the document again without them.

The runs recorded here started between 2026-12-20 14:36 UTC and 15:39 UTC,
on the schematics of commits c40a242 to f2c40e5, before the ring was resized
and drawn. No figure here is of the present design, and the crossings have
not been run again since. The four ring runs are not from committed sources
(Section 2.6).

1. Crossings
============

The corners below are defined in ``benches/crossings.toml``.

===============  ===========  ==========  ===============  =========  ==========  =============================
Corner           Transistors  Supply (V)  Temperature (C)  Resistors  Capacitors  Use
===============  ===========  ==========  ===============  =========  ==========  =============================
tt               tt           1.80        27               typical    typical     reference for the bias spread
ss_cold          ss           1.71        -40              high       high        crossing
ff_hot_low       ff           1.71        100              low        low         crossing
ss_passive_low   ss           1.71        100              low        low         crossing
ff_passive_high  ff           1.89        -40              high       high        crossing
===============  ===========  ==========  ===============  =========  ==========  =============================

2. Results
==========

A figure is judged against the block budget of the architecture (Section 2),
against the project's own rows, or, for the ring, against the specification's
rows as the schematic holds them. A figure outside its budget is marked with
an asterisk, and a run that did not complete shows its cause in Section 3.
Two figures are derived here from the printed ones: icp_r_pct is the bias
cell's Icp times R against its tt run, and margin_pct is the ring's highest
frequency above 800 MHz.

2.1. bias
---------

The table below gives the figures of the bias bench from
``signoff sim benches/crossings.toml bias --corner CORNER`` at each
corner of the columns, on the schematic. The last rows give the commit and
the bench's schematics that held uncommitted edits (with the digest of the
file) when the run started, the cells whose netlist was older than their
schematic then, the start time, and the CPU time (user time of signoff and
its children).

==============  =========  =========  =========  ==========  ==============  ===============
Figure          Budget     tt         ss_cold    ff_hot_low  ss_passive_low  ff_passive_high
==============  =========  =========  =========  ==========  ==============  ===============
ibias_cp_ua                10.12      8.685      10.69       11.01           9.411
ibias_vtoi_ua              20.38      17.55      21.52       22.17           18.97
ibias_pg_ua                20.38      17.55      21.52       22.17           18.97
vmid_v                     0.8991     0.8541     0.854       0.8538          0.9443
vlow_v                     0.6993     0.6643     0.6643      0.6641          0.7344
icp_r_v                    0.1339     0.1252     0.1278      0.1275          0.14
startup_us                 9.813      9.813      9.813       9.813           9.813
bias_ua                    16.97      14.57      17.85       18.22           16
preset_us                  26.35      34.4       21.54       20.65           33.3
restart_us                 1.276      1.898      1.127       1.4             1.164
compliance_pct             5.16       5.863      4.31        4.231           6.625
off_ua                     0.0009327  2.224e-05  0.2466      0.005038        0.0002149
icp_r_pct       -15 to 15  0          -6.51      -4.57       -4.76           4.58
exit                       0          0          0           0               0
HEAD                       c40a242    c40a242    c40a242     c40a242         c40a242
edited cells               none       none       none        none            none
netlist older              none       none       none        none            none
started (UTC)              14:36      14:36      14:36       14:36           14:36
CPU (s)                    4          5          5           6               5
==============  =========  =========  =========  ==========  ==============  ===============

2.2. pfd
--------

The table below gives the figures of the pfd bench from
``signoff sim benches/crossings.toml pfd --corner CORNER`` at each
corner of the columns, on the schematic. The last rows give the commit and
the bench's schematics that held uncommitted edits (with the digest of the
file) when the run started, the cells whose netlist was older than their
schematic then, the start time, and the CPU time (user time of signoff and
its children).

=============  ==========  =======  ==========  ==============  ===============
Figure         Budget      ss_cold  ff_hot_low  ss_passive_low  ff_passive_high
=============  ==========  =======  ==========  ==============  ===============
reset_ps       150 to 300  288      186.6       304.8 *         145.4 *
dead_zone_ps   at most 0   0        10 *        0               0
lead_ok        at least 1  1        1           1               1
wide_ok        at least 1  1        1           1               1
pfd_ua                     42.98    49.95       47.34           49.88
exit                       0        0           0               0
HEAD                       c40a242  c40a242     c40a242         c40a242
edited cells               none     none        none            none
netlist older              none     none        none            none
started (UTC)              14:36    14:38       14:40           14:43
CPU (s)                    126      108         145             152
=============  ==========  =======  ==========  ==============  ===============

2.3. charge_pump
----------------

The table below gives the figures of the charge_pump bench from
``signoff sim benches/crossings.toml charge_pump --corner CORNER`` at each
corner of the columns, on the schematic. The last rows give the commit and
the bench's schematics that held uncommitted edits (with the digest of the
file) when the run started, the cells whose netlist was older than their
schematic then, the start time, and the CPU time (user time of signoff and
its children).

=============  =========  =======  ==========  ==============  ===============
Figure         Budget     ss_cold  ff_hot_low  ss_passive_low  ff_passive_high
=============  =========  =======  ==========  ==============  ===============
iup_ua                    39.62    39.84       39.78           failed
idn_ua                    39.64    39.96       39.83           failed
mismatch_pct   at most 5  1.92     1.86        2.04            failed
icp_n6_ua                 29.77    29.95       29.88           failed
icp_n7_ua                 34.71    34.93       34.85           failed
icp_n9_ua                 44.57    44.84       44.76           failed
offset_ps      -10 to 10  0.75     8.26        -0.57           failed
hold_leak_na              0.184    6.686       7.848           failed
pump_ua                   86.98    99.14       97.13           failed
exit                      0        0           0               1
HEAD                      c40a242  c40a242     c40a242         c40a242
edited cells              none     none        none            none
netlist older             none     none        none            none
started (UTC)             14:45    14:49       14:52           14:56
CPU (s)                   211      206         198             352
=============  =========  =======  ==========  ==============  ===============

2.4. pulse_gen
--------------

The table below gives the figures of the pulse_gen bench from
``signoff sim benches/crossings.toml pulse_gen --corner CORNER`` at each
corner of the columns, on the schematic. The last rows give the commit and
the bench's schematics that held uncommitted edits (with the digest of the
file) when the run started, the cells whose netlist was older than their
schematic then, the start time, and the CPU time (user time of signoff and
its children).

=============  ============  =======  ==========  ==============  ===============
Figure         Budget        ss_cold  ff_hot_low  ss_passive_low  ff_passive_high
=============  ============  =======  ==========  ==============  ===============
delay_min_ns                 1.695    1.088       1.366           1.185
delay_max_ns                 3.337    2.251       2.562           2.751
range_ns       at least 1.1  1.642    1.163       1.197           1.567
lsb_max_ps     at most 20    13.36    9.395       9.74            12.62
lsb_min_ps                   12.6     8.78        9.225           11.85
width_ps       150 to 300    276.1    179.7       245.5           180.1
swing_pct                    102.1    99.68       100.7           101.2
pg_ua                        54.43    61.85       57.22           64.16
code_step_ok   at least 1    1        1           1               1
exit                         0        0           0               0
HEAD                         cb5bf23  cb5bf23     cb5bf23         cb5bf23
edited cells                 none     none        none            none
netlist older                none     none        none            none
started (UTC)                15:01    15:02       15:03           15:04
CPU (s)                      48       46          52              48
=============  ============  =======  ==========  ==============  ===============

2.5. divider
------------

The table below gives the figures of the divider bench from
``signoff sim benches/crossings.toml divider --corner CORNER`` at each
corner of the columns, on the schematic. The last rows give the commit and
the bench's schematics that held uncommitted edits (with the digest of the
file) when the run started, the cells whose netlist was older than their
schematic then, the start time, and the CPU time (user time of signoff and
its children).

===============  =============  ========  ==========  ==============  ===============
Figure           Budget         ss_cold   ff_hot_low  ss_passive_low  ff_passive_high
===============  =============  ========  ==========  ==============  ===============
n6_ratio         6              6         6           6               6
n7_ratio         7              7         7           7               7
n8_ratio         8              8         8           8               8
t_div_ps                        302.6     225.7       298.6           188.9
t_div_spread_ps                 0.004315  0.009015    0.006332        0.03914
fmax_ok_mhz      at least 1200  1200      1200        1200            1200
divider_ua                      82.24     89.96       87.4            92.78
release_ok       at least 1     1         1           1               1
release_cases                   24        37          24              37
exit                            0         0           0               0
HEAD                            cb5bf23   47b0d3f     aca5fbf         ee14138
edited cells                    none      none        none            none
netlist older                   none      none        none            none
started (UTC)                   15:05     15:10       15:18           15:22
CPU (s)                         299       474         268             463
===============  =============  ========  ==========  ==============  ===============

2.6. ring
---------

The table below gives the figures of the ring bench from
``signoff sim benches/crossings.toml ring --corner CORNER`` at each
corner of the columns, on the schematic. The last rows give the commit and
the bench's schematics that held uncommitted edits (with the digest of the
file) when the run started, the cells whose netlist was older than their
schematic then, the start time, and the CPU time (user time of signoff and
its children).

==============  ============  =================  =================  =================  =================
Figure          Budget        ss_cold            ff_hot_low         ss_passive_low     ff_passive_high
==============  ============  =================  =================  =================  =================
low_mhz         at most 600   245.2              518                408.8              346.5
high_mhz        at least 800  863.5              1181               893                1364
overlap_pct     at least 5    14.36              10.42              8.38               22.96
fixed_mhz                     406.6              742                571.7              617.5
band_800                      0                  12                 2                  8
vctrl_800                     0.884              0.784              0.818              0.826
kvco_mhz_per_v  150 to 250    263.1 *            189.4              139.4 *            388.7 *
ring_ma                       0.717              1.043              0.819              1.145
buffer_ma                     1.034              1.118              1.085              1.16
margin_pct      at least 20   7.94 *             47.65              11.62 *            70.54
exit                          0                  0                  0                  0
HEAD                          ee14138            f2c40e5            f2c40e5            f2c40e5
edited cells                  ring (a7d31de13b)  ring (a7d31de13b)  ring (a7d31de13b)  ring (a7d31de13b)
committed                     no                 no                 no                 no
netlist older                 none               none               none               none
started (UTC)                 15:30              15:33              15:36              15:39
CPU (s)                       203                162                190                219
==============  ============  =================  =================  =================  =================

None of the four ring runs is from committed sources. Each ran with
``cells/ring.sch`` changed in the work tree, at digest a7d31de13b, which is
the schematic with the open bank plates held at their nodes that commit
f2c40e5 committed at 15:31. The run at ss_cold started at 15:30 on HEAD
ee14138, whose own ring schematic (digest e787289cc2) lacks that change.
The runs at ff_hot_low, ss_passive_low and ff_passive_high started on HEAD
f2c40e5, whose committed schematic has the same digest, but the script
found the work tree's file changed against it. The script records the
schematics only, so whether ``benches/ring.py``, which f2c40e5 also
changed, held edits in these runs is not known.

3. Failures and misses
======================

Every miss and failed run of Section 2 is listed below with the figure or
the message that the run left. The causes that the waveforms of these runs
show are given in the note "crossings: misses at the corner crossings"
under ``doc/notes``.

===========  ===============  ====================================================================================
Bench        Corner           Miss or failure
===========  ===============  ====================================================================================
pfd          ff_hot_low       dead_zone_ps = 10 against at most 0 (the architecture, Section 2)
pfd          ss_passive_low   reset_ps = 304.8 against 150 to 300 (the architecture, Section 2)
pfd          ff_passive_high  reset_ps = 145.4 against 150 to 300 (the architecture, Section 2)
charge_pump  ff_passive_high  run failed (exit 1): charge_pump: lead does not change once across the errors
ring         ss_cold          margin_pct = 7.94 against at least 20 (the architecture, Section 6), edited ring
ring         ss_cold          kvco_mhz_per_v = 263.1 against 150 to 250 (the architecture, Section 2), edited ring
ring         ss_passive_low   margin_pct = 11.62 against at least 20 (the architecture, Section 6), edited ring
ring         ss_passive_low   kvco_mhz_per_v = 139.4 against 150 to 250 (the architecture, Section 2), edited ring
ring         ff_passive_high  kvco_mhz_per_v = 388.7 against 150 to 250 (the architecture, Section 2), edited ring
===========  ===============  ====================================================================================

The phase_buffer cell has no block bench. Its eight buffers and taps load the ring bench, which prints their current (buffer_ma).

The vtoi cell is simulated inside the ring bench, which prints its Kvco.

The loop_filter cell has no block bench. It holds only kit resistors and capacitors, and it is not simulated at the crossings.

4. State of the cells
=====================

The schematics were being changed while the crossings ran. The table below
gives, for each leaf cell when the document was written, the last commit of
its schematic, whether the work tree held uncommitted edits to it, and the
times (UTC) at which the schematic and its netlist were last written. Every
run copies the netlists that it reads, and the digest of that copy is kept
for each run in ``build/crossings/results.json``.

============  ===================  ======  ===============  =============  ==============
Cell          Schematic committed  Edited  Schematic saved  Netlist built  Netlist digest
============  ===================  ======  ===============  =============  ==============
ring          f2c40e5 15:31        no      14:27            14:27          da06586bbe
vtoi          3864e92 08:44        no      14:07            14:09          cb65ae2588
phase_buffer  a4b070e 10:31        no      14:07            14:09          5779c2e33c
divider       51f311b 08:51        no      14:07            14:09          6a8dea5e34
pfd           1eedfd6 08:46        no      15:21            14:09          57f2b8f342
charge_pump   1eedfd6 08:46        no      14:07            14:09          3f23c25933
loop_filter   3864e92 08:44        no      14:07            14:09          74abab6aaa
pulse_gen     3864e92 08:44        no      14:07            14:09          84dddd143f
bias          51f311b 08:51        no      14:07            14:09          a161f54b83
============  ===================  ======  ===============  =============  ==============
