# Spur, attempt 3: met at every corner on the schematic

Run: `signoff sim signoff/injclock.toml loop --corner tt,ss,ff` (run loop7),
schematic, with the phase buffer of the second phase-spacing attempt. Two
changes from attempt 2: every deck starts the ring from a half-period state
with its open bank plates at their nodes' levels, and the pulse code nulls
the pump's net charge per cycle (read from the charge on C1 and C2 with the
pump running) instead of the error at the PFD.

| Corner | Band | vctrl (V) | Code | Lock error (ps) | Pump drift (ps) | Spur (dBc) | Power (mW) |
|--------|------|-----------|------|-----------------|-----------------|------------|------------|
| tt     | 10   | 0.973     | 30   | 8.9             | 1.2             | -41.6      | 4.16       |
| ss     | 3    | 1.030     | 48   | 35.2            | -5.6            | -39.2      | 3.47       |
| ff     | 24   | 0.960     | 63   | 10.2            | 4.2             | -45.8      | 5.09       |

The spur meets -30 dBc at every corner with at least 9 dB to spare. The lock
error at ss is the pump's offset from zero error at the PFD (see the note on
the pump null), because the loop settles where the pump's net charge is zero.
The ss figures were computed from the saved waveforms of the first locked
run, because the bench then took the 35 ps error for an unsettled one and
extended the run; it now calls the error settled once it stays within 5 ps
of its final value. The figures are from the schematic, and the extracted
ring is not drawn yet, so the spur row stays pending.
