* ----------------------------------------------------------------------------
* injclock.spice    injection-locked clock, top level
* ----------------------------------------------------------------------------
* Leaf cells come from build/netlist (xschem). The reference buffer is a kit
* clock buffer, so the kit standard-cell netlist must be included as well.

.subckt injclock vdd vddr vss ref en
+ band4 band3 band2 band1 band0
+ code6 code5 code4 code3 code2 code1 code0
+ inj_en cp_en nsel1 nsel0 preset1 preset0 div_rst
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 lead wide vctrl

* reference buffer
xrefbuf ref vss vss vdd vdd refb sky130_fd_sc_hd__clkbuf_4

* bias
xbias vdd vss en ibias_cp ibias_vtoi ibias_pg vmid vlow bias

* injection pulse
xpulse vdd vss refb code6 code5 code4 code3 code2 code1 code0 inj_en inj pulse_gen

* phase detector, pump and filter
xpfd vdd vss refb div div_rst up upb dn dnb lead wide pfd
xpump vdd vss up upb dn dnb cp_en nsel1 nsel0 ibias_cp vctrl charge_pump
xfilter vctrl vss vmid vlow preset1 preset0 loop_filter

* oscillator
xvtoi vddr vss vctrl ibias_vtoi vbp vbn vtoi
xring vddr vss vbp vbn band4 band3 band2 band1 band0 inj p0 p1 p2 p3 n0 n1 n2 n3 ring

* phase buffers, 45 degrees apart: every stage inverts and delays by T/8
xbuf0 vdd vss p0 clk0 tap0 phase_buffer
xbuf1 vdd vss n1 clk1 tap1 phase_buffer
xbuf2 vdd vss p2 clk2 tap2 phase_buffer
xbuf3 vdd vss n3 clk3 tap3 phase_buffer
xbuf4 vdd vss n0 clk4 tap4 phase_buffer
xbuf5 vdd vss p1 clk5 tap5 phase_buffer
xbuf6 vdd vss n2 clk6 tap6 phase_buffer
xbuf7 vdd vss p3 clk7 tap7 phase_buffer

* feedback divider
xdiv vdd vss tap0 nsel1 nsel0 div_rst div divider

.ends injclock
