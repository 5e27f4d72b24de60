# Loop closed on behavioural blocks

The loop bench was first run with every leaf cell replaced by its stand-in
from `benches/behavioural.spice` (a quadrature oscillator whose stage 0
output is damped by the injection pulse, XSPICE divider and phase detector, a
behavioural pump and ideal filter switches), at tt with the typical header,
outside signoff:

    python3 benches/loop.py --behavioural ring,vtoi,phase_buffer,divider,pfd,charge_pump,loop_filter,pulse_gen,bias --cycles 30

It chose band 13 and vctrl 0.940 V, calibrated the pulse to code 54 (1.7 ps
left), and locked with a largest error of 5.05 ps over the last 16 cycles,
a spur of -46.3 dBc and 800.0 MHz. The first locked run ended with the pump
still moving vctrl (57 ps of pump error a cycle in the window) because 30
cycles left only 18 after settling, so the bench extended it by 20 cycles
and the drift fell to 3.1 ps. These figures describe the stand-ins only.
