# PFD: lead captured before the arbiter had decided

## 1. Failure

The held lead was first clocked from the reset signal through a dlygate4sd1. Once buffers were placed between the flops and the pump drivers, up and dn reached the arbiter after the capture edge. In the pfd testbench at the typical corner, lead then read 0 for every error from -5 to -40 ps (lead_ok = 0), because the capture flop still saw both latch outputs high.

## 2. Fix

The capture clock is now the AND of up and dn through a buf_1, so the capture edge comes only after both arbiter inputs are high and well before they fall. The next run at the typical corner gave lead = 1 for every negative error down to -5 ps and lead_ok = 1.
