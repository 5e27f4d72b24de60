# Ring without wire estimates

## 1. Change

The ring schematic carried an ideal 6 fF capacitor from each of its eight
nodes to vss (CW0 to CW7), marked as the wire estimate until the ring was
drawn. They have been removed. The drawn ring's extraction now supplies the
wiring capacitance, and an ideal capacitor in the schematic has no
counterpart in the layout, so it would fail LVS.

The schematic ring is therefore faster than before by the share of 6 fF in
each node's capacitance. The margin that extraction needs is judged on the
ring bench with an allowance added in the bench run only (the note on the
ring's resize for extraction), never in the product.

## 2. Effect on the ring bench

The table below compares the ring bench before and after the removal. The
figures before are those of the sign-off run in the project overview
(Section 2, Results). The figures after come from `signoff sim
signoff/injclock.toml ring --corner C` on commit 87567ba. All are from the
schematic.

| Figure         | tt before | tt after | ss before | ss after | ff before | ff after |
|----------------|-----------|----------|-----------|----------|-----------|----------|
| low_mhz        | 388.7     | 408.9    | 264.9     | 276.2    | 578.9     | 616.1    |
| high_mhz       | 1102.8    | 1248.9   | 856.6     | 965.0    | 1428.9    | 1627.6   |
| overlap_pct    | 13.31     | 12.36    | 10.94     | 9.96     | 15.02     | 14.00    |
| kvco_mhz_per_v | 253.7     | 208.7    | 172.9     | 205.4    | 250.9     | 249.6    |
| ring_ma        | 0.959     | 0.982    | 0.772     | 0.766    | 1.260     | 1.271    |
| cpu_s          |           | 198.9    |           | 230.3    |           | 317.0    |

Without the wire estimates the lowest band at ff runs at 616.1 MHz, over the
specification's 600 MHz, so this schematic alone misses the ring's lowest
frequency row at ff. The ring's resize for extraction (the note on its first
attempt) grows the bank's reach and restores that row.
