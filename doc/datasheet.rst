==============================================
fourlane-injclock, injection-locked ring clock
==============================================

1. Description
==============

fourlane-injclock is the receive clock of a quad serial-lane macro on the
SKY130 PDK. It delivers eight clock phases, 45 degrees apart, at 600, 700 or
800 MHz from a 100 MHz reference. A charge-pump PLL with a bandwidth of about
2 MHz holds a four-stage pseudo-differential ring at N times the reference
(N = 6, 7 or 8, integer only). At every reference edge a short pulse closes
an NMOS switch across the outputs of stage 0, which pulls the ring's zero
crossing onto the pulse and realigns its phase once per reference cycle. The
ring's own noise is suppressed in this way well beyond the loop bandwidth.

Every analog block is built of PDK transistors, resistors and capacitors.
The leaf cells are xschem schematics, the level above them is hand-written
SPICE, and the ring with its injection switch and dummies is drawn in Magic.
Every simulation of the clock uses the extracted ring. The control logic is
SystemVerilog clocked by the buffered reference. It searches the band,
calibrates the pulse delay with the pump held, tracks the delay's drift while
locked and relocks after a loss of lock without a register write.

Each figure in this datasheet is marked with its source, which is one of
the following:

- extracted, the drawn ring's netlist from Magic (capacitance only) with the
  other blocks' schematics around it
- schematic, leaf cells netlisted by xschem with junction areas and
  estimated wire loads
- model, the phase-domain model fitted to block simulations at the same
  corner

Every figure names the run that made it. The sign-off run is one run of
``.ci/run`` on a clean clone of commit be12f8a, and every other run is
``signoff sim signoff/injclock.toml BENCH`` or the make target named, at
the commit given, at each corner of its figures.

2. Block diagram
================

The signal path is shown below. Every phase buffer carries a matched tap
inverter, and only the tap of phase buffer 0 drives the divider.

::

   ref -> refbuf -+-> pfd <----------- div <-- divider <-- tap of phase_buffer 0
                  |    | up/dn, lead, wide           ^ nsel, div_rst
                  |    v                             |
                  |  charge_pump -> loop_filter -> vctrl -> vtoi -> vbp/vbn -> ring -> phase_buffer x8 -> clk[7:0]
                  |    ^ cp_en        ^ preset[1:0]                            ^ ^ band[4:0]
                  +-> pulse_gen -> inj ----------------------------------------+
                       ^ code[6:0], inj_en
   bias: ibias_cp, ibias_vtoi, ibias_pg, vmid, vlow
   logic (ref domain): band, code, nsel, cp_en, preset, div_rst, inj_en <- lead, wide

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - ring
     - Four stages of starved inverters with a cross-coupled pair, a 5-bit
       binary cap_mim_m3_1 bank on each of the eight nodes, the injection
       switch across stage 0 and equal dummy switches across stages 1 to 3,
       all of the kit's low-threshold nfet, so that the switch conducts with
       both terminals at the crossing level. Every open bank plate is held near its node by a weak device.
   * - vtoi
     - Control voltage to ring current, defined across res_high_po.
   * - phase_buffer
     - Two-inverter buffer with a matched tap inverter, one on every node.
   * - divider
     - TSPC counter dividing by 6 + nsel, output retimed.
   * - pfd
     - Tristate PFD of PDK flip-flops with a delayed reset. A symmetric NAND
       arbiter gives lead, and wide flags an error beyond the window. Both are
       held until the next comparison.
   * - charge_pump
     - Current-steering pump with a replica amplifier on the dump node. A low
       cp_en steers both currents to the dump node and holds vctrl.
   * - loop_filter
     - R of 13.2 kOhm in series with C1 of 34.6 pF, C2 of 0.86 pF in
       parallel, and preset switches to vmid and vlow.
   * - pulse_gen
     - Reference edge delayed by a 7-bit trimmed line, then a delay-and-AND
       to the injection pulse. code and inj_en pass latches that are
       transparent only while the reference is low.
   * - bias
     - Reference current set across res_high_po, mirrors, vmid and vlow.
   * - logic
     - Band search, pump lock, delay calibration, drift tracking, lock and
       loss-of-lock detection, and the register block.

3. Pins
=======

The pins of the analog macro (subcircuit ``injclock``) are listed below.
Bused pins are single nets in the netlist (band4 to band0, and so on), most
significant bit first.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 60

   * - Pin
     - Direction
     - Width
     - Function
   * - vdd
     - supply
     - 1
     - 1.8 V supply of every block but the ring and vtoi
   * - vddr
     - supply
     - 1
     - 1.8 V supply of the ring and vtoi
   * - vss
     - supply
     - 1
     - ground
   * - ref
     - in
     - 1
     - 100 MHz reference, buffered by a PDK clkbuf_4
   * - en
     - in
     - 1
     - bias enable, active high
   * - band
     - in
     - 5
     - ring band, a higher code adds capacitance and slows the ring
   * - code
     - in
     - 7
     - injection pulse delay code
   * - inj_en
     - in
     - 1
     - injection pulse enable
   * - cp_en
     - in
     - 1
     - pump enable, low holds vctrl on the filter
   * - nsel
     - in
     - 2
     - divide ratio 6 + nsel, also scales Icp
   * - preset
     - in
     - 2
     - bit 0 presets vctrl to vmid, bit 1 to vlow
   * - div_rst
     - in
     - 1
     - divider reset, and PFD flip-flops held while it is set
   * - clk0 to clk7
     - out
     - 8
     - clock phases, clk k at k times 45 degrees, each into one sampler input
   * - lead
     - out
     - 1
     - held PFD result, divided clock early
   * - wide
     - out
     - 1
     - held PFD result, phase error beyond the window
   * - vctrl
     - analog
     - 1
     - control voltage on the loop filter, for observation only

