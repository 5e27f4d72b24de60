# Injection pulse lost on the extracted ring

## 1. Failure

The fit's injection deck on the extracted ring (`signoff sim
signoff/injclock.toml fit --corner tt`, run xfit_tt, layout of the resize of
attempt 1) stopped with "20 reference edges, 20 buffered, 0 and 0 pulse
edges". The pulse on inj peaked at 0.83 V in every reference cycle, against
1.84 V on the schematic ring in the same deck (run fit_tt). With the
injection switch's source and drain near the ring's mean level, a gate at
0.83 V leaves the switch off, so the ring is not injected at all.

## 2. Cause

The layout ran inj as one of the global metal3 legs, a square ring around
all four stages, although only stage 0's switch uses it. Its leg lay next
to the vbp leg at 0.6 µm spacing. The extracted netlist gave the capacitance
on inj in the table below (layout of the resize of attempt 3, `signoff
extract signoff/injclock.toml ring`).

| Net to inj | Capacitance (fF) |
|------------|------------------|
| vbp        | 32.7             |
| vss        | 27.8             |
| all others | 2.3              |
| total      | 62.8             |

The pulse generator's output stage was sized for the switch gate alone
(about 5 fF), and it cannot charge 63 fF within the pulse width. Every pulse
also couples into vbp, the header bias of the ring.

## 3. Fix

The layout now brings inj from its pin to stage 0's switch gate by a short
leg of its own, and inj has left the square ring. The extracted netlist then
holds 6.1 fF on inj (3.6 fF of it to vss), which the pulse generator drives
as it drives the schematic's switch gate.
