v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* vtoi.sch    control voltage to ring bias current
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p10 lab=vddr}
C {devices/iopin.sym} -400 -570 0 0 {name=p11 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p12 lab=vctrl}
C {devices/ipin.sym} -400 -510 0 0 {name=p13 lab=ibias}
C {devices/opin.sym} -400 -480 0 0 {name=p14 lab=vbp}
C {devices/opin.sym} -400 -450 0 0 {name=p15 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MV W=10 L=0.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -20 0 2 0 {name=l18 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wide, so vctrl sets the resistor voltage} 60 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 150 0 0 {name=RV L=32 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 120 0 0 {name=l23 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 0 180 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 150 2 0 {name=l25 sig_type=std_logic lab=vss}
T {sets the control share of the current} 60 105 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPV W=6 L=0.3 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l28 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} -20 -200 2 0 {name=l29 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l30 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l31 sig_type=std_logic lab=vddr}
T {control share diode} 60 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -200 0 0 {name=MPW W=6 L=0.3 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -230 0 0 {name=l34 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 230 -200 2 0 {name=l35 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 270 -170 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 270 -200 0 0 {name=l37 sig_type=std_logic lab=vddr}
T {control share mirror} 310 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPB W=6 L=0.3 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l40 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 480 -200 2 0 {name=l41 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l43 sig_type=std_logic lab=vddr}
T {fixed share diode} 560 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=MPC W=6 L=0.3 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -230 0 0 {name=l46 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 730 -200 2 0 {name=l47 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 770 -170 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 770 -200 0 0 {name=l49 sig_type=std_logic lab=vddr}
T {fixed share mirror} 810 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 50 0 0 {name=MND W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 20 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 230 50 2 0 {name=l53 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 270 80 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 50 0 0 {name=l55 sig_type=std_logic lab=vss}
T {vbn diode, matches the footers} 310 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=MNE W=1 L=0.3 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 480 50 2 0 {name=l59 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 520 80 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 50 0 0 {name=l61 sig_type=std_logic lab=vss}
T {mirror into the vbp diode} 560 5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 50 0 0 {name=MPD W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 20 0 0 {name=l64 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 730 50 2 0 {name=l65 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 770 80 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 770 50 0 0 {name=l67 sig_type=std_logic lab=vddr}
T {vbp diode, matches the headers} 810 5 0 0 0.15 0.15 {}
