# Jitter estimate

## 1. Method

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter of the locked clock is an estimate built from simulated sensitivities and .noise. The noise bench (`benches/noise.py`) measures the sources at one corner, and the model (`model/noise.py`) turns them into phase noise and integrates it from 10 kHz to 50 MHz with injection on.

The ring's impulse sensitivity function (ISF) comes from 24 charge kicks of 10 fC into p0 in one transient of the free-running ring at the locked point, with vtoi, bias, the eight phase buffers, their sampler loads and a divider-sized load on every tap. The kicks are two periods apart and step through the cycle in equal parts. Each kick's phase shift is read at the last edge of p0 - n0 before the next kick, against a run without kicks from the same start state. Two kicks on the rising edge of p0, where the sensitivity peaks, are repeated at half the charge, and the bench stops if twice their shift differs from the full-charge shift by more than 10 % of the largest shift.

Device noise comes from .noise at held states of the ring. The eight ring nodes are held by sources at their transient levels at three instants spread over an eighth of a period, and the noise current into each held node is read through a current-controlled voltage source, split by device into drain (white) and flicker terms at 10 kHz and 1 MHz. The ring is symmetric, so node k at one instant is node p0 at a phase earlier by its own delay, and the three instants give 24 phases of one node. The same ISF is taken for every node, shifted by the node's delay. The free-running phase noise then follows the form of Hajimiri and Lee ("A general theory of phase noise in electrical oscillators"):

L(f) = Γ_rms² S_i / (2 q_max² (2π f)²)

with the effective ISF (the ISF times the noise modulation) for white noise, summed over the eight nodes. Flicker noise enters through the mean of the effective ISF of every device role on its own, because the pull-up and pull-down devices are independent and must not cancel. q_max is the node capacitance (the held current over the transient slope on an edge) times the swing.

The other sources are measured as follows:
- vtoi and bias: the noise voltage at vctrl that gives the same noise on the tail gates vbn and vbp, weighted by half each, from .noise with the ring attached. It acts as free-running frequency noise through Kvco.
- refbuf (kit clkbuf_4) and pulse_gen: one reference edge is simulated, and every node on the way to the pulse is held at the instant of its own crossing. The noise current into it, integrated over the time from 10 % of its swing to the crossing and divided by the current that charges it there, gives that edge's timing noise. A node of the common path counts fully, a node of only the rising or only the falling edge of the pulse counts half, because the injection follows the pulse's centre.
- charge_pump: the output current noise with both currents on and the output held at the locked vctrl, for N = 8. Both currents flow only for the PFD's reset pulse, taken as 300 ps in every 10 ns reference cycle.
- loop_filter: the thermal noise 4kTR of its resistor at the corner temperature.
- reference: a floor of -150 dBc/Hz at 100 MHz (the architecture, Section 5). This is an input of the estimate, not a simulation.

## 2. Transfers

At every reference edge the injection multiplies the ring's phase error by 1 - β, where β is the slope of the fitted injection correction at zero error. The correction is then held until the next pulse while the ring runs on. The pulse's share of the output phase is H_lp = β/(1 - (1 - β)z⁻¹) · sinc(f T) exp(-jπ f T), with z = exp(j2π f T) and T the reference period, and the ring keeps H_hp = 1 - H_lp. At low offsets H_hp rises as 2π f T ((1 - β)/β + 1/2), so its corner lies near f_ref/(2π ((1 - β)/β + 1/2)), 14 MHz for β = 0.6 and 32 MHz for β = 1. With β = 1 the ring keeps only its drift within one reference period. The pump loop acts through its open-loop gain G(s) = Kv Icp Z(s)/(2π N s), with Kv = 2π Kvco and Z(s) the filter impedance. The table below gives the transfer of each source to the output phase.

| Source | Input | Transfer to the output phase |
|---|---|---|
| ring devices, vtoi and bias | free-running phase | H_hp / (1 + H_hp G) |
| reference, refbuf | reference phase | N (H_hp G + H_lp) / (1 + H_hp G) |
| pulse_gen | pulse phase | H_lp / (1 + H_hp G) |
| charge_pump | output current | H_hp Kv Z / (s (1 + H_hp G)) |
| loop_filter | resistor voltage | H_hp Kv Z_C2 / (s (R + Z_C1 + Z_C2)(1 + H_hp G)) |

With β = 0 the transfers are those of the charge-pump loop alone. Far inside the loop bandwidth the loop overrides both the ring and the pulse, and between the loop bandwidth and the injection corner the ring follows the pulse.

## 3. Results at the typical corner

The figures below come from `signoff sim signoff/injclock.toml noise --corner tt --out build/work/noise/run11`. The sensitivities and noise densities are from the schematic, and the loop and injection figures (Kvco, Icp, R, C1, C2, β) from the fitted parameter set of the typical corner (`tests/cases/parameters_tt.json`). The bench started from the fitted band 8 and vctrl 1.113 V and trimmed vctrl to 1.120 V, where the ring ran at 799.5 MHz. The run took 56.1 s of CPU (kick deck 37.4 s, ring .noise 9.1 s, refbuf and pulse_gen 9.2 s, pump 0.4 s).

