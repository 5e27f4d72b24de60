v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
charge_pump.sch    current-steering pump with replica amplifier
------------------------------------------------------------} -40 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 40 0 0 {name=p3 lab=up}
C {ipin.sym} -200 60 0 0 {name=p4 lab=upb}
C {ipin.sym} -200 80 0 0 {name=p5 lab=dn}
C {ipin.sym} -200 100 0 0 {name=p6 lab=dnb}
C {ipin.sym} -200 120 0 0 {name=p7 lab=cp_en}
C {ipin.sym} -200 140 0 0 {name=p8 lab=nsel1}
C {ipin.sym} -200 160 0 0 {name=p9 lab=nsel0}
C {iopin.sym} -200 180 0 0 {name=p10 lab=ibias}
C {iopin.sym} -200 200 0 0 {name=p11 lab=vctrl}
T {Bias mirrors} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 W=16 L=2 nf=1 mult=3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {three units take the 10 uA sink, gate near vdd - 1.12 V} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MB2 W=16 L=2 nf=1 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {unit pmos, long for output resistance} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MB3 W=2 L=4 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} -20 350 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 380 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 350 0 0 {name=l12 lab=vss}
T {unit nmos, long for output resistance} 40 340 0 0 0.2 0.2 {}
T {Up current, 3.33 uA a unit} 400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MU1 W=16 L=2 nf=1 mult=6 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=pu}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vdd}
T {unit pmos, long for output resistance} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MU2 W=16 L=2 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 180 0 0 {name=l17 lab=pu1}
C {lab_pin.sym} 380 150 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 420 120 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 150 0 0 {name=l20 lab=vdd}
T {unit pmos, long for output resistance} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MU3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 280 0 0 {name=l21 lab=pu}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=nsel0b}
C {lab_pin.sym} 420 220 0 0 {name=l23 lab=pu1}
C {lab_pin.sym} 420 250 0 0 {name=l24 lab=vdd}
T {unit select, drop under 10 mV} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MU4 W=16 L=2 nf=1 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l25 lab=pu2}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 420 370 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vdd}
T {unit pmos, long for output resistance} 440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MU5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l29 lab=pu}
C {lab_pin.sym} 380 500 0 0 {name=l30 lab=nsel1b}
C {lab_pin.sym} 420 470 0 0 {name=l31 lab=pu2}
C {lab_pin.sym} 420 500 0 0 {name=l32 lab=vdd}
T {unit select, drop under 10 mV} 440 490 0 0 0.2 0.2 {}
T {Down current, 3.33 uA a unit} 800 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MD1 W=2 L=4 nf=1 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=nd}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vss}
T {unit nmos, long for output resistance} 840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MD2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l37 lab=nd1}
C {lab_pin.sym} 780 150 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 820 180 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 150 0 0 {name=l40 lab=vss}
T {unit nmos, long for output resistance} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MD3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l41 lab=nd}
C {lab_pin.sym} 780 250 0 0 {name=l42 lab=nsel0}
C {lab_pin.sym} 820 280 0 0 {name=l43 lab=nd1}
C {lab_pin.sym} 820 250 0 0 {name=l44 lab=vss}
T {unit select, drop under 10 mV} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MD4 W=2 L=4 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l45 lab=nd2}
C {lab_pin.sym} 780 400 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 820 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l48 lab=vss}
T {unit nmos, long for output resistance} 840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MD5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l49 lab=nd}
C {lab_pin.sym} 780 500 0 0 {name=l50 lab=nsel1}
C {lab_pin.sym} 820 530 0 0 {name=l51 lab=nd2}
C {lab_pin.sym} 820 500 0 0 {name=l52 lab=vss}
T {unit select, drop under 10 mV} 840 490 0 0 0.2 0.2 {}
T {Steering and hold} 1200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MS1N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l53 lab=pu}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=up}
C {lab_pin.sym} 1220 30 0 0 {name=l55 lab=pout}
C {lab_pin.sym} 1220 0 0 0 {name=l56 lab=vss}
T {to vctrl while up is high} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 0 0 0 {name=MS1P W=7 L=0.35 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 30 0 0 {name=l57 lab=pout}
C {lab_pin.sym} 1330 0 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 1370 -30 0 0 {name=l59 lab=pu}
C {lab_pin.sym} 1370 0 0 0 {name=l60 lab=vdd}
T {transmission gate, 40 mV at 45 uA} 1390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 120 0 0 {name=MS2N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l61 lab=pout}
C {lab_pin.sym} 1180 120 0 0 {name=l62 lab=cp_en}
C {lab_pin.sym} 1220 150 0 0 {name=l63 lab=vctrl}
C {lab_pin.sym} 1220 120 0 0 {name=l64 lab=vss}
T {static enable, kept off the timed path} 1240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 120 0 0 {name=MS2P W=7 L=0.35 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 150 0 0 {name=l65 lab=vctrl}
C {lab_pin.sym} 1330 120 0 0 {name=l66 lab=cp_enb}
C {lab_pin.sym} 1370 90 0 0 {name=l67 lab=pout}
C {lab_pin.sym} 1370 120 0 0 {name=l68 lab=vdd}
T {transmission gate, 40 mV at 45 uA} 1390 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 240 0 0 {name=MS3N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l69 lab=pu}
C {lab_pin.sym} 1180 240 0 0 {name=l70 lab=upb}
C {lab_pin.sym} 1220 270 0 0 {name=l71 lab=pdump}
C {lab_pin.sym} 1220 240 0 0 {name=l72 lab=vss}
T {transmission gate, 40 mV at 45 uA} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 240 0 0 {name=MS3P W=7 L=0.35 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 270 0 0 {name=l73 lab=pdump}
C {lab_pin.sym} 1330 240 0 0 {name=l74 lab=up}
C {lab_pin.sym} 1370 210 0 0 {name=l75 lab=pu}
C {lab_pin.sym} 1370 240 0 0 {name=l76 lab=vdd}
T {transmission gate, 40 mV at 45 uA} 1390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 360 0 0 {name=MS4N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l77 lab=pdump}
C {lab_pin.sym} 1180 360 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1220 390 0 0 {name=l79 lab=dump}
C {lab_pin.sym} 1220 360 0 0 {name=l80 lab=vss}
T {matches the enable drop} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 360 0 0 {name=MS4P W=7 L=0.35 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 390 0 0 {name=l81 lab=dump}
C {lab_pin.sym} 1330 360 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1370 330 0 0 {name=l83 lab=pdump}
C {lab_pin.sym} 1370 360 0 0 {name=l84 lab=vdd}
T {transmission gate, 40 mV at 45 uA} 1390 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 480 0 0 {name=MS5N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l85 lab=pu}
C {lab_pin.sym} 1180 480 0 0 {name=l86 lab=cp_enb}
C {lab_pin.sym} 1220 510 0 0 {name=l87 lab=dump}
C {lab_pin.sym} 1220 480 0 0 {name=l88 lab=vss}
T {hold} 1240 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 480 0 0 {name=MS5P W=7 L=0.35 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 510 0 0 {name=l89 lab=dump}
C {lab_pin.sym} 1330 480 0 0 {name=l90 lab=cp_en}
C {lab_pin.sym} 1370 450 0 0 {name=l91 lab=pu}
C {lab_pin.sym} 1370 480 0 0 {name=l92 lab=vdd}
T {transmission gate, 40 mV at 45 uA} 1390 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MS6N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l93 lab=nd}
C {lab_pin.sym} 1580 0 0 0 {name=l94 lab=dn}
C {lab_pin.sym} 1620 30 0 0 {name=l95 lab=nout}
C {lab_pin.sym} 1620 0 0 0 {name=l96 lab=vss}
T {from vctrl while dn is high} 1640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 0 0 0 {name=MS6P W=7 L=0.35 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 30 0 0 {name=l97 lab=nout}
C {lab_pin.sym} 1730 0 0 0 {name=l98 lab=dnb}
C {lab_pin.sym} 1770 -30 0 0 {name=l99 lab=nd}
C {lab_pin.sym} 1770 0 0 0 {name=l100 lab=vdd}
T {transmission gate, 40 mV at 45 uA} 1790 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 120 0 0 {name=MS7N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 90 0 0 {name=l101 lab=nout}
C {lab_pin.sym} 1580 120 0 0 {name=l102 lab=cp_en}
C {lab_pin.sym} 1620 150 0 0 {name=l103 lab=vctrl}
C {lab_pin.sym} 1620 120 0 0 {name=l104 lab=vss}
T {transmission gate, 40 mV at 45 uA} 1640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 120 0 0 {name=MS7P W=7 L=0.35 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 150 0 0 {name=l105 lab=vctrl}
C {lab_pin.sym} 1730 120 0 0 {name=l106 lab=cp_enb}
C {lab_pin.sym} 1770 90 0 0 {name=l107 lab=nout}
C {lab_pin.sym} 1770 120 0 0 {name=l108 lab=vdd}
T {transmission gate, 40 mV at 45 uA} 1790 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 240 0 0 {name=MS8N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l109 lab=nd}
C {lab_pin.sym} 1580 240 0 0 {name=l110 lab=dnb}
C {lab_pin.sym} 1620 270 0 0 {name=l111 lab=ndump}
C {lab_pin.sym} 1620 240 0 0 {name=l112 lab=vss}
T {transmission gate, 40 mV at 45 uA} 1640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 240 0 0 {name=MS8P W=7 L=0.35 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 270 0 0 {name=l113 lab=ndump}
C {lab_pin.sym} 1730 240 0 0 {name=l114 lab=dn}
C {lab_pin.sym} 1770 210 0 0 {name=l115 lab=nd}
C {lab_pin.sym} 1770 240 0 0 {name=l116 lab=vdd}
T {transmission gate, 40 mV at 45 uA} 1790 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 360 0 0 {name=MS9N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l117 lab=ndump}
C {lab_pin.sym} 1580 360 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1620 390 0 0 {name=l119 lab=dump}
C {lab_pin.sym} 1620 360 0 0 {name=l120 lab=vss}
T {transmission gate, 40 mV at 45 uA} 1640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 360 0 0 {name=MS9P W=7 L=0.35 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 390 0 0 {name=l121 lab=dump}
C {lab_pin.sym} 1730 360 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1770 330 0 0 {name=l123 lab=ndump}
C {lab_pin.sym} 1770 360 0 0 {name=l124 lab=vdd}
T {transmission gate, 40 mV at 45 uA} 1790 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 480 0 0 {name=MS10N W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l125 lab=nd}
C {lab_pin.sym} 1580 480 0 0 {name=l126 lab=cp_enb}
C {lab_pin.sym} 1620 510 0 0 {name=l127 lab=dump}
C {lab_pin.sym} 1620 480 0 0 {name=l128 lab=vss}
T {transmission gate, 40 mV at 45 uA} 1640 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 480 0 0 {name=MS10P W=7 L=0.35 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 510 0 0 {name=l129 lab=dump}
C {lab_pin.sym} 1730 480 0 0 {name=l130 lab=cp_en}
C {lab_pin.sym} 1770 450 0 0 {name=l131 lab=nd}
C {lab_pin.sym} 1770 480 0 0 {name=l132 lab=vdd}
T {transmission gate, 40 mV at 45 uA} 1790 470 0 0 0.2 0.2 {}
T {Control inverters} 1200 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MI1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l133 lab=cp_enb}
C {lab_pin.sym} 1180 600 0 0 {name=l134 lab=cp_en}
C {lab_pin.sym} 1220 570 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l136 lab=vdd}
T {minimum inverter, static control} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l137 lab=cp_enb}
C {lab_pin.sym} 1180 700 0 0 {name=l138 lab=cp_en}
C {lab_pin.sym} 1220 730 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l140 lab=vss}
T {minimum inverter, static control} 1240 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 600 0 0 {name=MI3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 630 0 0 {name=l141 lab=nsel0b}
C {lab_pin.sym} 1430 600 0 0 {name=l142 lab=nsel0}
C {lab_pin.sym} 1470 570 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1470 600 0 0 {name=l144 lab=vdd}
T {minimum inverter, static control} 1490 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 700 0 0 {name=MI4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 670 0 0 {name=l145 lab=nsel0b}
C {lab_pin.sym} 1430 700 0 0 {name=l146 lab=nsel0}
C {lab_pin.sym} 1470 730 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1470 700 0 0 {name=l148 lab=vss}
T {minimum inverter, static control} 1490 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MI5 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 630 0 0 {name=l149 lab=nsel1b}
C {lab_pin.sym} 1680 600 0 0 {name=l150 lab=nsel1}
C {lab_pin.sym} 1720 570 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1720 600 0 0 {name=l152 lab=vdd}
T {minimum inverter, static control} 1740 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=MI6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 670 0 0 {name=l153 lab=nsel1b}
C {lab_pin.sym} 1680 700 0 0 {name=l154 lab=nsel1}
C {lab_pin.sym} 1720 730 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1720 700 0 0 {name=l156 lab=vss}
T {minimum inverter, static control} 1740 690 0 0 0.2 0.2 {}
T {Replica amplifier on the dump node} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MA1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l157 lab=an1}
C {lab_pin.sym} -20 1100 0 0 {name=l158 lab=vctrl}
C {lab_pin.sym} 20 1130 0 0 {name=l159 lab=atn}
C {lab_pin.sym} 20 1100 0 0 {name=l160 lab=vss}
T {low-threshold pair, works up to 1.3 V} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 1100 0 0 {name=MA2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 1070 0 0 {name=l161 lab=dump}
C {lab_pin.sym} 230 1100 0 0 {name=l162 lab=dump}
C {lab_pin.sym} 270 1130 0 0 {name=l163 lab=atn}
C {lab_pin.sym} 270 1100 0 0 {name=l164 lab=vss}
T {matched to its pair} 290 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1250 0 0 {name=MA3 W=2 L=4 nf=1 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 1220 0 0 {name=l165 lab=atn}
C {lab_pin.sym} 100 1250 0 0 {name=l166 lab=nbias}
C {lab_pin.sym} 140 1280 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 140 1250 0 0 {name=l168 lab=vss}
T {20 uA tail for a fast dump node} 160 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MA4 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l169 lab=an1}
C {lab_pin.sym} -20 1000 0 0 {name=l170 lab=an1}
C {lab_pin.sym} 20 970 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l172 lab=vdd}
T {low-threshold loads keep the pair out of triode at 1.3 V} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 1000 0 0 {name=MA5 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 1030 0 0 {name=l173 lab=dump}
C {lab_pin.sym} 230 1000 0 0 {name=l174 lab=an1}
C {lab_pin.sym} 270 970 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 270 1000 0 0 {name=l176 lab=vdd}
T {matched to its pair} 290 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1100 0 0 {name=MA6 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l177 lab=ap1}
C {lab_pin.sym} 580 1100 0 0 {name=l178 lab=vctrl}
C {lab_pin.sym} 620 1070 0 0 {name=l179 lab=atp}
C {lab_pin.sym} 620 1100 0 0 {name=l180 lab=atp}
T {takes over near 0.5 V where the n pair runs out} 640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 1100 0 0 {name=MA7 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 1130 0 0 {name=l181 lab=dump}
C {lab_pin.sym} 830 1100 0 0 {name=l182 lab=dump}
C {lab_pin.sym} 870 1070 0 0 {name=l183 lab=atp}
C {lab_pin.sym} 870 1100 0 0 {name=l184 lab=atp}
T {matched to its pair} 890 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 950 0 0 {name=MA8 W=16 L=2 nf=1 mult=6 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 980 0 0 {name=l185 lab=atp}
C {lab_pin.sym} 700 950 0 0 {name=l186 lab=ibias}
C {lab_pin.sym} 740 920 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 740 950 0 0 {name=l188 lab=vdd}
T {20 uA tail for a fast dump node} 760 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1250 0 0 {name=MA9 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l189 lab=ap1}
C {lab_pin.sym} 580 1250 0 0 {name=l190 lab=ap1}
C {lab_pin.sym} 620 1280 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 620 1250 0 0 {name=l192 lab=vss}
T {matched to its pair} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 1250 0 0 {name=MA10 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 1220 0 0 {name=l193 lab=dump}
C {lab_pin.sym} 830 1250 0 0 {name=l194 lab=ap1}
C {lab_pin.sym} 870 1280 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 870 1250 0 0 {name=l196 lab=vss}
T {matched to its pair} 890 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1100 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l197 lab=dump}
C {lab_pin.sym} 1100 1130 0 0 {name=l198 lab=vss}
T {holds dump through each pulse} 1120 1090 0 0 0.2 0.2 {}
C {parax_cap.sym} 1400 900 0 0 {name=Cw1 gnd=vss value=3f m=1}
C {lab_pin.sym} 1400 890 0 0 {name=l199 lab=pu}
T {wire estimate} 1415 895 0 0 0.2 0.2 {}
C {parax_cap.sym} 1400 980 0 0 {name=Cw2 gnd=vss value=3f m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l200 lab=nd}
T {wire estimate} 1415 975 0 0 0.2 0.2 {}
C {parax_cap.sym} 1400 1060 0 0 {name=Cw3 gnd=vss value=3f m=1}
C {lab_pin.sym} 1400 1050 0 0 {name=l201 lab=dump}
T {wire estimate} 1415 1055 0 0 0.2 0.2 {}
C {parax_cap.sym} 1400 1140 0 0 {name=Cw4 gnd=vss value=3f m=1}
C {lab_pin.sym} 1400 1130 0 0 {name=l202 lab=vctrl}
T {wire estimate} 1415 1135 0 0 0.2 0.2 {}
