# Noise bench over its CPU time

## 1. Failure

The noise bench runs inside the model bench at every corner and is held to about 60 s of CPU a corner. The first kick deck ran the ring at 6.25 ps steps with 32 kicks three periods apart, and its reference transient alone took 90 s. The first fixture deck held the ring, the pump, refbuf and pulse_gen in one circuit and wrote the noise of every device after each .noise, about 1.3 MB a file. It took 98 s, much of it in the operating points of the pulse generator's kit latches, which every analysis solved again, and in writing 65 MB of files.

## 2. Fix

A kick's effect on the edges has settled one period after the kick, so the kicks are two periods apart, and 24 kicks are taken instead of 32. The half-charge run repeats only two kicks. The fixtures are split into three small decks (ring with vtoi, pump, refbuf with pulse_gen), the ring is held at three instants instead of four, and the ring deck writes only the drain, series-resistance and flicker noise of the ring's own transistors.

## 3. State

The kick transient costs about 0.2 s of CPU per simulated nanosecond whatever the step limit (12.5 ps and 15.6 ps gave the same time), so its length sets the cost. With the vctrl trim that the model bench also asks for, the runs of `signoff sim signoff/injclock.toml noise` took 56.1 s at tt, 54.4 s at ss and 56.8 s at ff on this machine under a full load. At tt the kick deck took 37.4 s, the ring's .noise 9.1 s, refbuf and pulse_gen 9.2 s and the pump 0.4 s. Two earlier runs at tt of the same decks, at band 9, took 59.5 s and 68.6 s, so the load of the machine moves the figure by about 15 %.
