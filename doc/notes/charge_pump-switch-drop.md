# Charge pump: unequal drops in the steering paths

## 1. Failure

The first pump steered each current with one regular-threshold MOS switch, and the cp_en switch sat in series on the vctrl side only. The pfd testbench at the typical corner (vctrl held at 0.9 V) gave a net charge of -4.5 fC at zero phase error, about 110 ps of equivalent error. The drain of the up source sat 0.3 V above the dump node through one PMOS switch and had to charge further through two switches at every up pulse, so the up current arrived late while the down current did not.

## 2. Fix

Both paths of each current are now two low-threshold transmission gates in series: the timed gate and a static one (the enable on the vctrl side, an always-on gate on the dump side). The drop is about 40 mV in either path, so the source drains do not move when the current is steered. The next pfd testbench run at the typical corner gave -0.4 fC at zero error.
