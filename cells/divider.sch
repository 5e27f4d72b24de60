v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
divider.sch    TSPC divide by 6, 7 or 8 with retimed output
----------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -40 -80 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} 200 -80 0 0 {name=p3 lab=clk}
C {ipin.sym} 320 -80 0 0 {name=p4 lab=nsel1}
C {ipin.sym} 440 -80 0 0 {name=p5 lab=nsel0}
C {ipin.sym} 560 -80 0 0 {name=p6 lab=rst}
C {opin.sym} 680 -80 0 0 {name=p7 lab=div}
T {----------------------------------------------------------------
Clock buffer
----------------------------------------------------------------} -40 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MCKN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 2 0 {name=l8 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 250 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l11 sig_type=std_logic lab=clk}
T {small input, light load on the tap} -40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=MCKP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 250 2 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 220 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 220 0 0 {name=l15 sig_type=std_logic lab=clk}
T {2x nmos for a centred threshold} 260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MCKN2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 2 0 {name=l16 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 250 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 220 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 220 0 0 {name=l19 sig_type=std_logic lab=ckb}
T {drives 20 clocked gates under 50 ps} 560 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=MCKP2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 250 2 0 {name=l21 sig_type=std_logic lab=ck}
C {lab_pin.sym} 920 220 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 220 0 0 {name=l23 sig_type=std_logic lab=ckb}
T {2x nmos for equal edges} 860 270 0 0 0.2 0.2 {}
C {parax_cap.sym} 1200 220 0 0 {name=CW1 gnd=vss value=5f m=1}
C {lab_pin.sym} 1200 210 2 0 {name=l24 sig_type=std_logic lab=ck}
T {wire estimate} 1160 270 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Modulus select
----------------------------------------------------------------} -40 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MSN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 2 0 {name=l25 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 20 730 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 700 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l28 sig_type=std_logic lab=nsel1}
T {static control, minimum size} -40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MSN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 2 0 {name=l29 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 320 730 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 700 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 700 0 0 {name=l32 sig_type=std_logic lab=nsel0}
T {static control, minimum size} 260 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MSP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 730 2 0 {name=l34 sig_type=std_logic lab=sel6mid}
C {lab_pin.sym} 620 700 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 700 0 0 {name=l36 sig_type=std_logic lab=nsel1}
T {static control, minimum size} 560 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MSP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 2 0 {name=l37 sig_type=std_logic lab=sel6mid}
C {lab_pin.sym} 920 730 2 0 {name=l38 sig_type=std_logic lab=sel6}
C {lab_pin.sym} 920 700 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 700 0 0 {name=l40 sig_type=std_logic lab=nsel0}
T {static control, minimum size} 860 750 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Feedback gate
----------------------------------------------------------------} -40 1000 0 0 0.3 0.3 {}
T {d1 = not (rst or q3 and (q4 or sel6) or q4 and nsel1). rst clears the count synchronously,
so it must stay high for at least five clk cycles.} -40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=MFN1 W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1150 2 0 {name=l41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 1210 2 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1180 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1180 0 0 {name=l44 sig_type=std_logic lab=rst}
T {synchronous clear, not timing critical} -40 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1180 0 0 {name=MFN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1150 2 0 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 1210 2 0 {name=l46 sig_type=std_logic lab=fn1}
C {lab_pin.sym} 320 1180 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1180 0 0 {name=l48 sig_type=std_logic lab=q3}
T {2-stack pull-down} 260 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1180 0 0 {name=MFN3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1150 2 0 {name=l49 sig_type=std_logic lab=fn1}
C {lab_pin.sym} 620 1210 2 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1180 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1180 0 0 {name=l52 sig_type=std_logic lab=q4}
T {2-stack pull-down} 560 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1180 0 0 {name=MFN4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1150 2 0 {name=l53 sig_type=std_logic lab=fn1}
C {lab_pin.sym} 920 1210 2 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1180 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1180 0 0 {name=l56 sig_type=std_logic lab=sel6}
T {2-stack pull-down} 860 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1180 0 0 {name=MFN5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1150 2 0 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 1210 2 0 {name=l58 sig_type=std_logic lab=fn2}
C {lab_pin.sym} 1220 1180 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1180 0 0 {name=l60 sig_type=std_logic lab=q4}
T {2-stack pull-down} 1160 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1180 0 0 {name=MFN6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1150 2 0 {name=l61 sig_type=std_logic lab=fn2}
C {lab_pin.sym} 1520 1210 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1180 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1180 0 0 {name=l64 sig_type=std_logic lab=nsel1}
T {2-stack pull-down} 1460 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1180 0 0 {name=MFP1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1150 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1210 2 0 {name=l66 sig_type=std_logic lab=fp1}
C {lab_pin.sym} 1820 1180 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1180 0 0 {name=l68 sig_type=std_logic lab=rst}
T {4-stack pull-up} 1760 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1180 0 0 {name=MFP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1150 2 0 {name=l69 sig_type=std_logic lab=fp1}
C {lab_pin.sym} 2120 1210 2 0 {name=l70 sig_type=std_logic lab=fp2}
C {lab_pin.sym} 2120 1180 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1180 0 0 {name=l72 sig_type=std_logic lab=q3}
T {4-stack pull-up} 2060 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1480 0 0 {name=MFP3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1450 2 0 {name=l73 sig_type=std_logic lab=fp1}
C {lab_pin.sym} 20 1510 2 0 {name=l74 sig_type=std_logic lab=fp3}
C {lab_pin.sym} 20 1480 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1480 0 0 {name=l76 sig_type=std_logic lab=q4}
T {4-stack pull-up} -40 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1480 0 0 {name=MFP4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1450 2 0 {name=l77 sig_type=std_logic lab=fp3}
C {lab_pin.sym} 320 1510 2 0 {name=l78 sig_type=std_logic lab=fp2}
C {lab_pin.sym} 320 1480 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1480 0 0 {name=l80 sig_type=std_logic lab=sel6}
T {4-stack pull-up} 260 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1480 0 0 {name=MFP5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1450 2 0 {name=l81 sig_type=std_logic lab=fp2}
C {lab_pin.sym} 620 1510 2 0 {name=l82 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 1480 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1480 0 0 {name=l84 sig_type=std_logic lab=q4}
T {4-stack pull-up} 560 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1480 0 0 {name=MFP6 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1450 2 0 {name=l85 sig_type=std_logic lab=fp2}
C {lab_pin.sym} 920 1510 2 0 {name=l86 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 1480 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1480 0 0 {name=l88 sig_type=std_logic lab=nsel1}
T {4-stack pull-up} 860 1530 0 0 0.2 0.2 {}
C {parax_cap.sym} 1200 1480 0 0 {name=CW2 gnd=vss value=1f m=1}
C {lab_pin.sym} 1200 1470 2 0 {name=l89 sig_type=std_logic lab=d1}
T {wire estimate} 1160 1530 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Flop 1
----------------------------------------------------------------} -40 1780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1960 0 0 {name=MF1P1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1930 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1990 2 0 {name=l91 sig_type=std_logic lab=up1}
C {lab_pin.sym} 20 1960 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1960 0 0 {name=l93 sig_type=std_logic lab=d1}
T {input stage, 2-stack pull-up} -40 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1960 0 0 {name=MF1P2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1930 2 0 {name=l94 sig_type=std_logic lab=up1}
C {lab_pin.sym} 320 1990 2 0 {name=l95 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 1960 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1960 0 0 {name=l97 sig_type=std_logic lab=ck}
T {input stage, 2-stack pull-up} 260 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1960 0 0 {name=MF1N1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1930 2 0 {name=l98 sig_type=std_logic lab=a1}
C {lab_pin.sym} 620 1990 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1960 2 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1960 0 0 {name=l101 sig_type=std_logic lab=d1}
T {input stage pull-down} 560 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1960 0 0 {name=MF1P3 W=0.7 L=0.15 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1930 2 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1990 2 0 {name=l103 sig_type=std_logic lab=b1}
C {lab_pin.sym} 920 1960 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1960 0 0 {name=l105 sig_type=std_logic lab=ck}
T {precharge, half a period to settle} 860 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1960 0 0 {name=MF1N2 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1930 2 0 {name=l106 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 1990 2 0 {name=l107 sig_type=std_logic lab=evaluate1}
C {lab_pin.sym} 1220 1960 2 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1960 0 0 {name=l109 sig_type=std_logic lab=a1}
T {fast evaluate keeps the glitch on qb small} 1160 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1960 0 0 {name=MF1N3 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1930 2 0 {name=l110 sig_type=std_logic lab=evaluate1}
C {lab_pin.sym} 1520 1990 2 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1960 2 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1960 0 0 {name=l113 sig_type=std_logic lab=ck}
T {fast evaluate keeps the glitch on qb small} 1460 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1960 0 0 {name=MF1P4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1930 2 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1990 2 0 {name=l115 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1820 1960 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1960 0 0 {name=l117 sig_type=std_logic lab=b1}
T {output latch pull-up} 1760 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1960 0 0 {name=MF1N4 W=0.8 L=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1930 2 0 {name=l118 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 2120 1990 2 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1960 2 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1960 0 0 {name=l121 sig_type=std_logic lab=ck}
T {clock at the rail end to cut charge sharing} 2060 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2260 0 0 {name=MF1N5 W=0.8 L=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2230 2 0 {name=l122 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 20 2290 2 0 {name=l123 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 20 2260 2 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2260 0 0 {name=l125 sig_type=std_logic lab=b1}
T {output latch pull-down} -40 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2260 0 0 {name=MF1N6 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2230 2 0 {name=l126 sig_type=std_logic lab=q1}
C {lab_pin.sym} 320 2290 2 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2260 2 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2260 0 0 {name=l129 sig_type=std_logic lab=qb1}
T {static output, two flop loads} 260 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2260 0 0 {name=MF1P6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2230 2 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2290 2 0 {name=l131 sig_type=std_logic lab=q1}
C {lab_pin.sym} 620 2260 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2260 0 0 {name=l133 sig_type=std_logic lab=qb1}
T {static output, two flop loads} 560 2310 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Flop 2
----------------------------------------------------------------} -40 2560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2740 0 0 {name=MF2P1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2710 2 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2770 2 0 {name=l135 sig_type=std_logic lab=up2}
C {lab_pin.sym} 20 2740 2 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2740 0 0 {name=l137 sig_type=std_logic lab=q1}
T {input stage, 2-stack pull-up} -40 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2740 0 0 {name=MF2P2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2710 2 0 {name=l138 sig_type=std_logic lab=up2}
C {lab_pin.sym} 320 2770 2 0 {name=l139 sig_type=std_logic lab=a2}
C {lab_pin.sym} 320 2740 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2740 0 0 {name=l141 sig_type=std_logic lab=ck}
T {input stage, 2-stack pull-up} 260 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2740 0 0 {name=MF2N1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2710 2 0 {name=l142 sig_type=std_logic lab=a2}
C {lab_pin.sym} 620 2770 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2740 2 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2740 0 0 {name=l145 sig_type=std_logic lab=q1}
T {input stage pull-down} 560 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2740 0 0 {name=MF2P3 W=0.7 L=0.15 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2710 2 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2770 2 0 {name=l147 sig_type=std_logic lab=b2}
C {lab_pin.sym} 920 2740 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2740 0 0 {name=l149 sig_type=std_logic lab=ck}
T {precharge, half a period to settle} 860 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2740 0 0 {name=MF2N2 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2710 2 0 {name=l150 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 2770 2 0 {name=l151 sig_type=std_logic lab=evaluate2}
C {lab_pin.sym} 1220 2740 2 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2740 0 0 {name=l153 sig_type=std_logic lab=a2}
T {fast evaluate keeps the glitch on qb small} 1160 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2740 0 0 {name=MF2N3 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2710 2 0 {name=l154 sig_type=std_logic lab=evaluate2}
C {lab_pin.sym} 1520 2770 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2740 2 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2740 0 0 {name=l157 sig_type=std_logic lab=ck}
T {fast evaluate keeps the glitch on qb small} 1460 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2740 0 0 {name=MF2P4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2710 2 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2770 2 0 {name=l159 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1820 2740 2 0 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 2740 0 0 {name=l161 sig_type=std_logic lab=b2}
T {output latch pull-up} 1760 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2740 0 0 {name=MF2N4 W=0.8 L=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2710 2 0 {name=l162 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 2120 2770 2 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 2740 2 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 2740 0 0 {name=l165 sig_type=std_logic lab=ck}
T {clock at the rail end to cut charge sharing} 2060 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3040 0 0 {name=MF2N5 W=0.8 L=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3010 2 0 {name=l166 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 20 3070 2 0 {name=l167 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 20 3040 2 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3040 0 0 {name=l169 sig_type=std_logic lab=b2}
T {output latch pull-down} -40 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3040 0 0 {name=MF2N6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3010 2 0 {name=l170 sig_type=std_logic lab=q2}
C {lab_pin.sym} 320 3070 2 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3040 2 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3040 0 0 {name=l173 sig_type=std_logic lab=qb2}
T {static output, one flop load} 260 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3040 0 0 {name=MF2P6 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3010 2 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3070 2 0 {name=l175 sig_type=std_logic lab=q2}
C {lab_pin.sym} 620 3040 2 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3040 0 0 {name=l177 sig_type=std_logic lab=qb2}
T {static output, one flop load} 560 3090 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Flop 3
----------------------------------------------------------------} -40 3340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3520 0 0 {name=MF3P1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3490 2 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3550 2 0 {name=l179 sig_type=std_logic lab=up3}
C {lab_pin.sym} 20 3520 2 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3520 0 0 {name=l181 sig_type=std_logic lab=q2}
T {input stage, 2-stack pull-up} -40 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3520 0 0 {name=MF3P2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3490 2 0 {name=l182 sig_type=std_logic lab=up3}
C {lab_pin.sym} 320 3550 2 0 {name=l183 sig_type=std_logic lab=a3}
C {lab_pin.sym} 320 3520 2 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 3520 0 0 {name=l185 sig_type=std_logic lab=ck}
T {input stage, 2-stack pull-up} 260 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3520 0 0 {name=MF3N1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3490 2 0 {name=l186 sig_type=std_logic lab=a3}
C {lab_pin.sym} 620 3550 2 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 3520 2 0 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 3520 0 0 {name=l189 sig_type=std_logic lab=q2}
T {input stage pull-down} 560 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3520 0 0 {name=MF3P3 W=0.7 L=0.15 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3490 2 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 3550 2 0 {name=l191 sig_type=std_logic lab=b3}
C {lab_pin.sym} 920 3520 2 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 3520 0 0 {name=l193 sig_type=std_logic lab=ck}
T {precharge, half a period to settle} 860 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3520 0 0 {name=MF3N2 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3490 2 0 {name=l194 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1220 3550 2 0 {name=l195 sig_type=std_logic lab=evaluate3}
C {lab_pin.sym} 1220 3520 2 0 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 3520 0 0 {name=l197 sig_type=std_logic lab=a3}
T {fast evaluate keeps the glitch on qb small} 1160 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3520 0 0 {name=MF3N3 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3490 2 0 {name=l198 sig_type=std_logic lab=evaluate3}
C {lab_pin.sym} 1520 3550 2 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 3520 2 0 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 3520 0 0 {name=l201 sig_type=std_logic lab=ck}
T {fast evaluate keeps the glitch on qb small} 1460 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3520 0 0 {name=MF3P4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3490 2 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 3550 2 0 {name=l203 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 1820 3520 2 0 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 3520 0 0 {name=l205 sig_type=std_logic lab=b3}
T {output latch pull-up} 1760 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3520 0 0 {name=MF3N4 W=0.8 L=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3490 2 0 {name=l206 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 2120 3550 2 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3520 2 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 3520 0 0 {name=l209 sig_type=std_logic lab=ck}
T {clock at the rail end to cut charge sharing} 2060 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3820 0 0 {name=MF3N5 W=0.8 L=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3790 2 0 {name=l210 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 20 3850 2 0 {name=l211 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 20 3820 2 0 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3820 0 0 {name=l213 sig_type=std_logic lab=b3}
T {output latch pull-down} -40 3870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3820 0 0 {name=MF3N6 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3790 2 0 {name=l214 sig_type=std_logic lab=q3}
C {lab_pin.sym} 320 3850 2 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3820 2 0 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3820 0 0 {name=l217 sig_type=std_logic lab=qb3}
T {static output, flop and gate loads} 260 3870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3820 0 0 {name=MF3P6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3790 2 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3850 2 0 {name=l219 sig_type=std_logic lab=q3}
C {lab_pin.sym} 620 3820 2 0 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3820 0 0 {name=l221 sig_type=std_logic lab=qb3}
T {static output, flop and gate loads} 560 3870 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Flop 4
----------------------------------------------------------------} -40 4120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4300 0 0 {name=MF4P1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4270 2 0 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4330 2 0 {name=l223 sig_type=std_logic lab=up4}
C {lab_pin.sym} 20 4300 2 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 4300 0 0 {name=l225 sig_type=std_logic lab=q3}
T {input stage, 2-stack pull-up} -40 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 4300 0 0 {name=MF4P2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4270 2 0 {name=l226 sig_type=std_logic lab=up4}
C {lab_pin.sym} 320 4330 2 0 {name=l227 sig_type=std_logic lab=a4}
C {lab_pin.sym} 320 4300 2 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 4300 0 0 {name=l229 sig_type=std_logic lab=ck}
T {input stage, 2-stack pull-up} 260 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4300 0 0 {name=MF4N1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4270 2 0 {name=l230 sig_type=std_logic lab=a4}
C {lab_pin.sym} 620 4330 2 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 4300 2 0 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 4300 0 0 {name=l233 sig_type=std_logic lab=q3}
T {input stage pull-down} 560 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 4300 0 0 {name=MF4P3 W=0.7 L=0.15 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4270 2 0 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 4330 2 0 {name=l235 sig_type=std_logic lab=b4}
C {lab_pin.sym} 920 4300 2 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 4300 0 0 {name=l237 sig_type=std_logic lab=ck}
T {precharge, half a period to settle} 860 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4300 0 0 {name=MF4N2 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 4270 2 0 {name=l238 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1220 4330 2 0 {name=l239 sig_type=std_logic lab=evaluate4}
C {lab_pin.sym} 1220 4300 2 0 {name=l240 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 4300 0 0 {name=l241 sig_type=std_logic lab=a4}
T {fast evaluate keeps the glitch on qb small} 1160 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 4300 0 0 {name=MF4N3 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 4270 2 0 {name=l242 sig_type=std_logic lab=evaluate4}
C {lab_pin.sym} 1520 4330 2 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 4300 2 0 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 4300 0 0 {name=l245 sig_type=std_logic lab=ck}
T {fast evaluate keeps the glitch on qb small} 1460 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4300 0 0 {name=MF4P4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4270 2 0 {name=l246 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 4330 2 0 {name=l247 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 1820 4300 2 0 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 4300 0 0 {name=l249 sig_type=std_logic lab=b4}
T {output latch pull-up} 1760 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 4300 0 0 {name=MF4N4 W=0.8 L=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 4270 2 0 {name=l250 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 2120 4330 2 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 4300 2 0 {name=l252 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 4300 0 0 {name=l253 sig_type=std_logic lab=ck}
T {clock at the rail end to cut charge sharing} 2060 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4600 0 0 {name=MF4N5 W=0.8 L=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4570 2 0 {name=l254 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 20 4630 2 0 {name=l255 sig_type=std_logic lab=hold4}
C {lab_pin.sym} 20 4600 2 0 {name=l256 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 4600 0 0 {name=l257 sig_type=std_logic lab=b4}
T {output latch pull-down} -40 4650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 4600 0 0 {name=MF4N6 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 4570 2 0 {name=l258 sig_type=std_logic lab=q4}
C {lab_pin.sym} 320 4630 2 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 4600 2 0 {name=l260 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 4600 0 0 {name=l261 sig_type=std_logic lab=qb4}
T {static output, gate loads} 260 4650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 4600 0 0 {name=MF4P6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4570 2 0 {name=l262 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 4630 2 0 {name=l263 sig_type=std_logic lab=q4}
C {lab_pin.sym} 620 4600 2 0 {name=l264 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 4600 0 0 {name=l265 sig_type=std_logic lab=qb4}
T {static output, gate loads} 560 4650 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Retiming flop
----------------------------------------------------------------} -40 4900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5080 0 0 {name=MF5P1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5050 2 0 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5110 2 0 {name=l267 sig_type=std_logic lab=up5}
C {lab_pin.sym} 20 5080 2 0 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 5080 0 0 {name=l269 sig_type=std_logic lab=q1}
T {input stage, 2-stack pull-up} -40 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 5080 0 0 {name=MF5P2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5050 2 0 {name=l270 sig_type=std_logic lab=up5}
C {lab_pin.sym} 320 5110 2 0 {name=l271 sig_type=std_logic lab=a5}
C {lab_pin.sym} 320 5080 2 0 {name=l272 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 5080 0 0 {name=l273 sig_type=std_logic lab=ck}
T {input stage, 2-stack pull-up} 260 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 5080 0 0 {name=MF5N1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 5050 2 0 {name=l274 sig_type=std_logic lab=a5}
C {lab_pin.sym} 620 5110 2 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 5080 2 0 {name=l276 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 5080 0 0 {name=l277 sig_type=std_logic lab=q1}
T {input stage pull-down} 560 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 5080 0 0 {name=MF5P3 W=0.7 L=0.15 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 5050 2 0 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 5110 2 0 {name=l279 sig_type=std_logic lab=b5}
C {lab_pin.sym} 920 5080 2 0 {name=l280 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 5080 0 0 {name=l281 sig_type=std_logic lab=ck}
T {precharge, half a period to settle} 860 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 5080 0 0 {name=MF5N2 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 5050 2 0 {name=l282 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1220 5110 2 0 {name=l283 sig_type=std_logic lab=evaluate5}
C {lab_pin.sym} 1220 5080 2 0 {name=l284 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 5080 0 0 {name=l285 sig_type=std_logic lab=a5}
T {fast evaluate keeps the glitch on qb small} 1160 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 5080 0 0 {name=MF5N3 W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 5050 2 0 {name=l286 sig_type=std_logic lab=evaluate5}
C {lab_pin.sym} 1520 5110 2 0 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 5080 2 0 {name=l288 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 5080 0 0 {name=l289 sig_type=std_logic lab=ck}
T {fast evaluate keeps the glitch on qb small} 1460 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 5080 0 0 {name=MF5P4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 5050 2 0 {name=l290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 5110 2 0 {name=l291 sig_type=std_logic lab=qb5}
C {lab_pin.sym} 1820 5080 2 0 {name=l292 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 5080 0 0 {name=l293 sig_type=std_logic lab=b5}
T {output latch pull-up} 1760 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 5080 0 0 {name=MF5N4 W=0.8 L=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 5050 2 0 {name=l294 sig_type=std_logic lab=hold5}
C {lab_pin.sym} 2120 5110 2 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 5080 2 0 {name=l296 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 5080 0 0 {name=l297 sig_type=std_logic lab=ck}
T {clock at the rail end to cut charge sharing} 2060 5130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5380 0 0 {name=MF5N5 W=0.8 L=0.15 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5350 2 0 {name=l298 sig_type=std_logic lab=qb5}
C {lab_pin.sym} 20 5410 2 0 {name=l299 sig_type=std_logic lab=hold5}
C {lab_pin.sym} 20 5380 2 0 {name=l300 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 5380 0 0 {name=l301 sig_type=std_logic lab=b5}
T {output latch pull-down} -40 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 5380 0 0 {name=MF5N6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 5350 2 0 {name=l302 sig_type=std_logic lab=div}
C {lab_pin.sym} 320 5410 2 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 5380 2 0 {name=l304 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 5380 0 0 {name=l305 sig_type=std_logic lab=qb5}
T {drives a kit flip-flop clock and 10 fF} 260 5430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 5380 0 0 {name=MF5P6 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 5350 2 0 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 5410 2 0 {name=l307 sig_type=std_logic lab=div}
C {lab_pin.sym} 620 5380 2 0 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 5380 0 0 {name=l309 sig_type=std_logic lab=qb5}
T {drives a kit flip-flop clock and 10 fF} 560 5430 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Wire loads
----------------------------------------------------------------} -40 5680 0 0 0.3 0.3 {}
C {parax_cap.sym} 0 5860 0 0 {name=CW3 gnd=vss value=1f m=1}
C {lab_pin.sym} 0 5850 2 0 {name=l310 sig_type=std_logic lab=q1}
T {wire estimate} -40 5910 0 0 0.2 0.2 {}
C {parax_cap.sym} 300 5860 0 0 {name=CW4 gnd=vss value=1f m=1}
C {lab_pin.sym} 300 5850 2 0 {name=l311 sig_type=std_logic lab=q3}
T {wire estimate} 260 5910 0 0 0.2 0.2 {}
C {parax_cap.sym} 600 5860 0 0 {name=CW5 gnd=vss value=1f m=1}
C {lab_pin.sym} 600 5850 2 0 {name=l312 sig_type=std_logic lab=q4}
T {wire estimate} 560 5910 0 0 0.2 0.2 {}
C {parax_cap.sym} 900 5860 0 0 {name=CW6 gnd=vss value=10f m=1}
C {lab_pin.sym} 900 5850 2 0 {name=l313 sig_type=std_logic lab=div}
T {wire estimate} 860 5910 0 0 0.2 0.2 {}
