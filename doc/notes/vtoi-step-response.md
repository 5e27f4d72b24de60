# vtoi: slow vctrl-to-frequency response

## 1. Failure

The vtoi_step deck (the fit's oscillator at the locked band and vctrl of
800 MHz, vctrl raised by 25 mV after 40 ns of settling) measured the
following on the extracted ring, in the fit of `signoff sim
signoff/injclock.toml model --corner C` and, with the same figures, in
`signoff sim signoff/injclock.toml vtoi_step --corner C`, both at 644a227.
The latter also prints the change and the mean delay.

| Corner | Band, vctrl   | Change (MHz) | Time to 63 % (ns) | Mean delay (ns) | First period (%) | Missing after 5 ns (%) |
|--------|---------------|--------------|-------------------|-----------------|------------------|------------------------|
| tt     | 6, 0.870 V    | 6.83         | 6.29              | 6.30            | 12.0             | 45.5                   |
| ss     | 0, 0.748 V    | 6.48         | 8.10              | 8.03            | 4.6              | 55.2                   |
| ff     | 15, 0.877 V   | 8.35         | 4.88              | 4.97            | 9.5              | 35.8                   |

The architecture, Section 2, asks for a time constant of at most 1 ns and
for the frequency to be within 1 % of its final value 5 ns after a step.
A one-pole fit misses the response by 2.4 to 3.2 % of the change, so the
model takes the time to 63 % as its pole. The mean delay (the area above
the normalised response) sets the response's phase at low frequency. It
lies within 2 % of the time to 63 % at every corner, so the one pole gives
the loop the right phase near its crossover of 1.5 to 2.7 MHz.

The step is small-signal. With 30 ns of settling and 60 ns after the step
(4dd590c), the bench at tt gave 6.32 ns and 6.75 MHz, and with STEP_V set
to -25 mV for that run only, 6.46 ns and -7.31 MHz.

## 2. Cause

vbn is set by one 1/0.3 µm nfet diode and vbp by one 2/0.3 µm pfet diode
that a 1/0.3 µm mirror of vbn feeds. Each diode's small conductance drives
the gates of the starving devices of all four stages, and vbp follows vbn
through a second such pole. At ss the two poles in series delay the start
of the response (4.6 % of the change in the first period, against at
least 7 % for a single pole of the same 63 % time).

## 3. Fix

Not made yet. The architecture, Section 2, names the way: drive vbp and
vbn from a low impedance, with mirrors of equal length, so that the pole
and the noise are set apart. Until then the model's open loop and its
noise transfers take the measured pole, which costs 2.6 to 7.5 degrees of
phase margin (worst 58.41 degrees at ss, N = 8; the model runs'
parameters.json files evaluated again with vtoi_tau_s set to zero), and
the row vtoi_time_constant is pending.
