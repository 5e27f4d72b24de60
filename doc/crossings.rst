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

The runs recorded here started between 2026-12-23 04:43 UTC and 06:23 UTC.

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
HEAD                       ed27af2    ed27af2    ed27af2     ed27af2         ed27af2
edited cells               none       none       none        none            none
netlist older              none       none       none        none            none
started (UTC)              04:43      04:43      04:43       04:43           04:43
CPU (s)                    9          8          5           6               5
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
reset_ps       150 to 300  287.6    188.7       309.2 *         146.3 *
dead_zone_ps   at most 0   20 *     40 *        20 *            20 *
lead_ok        at least 1  0 *      1           1               1
wide_ok        at least 1  1        1           1               1
release_ok                 1        1           1               1
pfd_ua                     42.28    50.07       47.89           49.83
exit                       0        0           0               0
HEAD                       ed27af2  ed27af2     ed27af2         ed27af2
edited cells               none     none        none            none
netlist older              none     none        none            none
started (UTC)              04:43    04:44       04:45           04:47
CPU (s)                    76       66          68              84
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
iup_ua                    26.44    26.59       26.55           26.57
idn_ua                    26.51    26.74       26.66           26.73
mismatch_pct   at most 5  2.25     2.26        2.25            2.45
icp_n6_ua                 19.88    20.02       19.97           20
icp_n7_ua                 23.18    23.34       23.29           23.32
icp_n9_ua                 29.77    29.99       29.92           29.98
null_ps                   -19.03   -28.65      -20.3           -7.01
null_worst_ps             -22.36   -69.75      -43.49          -44.75
offset_ps      -10 to 10  -1.01    18.61 *     4.34            -3.04
hold_leak_na              0.231    6.987       8.385           0.686
pump_ua                   71.29    83.02       81.6            82.87
exit                      0        0           0               0
HEAD                      ed27af2  ed27af2     ed27af2         ed27af2
edited cells              none     none        none            none
netlist older             none     none        none            none
started (UTC)             04:48    04:59       05:10           05:20
CPU (s)                   664      636         610             547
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
delay_min_ns                 1.693    1.086       1.364           1.183
delay_max_ns                 3.334    2.249       2.56            2.75
range_ns       at least 1.1  1.642    1.163       1.197           1.567
lsb_max_ps     at most 20    13.36    9.395       9.74            12.61
lsb_min_ps                   12.59    8.785       9.23            11.85
width_ps       at most 150   277.8 *  181.1 *     246.7 *         181.2 *
swing_pct                    102.4    100.2       101.1           101.5
pg_ua                        54.29    61.72       57.09           64
code_step_ok   at least 1    1        1           1               1
exit                         0        0           0               0
HEAD                         ed27af2  ed27af2     ed27af2         ed27af2
edited cells                 none     none        none            none
netlist older                none     none        none            none
started (UTC)                05:29    05:30       05:31           05:32
CPU (s)                      48       55          61              70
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
HEAD                            ed27af2   ed27af2     ed27af2         ed27af2
edited cells                    none      none        none            none
netlist older                   none      none        none            none
started (UTC)                   05:33     05:42       05:54           06:03
CPU (s)                         517       729         534             617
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

==============  ============  =======  ==========  ==============  ===============
Figure          Budget        ss_cold  ff_hot_low  ss_passive_low  ff_passive_high
==============  ============  =======  ==========  ==============  ===============
low_mhz         at most 600   237.8    523.1       421.6           338.7
high_mhz        at least 800  1348     1787        1386            2179
overlap_pct     at least 5    14.96    11.5        9.67            24.73
fixed_mhz                     458.8    871.3       686.1           707.9
band_800                      5        18          11              13
vctrl_800                     0.809    0.79        0.769           0.868
kvco_mhz_per_v  150 to 250    390.3 *  250.5 *     219.2           531.8 *
ring_ma                       1.016    1.545       1.207           1.741
buffer_ma                     1.037    1.122       1.086           1.16
switch_us                     273.4    847.6       422.7           1502
margin_pct      at least 20   68.44    123.4       73.2            172.4
exit                          0        0           0               0
HEAD                          ed27af2  ed27af2     ed27af2         ed27af2
edited cells                  none     none        none            none
netlist older                 none     none        none            none
started (UTC)                 06:13    06:17       06:20           06:23
CPU (s)                       232      204         183             211
==============  ============  =======  ==========  ==============  ===============

3. Failures and misses
======================

Every miss and failed run of Section 2 is listed below with the figure or
the message that the run left. The causes that the waveforms of these runs
show are given in the note "crossings: misses at the corner crossings"
under ``doc/notes``.

===========  ===============  =======================================================================================
Bench        Corner           Miss or failure
===========  ===============  =======================================================================================
pfd          ss_cold          lead_ok = 0 against at least 1 (the project's own row lead_held)
pfd          ss_cold          dead_zone_ps = 20 against at most 0 (the architecture, Section 2)
pfd          ff_hot_low       dead_zone_ps = 40 against at most 0 (the architecture, Section 2)
pfd          ss_passive_low   reset_ps = 309.2 against 150 to 300 (the architecture, Section 2)
pfd          ss_passive_low   dead_zone_ps = 20 against at most 0 (the architecture, Section 2)
pfd          ff_passive_high  reset_ps = 146.3 against 150 to 300 (the architecture, Section 2)
pfd          ff_passive_high  dead_zone_ps = 20 against at most 0 (the architecture, Section 2)
charge_pump  ff_hot_low       offset_ps = 18.61 against -10 to 10 (the architecture, Section 2)
pulse_gen    ss_cold          width_ps = 277.8 against at most 150 (the architecture, Section 2, under a stage delay)
pulse_gen    ff_hot_low       width_ps = 181.1 against at most 150 (the architecture, Section 2, under a stage delay)
pulse_gen    ss_passive_low   width_ps = 246.7 against at most 150 (the architecture, Section 2, under a stage delay)
pulse_gen    ff_passive_high  width_ps = 181.2 against at most 150 (the architecture, Section 2, under a stage delay)
ring         ss_cold          kvco_mhz_per_v = 390.3 against 150 to 250 (the architecture, Section 2)
ring         ff_hot_low       kvco_mhz_per_v = 250.5 against 150 to 250 (the architecture, Section 2)
ring         ff_passive_high  kvco_mhz_per_v = 531.8 against 150 to 250 (the architecture, Section 2)
===========  ===============  =======================================================================================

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
ring          5afd4f5 01:06        no      04:42            04:43          0b6380a291
vtoi          3864e92 08:44        no      04:42            04:43          9d20c71090
phase_buffer  a4b070e 10:31        no      04:42            04:43          5033ebdbeb
divider       51f311b 08:51        no      04:42            04:43          ee5913779e
pfd           c357241 06:08        no      04:42            04:43          8ef8732d38
charge_pump   48b2d58 06:57        no      04:42            04:43          6913544a8d
loop_filter   48b2d58 06:57        no      04:42            04:43          7cea07279a
pulse_gen     3864e92 08:44        no      04:42            04:43          d803f63894
bias          51f311b 08:51        no      04:42            04:43          8f7651fcbe
============  ===================  ======  ===============  =============  ==============
