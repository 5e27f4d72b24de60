# Ring resize for extraction, attempt 2

## 1. Design

Attempt 1 met every target but raised the ring and vtoi current at 800 MHz at
tt from 0.982 to 1.710 mA. This attempt cuts the fixed capacitance that the
bank puts on each node in its fastest band, and spends the speed gained on a
smaller ring and a lower header ratio. The targets, the ratio of extracted to
schematic node capacitance (1.50 in band 0, 1.20 in band 31) and the
allowance method are those of attempt 1. The extracted layout of attempt 1
gave a ratio of 1.39 in band 0, but this ring's smaller devices make the
wiring a larger share of each node again, so the target of 1320 MHz at ss
was kept.

While a band bit is low, its plate-bias PMOS is on and ties the plate to the
node, so the node carries the drain junctions of that bit's band switches. In
band 0 this is every switch of the bank, 31 fingers of 0.42 µm. The bits of
2 to 16 units now have one switch finger for every two units. The 1-unit bit
keeps its single finger, which is the kit's least width. In the slowest band
at ss, bit 4 (16 units of 7.2 fF at cap-high) then sees eight fingers, a
time constant of some tens of picoseconds (hand estimate) against a half period of about
2 ns.

The sizes of this attempt are given below, with those of attempt 1. The
injection switch and dummies (3/0.15 µm), the plate bias (0.42/0.15 µm), the
vtoi and the bias cell are unchanged.

| Devices                 | Before resize  | Attempt 1      | Attempt 2      |
|-------------------------|----------------|----------------|----------------|
| MH0 to MH3, header pfet | 2/0.3 µm x 32  | 2/0.3 µm x 48  | 2/0.3 µm x 40  |
| MF0 to MF3, footer nfet | 1/0.3 µm x 32  | 1/0.3 µm x 48  | 1/0.3 µm x 40  |
| MPP, MPN, main pfet     | 5/0.15 µm      | 10/0.15 µm     | 8/0.15 µm      |
| MNP, MNN, main nfet     | 2.5/0.15 µm    | 5/0.15 µm      | 4/0.15 µm      |
| MPX, MPY, latch pfet    | 2.5/0.15 µm    | 4/0.15 µm      | 3.2/0.15 µm    |
| MNX, MNY, latch nfet    | 1.25/0.15 µm   | 2/0.15 µm      | 1.6/0.15 µm    |
| CP, CN, bank unit (MIM) | 1 x 1 µm       | 1.55 x 1.55 µm | 1.45 x 1.45 µm |
| MS, band switch fingers | 1, 2, 4, 8, 16 | 1, 2, 4, 8, 16 | 1, 1, 2, 4, 8  |

## 2. Sizing runs

