# pulse_gen: small step at the major carry

## 1. What failed

The first pulse_gen bench sweep at tt gave a 63-to-64 step of 1.8 ps and a 31-to-32 step of 14.5 ps against about 11 ps elsewhere. Stage B was driven straight from the receiver of stage A, whose edge slowed as the code grew. The delay per unit of stage B then fell from 11.9 ps to 10.8 ps over its range, so its 63 units did not add up to the 64 units of stage A. The idle-load holders were also one fixed size for every group, so the large groups weighed slightly more per unit than the small ones.

## 2. Fix

Every trimmed stage now ends in two restoring inverters, so the next driver sees a sharp edge of the same shape at every code, and every receiver carries the same load. The holders are scaled with their groups, so every unit of load is one identical cell. The rerun at tt gave steps of 10.5 to 11.0 ps over all 127 codes.
