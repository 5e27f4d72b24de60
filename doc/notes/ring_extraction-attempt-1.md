# Ring resize for extraction, attempt 1

## 1. Design

The ring is resized so that the drawn and extracted ring keeps the plan's
margins (the architecture, Section 6): 880 MHz at ss, 570 MHz at ff and 8 %
of band overlap at every corner. The schematic is the ring without its wire
estimates (the note on that change). The ratio of extracted to schematic node
capacitance, measured on the extracted layout of one drawn stage of the ring
before this change (layout commit 4a1f3dd, Magic extraction of capacitance
only, tt, 1 GHz), is 1.50 in the fastest band (52.1 against 34.9 fF, the stage's output node with
the next stage's input) and 1.20 in the slowest band (126.9 against
105.3 fF). The schematic's target at ss is therefore 880 x 1.50 = 1320 MHz.

The sizes before and after are given below. Every other device is unchanged
(injection switch and dummies 3/0.15 µm, bank switches 0.42/0.15 µm for each
unit, plate bias 0.42/0.15 µm, the vtoi and the bias cell).

| Devices                 | Before        | After          |
|-------------------------|---------------|----------------|
| MH0 to MH3, header pfet | 2/0.3 µm x 32 | 2/0.3 µm x 48  |
| MF0 to MF3, footer nfet | 1/0.3 µm x 32 | 1/0.3 µm x 48  |
| MPP, MPN, main pfet     | 5/0.15 µm     | 10/0.15 µm     |
| MNP, MNN, main nfet     | 2.5/0.15 µm   | 5/0.15 µm      |
| MPX, MPY, latch pfet    | 2.5/0.15 µm   | 4/0.15 µm      |
| MNX, MNY, latch nfet    | 1.25/0.15 µm  | 2/0.15 µm      |
| CP, CN, bank unit (MIM) | 1 x 1 µm      | 1.55 x 1.55 µm |

The top band at ss is limited by the inverters' drive, not by the header
current, so the main inverters carry most of the speed. The latch falls from
half to 0.4 of the main drive, which removes load and fight from every node.
The header ratio rises by half, because the larger inverters need the current
at the top of the control window. The bank unit grows so that the bank's
reach follows the larger fixed capacitance, with the largest band step still
under 10 % at ss and cap-high. The unit stays above the kit's 1 µm MIM
minimum width (capm.1).

## 2. Extraction allowance

The margins of the extracted ring are judged on the ring bench's circuit with
a capacitor from each of the eight nodes to vss, added in a copy of the deck
only. Its value is (ratio - 1) times the node's schematic capacitance: 0.5
times in band 0 and 0.2 times in band 31, linear in the band code between
them. The node capacitance is measured as on the drawn stage: tt, vctrl
1.3 V, every ring node held at vdd/2, stage 1's outputs driven in antiphase
at 1 GHz, C = -Im(I)/(2 pi f), with the next stage's input included. This
gave 35.0 and 105.4 fF on the ring before the change, against 34.9 and
105.3 fF for the drawn stage's schematic, and 52.8 and 217.8 fF after it.
The allowance is therefore 26.4 fF in band 0 and 43.6 fF in band 31 at every
corner.

The same allowance on the ring before the change (17.5 and 21.1 fF) gave
705.6 MHz in band 0 at 1.3 V at ss, against 701.0 MHz from the extracted
ring of the same layout in the same case (the ring bench's circuit on the
extracted netlist, `signoff run signoff/ring.toml`), so the allowance predicts the
extraction within 1 %. The allowance decks use the ring bench's circuit,
cases and measurement code with windows of 0.8 ns more for each band code,
so that the slowest band keeps four periods after start-up. They are not
part of any committed bench.

## 3. Sizing runs

