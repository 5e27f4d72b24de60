# Pump equilibrium, attempt 3

## 1. Change

The fit's pump decks, both the static deck of the pump currents and the
transient of the null, now take the pump's bias current from the bias cell
as in the clock, in place of an ideal 10 uA sink (commit dd6a3a8, on top of
the divider deck of attempt 2). The bias cell runs on its own supply, with
mirror diodes of the vtoi's and pulse generator's size on its other sinks.
The pump and pfd testbenches keep the ideal source.

The bias cell's ibias_cp follows the resistor corner (note "Charge-pump loop
for the resized ring", Section 5), so the fit's Icp is now the clock's. The
table below gives the fit's pump figures at the loop's runs of 622f798
(attempt 2) and dd6a3a8 (model fit, extracted ring and the other blocks'
schematics).

| Figure              | tt, 622f798 | tt, dd6a3a8 | ss, 622f798 | ss, dd6a3a8 | ff, 622f798 | ff, dd6a3a8 |
|---------------------|-------------|-------------|-------------|-------------|-------------|-------------|
| Icp at N = 8 (uA)   | 26.62       | 27.19       | 26.56       | 22.18       | 26.64       | 33.75       |
| pump null (ps)      | -13.53      | -13.37      | -23.87      | -24.44      | -19.47      | -17.40      |
| pump gain (uA)      | 31.61       | 32.31       | 31.72       | 26.32       | 31.00       | 39.10       |
| arbiter offset (ps) | -3.31       | -3.45       | 3.13        | 3.46        | 6.81        | 4.85        |

## 2. Runs

`signoff sim signoff/injclock.toml loop --corner C` at tt, ss and ff side by
side at dd6a3a8, extracted ring, one ngspice thread each. The clock's null
is read as in attempt 2.

| Figure                  | tt, 622f798 | tt, dd6a3a8 | ss, 622f798 | ss, dd6a3a8 | ff, 622f798 | ff, dd6a3a8 |
|-------------------------|-------------|-------------|-------------|-------------|-------------|-------------|
| code of the calibration | 83          | 83          | 43          | 43          | 57          | 57          |
| model residual (ps)     | +4.15       | +3.99       | -0.15       | +0.42       | -1.28       | -3.35       |
| fit's pump null (ps)    | -13.53      | -13.37      | -23.87      | -24.44      | -19.47      | -17.40      |
| clock's null (ps)       | -11.21      | -11.24      | -18.50      | -18.11      | -12.06      | -13.13      |
| final error (ps)        | -13.07      | -13.07      | -20.63      | -20.63      | -20.24      | -20.24      |
| lock error (ps)         | 13.10       | 13.10       | 20.66       | 20.66       | 20.43       | 20.43       |
| pump drift (ps)         | 2.24        | 2.20        | 2.64        | 3.16        | 10.22       | 8.07        |
| integrator current (nA) | -6.209      | -6.209      | -7.040      | -7.040      | -26.427     | -26.427     |
| reference spur (dBc)    | -43.29      | -43.29      | -42.47      | -42.47      | -46.22      | -46.22      |
| power (mW)              | 4.952       | 4.952       | 3.918       | 3.918       | 6.116       | 6.116       |
| settle_error_pct        | 83.42       | 107.83      | > 20.21     | 97.36       | 36.32       | 18.03       |
| CPU of the bench (s)    | 1088.6      | 1057.1      | 1091.9      | 1238.5      | 1067.0      | 911.4       |
| CPU of the fit (s)      | 289.1       | 269.8       | 283.8       | 262.3       | 316.8       | 268.3       |

## 3. Result

The calibration ends on the same code as in attempts 1 and 2 at every
corner, and the locked decks are the same, so the locked run's net charge
per cycle is unchanged. pump_equilibrium is now met at every corner because
the drift is that charge over the fit's Icp, which at ff is now the clock's
33.75 uA rather than 26.64 uA. The code is not closer to the pump's null
than before: at ff the locked edge still lies 7.1 ps before the clock's null
and 2.8 ps before the fit's.

At ss the drift grows to 3.16 ps, because Icp falls to 22.18 uA there.

The settling runs and the model moved with Icp and with the null from which
the settling run starts. settle_agreement is now met at ff and missed at tt
and ss, where the model settles about twice as slowly as the run.

| Settling   | tt, 622f798 | tt, dd6a3a8 | ss, 622f798 | ss, dd6a3a8 | ff, 622f798 | ff, dd6a3a8 |
|------------|-------------|-------------|-------------|-------------|-------------|-------------|
| run (us)   | 1.990       | 1.660       | not settled | 3.030       | 1.900       | 2.440       |
| model (us) | 3.650       | 3.450       | 3.870       | 5.980       | 2.590       | 2.000       |
| error (%)  | 83.42       | 107.83      | > 20.21     | 97.36       | 36.32       | 18.03       |

The fit's CPU time carries the noise of three benches running side by side
on a shared machine. On this machine the fit bench at 7471699 took 240.6,
234.4 and 263.6 s at tt, ss and ff, so the divider deck, its lag deck and
the bias cell add about 5 to 30 s a corner.
