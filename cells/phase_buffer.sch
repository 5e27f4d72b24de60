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
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 2 0 {name=l17 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l18 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {first stage, fanout about four} 60 -145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l22 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 100 2 0 {name=l23 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 130 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l25 sig_type=std_logic lab=vss}
T {half the PMOS width} 60 55 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2 W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -100 2 0 {name=l29 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {drives 48 fF in 80 ps at ss} 360 -145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN2 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l34 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 100 2 0 {name=l35 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 130 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 0 {name=l37 sig_type=std_logic lab=vss}
T {half the PMOS width} 360 55 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPT W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -100 2 0 {name=l41 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l42 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {tap matches the first stage} 660 -145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNT W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l46 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 580 100 2 0 {name=l47 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 130 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l49 sig_type=std_logic lab=vss}
T {matches MN1} 660 55 0 0 0.15 0.15 {}
