# Behavioural stand-ins

The loop bench was first run with every leaf cell replaced by a stand-in from
`benches/behavioural.spice` (a quadrature oscillator whose stage 0 output was
damped by the injection pulse, XSPICE divider and phase detector, a
behavioural pump and ideal filter switches), to check the bench's reduction
before the transistor blocks existed. Those figures described the stand-ins
only and never entered a row.

Stand-ins now serve in one run alone, the settling run of the step test, and
only for the ring and the divider. The bench's option to swap any block and
the stand-ins of the other blocks were removed. The quadrature oscillator
was replaced by a phase-domain oscillator (a phase integrator driven by
vctrl, with the divided clock a smooth function of the phase), because an
800 MHz waveform holds the time step near 10 ps for the whole run, while
the phase-domain form lets the transistor blocks' edges set it.
