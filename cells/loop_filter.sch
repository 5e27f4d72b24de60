v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter.sch    second-order loop filter with preset switches} -600 -400 0 0 0.6 0.6 {}
L 4 -600 -420 1200 -420 {}
L 4 -600 -340 1200 -340 {}
T {Filter network} -600 -190 0 0 0.45 0.45 {}
L 4 -600 -150 1200 -150 {}
T {13.2 kOhm, the bias cell's unit, so Icp R tracks} 40 -50 0 0 0.2 0.2 {}
T {20 units of 1.73 pF make 34.6 pF, zero at 350 kHz} 440 -50 0 0 0.2 0.2 {}
T {0.83 pF, with the wire and switches 0.86 pF, pole at 14 MHz} 840 -50 0 0 0.2 0.2 {}
T {wire estimate} 1120 10 0 0 0.2 0.2 {}
T {Bottom plates go to vss.} -600 80 0 0 0.3 0.3 {}
T {Preset switches} -600 210 0 0 0.45 0.45 {}
L 4 -600 250 1200 250 {}
T {The cell has no supply pin, so each switch is a single low-threshold NMOS.} -600 280 0 0 0.3 0.3 {}
T {1.6 kOhm on at vmid, ss cold} 40 400 0 0 0.2 0.2 {}
T {same size as M1} 440 400 0 0 0.2 0.2 {}
C {iopin.sym} -560 -280 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -420 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -280 -280 0 0 {name=p3 lab=vmid}
C {iopin.sym} -140 -280 0 0 {name=p4 lab=vlow}
C {ipin.sym} 0 -280 0 0 {name=p5 lab=preset1}
C {ipin.sym} 140 -280 0 0 {name=p6 lab=preset0}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1 L=26.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=zero}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=29.2 L=29.2 MF=20 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l4 sig_type=std_logic lab=zero}
C {lab_pin.sym} 400 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=20.2 L=20.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l6 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 800 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/parax_cap.sym} 1100 0 0 0 {name=Cw1 gnd=vss value=20f m=1}
C {lab_pin.sym} 1100 -10 0 0 {name=l8 sig_type=std_logic lab=vctrl}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=M1 W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l9 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -20 450 0 0 {name=l10 sig_type=std_logic lab=preset0}
C {lab_pin.sym} 20 480 0 0 {name=l11 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 450 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 450 0 0 {name=M2 W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l13 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 380 450 0 0 {name=l14 sig_type=std_logic lab=preset1}
C {lab_pin.sym} 420 480 0 0 {name=l15 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 420 450 0 0 {name=l16 sig_type=std_logic lab=vss}
