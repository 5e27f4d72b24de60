# Injection read only at the pulses

## 1. Failure

The first version of the model took the ring's phase error only at the instants of the pulses, where the injection multiplies it by 1 - β. With the fitted injection table at the typical corner (β = 0.98) this removed almost all of the ring's noise up to 50 MHz, and the ring's devices and vtoi together came to 0.04 ps, against 1.7 ps with the synthetic β of 0.6. A check of the free-running phase noise showed why this was too good. Even high-passed by the pump loop alone, the ring drifts by about 1.2 ps rms on average over the 10 ns between two pulses, and an output edge can fall anywhere in that time.

## 2. Fix

The correction of every pulse is now held until the next pulse while the ring runs on. The pulse's share of the output phase is the discrete-time low-pass β/(1 - (1 - β)z⁻¹) times a zero-order hold, sinc(f T) exp(-jπ f T), and the ring keeps the rest. With β = 1 the ring then keeps about π f T of its own phase, the drift within one reference period, instead of nothing. On the same sources (`signoff sim signoff/injclock.toml noise --corner tt`) the estimate with the fitted parameters rose from 1.28 ps to 1.53 ps, and the share of the ring's devices and vtoi from 0.04 ps to 1.02 ps.