The table below gives band 0 at 1.3 V at ss for the candidates with the
halved switches (scratch decks of the ring bench's circuit, schematic), with
attempt 1 for comparison. Sizes are relative to the ring before the resize.
The node capacitance is that of stage 1 at tt in band 0, and the allowance
follows it.

| Main | Latch | Header | Unit (µm) | Switches | Node (fF) | Bare (MHz) | Allowance (MHz) |
|------|-------|--------|-----------|----------|-----------|------------|-----------------|
| 2.0  | 1.6   | 48     | 1.55      | full     | 52.8      | 1332.1     | 953.9           |
| 2.0  | 1.6   | 48     | 1.55      | halved   | 48.5      | 1437.5     | 1031.0          |
| 1.5  | 1.5   | 44     | 1.4       | halved   | 41.6      | 1265.3     | 914.9           |
| 1.5  | 1.2   | 36     | 1.4       | halved   | 39.1      | 1283.6     | 929.3           |
| 1.5  | 1.2   | 40     | 1.4       | halved   | 39.2      | 1317.7     | 954.6           |
| 1.6  | 1.28  | 40     | 1.45      | halved   | 41.0      | 1333.2     | 963.2           |

Halving the switches alone cut the node's capacitance by 4.3 fF and raised
the top band at ss by 7.9 %. The last row is the design of this attempt. It
keeps the latch at 0.4 of the main drive, as in attempt 1, because the latch
at half the main drive needed a header ratio of 44 or more for the same
speed.

## 3. Results

The ring bench was run on this schematic with `signoff sim
signoff/injclock.toml ring --corner C --out build/<run>`, and the allowance
decks (20.5 fF in band 0 and 37.4 fF in band 31 on every node) at the same
corners. Every figure comes from the schematic. The table below compares
them with the targets, of which 1320 MHz and the 10 % step hold on the bare
schematic and the others with the allowance.

| Figure                | Target       | tt bare | ss bare | ff bare | tt allowance | ss allowance | ff allowance |
|-----------------------|--------------|---------|---------|---------|--------------|--------------|--------------|
| low_mhz               | 570 (ff)     | 347.3   | 244.2   | 523.7   | 289.7        | 209.0        | 423.8        |
| high_mhz              | 1320 (ss)    | 1696.1  | 1333.2  | 2267.8  | 1213.7       | 963.2        | 1606.3       |
| overlap_pct           | 8            | 13.64   | 10.37   | 17.37   | 17.57        | 13.80        | 21.23        |
| range (high/low)      | 3.4 (ss)     | 4.88    | 5.46    | 4.33    | 4.19         | 4.61         | 3.79         |
| largest band step (%) | 10 (ss bare) |         | 9.50    |         | 6.73         | 7.83         | 5.98         |
| least band span (%)   | 20           |         | 19.64   |         | 24.85        | 22.01        | 27.48        |
| band_800              |              | 11      | 6       | 21      |              |              |              |
| vctrl_800 (V)         |              | 0.843   | 0.830   | 0.850   |              |              |              |
| kvco_mhz_per_v        |              | 295.3   | 258.0   | 390.3   |              |              |              |
| ring_ma               |              | 1.478   | 1.200   | 1.908   |              |              |              |
| buffer_ma             |              | 1.120   | 1.071   | 1.177   |              |              |              |
| cpu_s                 |              | 379.4   | 282.6   | 369.3   |              |              |              |

The band steps and spans of the bare schematic come from an allowance deck
run with no allowance at ss, which repeated the bench's figures exactly. In
every run each band step lowered the frequency at both ends of the control
window.

The targets are met, with one exception. The bare ring reaches 1333.2 MHz at
ss against 1320, and with the allowance it keeps 963.2 MHz at ss, 423.8 MHz
at ff, at least 13.80 % of overlap and a range of 4.61 at ss. The
largest band step at ss is 9.50 %, under 10 %. The fastest band spans
19.64 % over the control window on the bare schematic at ss, a little under
the plan's 20 % (the architecture, Section 2), while it spans 22.01 % with
the allowance. Before the resize it spanned about 16 % at ss.

## 4. Cost

The ring and vtoi draw 1.478 mA at 800 MHz at tt (2.66 mW at 1.8 V), against
1.710 mA in attempt 1 and 0.982 mA before the resize. With the sign-off
run's 4.105 mW for the whole clock, the clock at 800 MHz at tt is estimated
at about 5.0 mW, under the specification's 6 mW and above the plan's 4.7 mW.

Kvco at 800 MHz is 295.3 MHz/V at tt, 258.0 at ss and 390.3 at ff, against
208.7, 205.4 and 249.6 before the resize, so every corner is above the
vtoi's 150 to 250 MHz/V. The cause is that of attempt 1. The frequency
follows the vtoi's current more closely in the stronger ring, most at ff,
where 800 MHz falls in a heavily loaded band (21). Kvco rose with the band
span, and the span at ss is already at the plan's lower bound, so the vtoi
can't take Kvco back without losing span and overlap. The loop gain rises
with Kvco, which the pump current must take back when the loop is designed
again from the extracted Kvco. Until then the loop's phase margin at tt and
ff is at risk.

The injection switch and its dummies were kept at 3/0.15 µm, so the
injection's lock range against the stronger ring must be measured again.

With half the switch fingers a closed plate moves further while its node
switches. In the bench's circuit at ff (12 ns transients, schematic), the
plate of bit 4 of p0 fell to -0.22 V with bit 4 alone closed at 1.3 V,
against -0.06 V before the resize, and every plate stayed above -0.15 V in
band 31. Open plates stayed above 0.07 V. No junction conducts noticeably at
these levels, and the closed switch restores its plate within the cycle.

## 5. Crossings

The ring bench was also run on this schematic at three of the crossings with
`signoff sim benches/crossings.toml ring --corner C --out build/<run>`. The
ff_passive_high crossing was not run. The figures are from the schematic,
and the table below gives them with those of the ring before the resize
(Corner crossings, Section 2.6).

| Figure         | ss_cold before | ss_cold | ff_hot_low before | ff_hot_low | ss_passive_low before | ss_passive_low |
|----------------|----------------|---------|-------------------|------------|-----------------------|----------------|
| low_mhz        | 245.2          | 215.2   | 518               | 475.1      | 408.8                 | 382.4          |
| high_mhz       | 863.5          | 1339.3  | 1181              | 1779.3     | 893                   | 1376.9         |
| overlap_pct    | 14.36          | 13.89   | 10.42             | 10.73      | 8.38                  | 8.95           |
| band_800       | 0              | 5       | 12                | 16         | 2                     | 10             |
| vctrl_800 (V)  | 0.884          | 0.898   | 0.784             | 0.843      | 0.818                 | 0.851          |
| kvco_mhz_per_v | 263.1          | 377.3   | 189.4             | 210.3      | 139.4                 | 192.8          |
| ring_ma        | 0.717          | 1.072   | 1.043             | 1.581      | 0.819                 | 1.251          |
| cpu_s          |                | 322.3   |                   | 299.1      |                       | 310.9          |

Every crossing keeps the specification's ring rows on the schematic. At
ss_cold the slowest band runs at 215.2 MHz, whose period of 4.65 ns leaves
the ring bench just over four periods after its start-up in band 31.
