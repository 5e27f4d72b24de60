# Ring top frequency pulled down by the buffer input

## 1. Failure

The first resize used a 1.0/2.2 µm input inverter and kept the 1.2/0.6 µm tap. signoff sim of the ring bench at the slow corner gave high_mhz = 950.6 MHz. The limit is 800 MHz, but the top frequency at ss must stay at least 1.2 times 800 MHz to leave room for the extracted ring, so 960 MHz was missed. Each ring node carries the buffer input and the tap input, and the node's own capacitance at band 0 is only about ten times the old buffer load, so each added micrometre of gate width cost about 25 MHz at ss.

## 2. Fix

The tap was cut to 0.84/0.42 µm, since it drives only the divider's 1/0.5 µm clock inverter, and the input PMOS, which serves only the falling edge, to 0.8 µm. The gate width on each ring node went from 5.0 µm to 4.26 µm (3.6 µm for the old buffer). The ring bench at ss then gave high_mhz = 969.7 MHz with band_overlap at 9.55 %.

## 3. Present state

The third sizing (4.4/2.0 µm input, 0.42/0.42 µm tap, 7.24 µm of gate width on each node) returned the input threshold to mid-supply, which the injection pulse requires, and the ring bench at ss gave high_mhz = 905.9 MHz. That meets the 800 MHz limit but not the 960 MHz margin.