The table below gives band 0 at 1.3 V at ss for the candidates that were
tried (scratch decks of the ring bench's circuit, schematic). The sizes are
relative to the ring before the change, and the allowance follows each
candidate's own node capacitance.

| Main | Latch | Header | Unit (µm) | Bare (MHz) | Allowance (MHz) |
|------|-------|--------|-----------|------------|-----------------|
| 1    | 1     | 32     | 1.0       | 965.0      | 705.6           |
| 1    | 1     | 44     | 1.0       | 1022.2     |                 |
| 1.3  | 1     | 32     | 1.0       | 1119.5     |                 |
| 1    | 0.5   | 32     | 1.0       | 1094.5     |                 |
| 1.5  | 1.5   | 48     | 1.4       | 1185.1     | 855.3           |
| 1.8  | 1.8   | 48     | 1.5       | 1231.4     | 883.5           |
| 1.5  | 1.2   | 44     | 1.4       | 1232.6     | 891.2           |
| 1.6  | 1.28  | 48     | 1.4       | 1277.7     | 922.1           |
| 1.8  | 1.44  | 48     | 1.5       | 1309.7     | 941.4           |
| 2.0  | 1.6   | 44     | 1.55      | 1300.9     | 931.1           |
| 2.2  | 1.76  | 44     | 1.6       | 1314.0     | 937.3           |
| 2.0  | 1.6   | 48     | 1.55      | 1332.1     | 953.9           |

The last row is the design of this attempt. It is the smallest header ratio
that reached 1320 MHz on the bare schematic.

## 4. Results

The ring bench was run on the resized schematic with `signoff sim
signoff/injclock.toml ring --corner C --out build/<run>`, and the allowance
decks were run at the same corners. Every figure comes from the schematic.
The table below compares them with the targets.

| Figure                | Target       | tt bare | ss bare | ff bare | tt allowance | ss allowance | ff allowance |
|-----------------------|--------------|---------|---------|---------|--------------|--------------|--------------|
| low_mhz               | 570 (ff)     | 368.3   | 259.6   | 559.5   | 307.3        | 222.5        | 452.7        |
| high_mhz              | 1320 (ss)    | 1700.1  | 1332.1  | 2305.5  | 1203.9       | 953.9        | 1613.7       |
| overlap_pct           | 8            | 15.54   | 12.47   | 19.11   | 19.70        | 16.03        | 23.05        |
| range (high/low)      | 3.4 (ss)     | 4.62    | 5.13    | 4.12    | 3.92         | 4.29         | 3.56         |
| largest band step (%) | 10 (ss bare) |         | 8.96    |         | 6.25         | 7.22         | 5.47         |
| least band span (%)   | 20           |         | 20.81   |         | 26.34        | 23.40        | 28.82        |
| band_800              |              | 11      | 6       | 23      |              |              |              |
| vctrl_800 (V)         |              | 0.781   | 0.873   | 0.845   |              |              |              |
| kvco_mhz_per_v        |              | 374.2   | 250.4   | 396.6   |              |              |              |
| ring_ma               |              | 1.710   | 1.429   | 2.294   |              |              |              |
| buffer_ma             |              | 1.119   | 1.071   | 1.177   |              |              |              |
| cpu_s                 |              | 299.1   | 292.7   | 384.1   |              |              |              |

Every band falls in frequency with each band step at both ends of the
control window, in every run.

The band steps and spans of the bare schematic come from an allowance deck
run with no allowance at ss, which repeated the bench's low_mhz, high_mhz and
overlap_pct exactly. The bench itself does not print them.

Every target is met. The bare ring reaches 1332.1 MHz at ss against 1320, and
with the allowance the ring keeps 953.9 MHz at ss, 452.7 MHz at ff, at least
16.03 % of overlap and a range of 4.29 at ss. The lowest band at ff also
returns under the specification's 600 MHz on the bare schematic (559.5 MHz).

## 5. Cost

The ring and vtoi draw 1.710 mA at 800 MHz at tt (3.08 mW at 1.8 V), against
0.982 mA (1.77 mW) before the change. With the sign-off run's 4.105 mW for
the whole clock, the clock at 800 MHz at tt is estimated at about 5.5 mW,
under the specification's 6 mW and above the plan's 4.7 mW. The header
current at the operating point sets this power, so it rises with the header
ratio, and the larger ring needs more of it for 800 MHz.

Kvco at 800 MHz rises to 374.2 MHz/V at tt, 250.4 at ss and 396.6 at ff,
against 208.7, 205.4 and 249.6 before, so tt and ff are above the vtoi's
150 to 250 MHz/V. The unchanged vtoi's output current rises by 117 to 127 %
of its value per volt near 0.85 V over the three corners (a DC sweep of the
vtoi with one header finger held at 1.2 V). The stronger
inverters make the frequency follow that current more closely, so each band
spans more of the window (at least 20.81 % at ss against 16.1 % before) and
Kvco rises with it. The loop gain rises in proportion, which the pump
current must take back when the loop is designed again from the extracted
Kvco (the architecture, Section 6). Until then the loop's phase margin at tt
and ff is at risk.

The injection switch and its dummies were kept at 3/0.15 µm. Against the
stronger ring the same switch corrects less per pulse, so the injection's
lock range must be measured again.

## 6. Extracted ring

The ring of this attempt was drawn and extracted (layout commit 8379c40,
`signoff run signoff/ring.toml`). The extracted ring gave the figures below
in band 0 at 1.3 V, against the schematic and the allowance decks of
Section 4. The allowance lay within 4 % of the extraction at every corner,
and below it at tt and ss.

| Corner | Schematic (MHz) | Allowance (MHz) | Extracted (MHz) |
|--------|-----------------|-----------------|-----------------|
| tt     | 1700.1          | 1203.9          | 1251.7          |
| ss     | 1332.1          | 953.9           | 966.2           |
| ff     | 2305.5          | 1613.7          | 1590.2          |

On that layout the ratio of extracted to schematic node capacitance fell to
1.39 in band 0 and 1.13 in band 31 (72.8 against 52.3 fF and 247.1 against
219.3 fF, with the next stage's input), because the larger devices make the
wiring a smaller share of each node.
