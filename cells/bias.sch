v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias.sch    resistor-defined bias currents and preset references
----------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -40 -80 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} 200 -80 0 0 {name=p3 lab=en}
C {opin.sym} 320 -80 0 0 {name=p4 lab=ibias_cp}
C {opin.sym} 440 -80 0 0 {name=p5 lab=ibias_vtoi}
C {opin.sym} 560 -80 0 0 {name=p6 lab=ibias_pg}
C {opin.sym} 680 -80 0 0 {name=p7 lab=vmid}
C {opin.sym} 800 -80 0 0 {name=p8 lab=vlow}
T {----------------------------------------------------------------
Enable
----------------------------------------------------------------} -40 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MEN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 2 0 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 250 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l12 sig_type=std_logic lab=en}
T {static control, minimum size} -40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=MEP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 250 2 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 220 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 220 0 0 {name=l16 sig_type=std_logic lab=en}
T {static control, 2x nmos} 260 270 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Reference voltage, 8/17 of vdd
----------------------------------------------------------------} -40 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MEP2 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 730 2 0 {name=l18 sig_type=std_logic lab=reftop}
C {lab_pin.sym} 20 700 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l20 sig_type=std_logic lab=enb}
T {switch, 2 uA, drop about 2 mV} -40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 700 0 0 {name=RREF1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 2 0 {name=l21 sig_type=std_logic lab=reftop}
C {lab_pin.sym} 300 730 2 0 {name=l22 sig_type=std_logic lab=refchain1}
C {lab_pin.sym} 280 700 0 0 {name=l23 sig_type=std_logic lab=vss}
T {9:8 matched units} 260 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=RREF2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 2 0 {name=l24 sig_type=std_logic lab=refchain1}
C {lab_pin.sym} 600 730 2 0 {name=l25 sig_type=std_logic lab=refchain2}
C {lab_pin.sym} 580 700 0 0 {name=l26 sig_type=std_logic lab=vss}
T {9:8 matched units} 560 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 700 0 0 {name=RREF3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 670 2 0 {name=l27 sig_type=std_logic lab=refchain2}
C {lab_pin.sym} 900 730 2 0 {name=l28 sig_type=std_logic lab=refchain3}
C {lab_pin.sym} 880 700 0 0 {name=l29 sig_type=std_logic lab=vss}
T {9:8 matched units} 860 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=RREF4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 670 2 0 {name=l30 sig_type=std_logic lab=refchain3}
C {lab_pin.sym} 1200 730 2 0 {name=l31 sig_type=std_logic lab=refchain4}
C {lab_pin.sym} 1180 700 0 0 {name=l32 sig_type=std_logic lab=vss}
T {9:8 matched units} 1160 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 700 0 0 {name=RREF5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 670 2 0 {name=l33 sig_type=std_logic lab=refchain4}
C {lab_pin.sym} 1500 730 2 0 {name=l34 sig_type=std_logic lab=refchain5}
C {lab_pin.sym} 1480 700 0 0 {name=l35 sig_type=std_logic lab=vss}
T {9:8 matched units} 1460 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 700 0 0 {name=RREF6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 670 2 0 {name=l36 sig_type=std_logic lab=refchain5}
C {lab_pin.sym} 1800 730 2 0 {name=l37 sig_type=std_logic lab=refchain6}
C {lab_pin.sym} 1780 700 0 0 {name=l38 sig_type=std_logic lab=vss}
T {9:8 matched units} 1760 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 700 0 0 {name=RREF7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 670 2 0 {name=l39 sig_type=std_logic lab=refchain6}
C {lab_pin.sym} 2100 730 2 0 {name=l40 sig_type=std_logic lab=refchain7}
C {lab_pin.sym} 2080 700 0 0 {name=l41 sig_type=std_logic lab=vss}
T {9:8 matched units} 2060 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RREF8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 2 0 {name=l42 sig_type=std_logic lab=refchain7}
C {lab_pin.sym} 0 1030 2 0 {name=l43 sig_type=std_logic lab=refchain8}
C {lab_pin.sym} -20 1000 0 0 {name=l44 sig_type=std_logic lab=vss}
T {9:8 matched units} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=RREF9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 970 2 0 {name=l45 sig_type=std_logic lab=refchain8}
C {lab_pin.sym} 300 1030 2 0 {name=l46 sig_type=std_logic lab=vref}
C {lab_pin.sym} 280 1000 0 0 {name=l47 sig_type=std_logic lab=vss}
T {9:8 matched units} 260 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=RREF10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 2 0 {name=l48 sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 1030 2 0 {name=l49 sig_type=std_logic lab=refchain10}
C {lab_pin.sym} 580 1000 0 0 {name=l50 sig_type=std_logic lab=vss}
T {9:8 matched units} 560 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1000 0 0 {name=RREF11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 970 2 0 {name=l51 sig_type=std_logic lab=refchain10}
C {lab_pin.sym} 900 1030 2 0 {name=l52 sig_type=std_logic lab=refchain11}
C {lab_pin.sym} 880 1000 0 0 {name=l53 sig_type=std_logic lab=vss}
T {9:8 matched units} 860 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=RREF12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 970 2 0 {name=l54 sig_type=std_logic lab=refchain11}
C {lab_pin.sym} 1200 1030 2 0 {name=l55 sig_type=std_logic lab=refchain12}
C {lab_pin.sym} 1180 1000 0 0 {name=l56 sig_type=std_logic lab=vss}
T {9:8 matched units} 1160 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1000 0 0 {name=RREF13 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 970 2 0 {name=l57 sig_type=std_logic lab=refchain12}
C {lab_pin.sym} 1500 1030 2 0 {name=l58 sig_type=std_logic lab=refchain13}
C {lab_pin.sym} 1480 1000 0 0 {name=l59 sig_type=std_logic lab=vss}
T {9:8 matched units} 1460 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1000 0 0 {name=RREF14 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 970 2 0 {name=l60 sig_type=std_logic lab=refchain13}
C {lab_pin.sym} 1800 1030 2 0 {name=l61 sig_type=std_logic lab=refchain14}
C {lab_pin.sym} 1780 1000 0 0 {name=l62 sig_type=std_logic lab=vss}
T {9:8 matched units} 1760 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1000 0 0 {name=RREF15 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 970 2 0 {name=l63 sig_type=std_logic lab=refchain14}
C {lab_pin.sym} 2100 1030 2 0 {name=l64 sig_type=std_logic lab=refchain15}
C {lab_pin.sym} 2080 1000 0 0 {name=l65 sig_type=std_logic lab=vss}
T {9:8 matched units} 2060 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RREF16 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1270 2 0 {name=l66 sig_type=std_logic lab=refchain15}
C {lab_pin.sym} 0 1330 2 0 {name=l67 sig_type=std_logic lab=refchain16}
C {lab_pin.sym} -20 1300 0 0 {name=l68 sig_type=std_logic lab=vss}
T {9:8 matched units} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1300 0 0 {name=RREF17 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1270 2 0 {name=l69 sig_type=std_logic lab=refchain16}
C {lab_pin.sym} 300 1330 2 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1300 0 0 {name=l71 sig_type=std_logic lab=vss}
T {9:8 matched units} 260 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=CREF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1270 2 0 {name=l72 sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 1330 2 0 {name=l73 sig_type=std_logic lab=vss}
T {filters supply noise on vref} 560 1350 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Reference current, 9/17 of vdd across 7 loop filter units
----------------------------------------------------------------} -40 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1780 0 0 {name=RSET1 L=26.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1750 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1810 2 0 {name=l75 sig_type=std_logic lab=setchain1}
C {lab_pin.sym} -20 1780 0 0 {name=l76 sig_type=std_logic lab=vss}
T {same unit as the 13.2 k filter resistor} -40 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 1780 0 0 {name=RSET2 L=26.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1750 2 0 {name=l77 sig_type=std_logic lab=setchain1}
C {lab_pin.sym} 300 1810 2 0 {name=l78 sig_type=std_logic lab=setchain2}
C {lab_pin.sym} 280 1780 0 0 {name=l79 sig_type=std_logic lab=vss}
T {same unit as the 13.2 k filter resistor} 260 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 1780 0 0 {name=RSET3 L=26.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1750 2 0 {name=l80 sig_type=std_logic lab=setchain2}
C {lab_pin.sym} 600 1810 2 0 {name=l81 sig_type=std_logic lab=setchain3}
C {lab_pin.sym} 580 1780 0 0 {name=l82 sig_type=std_logic lab=vss}
T {same unit as the 13.2 k filter resistor} 560 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 1780 0 0 {name=RSET4 L=26.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 1750 2 0 {name=l83 sig_type=std_logic lab=setchain3}
C {lab_pin.sym} 900 1810 2 0 {name=l84 sig_type=std_logic lab=setchain4}
C {lab_pin.sym} 880 1780 0 0 {name=l85 sig_type=std_logic lab=vss}
T {same unit as the 13.2 k filter resistor} 860 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1780 0 0 {name=RSET5 L=26.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1750 2 0 {name=l86 sig_type=std_logic lab=setchain4}
C {lab_pin.sym} 1200 1810 2 0 {name=l87 sig_type=std_logic lab=setchain5}
C {lab_pin.sym} 1180 1780 0 0 {name=l88 sig_type=std_logic lab=vss}
T {same unit as the 13.2 k filter resistor} 1160 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 1780 0 0 {name=RSET6 L=26.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1750 2 0 {name=l89 sig_type=std_logic lab=setchain5}
C {lab_pin.sym} 1500 1810 2 0 {name=l90 sig_type=std_logic lab=setchain6}
C {lab_pin.sym} 1480 1780 0 0 {name=l91 sig_type=std_logic lab=vss}
T {same unit as the 13.2 k filter resistor} 1460 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 1780 0 0 {name=RSET7 L=26.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1750 2 0 {name=l92 sig_type=std_logic lab=setchain6}
C {lab_pin.sym} 1800 1810 2 0 {name=l93 sig_type=std_logic lab=vset}
C {lab_pin.sym} 1780 1780 0 0 {name=l94 sig_type=std_logic lab=vss}
T {same unit as the 13.2 k filter resistor} 1760 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1780 0 0 {name=MREF W=3 L=3 nf=1 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1750 2 0 {name=l95 sig_type=std_logic lab=vset}
C {lab_pin.sym} 2120 1810 2 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1780 2 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1780 0 0 {name=l98 sig_type=std_logic lab=vbn}
T {mirror unit, long for output resistance} 2060 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 2080 0 0 {name=RZ L=26.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2050 2 0 {name=l99 sig_type=std_logic lab=vset}
C {lab_pin.sym} 0 2110 2 0 {name=l100 sig_type=std_logic lab=zero}
C {lab_pin.sym} -20 2080 0 0 {name=l101 sig_type=std_logic lab=vss}
T {above 1/gm of MREF, zero moves to the left} -40 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2080 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 2050 2 0 {name=l102 sig_type=std_logic lab=zero}
C {lab_pin.sym} 300 2110 2 0 {name=l103 sig_type=std_logic lab=vbn}
T {Miller compensation, about 0.5 pF} 260 2130 0 0 0.2 0.2 {}
C {parax_cap.sym} 600 2080 0 0 {name=CW1 gnd=vss value=5f m=1}
C {lab_pin.sym} 600 2070 2 0 {name=l104 sig_type=std_logic lab=vbn}
T {wire estimate} 560 2130 0 0 0.2 0.2 {}
C {parax_cap.sym} 900 2080 0 0 {name=CW2 gnd=vss value=5f m=1}
C {lab_pin.sym} 900 2070 2 0 {name=l105 sig_type=std_logic lab=vset}
T {wire estimate} 860 2130 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Error amplifier
----------------------------------------------------------------} -40 2380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MAN1 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 2 0 {name=l106 sig_type=std_logic lab=amp_diode}
C {lab_pin.sym} 20 2590 2 0 {name=l107 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 20 2560 2 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2560 0 0 {name=l109 sig_type=std_logic lab=vset}
T {input pair, weak inversion, low offset} -40 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2560 0 0 {name=MAN2 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2530 2 0 {name=l110 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 2590 2 0 {name=l111 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 320 2560 2 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2560 0 0 {name=l113 sig_type=std_logic lab=vref}
T {input pair, weak inversion, low offset} 260 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2560 0 0 {name=MAP1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2530 2 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2590 2 0 {name=l115 sig_type=std_logic lab=amp_diode}
C {lab_pin.sym} 620 2560 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2560 0 0 {name=l117 sig_type=std_logic lab=amp_diode}
T {load mirror, long for matching} 560 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2560 0 0 {name=MAP2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2530 2 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2590 2 0 {name=l119 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 2560 2 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2560 0 0 {name=l121 sig_type=std_logic lab=amp_diode}
T {load mirror, long for matching} 860 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2560 0 0 {name=MAN3 W=1.5 L=3 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2530 2 0 {name=l122 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 1220 2590 2 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2560 2 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2560 0 0 {name=l125 sig_type=std_logic lab=vbn}
T {half a mirror unit, 2.5 uA tail} 1160 2610 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Start-up and disable
----------------------------------------------------------------} -40 2860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3040 0 0 {name=MSP1 W=0.42 L=15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3010 2 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3070 2 0 {name=l127 sig_type=std_logic lab=startmid}
C {lab_pin.sym} 20 3040 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3040 0 0 {name=l129 sig_type=std_logic lab=enb}
T {weak pull-up, two in series for under 1 uA} -40 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3040 0 0 {name=MSP2 W=0.42 L=15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3010 2 0 {name=l130 sig_type=std_logic lab=startmid}
C {lab_pin.sym} 320 3070 2 0 {name=l131 sig_type=std_logic lab=start}
C {lab_pin.sym} 320 3040 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 3040 0 0 {name=l133 sig_type=std_logic lab=enb}
T {weak pull-up, two in series for under 1 uA} 260 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3040 0 0 {name=MSN1 W=3 L=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3010 2 0 {name=l134 sig_type=std_logic lab=start}
C {lab_pin.sym} 620 3070 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 3040 2 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 3040 0 0 {name=l137 sig_type=std_logic lab=vbn}
T {mirror unit, outpulls MSP1 once running} 560 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3040 0 0 {name=MSN2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3010 2 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 3070 2 0 {name=l139 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 3040 2 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 3040 0 0 {name=l141 sig_type=std_logic lab=start}
T {lifts vbn out of the zero-current state} 860 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3040 0 0 {name=MSN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3010 2 0 {name=l142 sig_type=std_logic lab=start}
C {lab_pin.sym} 1220 3070 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3040 2 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 3040 0 0 {name=l145 sig_type=std_logic lab=enb}
T {holds start-up off when disabled} 1160 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3040 0 0 {name=MDN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3010 2 0 {name=l146 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 3070 2 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 3040 2 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 3040 0 0 {name=l149 sig_type=std_logic lab=enb}
T {clears the mirrors when disabled} 1460 3090 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Output sinks
----------------------------------------------------------------} -40 3340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3520 0 0 {name=MOUT1 W=3 L=3 nf=1 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3490 2 0 {name=l150 sig_type=std_logic lab=ibias_cp}
C {lab_pin.sym} 20 3550 2 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3520 2 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3520 0 0 {name=l153 sig_type=std_logic lab=vbn}
T {10 uA, two units} -40 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3520 0 0 {name=MOUT2 W=3 L=3 nf=1 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3490 2 0 {name=l154 sig_type=std_logic lab=ibias_vtoi}
C {lab_pin.sym} 320 3550 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3520 2 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3520 0 0 {name=l157 sig_type=std_logic lab=vbn}
T {20 uA, four units} 260 3570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3520 0 0 {name=MOUT3 W=3 L=3 nf=1 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3490 2 0 {name=l158 sig_type=std_logic lab=ibias_pg}
C {lab_pin.sym} 620 3550 2 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 3520 2 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 3520 0 0 {name=l161 sig_type=std_logic lab=vbn}
T {20 uA, four units} 560 3570 0 0 0.2 0.2 {}
T {----------------------------------------------------------------
Preset references, vmid 0.5 and vlow 0.389 of vdd
----------------------------------------------------------------} -40 3820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=MEP3 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 2 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4030 2 0 {name=l163 sig_type=std_logic lab=presettop}
C {lab_pin.sym} 20 4000 2 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 4000 0 0 {name=l165 sig_type=std_logic lab=enb}
T {switch, 2 uA, drop about 2 mV} -40 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 4000 0 0 {name=RPRE1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3970 2 0 {name=l166 sig_type=std_logic lab=presettop}
C {lab_pin.sym} 300 4030 2 0 {name=l167 sig_type=std_logic lab=presetchain1}
C {lab_pin.sym} 280 4000 0 0 {name=l168 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 260 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 4000 0 0 {name=RPRE2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3970 2 0 {name=l169 sig_type=std_logic lab=presetchain1}
C {lab_pin.sym} 600 4030 2 0 {name=l170 sig_type=std_logic lab=presetchain2}
C {lab_pin.sym} 580 4000 0 0 {name=l171 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 560 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 4000 0 0 {name=RPRE3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3970 2 0 {name=l172 sig_type=std_logic lab=presetchain2}
C {lab_pin.sym} 900 4030 2 0 {name=l173 sig_type=std_logic lab=presetchain3}
C {lab_pin.sym} 880 4000 0 0 {name=l174 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 860 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 4000 0 0 {name=RPRE4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3970 2 0 {name=l175 sig_type=std_logic lab=presetchain3}
C {lab_pin.sym} 1200 4030 2 0 {name=l176 sig_type=std_logic lab=presetchain4}
C {lab_pin.sym} 1180 4000 0 0 {name=l177 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 1160 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 4000 0 0 {name=RPRE5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3970 2 0 {name=l178 sig_type=std_logic lab=presetchain4}
C {lab_pin.sym} 1500 4030 2 0 {name=l179 sig_type=std_logic lab=presetchain5}
C {lab_pin.sym} 1480 4000 0 0 {name=l180 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 1460 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 4000 0 0 {name=RPRE6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 3970 2 0 {name=l181 sig_type=std_logic lab=presetchain5}
C {lab_pin.sym} 1800 4030 2 0 {name=l182 sig_type=std_logic lab=presetchain6}
C {lab_pin.sym} 1780 4000 0 0 {name=l183 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 1760 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 4000 0 0 {name=RPRE7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3970 2 0 {name=l184 sig_type=std_logic lab=presetchain6}
C {lab_pin.sym} 2100 4030 2 0 {name=l185 sig_type=std_logic lab=presetchain7}
C {lab_pin.sym} 2080 4000 0 0 {name=l186 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 2060 4050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4300 0 0 {name=RPRE8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4270 2 0 {name=l187 sig_type=std_logic lab=presetchain7}
C {lab_pin.sym} 0 4330 2 0 {name=l188 sig_type=std_logic lab=presetchain8}
C {lab_pin.sym} -20 4300 0 0 {name=l189 sig_type=std_logic lab=vss}
T {9:2:7 matched units} -40 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 4300 0 0 {name=RPRE9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 4270 2 0 {name=l190 sig_type=std_logic lab=presetchain8}
C {lab_pin.sym} 300 4330 2 0 {name=l191 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 280 4300 0 0 {name=l192 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 260 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 4300 0 0 {name=RPRE10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 4270 2 0 {name=l193 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 600 4330 2 0 {name=l194 sig_type=std_logic lab=presetchain10}
C {lab_pin.sym} 580 4300 0 0 {name=l195 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 560 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 4300 0 0 {name=RPRE11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 4270 2 0 {name=l196 sig_type=std_logic lab=presetchain10}
C {lab_pin.sym} 900 4330 2 0 {name=l197 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 880 4300 0 0 {name=l198 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 860 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 4300 0 0 {name=RPRE12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4270 2 0 {name=l199 sig_type=std_logic lab=vlow}
C {lab_pin.sym} 1200 4330 2 0 {name=l200 sig_type=std_logic lab=presetchain12}
C {lab_pin.sym} 1180 4300 0 0 {name=l201 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 1160 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 4300 0 0 {name=RPRE13 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4270 2 0 {name=l202 sig_type=std_logic lab=presetchain12}
C {lab_pin.sym} 1500 4330 2 0 {name=l203 sig_type=std_logic lab=presetchain13}
C {lab_pin.sym} 1480 4300 0 0 {name=l204 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 1460 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 4300 0 0 {name=RPRE14 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 4270 2 0 {name=l205 sig_type=std_logic lab=presetchain13}
C {lab_pin.sym} 1800 4330 2 0 {name=l206 sig_type=std_logic lab=presetchain14}
C {lab_pin.sym} 1780 4300 0 0 {name=l207 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 1760 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 4300 0 0 {name=RPRE15 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 4270 2 0 {name=l208 sig_type=std_logic lab=presetchain14}
C {lab_pin.sym} 2100 4330 2 0 {name=l209 sig_type=std_logic lab=presetchain15}
C {lab_pin.sym} 2080 4300 0 0 {name=l210 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 2060 4350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4600 0 0 {name=RPRE16 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 4570 2 0 {name=l211 sig_type=std_logic lab=presetchain15}
C {lab_pin.sym} 0 4630 2 0 {name=l212 sig_type=std_logic lab=presetchain16}
C {lab_pin.sym} -20 4600 0 0 {name=l213 sig_type=std_logic lab=vss}
T {9:2:7 matched units} -40 4650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 4600 0 0 {name=RPRE17 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 4570 2 0 {name=l214 sig_type=std_logic lab=presetchain16}
C {lab_pin.sym} 300 4630 2 0 {name=l215 sig_type=std_logic lab=presetchain17}
C {lab_pin.sym} 280 4600 0 0 {name=l216 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 260 4650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 4600 0 0 {name=RPRE18 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 4570 2 0 {name=l217 sig_type=std_logic lab=presetchain17}
C {lab_pin.sym} 600 4630 2 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 4600 0 0 {name=l219 sig_type=std_logic lab=vss}
T {9:2:7 matched units} 560 4650 0 0 0.2 0.2 {}
