# Calibration runs captured the other crossing

In the first transistor calibration at tt (band 10, vctrl 0.947 V) the code
moved from 34 to 95 to cancel -307 ps of error, and the next run read
-592 ps instead of about 0 ps. Every calibration run starts the ring afresh
from the same initial condition, so moving the first injection pulse by
310 ps made it the nearest neighbour of a crossing of the other sign, and the
ring locked half a period away.

The fix moves the reference start against each code step by the estimated
LSB, so that the first pulse lands where it did before and captures the same
crossing. The error at the PFD then still moves by the true delay step, so
the LSB estimate from two runs stays valid. A change of polarity is only
made where the code runs out of range.
