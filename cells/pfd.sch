v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch    tristate phase detector with arbiter
------------------------------------------------------------} -40 -200 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 40 0 0 {name=p3 lab=ref}
C {ipin.sym} -200 60 0 0 {name=p4 lab=div}
C {ipin.sym} -200 80 0 0 {name=p11 lab=div_rst}
C {opin.sym} -100 0 0 0 {name=p5 lab=up}
C {opin.sym} -100 20 0 0 {name=p6 lab=upb}
C {opin.sym} -100 40 0 0 {name=p7 lab=dn}
C {opin.sym} -100 60 0 0 {name=p8 lab=dnb}
C {opin.sym} -100 80 0 0 {name=p9 lab=lead}
C {opin.sym} -100 100 0 0 {name=p10 lab=wide}
T {Phase flops and delayed reset} 0 -60 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 100 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 10 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 10 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 10 20 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 190 -20 0 0 {name=l4 lab=qup}
C {sky130_stdcells/dfrtp_1.sym} 100 150 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 10 130 0 0 {name=l5 lab=div}
C {lab_pin.sym} 10 150 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 10 170 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 190 130 0 0 {name=l8 lab=qdn}
C {sky130_stdcells/a221oi_2.sym} 400 80 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 0 0 0 {name=l9 lab=qup}
C {lab_pin.sym} 320 40 0 0 {name=l10 lab=qdn}
C {lab_pin.sym} 320 80 0 0 {name=l11 lab=up}
C {lab_pin.sym} 320 120 0 0 {name=l12 lab=dn}
C {lab_pin.sym} 480 80 0 0 {name=l13 lab=rstb}
C {lab_pin.sym} 320 160 0 0 {name=l118 lab=held}
T {held on C1 keeps both flops in reset with the divider. One gate as before, so the reset pulse gains no stage.} 340 170 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 400 220 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 220 0 0 {name=l119 lab=div_rst}
C {lab_pin.sym} 440 220 0 0 {name=l120 lab=held}
T {div_rst falls only a flop's clock-to-output after the reference edge that clears it. The delay keeps the reset past the flops' removal time there.} 340 240 0 0 0.2 0.2 {}
T {Reset is released only after up or dn has fallen, because a kit flop given a shorter reset sets itself again.} 340 100 0 0 0.2 0.2 {}
T {Pump drivers} 0 300 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 300 0 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 0 0 0 {name=l14 lab=qup}
C {lab_pin.sym} 340 0 0 0 {name=l15 lab=upq}
T {keeps the flop outputs lightly loaded} 240 40 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 300 150 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 150 0 0 {name=l16 lab=qdn}
C {lab_pin.sym} 340 150 0 0 {name=l17 lab=dnq}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MU1 W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l18 lab=upqi}
C {lab_pin.sym} -20 500 0 0 {name=l19 lab=upq}
C {lab_pin.sym} 20 530 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l21 lab=vss}
T {first stage at half the driver} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MU2 W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l22 lab=upqi}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=upq}
C {lab_pin.sym} 20 370 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l25 lab=vdd}
T {first stage at half the driver} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 500 0 0 {name=MU3 W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 470 0 0 {name=l26 lab=up}
C {lab_pin.sym} 130 500 0 0 {name=l27 lab=upqi}
C {lab_pin.sym} 170 530 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 170 500 0 0 {name=l29 lab=vss}
T {sized for the steering gates and the arbiter} 190 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 400 0 0 {name=MU4 W=4.0 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 430 0 0 {name=l30 lab=up}
C {lab_pin.sym} 130 400 0 0 {name=l31 lab=upqi}
C {lab_pin.sym} 170 370 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 170 400 0 0 {name=l33 lab=vdd}
T {drives the steering gates} 190 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MU5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l34 lab=upq}
C {lab_pin.sym} -20 700 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 730 0 0 {name=l36 lab=upqt}
C {lab_pin.sym} 20 700 0 0 {name=l37 lab=vss}
T {always-on pass gate, sized so outb crosses out near mid-supply} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MU6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l38 lab=upqt}
C {lab_pin.sym} -20 600 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l40 lab=upq}
C {lab_pin.sym} 20 600 0 0 {name=l41 lab=vdd}
T {pass gate, p side} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 700 0 0 {name=MU7 W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 670 0 0 {name=l42 lab=upb}
C {lab_pin.sym} 130 700 0 0 {name=l43 lab=upqt}
C {lab_pin.sym} 170 730 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 170 700 0 0 {name=l45 lab=vss}
T {sized for the steering gates and the arbiter} 190 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 600 0 0 {name=MU8 W=4.0 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 630 0 0 {name=l46 lab=upb}
C {lab_pin.sym} 130 600 0 0 {name=l47 lab=upqt}
C {lab_pin.sym} 170 570 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 170 600 0 0 {name=l49 lab=vdd}
T {sized for the steering gates and the arbiter} 190 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MD1 W=1.0 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l50 lab=dnqi}
C {lab_pin.sym} 480 500 0 0 {name=l51 lab=dnq}
C {lab_pin.sym} 520 530 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 520 500 0 0 {name=l53 lab=vss}
T {first stage at half the driver} 540 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MD2 W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l54 lab=dnqi}
C {lab_pin.sym} 480 400 0 0 {name=l55 lab=dnq}
C {lab_pin.sym} 520 370 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 520 400 0 0 {name=l57 lab=vdd}
T {first stage at half the driver} 540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 500 0 0 {name=MD3 W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 470 0 0 {name=l58 lab=dn}
C {lab_pin.sym} 630 500 0 0 {name=l59 lab=dnqi}
C {lab_pin.sym} 670 530 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 670 500 0 0 {name=l61 lab=vss}
T {sized for the steering gates and the arbiter} 690 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 400 0 0 {name=MD4 W=4.0 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 430 0 0 {name=l62 lab=dn}
C {lab_pin.sym} 630 400 0 0 {name=l63 lab=dnqi}
C {lab_pin.sym} 670 370 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 670 400 0 0 {name=l65 lab=vdd}
T {drives the steering gates} 690 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MD5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l66 lab=dnq}
C {lab_pin.sym} 480 700 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 520 730 0 0 {name=l68 lab=dnqt}
C {lab_pin.sym} 520 700 0 0 {name=l69 lab=vss}
T {always-on pass gate, sized so outb crosses out near mid-supply} 540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MD6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l70 lab=dnqt}
C {lab_pin.sym} 480 600 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 570 0 0 {name=l72 lab=dnq}
C {lab_pin.sym} 520 600 0 0 {name=l73 lab=vdd}
T {pass gate, p side} 540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 700 0 0 {name=MD7 W=2.0 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 670 0 0 {name=l74 lab=dnb}
C {lab_pin.sym} 630 700 0 0 {name=l75 lab=dnqt}
C {lab_pin.sym} 670 730 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 670 700 0 0 {name=l77 lab=vss}
T {sized for the steering gates and the arbiter} 690 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 600 0 0 {name=MD8 W=4.0 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 630 0 0 {name=l78 lab=dnb}
C {lab_pin.sym} 630 600 0 0 {name=l79 lab=dnqt}
C {lab_pin.sym} 670 570 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 670 600 0 0 {name=l81 lab=vdd}
T {sized for the steering gates and the arbiter} 690 590 0 0 0.2 0.2 {}
T {Arbiter on the driven outputs} 1100 -60 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 1200 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -20 0 0 {name=l82 lab=up}
C {lab_pin.sym} 1140 20 0 0 {name=l83 lab=arbdn}
C {lab_pin.sym} 1260 0 0 0 {name=l84 lab=arbup}
C {sky130_stdcells/nand2_1.sym} 1200 150 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 130 0 0 {name=l85 lab=dn}
C {lab_pin.sym} 1140 170 0 0 {name=l86 lab=arbup}
C {lab_pin.sym} 1260 150 0 0 {name=l87 lab=arbdn}
T {equal loads on both latch nodes} 1140 190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1400 0 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 0 0 0 {name=l88 lab=arbup}
C {lab_pin.sym} 1440 0 0 0 {name=l89 lab=upfirst}
C {sky130_stdcells/inv_1.sym} 1400 150 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 150 0 0 {name=l90 lab=arbdn}
C {lab_pin.sym} 1440 150 0 0 {name=l91 lab=dnfirst}
T {Wide window} 1100 300 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 1200 400 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 380 0 0 {name=l92 lab=upq}
C {lab_pin.sym} 1140 420 0 0 {name=l93 lab=dnq}
C {lab_pin.sym} 1260 400 0 0 {name=l94 lab=idle}
C {sky130_stdcells/dlygate4sd3_1.sym} 1350 400 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1310 400 0 0 {name=l95 lab=idle}
C {lab_pin.sym} 1390 400 0 0 {name=l96 lab=idled1}
C {sky130_stdcells/dlygate4sd1_1.sym} 1500 400 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 400 0 0 {name=l97 lab=idled1}
C {lab_pin.sym} 1540 400 0 0 {name=l98 lab=idled2}
C {sky130_stdcells/inv_1.sym} 1650 400 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1610 400 0 0 {name=l99 lab=idled2}
C {lab_pin.sym} 1690 400 0 0 {name=l100 lab=late}
T {late is high once a flop has waited about 0.6 ns} 1590 440 0 0 0.2 0.2 {}
T {Held comparison} 1100 550 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 1200 650 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 630 0 0 {name=l101 lab=up}
C {lab_pin.sym} 1140 670 0 0 {name=l102 lab=dn}
C {lab_pin.sym} 1260 650 0 0 {name=l103 lab=both}
C {sky130_stdcells/buf_1.sym} 1350 650 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1310 650 0 0 {name=l104 lab=both}
C {lab_pin.sym} 1390 650 0 0 {name=l105 lab=capture}
T {capture after the arbiter has resolved and before up and dn fall} 1290 690 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1550 650 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 640 0 0 {name=l106 lab=capture}
C {lab_pin.sym} 1460 660 0 0 {name=l107 lab=dnfirst}
C {lab_pin.sym} 1640 640 0 0 {name=l108 lab=lead}
C {sky130_stdcells/dfxtp_1.sym} 1550 800 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1460 790 0 0 {name=l109 lab=capture}
C {lab_pin.sym} 1460 810 0 0 {name=l110 lab=late}
C {lab_pin.sym} 1640 790 0 0 {name=l111 lab=wide}
C {parax_cap.sym} 1900 0 0 0 {name=Cw1 gnd=vss value=2f m=1}
C {lab_pin.sym} 1900 -10 0 0 {name=l112 lab=up}
T {wire estimate} 1915 -5 0 0 0.2 0.2 {}
C {parax_cap.sym} 1900 80 0 0 {name=Cw2 gnd=vss value=2f m=1}
C {lab_pin.sym} 1900 70 0 0 {name=l113 lab=upb}
T {wire estimate} 1915 75 0 0 0.2 0.2 {}
C {parax_cap.sym} 1900 160 0 0 {name=Cw3 gnd=vss value=2f m=1}
C {lab_pin.sym} 1900 150 0 0 {name=l114 lab=dn}
T {wire estimate} 1915 155 0 0 0.2 0.2 {}
C {parax_cap.sym} 1900 240 0 0 {name=Cw4 gnd=vss value=2f m=1}
C {lab_pin.sym} 1900 230 0 0 {name=l115 lab=dnb}
T {wire estimate} 1915 235 0 0 0.2 0.2 {}
C {parax_cap.sym} 1900 320 0 0 {name=Cw5 gnd=vss value=2f m=1}
C {lab_pin.sym} 1900 310 0 0 {name=l116 lab=rstb}
T {wire estimate} 1915 315 0 0 0.2 0.2 {}
C {parax_cap.sym} 1900 400 0 0 {name=Cw6 gnd=vss value=2f m=1}
C {lab_pin.sym} 1900 390 0 0 {name=l117 lab=capture}
T {wire estimate} 1915 395 0 0 0.2 0.2 {}
