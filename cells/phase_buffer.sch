v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* phase_buffer.sch    ring phase buffer with matched tap
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p11 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p12 lab=in}
C {devices/opin.sym} -400 -510 0 0 {name=p13 lab=out}
C {devices/opin.sym} -400 -480 0 0 {name=p14 lab=tap}
T {Input stage} -20 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 W=4.4 L=0.15 nf=1 mult=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 nrd=0.0659 nrs=0.0659 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 2 0 {name=l17 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l18 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {2.2 times MN1, threshold near mid-supply} 60 -145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l22 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 100 2 0 {name=l23 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 130 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l25 sig_type=std_logic lab=vss}
T {fast mid fall for the output rise, area for matching} 60 55 0 0 0.15 0.15 {}
T {Keep the input threshold near mid-supply. The injection switch pulls n0 toward p0 early in its rising edge,
and a lower threshold lets clk4 fire on that step, 20 to 30 ps early in the pulse cycle.} -20 200 0 0 0.15 0.15 {}
C {devices/parax_cap.sym} 150 20 0 0 {name=Cw1 gnd=vss value=2f m=1}
C {devices/lab_pin.sym} 150 10 2 0 {name=l26 sig_type=std_logic lab=mid}
T {wire estimate} 170 20 0 0 0.15 0.15 {}
T {Output stage} 280 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2 W=6.5 L=0.15 nf=1 mult=2 ad=1.885 as=1.885 pd=13.58 ps=13.58 nrd=0.0446 nrs=0.0446 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -100 2 0 {name=l29 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {rise under 80 ps into the sampler load at ss} 360 -145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 100 2 0 {name=l35 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 130 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 0 {name=l37 sig_type=std_logic lab=vss}
T {falling edge only, kept narrow for power} 360 55 0 0 0.15 0.15 {}
T {Tap} 580 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPT W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -100 2 0 {name=l41 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l42 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {minimum size, drives only the divider clock inverter} 660 -145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNT W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l46 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 580 100 2 0 {name=l47 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 130 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l49 sig_type=std_logic lab=vss}
T {minimum size, lightest load on the ring} 660 55 0 0 0.15 0.15 {}