| Figure | Value | Origin |
|---|---|---|
| rms jitter, 10 kHz to 50 MHz, injection on | 1.53 ps | model estimate |
| share of pulse_gen | 1.04 ps | model estimate |
| share of vtoi and bias | 0.97 ps | model estimate |
| share of the reference floor | 0.44 ps | model estimate, input |
| share of the ring's devices | 0.31 ps | model estimate |
| share of charge_pump | 0.13 ps | model estimate |
| share of refbuf | 0.05 ps | model estimate |
| share of the loop_filter resistor | 0.03 ps | model estimate |
| same sources with injection off (β = 0) | 13.3 ps | model estimate |
| free-running ring at 1 MHz, devices and vtoi | -89.3 dBc/Hz | estimate from the schematic, Kvco fitted |
| free-running ring at 1 MHz, ring devices alone | -100.3 dBc/Hz | estimate from the schematic |
| Γ_rms, Γ_dc of p0 | 0.28, 0.013 | schematic |
| q_max | 127 fC | schematic |
| flicker corner of the ring's devices | 34 MHz | schematic |
| kick linearity error | 3.2 % | schematic |
| Kvco at the trimmed point, bench (secant over 50 mV) | 113 MHz/V | schematic |
| Kvco at the same point, fitted parameters | 95 MHz/V | model |
| β (slope at zero error of the fitted table) | 0.98 | model |

As a cross-check, the white part of the ring's devices alone gives -109.0 dBc/Hz at 1 MHz, which is about what the usual figure of merit of a ring oscillator gives for the 1.6 mW that the architecture budgets for the ring and vtoi at 800 MHz. The flicker noise of the ring's devices, upconverted through each device's own Γ_dc, raises this to -100.3 dBc/Hz.

The estimate lies well inside the specification's 8 ps and its 7 ps stretch. Against the budget of the architecture (Section 5), the ring after injection (vtoi included) takes 1.02 ps against 0.5 ps, and refbuf with pulse_gen 1.04 ps against 0.5 ps. In a .noise of the same fixture with the contribution of every device, 70 % of the vctrl-referred vtoi noise at 1 MHz is the flicker noise of the vbn diode XMND (1/0.3 µm) and 18 % that of XMNE. Both are small devices that the ring's tails mirror 32 times. In pulse_gen most of the timing noise (about 1.0 ps rms an edge before the transfer) is white noise at node_a_x, the inverter that reads the slow ramp of the first delay line. node_a takes about 750 ps to its crossing, so node_a_x crosses with only 22 µA of net current against the noise of both of its devices. node_b_x, after the second delay line, adds about 0.3 ps. With the synthetic parameter set (β = 0.6) the same sources give 3.9 ps, most of it from vtoi. The sources of that run are kept in `tests/cases/noise_sources_tt.json` as a test input. The plot that was drawn from them has been replaced by one from a run on the present design (datasheet, Section 9).

## 4. Assumptions

The estimate rests on the assumptions below.
- Every ring node has the ISF of p0, shifted by its own delay. The measured delays are k/8 of the period to within 0.2 %.
- A device's noise that reaches two held nodes is counted at each node as if independent. The tail devices feed both nodes of their stage, so their share is approximate.
- The held states take the node voltages of the noiseless transient, and the stage's tail nodes settle to their DC levels at those voltages.
- White noise is the drain and series-resistance noise at 1 MHz. Flicker noise is scaled from 1 MHz with the exponent measured between 10 kHz and 1 MHz (0.84 at tt, weighted by device).
- vtoi reaches the ring's frequency through Kvco of the parameter set, with vbn and vbp weighted by half each.
- The injection acts once per reference cycle as a discrete-time correction that is held until the next pulse. The PFD's own sampling and its half-cycle delay are left out.
- The pump is noisy only while both currents flow (300 ps of 10 ns, the longest reset pulse of the architecture), because the PFD is not simulated in this bench. Its noise while idle is left out.
- The white timing noise of refbuf and pulse_gen is independent from edge to edge and sampled once per reference cycle. Their flicker noise is slow against an edge.
- The reference is a flat -150 dBc/Hz floor at 100 MHz.
- The divider is not a cell of the noise bench, so every tap carries a divider-sized load instead.

## 5. Other corners

The bench was also run once at the slow and fast corners, each with the fitted parameter set of its corner, by `signoff sim signoff/injclock.toml noise --corner ss` and `--corner ff` (runs build/work/noise/run12ss and run13ff). The table below gives their estimates next to the typical one. The model bench repeats these runs at every corner, and its figures are the ones signed off.

| Corner | Band, vctrl (V) | β | Jitter (ps) | Largest shares (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 8, 1.120 | 0.98 | 1.53 | pulse_gen 1.04, vtoi 0.97 | 56.1 |
| ss | 1, 1.096 | 0.84 | 2.04 | vtoi 1.63, pulse_gen 1.07 | 54.4 |
| ff | 20, 0.904 | 1.10 | 1.98 | vtoi 1.53, pulse_gen 1.12 | 56.8 |

All three are model estimates from the schematic's sensitivities and .noise. The crossings of the specification's ranges were not run with this bench.
