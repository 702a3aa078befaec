v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* loopfilter.sch : passive third-order loop filter
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -20 -100 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -40 0 0 {name=p1 lab=vcp}
C {devices/iopin.sym} 0 -20 0 0 {name=p2 lab=vctrl}
C {devices/iopin.sym} 0 0 0 0 {name=p3 lab=vss}
T {zero, R1 and C1} 180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=R1
L=7.47
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=vcp}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=zero}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=vss}
T {8.4 kOhm, same width as the bias resistor so Icp R1 tracks} 270 -20 0 0 0.15 0.15 {}
T {C1 160 pF: 88 units of 30 x 30 um} 380 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 140 0 0 {name=C1_1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 110 0 1 {name=l4 lab=zero}
C {devices/lab_pin.sym} 200 170 0 1 {name=l5 lab=vss}
T {integrating capacitor unit, 1.82 pF} 270 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 280 0 0 {name=C1_2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 250 0 1 {name=l6 lab=zero}
C {devices/lab_pin.sym} 200 310 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 420 0 0 {name=C1_3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 390 0 1 {name=l8 lab=zero}
C {devices/lab_pin.sym} 200 450 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 560 0 0 {name=C1_4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 530 0 1 {name=l10 lab=zero}
C {devices/lab_pin.sym} 200 590 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=C1_5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 670 0 1 {name=l12 lab=zero}
C {devices/lab_pin.sym} 200 730 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 840 0 0 {name=C1_6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 810 0 1 {name=l14 lab=zero}
C {devices/lab_pin.sym} 200 870 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 980 0 0 {name=C1_7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 950 0 1 {name=l16 lab=zero}
C {devices/lab_pin.sym} 200 1010 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1120 0 0 {name=C1_8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1090 0 1 {name=l18 lab=zero}
C {devices/lab_pin.sym} 200 1150 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1260 0 0 {name=C1_9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l20 lab=zero}
C {devices/lab_pin.sym} 200 1290 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=C1_10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1370 0 1 {name=l22 lab=zero}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1540 0 0 {name=C1_11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1510 0 1 {name=l24 lab=zero}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1680 0 0 {name=C1_12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1650 0 1 {name=l26 lab=zero}
C {devices/lab_pin.sym} 200 1710 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1820 0 0 {name=C1_13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1790 0 1 {name=l28 lab=zero}
C {devices/lab_pin.sym} 200 1850 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1960 0 0 {name=C1_14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1930 0 1 {name=l30 lab=zero}
C {devices/lab_pin.sym} 200 1990 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2100 0 0 {name=C1_15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2070 0 1 {name=l32 lab=zero}
C {devices/lab_pin.sym} 200 2130 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2240 0 0 {name=C1_16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2210 0 1 {name=l34 lab=zero}
C {devices/lab_pin.sym} 200 2270 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2380 0 0 {name=C1_17 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2350 0 1 {name=l36 lab=zero}
C {devices/lab_pin.sym} 200 2410 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2520 0 0 {name=C1_18 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2490 0 1 {name=l38 lab=zero}
C {devices/lab_pin.sym} 200 2550 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2660 0 0 {name=C1_19 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2630 0 1 {name=l40 lab=zero}
C {devices/lab_pin.sym} 200 2690 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2800 0 0 {name=C1_20 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2770 0 1 {name=l42 lab=zero}
C {devices/lab_pin.sym} 200 2830 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2940 0 0 {name=C1_21 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2910 0 1 {name=l44 lab=zero}
C {devices/lab_pin.sym} 200 2970 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3080 0 0 {name=C1_22 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 3050 0 1 {name=l46 lab=zero}
C {devices/lab_pin.sym} 200 3110 0 1 {name=l47 lab=vss}
T {C1, units 23 to 44} 440 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=C1_23 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l48 lab=zero}
C {devices/lab_pin.sym} 460 30 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 140 0 0 {name=C1_24 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 110 0 1 {name=l50 lab=zero}
C {devices/lab_pin.sym} 460 170 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 280 0 0 {name=C1_25 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 250 0 1 {name=l52 lab=zero}
C {devices/lab_pin.sym} 460 310 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 420 0 0 {name=C1_26 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 390 0 1 {name=l54 lab=zero}
C {devices/lab_pin.sym} 460 450 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 560 0 0 {name=C1_27 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 530 0 1 {name=l56 lab=zero}
C {devices/lab_pin.sym} 460 590 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 700 0 0 {name=C1_28 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 670 0 1 {name=l58 lab=zero}
C {devices/lab_pin.sym} 460 730 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 840 0 0 {name=C1_29 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 810 0 1 {name=l60 lab=zero}
C {devices/lab_pin.sym} 460 870 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 980 0 0 {name=C1_30 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 950 0 1 {name=l62 lab=zero}
C {devices/lab_pin.sym} 460 1010 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1120 0 0 {name=C1_31 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1090 0 1 {name=l64 lab=zero}
C {devices/lab_pin.sym} 460 1150 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1260 0 0 {name=C1_32 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l66 lab=zero}
C {devices/lab_pin.sym} 460 1290 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1400 0 0 {name=C1_33 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1370 0 1 {name=l68 lab=zero}
C {devices/lab_pin.sym} 460 1430 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1540 0 0 {name=C1_34 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1510 0 1 {name=l70 lab=zero}
C {devices/lab_pin.sym} 460 1570 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1680 0 0 {name=C1_35 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1650 0 1 {name=l72 lab=zero}
C {devices/lab_pin.sym} 460 1710 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1820 0 0 {name=C1_36 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1790 0 1 {name=l74 lab=zero}
C {devices/lab_pin.sym} 460 1850 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1960 0 0 {name=C1_37 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1930 0 1 {name=l76 lab=zero}
C {devices/lab_pin.sym} 460 1990 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2100 0 0 {name=C1_38 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2070 0 1 {name=l78 lab=zero}
C {devices/lab_pin.sym} 460 2130 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2240 0 0 {name=C1_39 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2210 0 1 {name=l80 lab=zero}
C {devices/lab_pin.sym} 460 2270 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2380 0 0 {name=C1_40 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2350 0 1 {name=l82 lab=zero}
C {devices/lab_pin.sym} 460 2410 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2520 0 0 {name=C1_41 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2490 0 1 {name=l84 lab=zero}
C {devices/lab_pin.sym} 460 2550 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2660 0 0 {name=C1_42 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2630 0 1 {name=l86 lab=zero}
C {devices/lab_pin.sym} 460 2690 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2800 0 0 {name=C1_43 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2770 0 1 {name=l88 lab=zero}
C {devices/lab_pin.sym} 460 2830 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2940 0 0 {name=C1_44 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2910 0 1 {name=l90 lab=zero}
C {devices/lab_pin.sym} 460 2970 0 1 {name=l91 lab=vss}
T {C1, units 45 to 66} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C1_45 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l92 lab=zero}
C {devices/lab_pin.sym} 720 30 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 140 0 0 {name=C1_46 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 110 0 1 {name=l94 lab=zero}
C {devices/lab_pin.sym} 720 170 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 280 0 0 {name=C1_47 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 1 {name=l96 lab=zero}
C {devices/lab_pin.sym} 720 310 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 420 0 0 {name=C1_48 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 390 0 1 {name=l98 lab=zero}
C {devices/lab_pin.sym} 720 450 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 560 0 0 {name=C1_49 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 530 0 1 {name=l100 lab=zero}
C {devices/lab_pin.sym} 720 590 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 700 0 0 {name=C1_50 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l102 lab=zero}
C {devices/lab_pin.sym} 720 730 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 840 0 0 {name=C1_51 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 810 0 1 {name=l104 lab=zero}
C {devices/lab_pin.sym} 720 870 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 980 0 0 {name=C1_52 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 950 0 1 {name=l106 lab=zero}
C {devices/lab_pin.sym} 720 1010 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1120 0 0 {name=C1_53 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l108 lab=zero}
C {devices/lab_pin.sym} 720 1150 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1260 0 0 {name=C1_54 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l110 lab=zero}
C {devices/lab_pin.sym} 720 1290 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1400 0 0 {name=C1_55 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l112 lab=zero}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1540 0 0 {name=C1_56 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1510 0 1 {name=l114 lab=zero}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1680 0 0 {name=C1_57 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1650 0 1 {name=l116 lab=zero}
C {devices/lab_pin.sym} 720 1710 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1820 0 0 {name=C1_58 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1790 0 1 {name=l118 lab=zero}
C {devices/lab_pin.sym} 720 1850 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1960 0 0 {name=C1_59 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1930 0 1 {name=l120 lab=zero}
C {devices/lab_pin.sym} 720 1990 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2100 0 0 {name=C1_60 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2070 0 1 {name=l122 lab=zero}
C {devices/lab_pin.sym} 720 2130 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2240 0 0 {name=C1_61 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2210 0 1 {name=l124 lab=zero}
C {devices/lab_pin.sym} 720 2270 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2380 0 0 {name=C1_62 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2350 0 1 {name=l126 lab=zero}
C {devices/lab_pin.sym} 720 2410 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2520 0 0 {name=C1_63 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2490 0 1 {name=l128 lab=zero}
C {devices/lab_pin.sym} 720 2550 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2660 0 0 {name=C1_64 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l130 lab=zero}
C {devices/lab_pin.sym} 720 2690 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2800 0 0 {name=C1_65 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2770 0 1 {name=l132 lab=zero}
C {devices/lab_pin.sym} 720 2830 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2940 0 0 {name=C1_66 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 2910 0 1 {name=l134 lab=zero}
C {devices/lab_pin.sym} 720 2970 0 1 {name=l135 lab=vss}
T {C1, units 67 to 88} 960 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=C1_67 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l136 lab=zero}
C {devices/lab_pin.sym} 980 30 0 1 {name=l137 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 140 0 0 {name=C1_68 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 110 0 1 {name=l138 lab=zero}
C {devices/lab_pin.sym} 980 170 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 280 0 0 {name=C1_69 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 250 0 1 {name=l140 lab=zero}
C {devices/lab_pin.sym} 980 310 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 420 0 0 {name=C1_70 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 390 0 1 {name=l142 lab=zero}
C {devices/lab_pin.sym} 980 450 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 560 0 0 {name=C1_71 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 530 0 1 {name=l144 lab=zero}
C {devices/lab_pin.sym} 980 590 0 1 {name=l145 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 700 0 0 {name=C1_72 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 670 0 1 {name=l146 lab=zero}
C {devices/lab_pin.sym} 980 730 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 840 0 0 {name=C1_73 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 810 0 1 {name=l148 lab=zero}
C {devices/lab_pin.sym} 980 870 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 980 0 0 {name=C1_74 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 950 0 1 {name=l150 lab=zero}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1120 0 0 {name=C1_75 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1090 0 1 {name=l152 lab=zero}
C {devices/lab_pin.sym} 980 1150 0 1 {name=l153 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1260 0 0 {name=C1_76 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l154 lab=zero}
C {devices/lab_pin.sym} 980 1290 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1400 0 0 {name=C1_77 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l156 lab=zero}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1540 0 0 {name=C1_78 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1510 0 1 {name=l158 lab=zero}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1680 0 0 {name=C1_79 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1650 0 1 {name=l160 lab=zero}
C {devices/lab_pin.sym} 980 1710 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1820 0 0 {name=C1_80 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l162 lab=zero}
C {devices/lab_pin.sym} 980 1850 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1960 0 0 {name=C1_81 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1930 0 1 {name=l164 lab=zero}
C {devices/lab_pin.sym} 980 1990 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2100 0 0 {name=C1_82 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 2070 0 1 {name=l166 lab=zero}
C {devices/lab_pin.sym} 980 2130 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2240 0 0 {name=C1_83 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 2210 0 1 {name=l168 lab=zero}
C {devices/lab_pin.sym} 980 2270 0 1 {name=l169 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2380 0 0 {name=C1_84 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 2350 0 1 {name=l170 lab=zero}
C {devices/lab_pin.sym} 980 2410 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2520 0 0 {name=C1_85 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 2490 0 1 {name=l172 lab=zero}
C {devices/lab_pin.sym} 980 2550 0 1 {name=l173 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2660 0 0 {name=C1_86 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 2630 0 1 {name=l174 lab=zero}
C {devices/lab_pin.sym} 980 2690 0 1 {name=l175 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2800 0 0 {name=C1_87 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 2770 0 1 {name=l176 lab=zero}
C {devices/lab_pin.sym} 980 2830 0 1 {name=l177 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2940 0 0 {name=C1_88 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 2910 0 1 {name=l178 lab=zero}
C {devices/lab_pin.sym} 980 2970 0 1 {name=l179 lab=vss}
T {C2 and the third pole} 2420 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 0 0 0 {name=C2_1 model=cap_mim_m3_1 W=27.54 L=27.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 -30 0 1 {name=l180 lab=vcp}
C {devices/lab_pin.sym} 2440 30 0 1 {name=l181 lab=vss}
T {C2 4.6 pF, three units of 1.53 pF} 2510 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 140 0 0 {name=C2_2 model=cap_mim_m3_1 W=27.54 L=27.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 110 0 1 {name=l182 lab=vcp}
C {devices/lab_pin.sym} 2440 170 0 1 {name=l183 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 280 0 0 {name=C2_3 model=cap_mim_m3_1 W=27.54 L=27.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 250 0 1 {name=l184 lab=vcp}
C {devices/lab_pin.sym} 2440 310 0 1 {name=l185 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2440 420 0 0 {name=R3
L=4.06
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2440 390 0 1 {name=l186 lab=vcp}
C {devices/lab_pin.sym} 2440 450 0 1 {name=l187 lab=vctrl}
C {devices/lab_pin.sym} 2420 420 0 0 {name=l188 lab=vss}
T {R3 5 kOhm, third pole with C3 at 16 MHz} 2510 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 560 0 0 {name=C3_1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 530 0 1 {name=l189 lab=vctrl}
C {devices/lab_pin.sym} 2440 590 0 1 {name=l190 lab=vss}
T {C3 2 pF, two units of 1 pF} 2510 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 700 0 0 {name=C3_2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 670 0 1 {name=l191 lab=vctrl}
C {devices/lab_pin.sym} 2440 730 0 1 {name=l192 lab=vss}
T {wire load} 1680 -120 0 0 0.3 0.3 {}
C {devices/capa.sym} 1700 0 0 0 {name=Cw1 value=32f m=1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l193 lab=zero}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l194 lab=vss}
T {route across the C1 array, about 300 um} 1740 -10 0 0 0.15 0.15 {}
