# pulse_gen: idle loads that still loaded the line

## 1. What failed

The first cut switched each binary load of the trimmed delay with a single NMOS from the load's source and drain to vss. In a scratch transient of one reference edge at tt, the range from code 0 to code 127 was 0.76 ns and the code-0 delay was 1.85 ns. An idle load left its source and drain floating, so the channel still formed from the junction charge and roughly half of every idle gate stayed on the node.

## 2. Fix

Each load group now has its own CMOS driver, scaled with the group. A selected group has its source and drain pulled to vss, and an idle group is held at vdd, which keeps the channel off for every node voltage below the supply. With the same resistor the range grew to 1.27 ns at tt and the code-0 delay fell to 1.37 ns.
