# Injection pulse seen through a low input threshold

## 1. Failure

The second phase spacing run used an input inverter skewed toward the NMOS (0.8/2.2 µm). Its random share fell to 0.6 to 3.3 degrees, but every sample failed, with errors from 4.3 to 11.9 degrees. In every sample the worst edge was clk4 in the pulse cycle, 21 to 30 ps away from its position in the other cycles.

## 2. Cause

The injection switch across stage 0 shorts p0 and n0 while n0 rises, so n0 steps up toward p0 at the start of its edge. An input threshold well below mid-supply is crossed by that step, so buffer 4 fires early in the pulse cycle only. The phase spacing deck was run without mismatch for three input ratios, with the results in the table below.

| Input PMOS/NMOS (µm) | clk4 shift in the pulse cycle (ps) | Nominal spacing error (deg) |
|----------------------|------------------------------------|-----------------------------|
| 1.5/1.5              | 12.4                               | 3.79                        |
| 2.4/1.1              | 7.2                                | 2.34                        |
| 2.2/0.8              | 3.6                                | 1.32                        |

## 3. Fix

The input inverter was returned to a PMOS about 2.2 times the NMOS, which puts its threshold near mid-supply, as in the first buffer. The NMOS stayed near 2 µm for a fast internal fall and for matching, so the PMOS grew to 4.4 µm. The remaining shift is covered in the record of the third phase spacing run.
