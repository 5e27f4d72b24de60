# CPU time of the phase spacing bench

## 1. Budget

The phase spacing row runs the ring_inj bench on 20 mismatch samples at the
typical corner, and the plan gives it 20 minutes of CPU time, 60 s a sample.
The bench had taken about 250 s a sample. On the ring with biased bank
plates (note "Bias of the open bank plates") and on this machine, loaded by
other simulations, it took 166.5 s on the nominal deck and 188 to 225 s on
the samples. Of the nominal run, the eleven free-running tuning runs took 44
s of analysis time and the 20-cycle injected run 136 s (ngspice `rusage`,
scratch copy of the bench).

## 2. What sets the length of the injected run

Three effects were measured while the bench was shortened, all on the
schematic at tt.

A ring that starts from its operating point runs fast at first, because the
vtoi's output follows the ring's change from its static to its oscillating
current with a tail of some 5 ns (note "vctrl steps inside one transient").
In a scratch free-running transient of the bench's deck at the 10 ps step
(band 8, vctrl 1.11235 V) the ring read 800.000 MHz from 2.5 to 6.25 ns,
799.207 MHz from 6.25 to 12 ns, 798.976 MHz from 10 to 20 ns and 798.892 MHz
from 30 to 40 ns. The same tail follows every vctrl step. A short tuning run
can therefore not set the natural frequency to better than about 0.1 %, and
a trim of vctrl shortly before the measured window is not complete by then.

The spacing figure depends strongly on the detuning that the pulses must
correct. On the nominal deck it read 8.52 degrees with the ring tuned 0.14 %
slow (tuned on the first nanoseconds of a free run), 5.12 degrees with the
ring at its settled natural frequency and 3.00 degrees with the ring about
0.07 % fast (estimated from the local gain), so 0.01 % of detuning is worth
about 0.3 degree. The old bench reached the settled frequency only through
five trims under injection, each of them slowed by the same tail, and its
figure was steady only from about the 14th reference cycle.

The injection has two stable crossings half a ring period apart, and which
one it takes depends on the ring's phase at the first pulse. Without
mismatch both give the same figure, but a mismatch sample gives a different
one at each. Sample 1 read 5.312 degrees with clk0 272 ps after a reference
edge (modulo the 1250 ps ring period) in the old bench, and 8.708 degrees at
900 ps in the new one. Sample 3 read 7.570 degrees at 301 ps and 3.528
degrees at 915 ps. Sample 2 locked at 955 ps in both and read 4.693 and
4.661 degrees. Neither bench looks at both crossings, so the figure of a
sample is that of the crossing that its start happens to select.

## 3. Changes

The bench now runs as follows, still in one ngspice session so that one set
of mismatch draws serves the tuning and the injected run.

1. The band search is the logic's, with free runs of 4.5 ns at a 25 ps step
   (9 ns before), each measured over the crossings of p0 and n0 after 2 ns.
2. vctrl is found by secant from the search's own points at 0.7 and 0.9 V
   (the band edges at 0.5 and 1.3 V are no longer run), to within 0.5 MHz and
   inside the control window.
3. The injected run starts free at the 10 ps step, measures the settled
   frequency from 11.25 to 15 ns, corrects vctrl once (by 5 to 15 mV) and
   turns injection on for the reference edge at 16 ns.
4. It stops at the first reference edge, from the fourth on, at which six
   clk0 edges have moved by less than 0.5 ps since the reference cycle
   before, and the spacing is measured over the last two cycles. A run whose
   clk0 still moves by more than 1 ps after ten cycles fails.

Coarser steps did not pay. A 40 ps limit on the free runs saved no time, and
a 20 ps limit on the injected run saved 20 % a cycle but moved the ring's
frequency, so the tuning and the figure would move with it.

On the nominal deck the new flow, run for twelve injected cycles, read 5.137
degrees over cycles 3 and 4, 5.120 degrees over cycles 4 and 5 and 5.119
degrees over any later pair. clk0 moved by 92.6, 40.4, 4.84, 0.29 and 0.015
ps from one cycle to the next over cycles 2 to 6 (scratch run of the bench
with its cycle count raised).

## 4. Results

The table below compares the old and the new bench on the same ring, deck
and seeds. Every figure comes from the schematic, from `signoff sim
signoff/injclock.toml ring_inj --corner tt --samples 0` for the nominal deck
and with `--samples 3 -j 2` for the seeds. CPU time is the bench's own
cpu_s, on a machine loaded by other simulations. The old bench's nominal
figure comes from a scratch run of the same circuit (the old bench with
`rusage` marks). The new bench gave 5.105 degrees on that scratch deck,
whose cells are the same but listed in another order, so the nominal figure
carries about 0.1 degree of numerical spread.

| Deck     | Old bench (deg) | Old CPU (s) | New bench (deg) | New CPU (s) | Cycles | Same crossing |
|----------|-----------------|-------------|-----------------|-------------|--------|---------------|
| nominal  | 5.116           | 166.5       | 5.018           | 71.8        | 5      | no, symmetric |
| sample 1 | 5.312           | 213.1       | 8.708           | 54.6        | 6      | no            |
| sample 2 | 4.693           | 224.6       | 4.661           | 55.4        | 5      | yes           |
| sample 3 | 7.570           | 188.4       | 3.528           | 52.9        | 5      | no            |

Where both benches took the same crossing, and on the nominal deck, whose
two crossings are alike, they agree within 0.1 degree. The new bench took 53
to 55 s a sample and 72 s on the nominal deck on this machine, against 166
to 225 s, which puts the 20 samples of the row at 18 to 24 minutes here,
against the 20 minutes of the plan. The row stays pending. A figure that
covers both crossings of every sample would need a second injected run with
the reference delayed by half a ring period, about 30 s more a sample, which
is over the budget.

## 3. Band search kept

The band search now keeps each band's frequency at 0.9 V, so the vctrl
secant takes its second point from it where the search ran that band, in
place of a tuning run that repeated it on every sample tried. On samples 1
to 3 at tt the figures were the same to the last digit, and the Newton
iterations of the bench fell by about 2 % (scratch runs of the bench under
build/work/ringcpu). A step of 11 ps in place of 10 ps would have cut them by
6 % more, but it raised the spacing by 0.02 to 0.04 degree on six samples,
always upward, and 12.5 ps by 0.07 to 0.09 degree, so the step stays at
10 ps.
