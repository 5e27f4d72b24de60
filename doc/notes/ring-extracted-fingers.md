# Extracted ring: one device a finger

## 1. Failure

The ring bench on the extracted ring at ss (`signoff sim
signoff/injclock.toml ring --corner ss`, layout of resize attempt 3) had
not finished after its 20 minutes, on a machine shared with three other
benches. Its first sweep of 64 cases took about nine minutes of wall time.

## 2. Cause

Magic extracts every finger as its own transistor. The extracted ring holds
548 transistors and 248 MIM units, against 124 transistor instances and 40
bank capacitors (with m) in the schematic, and ngspice's time follows the
device count.

## 3. Fix

`benches/ngspice.py` merges the fingers of the netlist that signoff hands
over before a deck includes it. Transistors with the same model, gate, body,
size and pair of channel nets become one device with m, and each net keeps
the total junction area and perimeter of the extraction (the mean of the
fingers on that net). MIM units with the same plates and size merge the
same way. Every extracted wire capacitor stays as it is, and so does every
instance that already carries m (the schematic's). The extracted ring then
holds 124 transistors and 40 capacitors. Two short tests in
`tests/test_netlist.py` hold the totals.

The same bench after the change gave 230.2 MHz, 913.2 MHz and 14.54 % at ss
(low, high, overlap), equal to the printed digits of the top-band bench of
the ring's own configuration on the unmerged netlist (913.2 MHz), with
295.6 s of CPU.