The ring nodes reach the phases as given below. Every stage inverts and
delays by an eighth of the period.

.. list-table::
   :header-rows: 1

   * - Phase
     - clk0
     - clk1
     - clk2
     - clk3
     - clk4
     - clk5
     - clk6
     - clk7
   * - Ring node
     - p0
     - n1
     - p2
     - n3
     - n0
     - p1
     - n2
     - p3

The logic (``injclock_logic``) drives the control pins of the macro from the
buffered reference and has the ports below. Every output comes straight from
a flip-flop and changes just after a rising reference edge. lead and wide
pass a two-flop synchroniser.

.. list-table::
   :header-rows: 1
   :widths: 15 12 10 63

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - buffered reference, rising edge
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - lead, wide
     - in
     - 1 each
     - held PFD results
   * - addr
     - in
     - 4
     - register address
   * - wdata
     - in
     - 8
     - write data
   * - we
     - in
     - 1
     - write enable, sampled at the rising edge
   * - rdata
     - out
     - 8
     - read data, registered one edge after addr
   * - band, code, nsel, cp_en, inj_en, preset, div_rst
     - out
     - 5, 7, 2, 1, 1, 2, 1
     - to the macro pins of the same names

4. Registers
============

The register port is synchronous and 8 bits wide. A write takes effect at
the rising edge where we is high, and rdata shows the addressed register one
edge after addr is set. Unused bits read 0 and unused addresses read 0x00.
The registers are listed below with their reset values.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 52 14

   * - Address
     - Register
     - Access
     - Bits
     - Reset
   * - 0x0
     - ctrl
     - read, write
     - 0 enable, 1 inj_enable, 2 auto_relock, 3 band_override,
       4 code_override
     - 0x00
   * - 0x1
     - divsel
     - read, write
     - 1:0 nsel, ratio 6 + nsel. A write of 3 is dropped.
     - 0x02
   * - 0x2
     - band_set
     - read, write
     - 4:0 band used while band_override is set
     - 0x10
   * - 0x3
     - code_set
     - read, write
     - 6:0 code used while code_override is set
     - 0x40
   * - 0x4
     - status
     - read
     - 0 locked, 1 injecting, 2 cal_fail, 3 lock_fail, 7:4 state
     - 0x00
   * - 0x5
     - band
     - read
     - 4:0 band driven
     - 0x10
   * - 0x6
     - code
     - read
     - 6:0 code driven
     - 0x40

Clearing enable returns the logic to idle, selects the vmid preset and
clears every flag. ctrl.enable may be set again only after the wait that
Section 7 gives, because the preset takes tens of microseconds. A divsel
write that changes nsel while enabled restarts the sequence at the preset,
because a band found for one ratio does not serve another. The field
status.state takes the values below.

.. list-table::
   :header-rows: 1

   * - state
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - Name
     - idle
     - preset
     - search
     - final
     - settle
     - pump
     - calibrate
     - locked
     - track
     - hold
     - settled

injecting is set in the locked and track states. band_override applies
band_set at the next edge in every state and skips the band search.
code_override skips calibration. The code takes code_set when injection
starts, and a later write of code_set is slewed one LSB a cycle.

5. Operating conditions
=======================

The clock is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 45 20 20 15

   * - Parameter
     - Value
     - Range
     - Unit
   * - Supply vdd and vddr
     - 1.80
     - 1.71 to 1.89
     - V
   * - Temperature
     - 27
     - -40 to 100
     - C
   * - Reference frequency
     - 100
     - fixed
     - MHz
   * - Divide ratio N
     - 8
     - 6, 7, 8
     -
   * - Output frequency
     - 800
     - 600, 700, 800
     - MHz
   * - Load on each phase
     - one sampler input
     - about 48
     - fF

Each sampler input is the clock of a StrongARM sampler (a PDK nfet of
4/0.15 um as tail and two pfets of 1/0.15 um as precharge) with 40 fF of
wire. It is part of the testbenches, not of the IP.

Every row is judged at the three corners below. Resistors and capacitors
follow the process.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss
     - ss
     - 1.71
     - 100
     - high
   * - ff
     - ff
     - 1.89
     - -40
     - low

The main design values of the loop are given below. Kvco is that of the
ring bench at 800 MHz on the extracted ring in the sign-off run of be12f8a.
The band at N = 8 is the model's start-up result from ``signoff sim
signoff/injclock.toml model --corner C`` on the ring's first drawing, as
recorded in commit 128c695 (note "Charge-pump loop for the resized ring",
Section 4). The tuning bench at ed4dcd0 places 800 MHz in bands 4 to 8, 0
to 2 and 10 to 18 at tt, ss and ff (Section 6.2).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss
     - ff
     - Source
   * - Control window vctrl (V)
     - 0.5 to 1.3
     - 0.5 to 1.3
     - 0.5 to 1.3
     - design
   * - Icp at N = 6, 7, 8 (uA)
     - 20.0, 23.3, 26.7
     -
     -
     - design
   * - Kvco at 800 MHz (MHz/V)
     - 281.5
     - 255.5
     - 358.0
     - extracted
   * - Band at N = 8
     - 6
     - 0
     - 15
     - model
   * - vmid, vlow (V)
     - 0.9, 0.7
     -
     -
     - design

