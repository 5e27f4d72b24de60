# bias: start-up pull-up longer than the model bins

## 1. Failure

The start-up pull-up was first drawn as one pfet_01v8 of W/L = 0.42/30 µm to keep its current under 1 µA. The bias testbench at the typical corner stopped in ngspice with "could not find a valid modelname" on that device, because the kit's pfet_01v8 bins end below L = 30 µm.

## 2. Fix

The pull-up is two devices of W/L = 0.42/15 µm in series (MSP1 and MSP2), which gives the same weak current inside the bins.
