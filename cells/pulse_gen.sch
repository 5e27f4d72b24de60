v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -600 -320 7140 -320 {}
L 4 -600 -240 7140 -240 {}
L 4 -600 150 7140 150 {}
L 4 -600 450 7140 450 {}
L 4 -600 750 7140 750 {}
L 4 -600 1650 7140 1650 {}
L 4 -600 2250 7140 2250 {}
T {pulse_gen.sch    trimmed delay and injection pulse generator} -600 -300 0 0 0.6 0.6 {}
T {Reference input and clocks} -600 110 0 0 0.45 0.45 {}
T {light load on refbuf} 40 250 0 0 0.2 0.2 {}
T {half the pull-up width} 460 250 0 0 0.2 0.2 {}
T {drives stage a and the mask} 880 250 0 0 0.2 0.2 {}
T {half the pull-up width} 1300 250 0 0 0.2 0.2 {}
T {drives eight latch gates} 1720 250 0 0 0.2 0.2 {}
T {half the pull-up width} 2140 250 0 0 0.2 0.2 {}
T {wire estimate} 2540 310 0 0 0.2 0.2 {}
T {wire estimate} 2960 310 0 0 0.2 0.2 {}
T {Code latches, open while ref is low} -600 410 0 0 0.45 0.45 {}
T {kit latch, minimum size} 40 550 0 0 0.2 0.2 {}
T {kit latch, minimum size} 880 550 0 0 0.2 0.2 {}
T {kit latch, minimum size} 1720 550 0 0 0.2 0.2 {}
T {kit latch, minimum size} 2560 550 0 0 0.2 0.2 {}
T {kit latch, minimum size} 3400 550 0 0 0.2 0.2 {}
T {kit latch, minimum size} 4240 550 0 0 0.2 0.2 {}
T {kit latch, minimum size} 5080 550 0 0 0.2 0.2 {}
T {kit latch, minimum size} 5920 550 0 0 0.2 0.2 {}
T {Trimmed delay, two stages of 64 units} -600 710 0 0 0.45 0.45 {}
T {A stage b dummy unit makes both nodes carry 64 identical units.} -600 790 0 0 0.3 0.3 {}
T {resets the node while ref is low} 40 850 0 0 0.2 0.2 {}
T {on-resistance small beside R} 460 850 0 0 0.2 0.2 {}
T {sets the fall time constant} 880 850 0 0 0.2 0.2 {}
T {bit6 load, 64 units} 1300 850 0 0 0.2 0.2 {}
T {idle holder, scaled} 1720 850 0 0 0.2 0.2 {}
T {select switch, scaled} 2140 850 0 0 0.2 0.2 {}
T {wire estimate} 2540 910 0 0 0.2 0.2 {}
T {receiver, trips near mid-rail} 2980 850 0 0 0.2 0.2 {}
T {half the pull-up width} 3400 850 0 0 0.2 0.2 {}
T {same receiver load in a and b} 3820 850 0 0 0.2 0.2 {}
T {half the pull-up width} 4240 850 0 0 0.2 0.2 {}
T {sharp edge into the next driver} 4660 850 0 0 0.2 0.2 {}
T {half the pull-up width} 5080 850 0 0 0.2 0.2 {}
T {resets the node while ref is low} 40 1150 0 0 0.2 0.2 {}
T {on-resistance small beside R} 460 1150 0 0 0.2 0.2 {}
T {sets the fall time constant} 880 1150 0 0 0.2 0.2 {}
T {bit5 load, 32 units} 1300 1150 0 0 0.2 0.2 {}
T {idle holder, scaled} 1720 1150 0 0 0.2 0.2 {}
T {select switch, scaled} 2140 1150 0 0 0.2 0.2 {}
T {bit4 load, 16 units} 2560 1150 0 0 0.2 0.2 {}
T {idle holder, scaled} 2980 1150 0 0 0.2 0.2 {}
T {select switch, scaled} 3400 1150 0 0 0.2 0.2 {}
T {bit3 load, 8 units} 3820 1150 0 0 0.2 0.2 {}
T {idle holder, scaled} 4240 1150 0 0 0.2 0.2 {}
T {select switch, scaled} 4660 1150 0 0 0.2 0.2 {}
T {bit2 load, 4 units} 5080 1150 0 0 0.2 0.2 {}
T {idle holder, scaled} 5500 1150 0 0 0.2 0.2 {}
T {select switch, scaled} 5920 1150 0 0 0.2 0.2 {}
T {bit1 load, 2 units} 6340 1150 0 0 0.2 0.2 {}
T {idle holder, scaled} 6760 1150 0 0 0.2 0.2 {}
T {select switch, scaled} 7180 1150 0 0 0.2 0.2 {}
T {bit0 load, 1 units} 7600 1150 0 0 0.2 0.2 {}
T {idle holder, scaled} 8020 1150 0 0 0.2 0.2 {}
T {select switch, scaled} 8440 1150 0 0 0.2 0.2 {}
T {dummy unit, never selected} 8860 1150 0 0 0.2 0.2 {}
T {idle holder, scaled} 9280 1150 0 0 0.2 0.2 {}
T {select switch, scaled} 9700 1150 0 0 0.2 0.2 {}
T {wire estimate} 10100 1210 0 0 0.2 0.2 {}
T {receiver, trips near mid-rail} 10540 1150 0 0 0.2 0.2 {}
T {half the pull-up width} 10960 1150 0 0 0.2 0.2 {}
T {same receiver load in a and b} 11380 1150 0 0 0.2 0.2 {}
T {half the pull-up width} 11800 1150 0 0 0.2 0.2 {}
T {sharp edge into the next driver} 12220 1150 0 0 0.2 0.2 {}
T {half the pull-up width} 12640 1150 0 0 0.2 0.2 {}
T {Pulse width delay} -600 1610 0 0 0.45 0.45 {}
T {resets the node while ref is low} 40 1750 0 0 0.2 0.2 {}
T {strong beside R, so R sets the width} 460 1750 0 0 0.2 0.2 {}
T {width trim, shortest drawn} 880 1750 0 0 0.2 0.2 {}
T {wire estimate} 1280 1810 0 0 0.2 0.2 {}
T {receiver, fast rise into the NOR} 1720 1750 0 0 0.2 0.2 {}
T {half the pull-up width} 2140 1750 0 0 0.2 0.2 {}
T {Pulse gate and output driver} -600 2210 0 0 0.45 0.45 {}
T {ref and the enable mask the end of the width delay, which leaves two series devices on the pulse's start.} -600 2290 0 0 0.3 0.3 {}
T {kit gate, off the timing path} 40 2350 0 0 0.2 0.2 {}
T {NOR pull-up, off the timing path} 460 2350 0 0 0.2 0.2 {}
T {NOR pull-up, off the timing path} 880 2350 0 0 0.2 0.2 {}
T {ends the pulse, drives the gate's late pair} 1300 2350 0 0 0.2 0.2 {}
T {masks the gate while ref is low} 1720 2350 0 0 0.2 0.2 {}
T {resets inj_n with the line, off the timing path} 2140 2350 0 0 0.2 0.2 {}
T {ends the pulse, sized for a fast inj_n rise} 2560 2350 0 0 0.2 0.2 {}
T {latest input nearest the output} 2980 2350 0 0 0.2 0.2 {}
T {two in series, sized for a fast start} 3400 2350 0 0 0.2 0.2 {}
T {full swing on the switch gate within the pulse} 3820 2350 0 0 0.2 0.2 {}
T {fast end of the pulse} 4240 2350 0 0 0.2 0.2 {}
T {wire estimate} 4640 2410 0 0 0.2 0.2 {}
C {ipin.sym} -560 -180 0 0 {name=p1 lab=vdd}
C {ipin.sym} -440 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -320 -180 0 0 {name=p3 lab=ref}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=code6}
C {ipin.sym} -80 -180 0 0 {name=p5 lab=code5}
C {ipin.sym} 40 -180 0 0 {name=p6 lab=code4}
C {ipin.sym} 160 -180 0 0 {name=p7 lab=code3}
C {ipin.sym} 280 -180 0 0 {name=p8 lab=code2}
C {ipin.sym} 400 -180 0 0 {name=p9 lab=code1}
C {ipin.sym} 520 -180 0 0 {name=p10 lab=code0}
C {ipin.sym} 640 -180 0 0 {name=p11 lab=inj_en}
C {opin.sym} 760 -180 0 0 {name=p12 lab=inj}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mref1p W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l1 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 270 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=Mref1n W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l5 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 400 300 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 440 330 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=Mref2p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l9 sig_type=std_logic lab=ref_line}
C {lab_pin.sym} 820 300 0 0 {name=l10 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 860 270 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=Mref2n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l13 sig_type=std_logic lab=ref_line}
C {lab_pin.sym} 1240 300 0 0 {name=l14 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 1280 330 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=Mref3p W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 330 0 0 {name=l17 sig_type=std_logic lab=ref_latch}
C {lab_pin.sym} 1660 300 0 0 {name=l18 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 1700 270 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=Mref3n W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l21 sig_type=std_logic lab=ref_latch}
C {lab_pin.sym} 2080 300 0 0 {name=l22 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 2120 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/parax_cap.sym} 2520 300 0 0 {name=Cw1 gnd=vss value=3f m=1}
C {lab_pin.sym} 2520 290 0 0 {name=l25 sig_type=std_logic lab=ref_line}
C {devices/parax_cap.sym} 2940 300 0 0 {name=Cw2 gnd=vss value=4f m=1}
C {lab_pin.sym} 2940 290 0 0 {name=l26 sig_type=std_logic lab=ref_latch}
C {sky130_stdcells/dlxtn_1.sym} 0 600 0 0 {name=xbit6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 590 0 0 {name=l27 sig_type=std_logic lab=code6}
C {lab_pin.sym} -90 610 0 0 {name=l28 sig_type=std_logic lab=ref_latch}
C {lab_pin.sym} 90 590 0 0 {name=l29 sig_type=std_logic lab=bit6}
C {sky130_stdcells/dlxtn_1.sym} 840 600 0 0 {name=xbit5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 750 590 0 0 {name=l30 sig_type=std_logic lab=code5}
C {lab_pin.sym} 750 610 0 0 {name=l31 sig_type=std_logic lab=ref_latch}
C {lab_pin.sym} 930 590 0 0 {name=l32 sig_type=std_logic lab=bit5}
C {sky130_stdcells/dlxtn_1.sym} 1680 600 0 0 {name=xbit4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1590 590 0 0 {name=l33 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1590 610 0 0 {name=l34 sig_type=std_logic lab=ref_latch}
C {lab_pin.sym} 1770 590 0 0 {name=l35 sig_type=std_logic lab=bit4}
C {sky130_stdcells/dlxtn_1.sym} 2520 600 0 0 {name=xbit3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2430 590 0 0 {name=l36 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2430 610 0 0 {name=l37 sig_type=std_logic lab=ref_latch}
C {lab_pin.sym} 2610 590 0 0 {name=l38 sig_type=std_logic lab=bit3}
C {sky130_stdcells/dlxtn_1.sym} 3360 600 0 0 {name=xbit2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3270 590 0 0 {name=l39 sig_type=std_logic lab=code2}
C {lab_pin.sym} 3270 610 0 0 {name=l40 sig_type=std_logic lab=ref_latch}
C {lab_pin.sym} 3450 590 0 0 {name=l41 sig_type=std_logic lab=bit2}
C {sky130_stdcells/dlxtn_1.sym} 4200 600 0 0 {name=xbit1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4110 590 0 0 {name=l42 sig_type=std_logic lab=code1}
C {lab_pin.sym} 4110 610 0 0 {name=l43 sig_type=std_logic lab=ref_latch}
C {lab_pin.sym} 4290 590 0 0 {name=l44 sig_type=std_logic lab=bit1}
C {sky130_stdcells/dlxtn_1.sym} 5040 600 0 0 {name=xbit0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 4950 590 0 0 {name=l45 sig_type=std_logic lab=code0}
C {lab_pin.sym} 4950 610 0 0 {name=l46 sig_type=std_logic lab=ref_latch}
C {lab_pin.sym} 5130 590 0 0 {name=l47 sig_type=std_logic lab=bit0}
C {sky130_stdcells/dlxtn_1.sym} 5880 600 0 0 {name=xenable VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 5790 590 0 0 {name=l48 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 5790 610 0 0 {name=l49 sig_type=std_logic lab=ref_latch}
C {lab_pin.sym} 5970 590 0 0 {name=l50 sig_type=std_logic lab=enable}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Map W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l51 sig_type=std_logic lab=node_a}
C {lab_pin.sym} -20 900 0 0 {name=l52 sig_type=std_logic lab=ref_line}
C {lab_pin.sym} 20 870 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 900 0 0 {name=Man W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l55 sig_type=std_logic lab=node_a_r}
C {lab_pin.sym} 400 900 0 0 {name=l56 sig_type=std_logic lab=ref_line}
C {lab_pin.sym} 440 930 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 900 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 900 0 0 {name=Ra L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 870 0 0 {name=l59 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 840 930 0 0 {name=l60 sig_type=std_logic lab=node_a_r}
C {lab_pin.sym} 820 900 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 900 0 0 {name=Mac0 W=0.5 L=0.5 nf=1 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 870 0 0 {name=l62 sig_type=std_logic lab=node_a_g0}
C {lab_pin.sym} 1240 900 0 0 {name=l63 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 1280 930 0 0 {name=l64 sig_type=std_logic lab=node_a_g0}
C {lab_pin.sym} 1280 900 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 900 0 0 {name=Mah0 W=0.42 L=0.15 nf=1 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 930 0 0 {name=l66 sig_type=std_logic lab=node_a_g0}
C {lab_pin.sym} 1660 900 0 0 {name=l67 sig_type=std_logic lab=bit6}
C {lab_pin.sym} 1700 870 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 900 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=Mas0 W=0.42 L=0.15 nf=1 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l70 sig_type=std_logic lab=node_a_g0}
C {lab_pin.sym} 2080 900 0 0 {name=l71 sig_type=std_logic lab=bit6}
C {lab_pin.sym} 2120 930 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 900 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/parax_cap.sym} 2520 900 0 0 {name=Cwa gnd=vss value=4f m=1}
C {lab_pin.sym} 2520 890 0 0 {name=l74 sig_type=std_logic lab=node_a}
C {sky130_fd_pr/pfet_01v8.sym} 2940 900 0 0 {name=Maxp W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 930 0 0 {name=l75 sig_type=std_logic lab=node_a_x}
C {lab_pin.sym} 2920 900 0 0 {name=l76 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 2960 870 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 900 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3360 900 0 0 {name=Maxn W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 870 0 0 {name=l79 sig_type=std_logic lab=node_a_x}
C {lab_pin.sym} 3340 900 0 0 {name=l80 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 3380 930 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 900 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3780 900 0 0 {name=Mayp W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 930 0 0 {name=l83 sig_type=std_logic lab=node_a_y}
C {lab_pin.sym} 3760 900 0 0 {name=l84 sig_type=std_logic lab=node_a_x}
C {lab_pin.sym} 3800 870 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 900 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 900 0 0 {name=Mayn W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 870 0 0 {name=l87 sig_type=std_logic lab=node_a_y}
C {lab_pin.sym} 4180 900 0 0 {name=l88 sig_type=std_logic lab=node_a_x}
C {lab_pin.sym} 4220 930 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 900 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4620 900 0 0 {name=Mazp W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 930 0 0 {name=l91 sig_type=std_logic lab=line_a}
C {lab_pin.sym} 4600 900 0 0 {name=l92 sig_type=std_logic lab=node_a_y}
C {lab_pin.sym} 4640 870 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4640 900 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5040 900 0 0 {name=Mazn W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5060 870 0 0 {name=l95 sig_type=std_logic lab=line_a}
C {lab_pin.sym} 5020 900 0 0 {name=l96 sig_type=std_logic lab=node_a_y}
C {lab_pin.sym} 5060 930 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5060 900 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mbp W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l99 sig_type=std_logic lab=node_b}
C {lab_pin.sym} -20 1200 0 0 {name=l100 sig_type=std_logic lab=line_a}
C {lab_pin.sym} 20 1170 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=Mbn W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l103 sig_type=std_logic lab=node_b_r}
C {lab_pin.sym} 400 1200 0 0 {name=l104 sig_type=std_logic lab=line_a}
C {lab_pin.sym} 440 1230 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1200 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1200 0 0 {name=Rb L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 1170 0 0 {name=l107 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 840 1230 0 0 {name=l108 sig_type=std_logic lab=node_b_r}
C {lab_pin.sym} 820 1200 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=Mbc0 W=0.5 L=0.5 nf=1 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l110 sig_type=std_logic lab=node_b_g0}
C {lab_pin.sym} 1240 1200 0 0 {name=l111 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 1280 1230 0 0 {name=l112 sig_type=std_logic lab=node_b_g0}
C {lab_pin.sym} 1280 1200 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=Mbh0 W=0.42 L=0.15 nf=1 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 0 {name=l114 sig_type=std_logic lab=node_b_g0}
C {lab_pin.sym} 1660 1200 0 0 {name=l115 sig_type=std_logic lab=bit5}
C {lab_pin.sym} 1700 1170 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1200 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=Mbs0 W=0.42 L=0.15 nf=1 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l118 sig_type=std_logic lab=node_b_g0}
C {lab_pin.sym} 2080 1200 0 0 {name=l119 sig_type=std_logic lab=bit5}
C {lab_pin.sym} 2120 1230 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1200 0 0 {name=Mbc1 W=0.5 L=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1170 0 0 {name=l122 sig_type=std_logic lab=node_b_g1}
C {lab_pin.sym} 2500 1200 0 0 {name=l123 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 2540 1230 0 0 {name=l124 sig_type=std_logic lab=node_b_g1}
C {lab_pin.sym} 2540 1200 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1200 0 0 {name=Mbh1 W=0.42 L=0.15 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1230 0 0 {name=l126 sig_type=std_logic lab=node_b_g1}
C {lab_pin.sym} 2920 1200 0 0 {name=l127 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 2960 1170 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2960 1200 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1200 0 0 {name=Mbs1 W=0.42 L=0.15 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 1170 0 0 {name=l130 sig_type=std_logic lab=node_b_g1}
C {lab_pin.sym} 3340 1200 0 0 {name=l131 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 3380 1230 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 1200 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3780 1200 0 0 {name=Mbc2 W=0.5 L=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 1170 0 0 {name=l134 sig_type=std_logic lab=node_b_g2}
C {lab_pin.sym} 3760 1200 0 0 {name=l135 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 3800 1230 0 0 {name=l136 sig_type=std_logic lab=node_b_g2}
C {lab_pin.sym} 3800 1200 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1200 0 0 {name=Mbh2 W=0.42 L=0.15 nf=1 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1230 0 0 {name=l138 sig_type=std_logic lab=node_b_g2}
C {lab_pin.sym} 4180 1200 0 0 {name=l139 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 4220 1170 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 1200 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4620 1200 0 0 {name=Mbs2 W=0.42 L=0.15 nf=1 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4640 1170 0 0 {name=l142 sig_type=std_logic lab=node_b_g2}
C {lab_pin.sym} 4600 1200 0 0 {name=l143 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 4640 1230 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4640 1200 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5040 1200 0 0 {name=Mbc3 W=0.5 L=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5060 1170 0 0 {name=l146 sig_type=std_logic lab=node_b_g3}
C {lab_pin.sym} 5020 1200 0 0 {name=l147 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 5060 1230 0 0 {name=l148 sig_type=std_logic lab=node_b_g3}
C {lab_pin.sym} 5060 1200 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5460 1200 0 0 {name=Mbh3 W=0.42 L=0.15 nf=1 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5480 1230 0 0 {name=l150 sig_type=std_logic lab=node_b_g3}
C {lab_pin.sym} 5440 1200 0 0 {name=l151 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 5480 1170 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5480 1200 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5880 1200 0 0 {name=Mbs3 W=0.42 L=0.15 nf=1 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5900 1170 0 0 {name=l154 sig_type=std_logic lab=node_b_g3}
C {lab_pin.sym} 5860 1200 0 0 {name=l155 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 5900 1230 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5900 1200 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1200 0 0 {name=Mbc4 W=0.5 L=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 1170 0 0 {name=l158 sig_type=std_logic lab=node_b_g4}
C {lab_pin.sym} 6280 1200 0 0 {name=l159 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 6320 1230 0 0 {name=l160 sig_type=std_logic lab=node_b_g4}
C {lab_pin.sym} 6320 1200 0 0 {name=l161 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6720 1200 0 0 {name=Mbh4 W=0.42 L=0.15 nf=1 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6740 1230 0 0 {name=l162 sig_type=std_logic lab=node_b_g4}
C {lab_pin.sym} 6700 1200 0 0 {name=l163 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 6740 1170 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6740 1200 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7140 1200 0 0 {name=Mbs4 W=0.42 L=0.15 nf=1 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7160 1170 0 0 {name=l166 sig_type=std_logic lab=node_b_g4}
C {lab_pin.sym} 7120 1200 0 0 {name=l167 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 7160 1230 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7160 1200 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7560 1200 0 0 {name=Mbc5 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7580 1170 0 0 {name=l170 sig_type=std_logic lab=node_b_g5}
C {lab_pin.sym} 7540 1200 0 0 {name=l171 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 7580 1230 0 0 {name=l172 sig_type=std_logic lab=node_b_g5}
C {lab_pin.sym} 7580 1200 0 0 {name=l173 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7980 1200 0 0 {name=Mbh5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8000 1230 0 0 {name=l174 sig_type=std_logic lab=node_b_g5}
C {lab_pin.sym} 7960 1200 0 0 {name=l175 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 8000 1170 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8000 1200 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8400 1200 0 0 {name=Mbs5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8420 1170 0 0 {name=l178 sig_type=std_logic lab=node_b_g5}
C {lab_pin.sym} 8380 1200 0 0 {name=l179 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 8420 1230 0 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8420 1200 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8820 1200 0 0 {name=Mbc6 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8840 1170 0 0 {name=l182 sig_type=std_logic lab=node_b_g6}
C {lab_pin.sym} 8800 1200 0 0 {name=l183 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 8840 1230 0 0 {name=l184 sig_type=std_logic lab=node_b_g6}
C {lab_pin.sym} 8840 1200 0 0 {name=l185 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 9240 1200 0 0 {name=Mbh6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9260 1230 0 0 {name=l186 sig_type=std_logic lab=node_b_g6}
C {lab_pin.sym} 9220 1200 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9260 1170 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 9260 1200 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 9660 1200 0 0 {name=Mbs6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9680 1170 0 0 {name=l190 sig_type=std_logic lab=node_b_g6}
C {lab_pin.sym} 9640 1200 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9680 1230 0 0 {name=l192 sig_type=std_logic lab=vss}
C {lab_pin.sym} 9680 1200 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/parax_cap.sym} 10080 1200 0 0 {name=Cwb gnd=vss value=4f m=1}
C {lab_pin.sym} 10080 1190 0 0 {name=l194 sig_type=std_logic lab=node_b}
C {sky130_fd_pr/pfet_01v8.sym} 10500 1200 0 0 {name=Mbxp W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10520 1230 0 0 {name=l195 sig_type=std_logic lab=node_b_x}
C {lab_pin.sym} 10480 1200 0 0 {name=l196 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 10520 1170 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 10520 1200 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 10920 1200 0 0 {name=Mbxn W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 10940 1170 0 0 {name=l199 sig_type=std_logic lab=node_b_x}
C {lab_pin.sym} 10900 1200 0 0 {name=l200 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 10940 1230 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 10940 1200 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 11340 1200 0 0 {name=Mbyp W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11360 1230 0 0 {name=l203 sig_type=std_logic lab=node_b_y}
C {lab_pin.sym} 11320 1200 0 0 {name=l204 sig_type=std_logic lab=node_b_x}
C {lab_pin.sym} 11360 1170 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 11360 1200 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 11760 1200 0 0 {name=Mbyn W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11780 1170 0 0 {name=l207 sig_type=std_logic lab=node_b_y}
C {lab_pin.sym} 11740 1200 0 0 {name=l208 sig_type=std_logic lab=node_b_x}
C {lab_pin.sym} 11780 1230 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 11780 1200 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 12180 1200 0 0 {name=Mbzp W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12200 1230 0 0 {name=l211 sig_type=std_logic lab=line_b}
C {lab_pin.sym} 12160 1200 0 0 {name=l212 sig_type=std_logic lab=node_b_y}
C {lab_pin.sym} 12200 1170 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 12200 1200 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 12600 1200 0 0 {name=Mbzn W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 12620 1170 0 0 {name=l215 sig_type=std_logic lab=line_b}
C {lab_pin.sym} 12580 1200 0 0 {name=l216 sig_type=std_logic lab=node_b_y}
C {lab_pin.sym} 12620 1230 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 12620 1200 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mwp W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l301 sig_type=std_logic lab=node_w}
C {lab_pin.sym} -20 1800 0 0 {name=l302 sig_type=std_logic lab=line_b}
C {lab_pin.sym} 20 1770 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l304 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=Mwn W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1770 0 0 {name=l305 sig_type=std_logic lab=node_w_r}
C {lab_pin.sym} 400 1800 0 0 {name=l306 sig_type=std_logic lab=line_b}
C {lab_pin.sym} 440 1830 0 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1800 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 1800 0 0 {name=Rw L=0.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 840 1770 0 0 {name=l309 sig_type=std_logic lab=node_w}
C {lab_pin.sym} 840 1830 0 0 {name=l310 sig_type=std_logic lab=node_w_r}
C {lab_pin.sym} 820 1800 0 0 {name=l311 sig_type=std_logic lab=vss}
C {devices/parax_cap.sym} 1260 1800 0 0 {name=Cww gnd=vss value=4f m=1}
C {lab_pin.sym} 1260 1790 0 0 {name=l312 sig_type=std_logic lab=node_w}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1800 0 0 {name=Mwxp W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1830 0 0 {name=l313 sig_type=std_logic lab=node_w_x}
C {lab_pin.sym} 1660 1800 0 0 {name=l314 sig_type=std_logic lab=node_w}
C {lab_pin.sym} 1700 1770 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1800 0 0 {name=l316 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1800 0 0 {name=Mwxn W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l317 sig_type=std_logic lab=node_w_x}
C {lab_pin.sym} 2080 1800 0 0 {name=l318 sig_type=std_logic lab=node_w}
C {lab_pin.sym} 2120 1830 0 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1800 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sky130_stdcells/nand2_1.sym} 0 2400 0 0 {name=xmask VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2380 0 0 {name=l321 sig_type=std_logic lab=ref_line}
C {lab_pin.sym} -60 2420 0 0 {name=l322 sig_type=std_logic lab=enable}
C {lab_pin.sym} 60 2400 0 0 {name=l323 sig_type=std_logic lab=mask_n}
C {sky130_fd_pr/pfet_01v8.sym} 420 2400 0 0 {name=Mlate0p W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2430 0 0 {name=l324 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 400 2400 0 0 {name=l325 sig_type=std_logic lab=mask_n}
C {lab_pin.sym} 440 2370 0 0 {name=l326 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2400 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 2400 0 0 {name=Mlate1p W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2430 0 0 {name=l328 sig_type=std_logic lab=late_m}
C {lab_pin.sym} 820 2400 0 0 {name=l329 sig_type=std_logic lab=node_w_x}
C {lab_pin.sym} 860 2370 0 0 {name=l330 sig_type=std_logic lab=late_s}
C {lab_pin.sym} 860 2400 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2400 0 0 {name=Mlate0n W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 0 {name=l332 sig_type=std_logic lab=late_m}
C {lab_pin.sym} 1240 2400 0 0 {name=l333 sig_type=std_logic lab=node_w_x}
C {lab_pin.sym} 1280 2430 0 0 {name=l334 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2400 0 0 {name=l335 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2400 0 0 {name=Mlate1n W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 0 {name=l336 sig_type=std_logic lab=late_m}
C {lab_pin.sym} 1660 2400 0 0 {name=l337 sig_type=std_logic lab=mask_n}
C {lab_pin.sym} 1700 2430 0 0 {name=l338 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2400 0 0 {name=l339 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2400 0 0 {name=Mgate0p W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2430 0 0 {name=l340 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 2080 2400 0 0 {name=l341 sig_type=std_logic lab=line_b}
C {lab_pin.sym} 2120 2370 0 0 {name=l342 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2400 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 2400 0 0 {name=Mgate1p W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 2430 0 0 {name=l344 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 2500 2400 0 0 {name=l345 sig_type=std_logic lab=late_m}
C {lab_pin.sym} 2540 2370 0 0 {name=l346 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 2400 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2400 0 0 {name=Mgate0n W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 2370 0 0 {name=l348 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 2920 2400 0 0 {name=l349 sig_type=std_logic lab=line_b}
C {lab_pin.sym} 2960 2430 0 0 {name=l350 sig_type=std_logic lab=gate_x}
C {lab_pin.sym} 2960 2400 0 0 {name=l351 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3360 2400 0 0 {name=Mgate1n W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 2370 0 0 {name=l352 sig_type=std_logic lab=gate_x}
C {lab_pin.sym} 3340 2400 0 0 {name=l353 sig_type=std_logic lab=late_m}
C {lab_pin.sym} 3380 2430 0 0 {name=l354 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 2400 0 0 {name=l355 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3780 2400 0 0 {name=Moutp W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 2430 0 0 {name=l356 sig_type=std_logic lab=inj}
C {lab_pin.sym} 3760 2400 0 0 {name=l357 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 3800 2370 0 0 {name=l358 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 2400 0 0 {name=l359 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 2400 0 0 {name=Moutn W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 2370 0 0 {name=l360 sig_type=std_logic lab=inj}
C {lab_pin.sym} 4180 2400 0 0 {name=l361 sig_type=std_logic lab=inj_n}
C {lab_pin.sym} 4220 2430 0 0 {name=l362 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 2400 0 0 {name=l363 sig_type=std_logic lab=vss}
C {devices/parax_cap.sym} 4620 2400 0 0 {name=Cw3 gnd=vss value=2f m=1}
C {lab_pin.sym} 4620 2390 0 0 {name=l364 sig_type=std_logic lab=inj_n}