6. Results
==========

6.1 Rows of the specification
-----------------------------

The table below gives the figure of every row of the specification at each
corner, followed by the project's own rows of the sign-off configuration and
the checks of the drawn ring. Every figure comes from the sign-off run of
be12f8a: the vtoi's time constant from the fit's step deck, and the
starving devices' margins and the supply sensitivity from the fit, within
the model bench. A blank cell is a corner at which the
row is not judged. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 22 12 9 9 9 17 22

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Status
   * - ring_low, lowest ring frequency (MHz)
     - at most 600
     - 325.3
     - 228.7
     - 466.0
     - extracted
     - met
   * - ring_high, highest ring frequency (MHz)
     - at least 800
     - 1157.3
     - 896.0
     - 1466.0
     - extracted
     - met
   * - band_overlap, least overlap of adjacent bands (%)
     - at least 5
     - 18.35
     - 14.20
     - 20.55
     - extracted
     - met
   * - phase_spacing, worst of 20 mismatch samples (deg)
     - at most 5
     - 5.837
     -
     -
     - extracted
     - missed, pending
   * - lock_tt, lock error (ps)
     - at most 25
     - 13.1
     -
     -
     - extracted
     - met
   * - lock_corners, lock error (ps)
     - at most 25
     - 13.1
     - 20.66
     - 20.43
     - extracted
     - met
   * - spur, reference spur (dBc)
     - at most -30
     - -43.29
     - -42.47
     - -46.22
     - extracted
     - met
   * - power, at 800 MHz (mW)
     - at most 6
     - 4.952
     -
     -
     - extracted
     - met
   * - power_stretch (mW)
     - at most 4
     - 4.952
     -
     -
     - extracted
     - missed, stretch
   * - settle_agreement, model against transistors (%)
     - at most 20
     - 103.64
     - 31.17
     - 1.25
     - model and behavioural run
     - missed at tt and ss, pending
   * - phase_margin, worst of N = 6, 7, 8 (deg)
     - at least 55
     - 60.94
     - 61.69
     - 60.54
     - model
     - met, with the vtoi's measured pole
   * - relock, after a 90 mV, 1 us supply step (us)
     - at most 8
     - 6.90
     - 7.31
     - 6.58
     - model
     - met
   * - jitter, 10 kHz to 50 MHz, an estimate (ps)
     - at most 8
     - 3.772
     -
     -
     - model
     - met
   * - jitter_stretch, an estimate (ps)
     - at most 7
     - 3.772
     -
     -
     - model
     - met
   * - logic_bench, failed checks
     - 0
     - 0
     -
     -
     - model, RTL around it
     - met
   * - logic_cases, cases run
     - at least 6
     - 42
     -
     -
     - model, RTL around it
     - met
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL
     - met
   * - flow_setup, worst setup slack, slow and fast, 5 % derate (ns)
     - at least 0
     - 0.681
     -
     -
     - routed logic
     - met
   * - flow_hold, worst hold slack, slow and fast, 5 % derate (ns)
     - at least 0
     - 0.158
     -
     -
     - routed logic
     - met
   * - flow_routing, routing violations
     - 0
     - 0
     -
     -
     - routed logic
     - met
   * - lead_held (project)
     - held
     - held
     - held
     - held
     - schematic
     - met
   * - wide_held (project)
     - held
     - held
     - held
     - held
     - schematic
     - met
   * - pfd_release (project)
     - held
     - held
     - held
     - held
     - schematic
     - met
   * - code_step (project)
     - held
     - held
     - held
     - held
     - schematic
     - met
   * - vtoi_time_constant (project)
     - at most 1 ns
     - 6.293
     - 8.103
     - 4.876
     - extracted
     - missed, pending
   * - header_saturation, margin over Vdsat (project, mV)
     - at least 100
     -
     - -271.9
     -
     - extracted
     - missed, pending
   * - footer_saturation, margin over Vdsat (project, mV)
     - at least 100
     -
     - -178.6
     -
     - extracted
     - missed, pending
   * - supply_sensitivity, (df/f)/(dV/V) (project)
     - at most 0.3
     - 1.396
     - 1.366
     - 1.226
     - extracted
     - missed, pending
   * - pump_equilibrium, pump drift in the locked window (ps)
     - at most 10
     - 2.20
     - 3.16
     - 8.07
     - extracted
     - met
   * - ring_high of the drawn ring (MHz)
     - at least 800
     - 1157.3
     - 896.0
     - 1466.0
     - extracted
     - met
   * - drc, lvs and fault ring_dummy_missing of the drawn ring
     - zero errors, a match, caught
     - passed
     -
     -
     - drawn layout
     - met

