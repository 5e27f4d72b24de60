* ----------------------------------------------------------------------------
* behavioural.spice    bench-only stand-ins for the leaf cells
* ----------------------------------------------------------------------------
* Never part of the IP. Each subcircuit has the ports of its leaf cell, so
* that the loop bench can swap one block at a time. Global parameters set
* what the transistor blocks get from their codes: bh_f0 and bh_kvco (ring),
* bh_delay (pulse_gen), bh_ratio (divider), bh_kick (ring start polarity).

.param bh_f0=1.0e9 bh_kvco=2.0e8 bh_band_step=0.02 bh_inj=4e9
.param bh_delay=0.5n bh_ratio=8 bh_kick=1

* ring and vtoi
.subckt vtoi_behavioural vddr vss vctrl ibias vbp vbn
bvbn vbn vss v=v(vctrl,vss)
bvbp vbp vss v=v(vddr,vss)-v(vctrl,vss)
rload ibias vddr 90k
.ends vtoi_behavioural

* Quadrature oscillator: x is the stage 0 differential output, so the
* injection switch damps x and pulls the nearest zero crossing.
.subckt ring_behavioural vddr vss vbp vbn band4 band3 band2 band1 band0 inj
+ p0 p1 p2 p3 n0 n1 n2 n3
bcode code vss v=(16*(v(band4,vss)>0.9)+8*(v(band3,vss)>0.9)+4*(v(band2,vss)>0.9)
+ +2*(v(band1,vss)>0.9)+(v(band0,vss)>0.9))
bw w vss v=6.2832*(bh_f0+bh_kvco*(v(vbn,vss)-0.9))/(1+bh_band_step*v(code))/1e9
bx vss x i=1n*(-1e9*v(w)*v(y)+1e8*v(w)*(1-v(x)*v(x)-v(y)*v(y))*v(x)
+ -bh_inj*min(max(v(inj,vss)/1.8,0),1)*v(x)+bh_kick*1e9*u(time-0.1n)*u(1n-time))
by vss y i=1n*(1e9*v(w)*v(x)+1e8*v(w)*(1-v(x)*v(x)-v(y)*v(y))*v(y))
cx x vss 1n
cy y vss 1n
rx x vss 1g
ry y vss 1g
bp0 p0 vss v=0.9*(1+tanh(4*v(x)))
bp1 p1 vss v=0.9*(1+tanh(4*(0.7071*v(x)+0.7071*v(y))))
bp2 p2 vss v=0.9*(1+tanh(4*v(y)))
bp3 p3 vss v=0.9*(1+tanh(4*(-0.7071*v(x)+0.7071*v(y))))
bn0 n0 vss v=0.9*(1-tanh(4*v(x)))
bn1 n1 vss v=0.9*(1-tanh(4*(0.7071*v(x)+0.7071*v(y))))
bn2 n2 vss v=0.9*(1-tanh(4*v(y)))
bn3 n3 vss v=0.9*(1-tanh(4*(-0.7071*v(x)+0.7071*v(y))))
.ends ring_behavioural

* phase buffer
.subckt phase_buffer_behavioural vdd vss in out tap
bout out vss v=0.5*v(vdd,vss)*(1+tanh(12*(v(in,vss)/v(vdd,vss)-0.5)))
btap tap vss v=0.5*v(vdd,vss)*(1-tanh(12*(v(in,vss)/v(vdd,vss)-0.5)))
.ends phase_buffer_behavioural

* divider, counting falling edges of the inverted tap
.subckt divider_behavioural vdd vss clk nsel1 nsel0 rst div
aclk [clk rst] [clkd rstd] adc
agate [clkd rstd] gated gatemodel
adiv gated divd divmodel
aout [divd] [div] dac
.model adc adc_bridge(in_low=0.8 in_high=1.0)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model gatemodel d_nor(rise_delay=20p fall_delay=20p)
.model divmodel d_fdiv(div_factor={bh_ratio} high_cycles={bh_ratio/2} i_count=0
+ rise_delay=100p fall_delay=100p)
.ends divider_behavioural

* phase detector
.subckt pfd_behavioural vdd vss ref div up upb dn dnb lead wide
ain [ref div] [refd divd] adc
aup one refd null rstd upd nupd dff
adn one divd null rstd dnd ndnd dff
aand [upd dnd] rst andmodel
adel rst rstd delaymodel
aout [upd nupd dnd ndnd] [up upb dn dnb] dac
rlead lead vss 1meg
rwide wide vss 1meg
aone one onemodel
.model onemodel d_pullup
.model adc adc_bridge(in_low=0.8 in_high=1.0)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model dff d_dff(clk_delay=80p set_delay=80p reset_delay=80p)
.model andmodel d_and(rise_delay=100p fall_delay=100p)
.model delaymodel d_buffer(rise_delay=50p fall_delay=50p)
.ends pfd_behavioural

* charge pump, 5 uA times N
.subckt charge_pump_behavioural vdd vss up upb dn dnb cp_en nsel1 nsel0 ibias vctrl
bpump vss vctrl i=5u*(6+2*(v(nsel1,vss)>0.9)+(v(nsel0,vss)>0.9))*(v(cp_en,vss)>0.9)
+ *(min(max(v(up,vss)/1.8,0),1)-min(max(v(dn,vss)/1.8,0),1))
rload ibias vdd 90k
.ends charge_pump_behavioural

* injection pulse, delay set by bh_delay
.subckt pulse_gen_behavioural vdd vss ref code6 code5 code4 code3 code2 code1 code0 inj_en inj
ain [ref inj_en] [refd end] adc
adelay refd late delaymodel
awidth late lateb widthmodel
aand [late lateb end] injd andmodel
aout [injd] [inj] dac
.model adc adc_bridge(in_low=0.8 in_high=1.0)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model delaymodel d_buffer(rise_delay={bh_delay} fall_delay={bh_delay})
.model widthmodel d_inverter(rise_delay=200p fall_delay=200p)
.model andmodel d_and(rise_delay=10p fall_delay=10p)
.ends pulse_gen_behavioural

* bias
.subckt bias_behavioural vdd vss en ibias_cp ibias_vtoi ibias_pg vmid vlow
gcp ibias_cp vss en vss 5.56u
gvtoi ibias_vtoi vss en vss 11.1u
gpg ibias_pg vss en vss 11.1u
rpg ibias_pg vdd 90k
rmidtop vdd vmid 100k
rmidbottom vmid vss 100k
rlowtop vdd vlow 157k
rlowbottom vlow vss 100k
.ends bias_behavioural

* loop filter with ideal preset switches
.subckt loop_filter_behavioural vctrl vss vmid vlow preset1 preset0
r1 vctrl zero 13.2k
c1 zero vss 27.6p
c2 vctrl vss 1.38p
smid vctrl vmid preset0 vss switchmodel
slow vctrl vlow preset1 vss switchmodel
.model switchmodel sw(vt=0.9 ron=1k roff=1e12)
.ends loop_filter_behavioural
