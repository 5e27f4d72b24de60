* ----------------------------------------------------------------------------
* behavioural.spice    bench-only stand-ins for the settling run
* ----------------------------------------------------------------------------
* Never part of the IP, and used only by the settling run of the step test.
* Its figures are fitted to the block benches at the run's corner.

* Phase-domain oscillator and divider, in place of vtoi, ring, phase buffers
* and divider. Node phase holds the ring's excess phase in ring cycles against
* fnom, so nothing runs at the ring frequency and the time step is set by the
* transistor blocks' edges. The pulse pulls the nearest stage 0 crossing of
* either sign with a strength that is a short Fourier series of the phase
* over half a ring period (a1 to a3 on sines, b1 to b3 on one minus the
* cosines), fitted so that its change over one pulse matches the ring's
* measured correction per pulse over the whole half period. width is the
* pulse's area over vdd. vctrl and inj carry the devices that they drive in
* the IP.
*
* frame must hold fnom times the centre of the current pulse (modulo 1),
* changed between pulses. A pull term that turns with fnom t instead moved
* the stable point by 20 ps and flattened the correction, because the pull
* is as fast as the ring's own rotation during a 200 ps pulse.
.subckt oscillator_behavioural vdd vss vctrl inj frame div
+ f0=800e6 kvco=250e6 v0=1.0 fnom=800e6 ratio=8 width=200p
+ a1=1.2 a2=0 a3=0 b1=0 b2=0 b3=0 offset=0 delay=0

* inputs
xvctrlload vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5
xinjload   mid inj mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
bmid mid vss v=0.5*v(vdd,vss)

* excess phase
bphase vss phase i=f0+kvco*(v(vctrl,vss)-v0)-fnom
+ -min(max(v(inj,vss)/v(vdd,vss),0),1)/width/(4*pi)
+ *(a1*sin(4*pi*v(x,vss))+a2*sin(8*pi*v(x,vss))+a3*sin(12*pi*v(x,vss))
+ -b1*(1-cos(4*pi*v(x,vss)))-b2*(1-cos(8*pi*v(x,vss)))-b3*(1-cos(12*pi*v(x,vss))))
cphase phase vss 1
rphase phase vss 1e18
bx x vss v=v(frame,vss)+v(phase,vss)-offset

* divided clock, rising where the phase passes a multiple of ratio
bdiv divsource vss v=0.5*v(vdd,vss)*(1+tanh(40*sin(2*pi*(fnom*(time-delay)+v(phase,vss))/ratio)))
rdiv divsource div 50
cdiv div vss 5f
.ends oscillator_behavioural