The lock, spur, power and pump rows come from the loop bench's one locked
deck of the whole clock on transistors, at the code that the logic's
calibration finds on the fitted model. The deck starts with a 0.1 ns
reference phase error and ends after 22 reference cycles, the last 16 of
them the window of the figures. No other deck is run, whatever its figures
read (note "Loop bench: locked deck, step runs and settling run"). Its
figures in the sign-off run of be12f8a are given below (extracted ring).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14

   * - Figure of the one locked deck
     - tt
     - ss
     - ff
   * - code of the calibration
     - 83
     - 43
     - 57
   * - lock error (ps)
     - 13.10
     - 20.66
     - 20.43
   * - pump drift (ps)
     - 2.20
     - 3.16
     - 8.07
   * - integrator current at the window's end (nA)
     - -6.21
     - -7.04
     - -26.43
   * - reference spur (dBc)
     - -43.29
     - -42.47
     - -46.22
   * - power (mW)
     - 4.952
     - 3.918
     - 6.116

The drift is the deck's net charge a cycle over the fit's Icp, which the
fit reads with the pump biased from the bias cell as in the clock (27.19,
22.18 and 33.75 uA at tt, ss and ff in the fit at dd6a3a8, note "Pump
equilibrium, attempt 3"). Every one of the 20 phase-spacing samples locked
within five reference cycles, and 6 of the 20 exceed 5 degrees. The worst
edge of every worst sample is the loop's crossing in the pulse's own cycle
(note "Phase spacing, attempt 7"). The logic rows hold at one corner only,
because no process corner bears on an RTL simulation. The pfd rows come
from the pfd bench (pfd and charge_pump), and code_step from the pulse_gen
bench.

The settling row compares the model with a behavioural settling run after
a 45 degree reference step, with the ring and divider replaced by a
phase-domain stand-in fitted at the corner and the other blocks on
transistors. The run starts within 0.3 ps a cycle of its pump null, the
model's settling and the hand figure of the architecture, Section 6, are
computed from the parameters with which the run starts, and both settling
times are read against the final value of an exponential fitted to each
tail. The run lasts the model's slip plus two of its slow modes. The
figures of the loop bench in the sign-off run of be12f8a are given below
(extracted ring; the same figures as ``signoff sim signoff/injclock.toml
loop --corner C`` at 3ae138e).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14

   * - Settling after the 45 degree step
     - tt
     - ss
     - ff
   * - behavioural run (us)
     - 1.100
     - 4.010
     - 1.600
   * - model (us)
     - 2.240
     - 2.760
     - 1.620
   * - agreement (%)
     - 103.64
     - 31.17
     - 1.25
   * - slow mode of the run (us)
     - 1.324
     - 4.089
     - 1.677
   * - slow mode of the model (us)
     - 2.784
     - 4.183
     - 1.747
   * - hand figure (us)
     - 2.921
     - 4.208
     - 1.761
   * - slip of the run and the model (us)
     - 0.130, 0.110
     - 0.160, 0.130
     - 0.090, 0.080
   * - fitted final error of the run and the model (ps)
     - 4.83, 0.75
     - -3.88, -1.87
     - -4.33, -7.86

The run's tail carries a drift slower than its slow mode, so its fitted
final value moves with the run's length: at ff the same run carried to
three slow modes gave 23.58 % (note "Settling agreement, attempt 7"), and
the figure of 1.25 % is no agreement of the two tails.

The error at the PFD inputs and vctrl in the locked deck at tt are plotted
below. The run is the loop bench in the sign-off run of be12f8a on the
extracted ring, at code 83, drawn by ``doc/plots/lock_transient.py`` from
that run's folder. The limit of
25 ps is marked.

.. image:: plots/lock_tt.png
   :alt: Error at the PFD and vctrl in the locked run at tt

6.2 Tuning curves
-----------------

The tuning curves of the extracted ring are plotted below for every band
at the three corners, at vctrl of 0.5, 0.7, 0.9, 1.1 and 1.3 V, with the
band of 600 to 800 MHz shaded. The tuning bench uses the ring bench's
circuit (vtoi, bias and the eight buffers with their sampler loads) and
runs every case from the operating point. The plot is made by ``make
tuning`` (``doc/plots/tuning_curves.py``), which runs ``signoff sim
signoff/injclock.toml tuning --corner C --out build/tuning_C`` at each
corner.

.. image:: plots/tuning_curves.png
   :alt: Tuning curves of the extracted ring at tt, ss and ff

The bench's figures at each corner are given below, from the run of
``make tuning`` at commit ed4dcd0 (extracted ring, two corners at once).
Its lowest and highest frequencies and least overlap equal those of the
ring bench in the sign-off run of be12f8a, which reads the same circuit at
0.5 and 1.3 V. A band's span is its frequency at 1.3 V over that at 0.5 V,
less one, and a band holds a frequency that lies between those two.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Lowest frequency (MHz)
     - 325.3
     - 228.7
     - 466.0
   * - Highest frequency (MHz)
     - 1157.3
     - 896.0
     - 1466.0
   * - Least overlap of adjacent bands (%)
     - 18.35
     - 14.20
     - 20.55
   * - Band span, least to largest (%)
     - 24.5 to 30.1
     - 21.1 to 25.5
     - 25.9 to 31.6
   * - Bands holding 600 MHz
     - 10 to 16
     - 4 to 7
     - 20 to 31
   * - Bands holding 700 MHz
     - 6 to 11
     - 1 to 4
     - 14 to 23
   * - Bands holding 800 MHz
     - 4 to 8
     - 0 to 2
     - 10 to 18
   * - Frequency rising with vctrl in every band
     - yes
     - yes
     - yes
   * - CPU time of the run (s)
     - 249.0
     - 246.9
     - 314.4

7. Start-up and relock sequence
===============================

After reset the logic is idle, with the pump off, injection off and the
vmid preset selected. Setting ctrl.enable starts the sequence below. Times
are in reference cycles of 10 ns, and every step is set by the RTL.

.. list-table::
   :header-rows: 1
   :widths: 8 12 45 35

   * - state
     - Name
     - Action
     - Leaves after
   * - 1
     - preset
     - vmid preset selected, pump and injection off
     - 16 cycles
   * - 2
     - search
     - five binary steps of the band from 16. Each pulses div_rst, waits 16
       cycles and counts lead over 32. A majority means a fast divided clock,
       and the step's bit is kept, which adds capacitance. The vmid preset
       stays selected.
     - 48 cycles a step
   * - 3
     - final
     - the chosen band tested once with the vlow preset selected, and the
       next slower band taken if it is still fast
     - 48 cycles
   * - 4
     - settle
     - vmid preset selected, then one div_rst pulse
     - 16 cycles
   * - 5
     - pump
     - pump on, no preset. Lock is 64 cycles in a row with wide low.
     - lock, or a time-out of 2048 cycles
   * - 10
     - settled
     - pump loop left to settle before the pump is held
     - 256 cycles
   * - 6
     - calibrate
     - pump held, injection on, delay code searched (Section 8)
     - a passed try
   * - 7
     - locked
     - pump and injection on, one tracking window every 4096 cycles
     - loss of lock, or inj_enable cleared

A preset does not set vctrl at once. vmid and vlow come from the bias
cell's res_high_po chain, a source of about 220 kOhm, and the preset switch
charges C1 and C2 (35.5 pF at tt) through it over tens of microseconds. The
16 preset cycles therefore do not bring vctrl to vmid, and the 48-cycle
final state moves it only a small part of the way toward vlow. The search
and the final test run at the voltage that the filter holds at the time,
and the final test is not made at vlow. The sequence has no wait of its
own, so ctrl.enable must be set only once the idle preset has brought vctrl
to vmid. The least wait before ctrl.enable is set is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Event
     - vctrl at the event
     - Wait before ctrl.enable
   * - power-up
     - 0 V
     - 55 us after the supply is within its range
   * - en rising
     - down to 0 V, because the chain carries no current while en is low
     - 45 us
   * - ctrl.enable cleared, or reset while enabled
     - the voltage that the loop left
     - 45 us

The waits come from the bias bench, whose preset switch charges a 29 pF
capacitor from 0 V to within 2 % of vmid in 26.35 us at tt and in at most
34.4 us over the corner crossings, at ss_cold ("Corner crossings", Section
2.1, ``make crossings`` at ed27af2, schematic). Scaled to the filter's
35.5 pF this is 42.1 us. The bias cell's own start-up comes first. In the
same runs its outputs settle 9.8 us after the start of a 10 us supply ramp,
and within 1.9 us after en rises.

Setting ctrl.enable before this wait is a failing case. The search then
runs with vctrl far below vmid and can choose a band that does not hold the
target inside the 0.5 to 1.3 V control window. A divsel write that restarts
the sequence and a pump time-out also start at the preset with no wait, so
their search and final test run at the filter's voltage of the moment.

The settled state exists because C2 and C1 share their charge once the pump
stops, so a loop still settling would leave the ring detuned while the code
is searched.

The model presets vctrl at once, so its cold start begins with vctrl at
vmid, as after the wait above, and leaves the wait out. The logic bench,
which closes its loops around the model, does not show the preset's time
either. The model puts the cold start at N = 8, from reset to injection
lock with a calibrated delay, at 9.62 us (tt), 10.26 us (ss) and 9.63 us
(ff). These figures come from ``signoff sim signoff/injclock.toml model
--corner C`` on the ring's first drawing, as recorded in commit 128c695
(note "Charge-pump loop for the resized ring", Section 4).

A pump state that does not lock within 2048 cycles counts lead over its
last 32 cycles and restarts at the preset, skipping the search, with the
band moved one step toward that majority. A second such failure sets
lock_fail while the retries go on, and the next pump lock clears it.

Loss of lock is detected by a counter that counts up on wide and down
otherwise, from 0 to 16. It runs in the settled, locked, track and hold
states and is held at 0 during calibration, where the search can move the
comparison past the wide window. At a count of 16 locked clears.
With auto_relock set the logic turns injection off, returns to the pump
state, waits for lock and the 256 cycles, calibrates again and turns
injection back on, all without a register write. Without auto_relock the
state is kept, tracking stops, and locked is set again after 64 cycles with
wide low.

The relock row measures this path in the model after a 90 mV, 1 us step
on the ring supply, from the step's end to the return of injection lock.
It took 6.90 us (tt), 7.31 us (ss) and 6.58 us (ff) in the model bench of
the sign-off run of be12f8a, against 8 us. The logic bench case supply_step_relock runs the same steps of
+90 and -90 mV through the RTL around the model at every corner.

8. Calibration and drift tracking
=================================

Calibration sets the pulse delay code so that the charge pump's average
correction is zero with injection on. The pump is held, so vctrl stays on
C1, and the ring runs at the frequency that the pump loop left it. The code
is set to 64 with inj_en low for one cycle, and the pulse is then enabled,
which pulls the ring to the nearest crossing. The code moves only one LSB a
reference cycle, so the ring is dragged with the pulse and never jumps to
the crossing of the other sign.

The search steps by 32, 16, 8, 4, 2 and 1 LSB. At each code it waits 8
cycles and counts lead over 16. A majority of lead moves the code up,
because an early divided clock wants a later pulse. The highest code read
early and the lowest code read late bound the balance, and the try passes
when they are adjacent after the last step. A reading on the wrong side of
an earlier one fails the try at once. A failed try returns to the pump state
with injection off, and the next try starts after lock and the 256-cycle
wait. After three failed tries cal_fail is set and the logic holds lock
without injection (state hold), retrying one try every 2048 cycles. cal_fail
clears when a try passes.

The delay that calibration finds drifts with supply and temperature. The
pump then detunes the ring until the injection corrects it every cycle,
which no lock flag shows. Every 4096 cycles (40.96 us) the logic therefore
skips one injection pulse and holds the pump for four reference edges, until
the comparison after the skipped pulse has passed the synchroniser. That
comparison carries one reference period of free drift. A lead then lowers
the code by one LSB, because a fast ring means that the pump is keeping up
with a late pulse, and no lead raises it. A code that reaches 0 or 127
starts a calibration. Only one pulse is skipped, so the ring runs free for
two reference periods and can't reach the crossing of the other sign within
the injection's lock range. Note that the window reads the sign of the
detuning only while the pump's null lies within about 10 ps of the
arbiter's balance. The pump's null is not yet within its budget
(budget_pump_offset, Section 11).

A ring held at a drift D a reference period sits at the error e* where the
injection's correction c(e*) equals D, and after a skipped pulse it sits at
e* + D, from which it returns only while c(e* + D) exceeds D. A window must
therefore open only where c(e* + D) > 1.5 D on the fitted injection table.
The logic can't hold the table and reads only the sign of the detuning, so
the limit is met in two parts. Tracking alone keeps the code within two LSB
of its balance, and at that detuning the fitted tables hold the limit at
every corner (tests/test_sequencer.py). A supply step inside the lock range
adds a detuning that the pump removes over several microseconds, and while
it does, the comparison lies off the pump's null. A window is held off
while the last four comparisons that reach the sequencer all read against
lead's value at the last window, which is its value at rest. The timer runs
on, and a window still held off one interval later opens regardless, so
that a rest value taken during a pull-in can't stop tracking.

Note that a step toward lead's rest value is not seen, because lead then
reads as it does at rest. The logic bench case step_during_tracking steps
the supply by 0.9 of the lock range 60 cycles before a window, and the ring
slipped in neither direction at any corner. The table below gives the drift
that the window met, from the logic bench at a701c72 (``signoff sim
signoff/injclock.toml logic``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Window after its due cycle
     - Drift a period (ps)
     - c(e* + D) / D
   * - tt
     - against rest
     - 1033 cycles
     - -6.2
     - 1.79
   * - ss
     - against rest
     - 1215 cycles
     - 0.7
     - 1.68
   * - ff
     - against rest
     - 332 cycles
     - -17.1
     - 1.58
   * - tt
     - toward rest
     - on time
     - -60.2
     - 1.27 (listed miss)
   * - ss
     - toward rest
     - on time
     - -53.4
     - 1.40 (listed miss)
   * - ff
     - toward rest
     - on time
     - 46.0
     - 1.64

The note "Tracking: a step toward lead's rest value" gives the cause of the
two listed misses.

Tracking, calibration and its retries act only while inj_enable is set.
Clearing it turns injection off, freezes the code and leaves the pump
running (state hold), and setting it again starts a calibration.

The logic bench closes the RTL around the model fitted at each corner and
covers calibration (calibration_passes, calibration_cannot_succeed), drift
(tracking_follows_drift with the delay ramped by 4 LSB and the supply by
20 mV over seven windows, tracking_holds_without_drift, small_step_in_window)
and the inj_enable writes, among its cases. In the sign-off run of be12f8a
no check failed over 42 cases, and the two cases toward rest above are
printed as listed misses. The loop bench on transistors
does not run the logic. It runs one locked deck at the code that the
logic's calibration finds on the fitted model, and no other. The
calibration ends on the code of its last reading, which lies on either side
of the arbiter's balance, so the locked edge can fall up to one LSB from
the pump null. Section 6.1 gives the pump drift of that deck.

9. Phase noise by source
========================

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the jitter figure is an estimate and no random jitter is
simulated. The ring's impulse sensitivity comes from small charge kicks in
one transient of the free-running ring, and the device noise from .noise at
held states through the cycle. The model shapes each source by the
injection, which multiplies the ring's phase error by one less the per-pulse
correction at every reference edge, and by the pump loop, and integrates the
phase noise from 10 kHz to 50 MHz. The reference enters as a floor of
-150 dBc/Hz at 100 MHz, an input of the estimate.

The shares of the estimate at tt are given below, from the model bench in
the sign-off run of be12f8a (extracted ring), whose noise transfers take the vtoi's measured pole. The
shares add in power, and the smaller sources (charge_pump, loop_filter and
refbuf) make up the rest.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Noise source
     - rms jitter (ps)
     - Source
   * - vtoi
     - 3.582
     - model, estimate
   * - pulse_gen
     - 1.029
     - model, estimate
   * - reference floor
     - 0.414
     - model, estimate
   * - ring devices
     - 0.303
     - model, estimate
   * - total, 10 kHz to 50 MHz
     - 3.772
     - model, estimate

The vtoi dominates, because its noise reaches the ring's frequency through
Kvco (Section 5). The phase noise by source is plotted below from ``make
phase_noise`` at commit 54016d1, which runs ``signoff sim
signoff/injclock.toml noise --corner tt`` on the extracted ring and draws
the estimate with ``doc/plots/phase_noise.py``. That run trimmed the ring
to 0.844 V in band 6 and gives 4.071 ps in all. The noise bench takes the
committed parameter set of tt, an earlier fit without the vtoi's pole
(logic_parameter_sets, Section 11), so its shares differ from the model
bench's above.

.. image:: plots/phase_noise_tt.png
   :alt: Phase noise estimate by source at tt

10. Layout
==========

The ring, with its injection switch and dummies, is the one drawn block. It
is written by one Magic Tcl script (``make layout``) in four cells (core,
switch, bank, header and footer), each drawn once. Each stage lies in its
own quadrant round the ring's centre, in slots mirrored about the centre
lines, but the cells themselves are placed at orientation 0 in every stage,
so every matched device of the four stages has the same gate direction and
the same source and drain order. The four cores sit next to the centre and
all eight stage links are 13.2 um long. The injection switch and its three
dummies are the kit's low-threshold nfet, 3 um as three 1.0 um fingers. The
ring measures 124.6 um by 108.4 um, as recorded in the note "Ring layout
with every device at one orientation".

.. image:: plots/ring_layout.png
   :alt: Layout of the ring

In the sign-off run of be12f8a, ``signoff run signoff/ring.toml`` passed
DRC (the kit's KLayout deck and Magic's full rules) with zero errors and LVS
with a match, and its planted fault (a dummy switch left out) failed LVS as
it must. The extracted ring's highest frequency in the same run was
1157.3 MHz at tt, 896.0 MHz at ss and 1466.0 MHz at ff (Section 6.1).

Every testbench merges the extracted ring's parallel fingers into devices
with m and mult both set to the finger count, so that the kit's mismatch
draw of a merged device is that of its fingers together, and keeps the
extraction's junction areas and every wire capacitor (``make mismatch``,
note "Merged fingers carrying one finger's mismatch").

11. Not met
===========

The items below are not met yet and stand on the pending list with the same
names. Every one is still run and printed by the sign-off. The attempts
behind each item are recorded in the notes that the pending list names.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Item
     - Best figure and run
     - Reason
   * - phase_spacing
     - 5.837 deg worst over 20 samples at tt (sample 13), 6 of 20 above
       5 deg, every sample locked and trimmed within 0.0176 % of 800 MHz,
       against 5 deg (ring_inj bench, sign-off run of be12f8a, extracted ring). Nominal
       deck 4.071 deg.
     - The worst edge of every worst sample is the loop's crossing in the
       pulse's own cycle, moved 10.2 to 16.6 ps by the pulse. A pulse under
       a stage delay cuts that to 4.0 to 4.6 ps but needs a switch wider
       than 3 um for a 1 % lock range at ss, which takes the ring's top at
       ss below its margin.
   * - settle_agreement
     - 103.64 % at tt and 31.17 % at ss against 20 %, 1.25 % at ff (loop
       bench, sign-off run of be12f8a, behavioural run beside the extracted
       ring, Section 6.1)
     - The run ends 2.5 to 3.6 ps from its pre-step error at tt and ss, and
       its tail carries a drift slower than its slow mode, which the model
       does not carry; the run's pump delivers more charge a picosecond
       than the fit's pump table at tt and less at ff.
   * - power_stretch
     - 4.952 mW at tt against 4 mW (loop bench, sign-off run of be12f8a,
       extracted ring)
     - A stretch row. The eight buffers with their taps take 2.02 mW alone.
   * - budget_pump_offset
     - pump null -5.1 ps (tt), -20.1 ps (ss) and -8.2 ps (ff) from zero
       error at the locked vctrl, up to -47 ps at 0.5 V, against 10 ps
       (charge_pump bench, schematic, note "Charge pump: null moves with
       vctrl")
     - The divider's slow output edge and the replica amplifier's error at
       the window ends.
   * - budget_pfd_reset
     - reset pulse 146.5 ps (ff) and 309.7 ps (ss) against 150 to 300 ps
       (pfd bench, schematic)
     - The PDK flip-flop reset path spreads 2.1 times against a window of
       2 times, so no delay holds both ends.
   * - budget_pfd_wide
     - none against the designed 0.5 ns
     - On a steady error at tt, wide stays low beyond the window that the
       model fit reads, on both signs, so the fit's figures are withdrawn
       and the project has not yet characterised the window.
   * - budget_buffer_power
     - 2.02 mW at tt against 2.0 mW (ring bench, sign-off run of be12f8a,
       extracted ring)
     - Eight buffers with their taps into sampler loads.
   * - header_saturation, footer_saturation
     - header -271.9 mV and footer -178.6 mV of margin over Vdsat at ss
       against at least 100 mV (fit within the model bench, sign-off run of
       be12f8a, extracted ring)
     - The starving devices run in triode and the inverters set the ring
       current. The layout script draws no rail capacitor, which the probe
       rings that held the margins needed.
   * - supply_sensitivity
     - (df/f)/(dV/V) of 1.396 (tt), 1.366 (ss) and 1.226 (ff) against 0.3
       (fit within the model bench, sign-off run of be12f8a, extracted
       ring)
     - As for the starving devices.
   * - vtoi_time_constant
     - 6.293 (tt), 8.103 (ss) and 4.876 ns (ff) against 1 ns (the fit's
       step deck within the model bench, sign-off run of be12f8a,
       extracted ring)
     - Single small diodes set vbn and vbp and drive the gates of every
       starving device. The model's phase margin takes the measured pole.
   * - budget_vtoi_kvco
     - 281.5 (tt), 255.5 (ss) and 358.0 MHz/V (ff) at 800 MHz against 150
       to 250 (ring bench, sign-off run of be12f8a, extracted ring)
     - The ring follows the vtoi's current closely, and the band span at ss
       is at its bound. The loop is designed for this Kvco.
   * - budget_band_span
     - band span least 21.1 % at ss against 20 % (make tuning at ed4dcd0,
       extracted ring, Section 6.2). Bank reach not measured.
     - No bench prints the bank's reach at the cap-low corner.
   * - budget_injection_range
     - 0.846 % at ss (beta 0.838) with the 3 um low-threshold switch
       against 1.5 % (fit at a375db3, extracted ring)
     - A wider switch costs the ring's top band at ss.
   * - budget_injection_pulse
     - 257.1 ps at ss against under 150 ps and under a stage delay
       (pulse_gen bench at a375db3, schematic)
     - A short pulse with the 3 um switch holds too little lock range at
       ss, and the wider switches cost the ring's top band.
   * - budget_jitter_shares
     - vtoi 3.582 ps and ring devices 0.303 ps against 0.5 ps, pulse_gen
       1.029 ps against 0.5 ps (model bench, sign-off run of be12f8a,
       extracted ring, an estimate)
     - The vtoi's small diodes set its share, which grows with Kvco.
   * - budget_crossings
     - pfd: held lead wrong at ss_cold, dead zone 20 to 40 ps at every
       crossing, reset 309.2 ps at ss_passive_low and 146.3 ps at
       ff_passive_high; charge pump offset 18.61 ps at ff_hot_low; pulse
       181.1 to 277.8 ps wide; Kvco 390.3, 250.5 and 531.8 MHz/V at
       ss_cold, ff_hot_low and ff_passive_high ("Corner crossings",
       schematics of ed27af2)
     - Not mended yet; the waveforms of these runs have not been read for
       causes.
   * - budget_cpu
     - the model 14.5 review minutes against its share of 10 and the faults
       16.9 against 15, the whole run 122.4 against the cap of 150
       (clean-clone run of ``.ci/run`` at 14efcd1, note "CPU time by run",
       Section 0)
     - The model's fit and the filter slip's three reruns of it. The same
       decks counted 253.4 review minutes in the run of be12f8a, so no share
       is shown to hold on another machine.
   * - ci_wall_time
     - 34.9 minutes of wall time on eight cores against 60 minutes
       (clean-clone run of ``.ci/run`` at 14efcd1)
     - Its 155.6 minutes of CPU take at least 78 minutes on two cores.
   * - step_bypass
     - the settling decks run with device bypass on
     - At ff, with the short pulse and the 7 um switch, bypass broke the
       settling probe (note "Settling probe at ff broken by device
       bypass"). With the present pulse the loop bench runs at every
       corner.
   * - logic_step_toward_rest
     - two listed misses of the logic bench, a tracking window at
       c(e* + D) / D of 1.27 (tt) and 1.40 (ss) against 1.5 (logic bench at
       362a356 and a701c72)
     - A supply step toward lead's rest value leaves lead at rest, so the
       logic can't hold the window off. The ring did not slip.
   * - sweep_injection_points
     - ``make sweep_injection`` names switch widths of 4.5 and 6 um
     - 4.5 um is no whole number of the ring's 1 um fingers, so the sweep
       stops there. It was not run on the present ring.
   * - fit_kvco_unsettled
     - the fit's Kvco at the locked point 323.3, 275.4 and 372 MHz/V at
       tt, ss and ff against about 273 to 292, 259 and 334 MHz/V from the
       settled step (vtoi_step bench at 644a227)
     - The fit reads its ring table within 5 ns of each deck's start,
       while the vtoi's start-up tail still moves the ring.
   * - calibration_last_code
     - the locked edge up to one LSB (9.6 to 11.7 ps) from the pump's null
       in the model itself (13.1 ps at tt on the fit of b762086)
     - The calibration ends on the code of its last reading, which lies on
       either side of the arbiter's balance.
   * - fit_reference_edge
     - the clock's pump null 2.3, 5.4 and 7.4 ps later than the fit's at
       tt, ss and ff (note "Pump equilibrium, attempt 2")
     - The fit's reference edge is 3 to 4 ps slower than the clock's refb.
   * - logic_parameter_sets
     - ``tests/cases/parameters_*.json`` carry no vtoi_tau_s
     - They come from an earlier fit, so the logic bench's plant and the
       noise bench run without the vtoi's pole until ``make parameters`` is
       run again.
   * - flow_bench_folder
     - ``signoff sim signoff/injclock.toml flow --out build/flow`` crashes
     - The flow bench always works in ``build/flow`` and empties it. CI
       runs it with signoff's default folder.
