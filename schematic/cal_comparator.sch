v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* cal_comparator.sch : auto-zeroed four-stage preamplifier and latch
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -20 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -160 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 -140 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 -120 0 0 {name=p3 lab=az}
C {devices/iopin.sym} 0 -100 0 0 {name=p4 lab=clk}
C {devices/iopin.sym} 0 -80 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 0 -60 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} 0 -40 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -20 0 0 {name=p8 lab=vss}
T {tail mirror} 200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -100 0 0 {name=M1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 240 -70 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l4 lab=vss}
T {diode for the 10 uA of the bias block, L 2 for matching} 270 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l5 lab=t1}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l8 lab=vss}
T {first stage tail, two units for 20 uA} 750 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -100 0 0 {name=M3 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l9 lab=t1}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l12 lab=vss}
T {second unit of the first tail} 1230 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -100 0 0 {name=M4 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -130 0 1 {name=l13 lab=t2}
C {devices/lab_pin.sym} 1640 -100 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1680 -70 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1680 -100 0 1 {name=l16 lab=vss}
T {one unit, 10 uA} 1710 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -100 0 0 {name=M5 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -130 0 1 {name=l17 lab=t3}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 2160 -70 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2160 -100 0 1 {name=l20 lab=vss}
T {one unit, 10 uA} 2190 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -100 0 0 {name=M6 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 -130 0 1 {name=l21 lab=t4}
C {devices/lab_pin.sym} 2600 -100 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 2640 -70 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2640 -100 0 1 {name=l24 lab=vss}
T {one unit, 10 uA} 2670 -120 0 0 0.15 0.15 {}
T {first stage} 200 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 200 0 0 {name=R1 L=54.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 220 230 0 1 {name=l26 lab=o1n}
C {devices/lab_pin.sym} 200 200 0 0 {name=l27 lab=vss}
T {55 kOhm, 0.55 V drop, same layer as the bias resistor so I R holds} 250 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 200 0 0 {name=R2 L=54.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 170 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 700 230 0 1 {name=l29 lab=o1p}
C {devices/lab_pin.sym} 680 200 0 0 {name=l30 lab=vss}
T {pair of R1} 730 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 400 0 0 {name=M7 L=2 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 370 0 1 {name=l31 lab=o1n}
C {devices/lab_pin.sym} 200 400 0 0 {name=l32 lab=inp}
C {devices/lab_pin.sym} 240 430 0 1 {name=l33 lab=t1}
C {devices/lab_pin.sym} 240 400 0 1 {name=l34 lab=vss}
T {gain 10, a gate near vdd lifts the source to 0.9 V and leaves the drain room, large for low flicker noise} 270 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M8 L=2 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l35 lab=o1p}
C {devices/lab_pin.sym} 680 400 0 0 {name=l36 lab=inn}
C {devices/lab_pin.sym} 720 430 0 1 {name=l37 lab=t1}
C {devices/lab_pin.sym} 720 400 0 1 {name=l38 lab=vss}
T {pair of M7} 750 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 300 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l39 lab=o1n}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l40 lab=vss}
T {1 pF, 55 ns pole limits the noise band to 4.5 MHz} 1210 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l41 lab=o1p}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l42 lab=vss}
T {pair of C1} 1530 280 0 0 0.15 0.15 {}
T {second stage} 200 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 700 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l43 lab=i2p}
C {devices/lab_pin.sym} 220 730 0 1 {name=l44 lab=o1p}
T {0.5 pF, stores the first stage offset} 250 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 1 {name=l45 lab=i2n}
C {devices/lab_pin.sym} 700 730 0 1 {name=l46 lab=o1n}
T {pair of C3} 730 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 700 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 670 0 1 {name=l47 lab=vrst}
C {devices/lab_pin.sym} 1160 700 0 0 {name=l48 lab=azb}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l49 lab=i2p}
C {devices/lab_pin.sym} 1200 700 0 1 {name=l50 lab=vdd}
T {resets to vrst, hvt with its gate at vdd leaks least in hold} 1230 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1660 700 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 670 0 1 {name=l51 lab=vrst}
C {devices/lab_pin.sym} 1640 700 0 0 {name=l52 lab=azb}
C {devices/lab_pin.sym} 1680 730 0 1 {name=l53 lab=i2n}
C {devices/lab_pin.sym} 1680 700 0 1 {name=l54 lab=vdd}
T {pair of M9} 1710 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 900 0 0 {name=R3 L=109.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 870 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 220 930 0 1 {name=l56 lab=o2n}
C {devices/lab_pin.sym} 200 900 0 0 {name=l57 lab=vss}
T {110 kOhm, 0.55 V drop at 5 uA} 250 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 900 0 0 {name=R4 L=109.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 870 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 700 930 0 1 {name=l59 lab=o2p}
C {devices/lab_pin.sym} 680 900 0 0 {name=l60 lab=vss}
T {pair of R3} 730 880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1100 0 0 {name=M11 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1070 0 1 {name=l61 lab=o2n}
C {devices/lab_pin.sym} 200 1100 0 0 {name=l62 lab=i2p}
C {devices/lab_pin.sym} 240 1130 0 1 {name=l63 lab=t2}
C {devices/lab_pin.sym} 240 1100 0 1 {name=l64 lab=vss}
T {gain 9, a small gate loses little of the coupled signal} 270 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 0 1 {name=l65 lab=o2p}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l66 lab=i2n}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l67 lab=t2}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l68 lab=vss}
T {pair of M11} 750 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 1000 0 0 {name=C5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 970 0 1 {name=l69 lab=o2n}
C {devices/lab_pin.sym} 1180 1030 0 1 {name=l70 lab=vss}
T {0.25 pF, 30 ns pole keeps this stage noise small} 1210 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=C6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 1 {name=l71 lab=o2p}
C {devices/lab_pin.sym} 1500 1030 0 1 {name=l72 lab=vss}
T {pair of C5} 1530 980 0 0 0.15 0.15 {}
T {third stage} 200 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1400 0 0 {name=C7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l73 lab=i3p}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l74 lab=o2p}
T {0.25 pF, its switch error is divided by the gain ahead} 250 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1400 0 0 {name=C8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1370 0 1 {name=l75 lab=i3n}
C {devices/lab_pin.sym} 700 1430 0 1 {name=l76 lab=o2n}
T {pair of C7} 730 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 1400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l77 lab=vrst}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l78 lab=azb}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l79 lab=i3p}
C {devices/lab_pin.sym} 1200 1400 0 1 {name=l80 lab=vdd}
T {resets to vrst, hvt with its gate at vdd leaks least in hold} 1230 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1660 1400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 1370 0 1 {name=l81 lab=vrst}
C {devices/lab_pin.sym} 1640 1400 0 0 {name=l82 lab=azb}
C {devices/lab_pin.sym} 1680 1430 0 1 {name=l83 lab=i3n}
C {devices/lab_pin.sym} 1680 1400 0 1 {name=l84 lab=vdd}
T {pair of M13} 1710 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 1600 0 0 {name=R5 L=109.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l86 lab=o3n}
C {devices/lab_pin.sym} 200 1600 0 0 {name=l87 lab=vss}
T {110 kOhm, 0.55 V drop at 5 uA} 250 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1600 0 0 {name=R6 L=109.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l89 lab=o3p}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l90 lab=vss}
T {pair of R5} 730 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1800 0 0 {name=M15 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1770 0 1 {name=l91 lab=o3n}
C {devices/lab_pin.sym} 200 1800 0 0 {name=l92 lab=i3p}
C {devices/lab_pin.sym} 240 1830 0 1 {name=l93 lab=t3}
C {devices/lab_pin.sym} 240 1800 0 1 {name=l94 lab=vss}
T {gain 9, a small gate loses little of the coupled signal} 270 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1800 0 0 {name=M16 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 1 {name=l95 lab=o3p}
C {devices/lab_pin.sym} 680 1800 0 0 {name=l96 lab=i3n}
C {devices/lab_pin.sym} 720 1830 0 1 {name=l97 lab=t3}
C {devices/lab_pin.sym} 720 1800 0 1 {name=l98 lab=vss}
T {pair of M15} 750 1780 0 0 0.15 0.15 {}
T {fourth stage} 200 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 2100 0 0 {name=C9 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 1 {name=l99 lab=i4p}
C {devices/lab_pin.sym} 220 2130 0 1 {name=l100 lab=o3p}
T {0.25 pF, stores the third stage offset} 250 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2100 0 0 {name=C10 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2070 0 1 {name=l101 lab=i4n}
C {devices/lab_pin.sym} 700 2130 0 1 {name=l102 lab=o3n}
T {pair of C9} 730 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 2100 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 0 1 {name=l103 lab=vrst}
C {devices/lab_pin.sym} 1160 2100 0 0 {name=l104 lab=azb}
C {devices/lab_pin.sym} 1200 2130 0 1 {name=l105 lab=i4p}
C {devices/lab_pin.sym} 1200 2100 0 1 {name=l106 lab=vdd}
T {resets to vrst, hvt with its gate at vdd leaks least in hold} 1230 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1660 2100 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 2070 0 1 {name=l107 lab=vrst}
C {devices/lab_pin.sym} 1640 2100 0 0 {name=l108 lab=azb}
C {devices/lab_pin.sym} 1680 2130 0 1 {name=l109 lab=i4n}
C {devices/lab_pin.sym} 1680 2100 0 1 {name=l110 lab=vdd}
T {pair of M17} 1710 2080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 2300 0 0 {name=R7 L=109.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 2270 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 220 2330 0 1 {name=l112 lab=o4n}
C {devices/lab_pin.sym} 200 2300 0 0 {name=l113 lab=vss}
T {110 kOhm, 0.55 V drop at 5 uA} 250 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2300 0 0 {name=R8 L=109.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 2270 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 700 2330 0 1 {name=l115 lab=o4p}
C {devices/lab_pin.sym} 680 2300 0 0 {name=l116 lab=vss}
T {pair of R7} 730 2280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2500 0 0 {name=M19 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 2470 0 1 {name=l117 lab=o4n}
C {devices/lab_pin.sym} 200 2500 0 0 {name=l118 lab=i4p}
C {devices/lab_pin.sym} 240 2530 0 1 {name=l119 lab=t4}
C {devices/lab_pin.sym} 240 2500 0 1 {name=l120 lab=vss}
T {gain 9, a small gate loses little of the coupled signal} 270 2480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2500 0 0 {name=M20 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2470 0 1 {name=l121 lab=o4p}
C {devices/lab_pin.sym} 680 2500 0 0 {name=l122 lab=i4n}
C {devices/lab_pin.sym} 720 2530 0 1 {name=l123 lab=t4}
C {devices/lab_pin.sym} 720 2500 0 1 {name=l124 lab=vss}
T {pair of M19} 750 2480 0 0 0.15 0.15 {}
T {latch coupling} 200 2700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 2800 0 0 {name=C11 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 2770 0 1 {name=l125 lab=lp}
C {devices/lab_pin.sym} 220 2830 0 1 {name=l126 lab=o4p}
T {0.25 pF, stores the fourth stage offset} 250 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 2800 0 0 {name=C12 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2770 0 1 {name=l127 lab=ln}
C {devices/lab_pin.sym} 700 2830 0 1 {name=l128 lab=o4n}
T {pair of C11} 730 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1180 2800 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 2770 0 1 {name=l129 lab=vrst}
C {devices/lab_pin.sym} 1160 2800 0 0 {name=l130 lab=azb}
C {devices/lab_pin.sym} 1200 2830 0 1 {name=l131 lab=lp}
C {devices/lab_pin.sym} 1200 2800 0 1 {name=l132 lab=vdd}
T {latch inputs rest at vrst as well} 1230 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1660 2800 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 2770 0 1 {name=l133 lab=vrst}
C {devices/lab_pin.sym} 1640 2800 0 0 {name=l134 lab=azb}
C {devices/lab_pin.sym} 1680 2830 0 1 {name=l135 lab=ln}
C {devices/lab_pin.sym} 1680 2800 0 1 {name=l136 lab=vdd}
T {pair of M21} 1710 2780 0 0 0.15 0.15 {}
T {reset level} 2200 200 0 0 0.3 0.3 {}
T {vrst is 2/3 of vdd, so a saturated stage swings a stored node by 0.55 V either way and no junction conducts.} 2200 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2220 400 0 0 {name=R9 L=99.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l138 lab=vrst}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l139 lab=vss}
T {3 units of 100 kOhm, 6 uA} 2250 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2380 400 0 0 {name=R10 L=99.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 370 0 1 {name=l140 lab=vrst}
C {devices/lab_pin.sym} 2380 430 0 1 {name=l141 lab=vr1}
C {devices/lab_pin.sym} 2360 400 0 0 {name=l142 lab=vss}
T {unit of the divider} 2410 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2540 400 0 0 {name=R11 L=99.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2540 370 0 1 {name=l143 lab=vr1}
C {devices/lab_pin.sym} 2540 430 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l145 lab=vss}
T {unit of the divider} 2570 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 700 0 0 {name=C13 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l146 lab=vrst}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l147 lab=vss}
T {2 pF holds vrst while eight nodes are reset} 2250 680 0 0 0.15 0.15 {}
T {switch drive} 2200 2700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 2800 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 2770 0 1 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 2200 2800 0 0 {name=l149 lab=az}
C {devices/lab_pin.sym} 2240 2830 0 1 {name=l150 lab=azb}
C {devices/lab_pin.sym} 2240 2800 0 1 {name=l151 lab=vdd}
T {one net for all eight switches, so they open together} 2270 2780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 2900 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 2870 0 1 {name=l152 lab=azb}
C {devices/lab_pin.sym} 2200 2900 0 0 {name=l153 lab=az}
C {devices/lab_pin.sym} 2240 2930 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2240 2900 0 1 {name=l155 lab=vss}
T {pair of M23} 2270 2880 0 0 0.15 0.15 {}
T {StrongARM latch} 200 3200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 3300 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 3270 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 200 3300 0 0 {name=l157 lab=clk}
C {devices/lab_pin.sym} 240 3330 0 1 {name=l158 lab=san}
C {devices/lab_pin.sym} 240 3300 0 1 {name=l159 lab=vdd}
T {precharge while clk is low} 270 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3300 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3270 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 680 3300 0 0 {name=l161 lab=clk}
C {devices/lab_pin.sym} 720 3330 0 1 {name=l162 lab=sap}
C {devices/lab_pin.sym} 720 3300 0 1 {name=l163 lab=vdd}
T {pair of M25} 750 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 3300 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3270 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 1160 3300 0 0 {name=l165 lab=clk}
C {devices/lab_pin.sym} 1200 3330 0 1 {name=l166 lab=dp}
C {devices/lab_pin.sym} 1200 3300 0 1 {name=l167 lab=vdd}
T {precharges the pair drains, no memory between decisions} 1230 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 3300 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 3270 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 1640 3300 0 0 {name=l169 lab=clk}
C {devices/lab_pin.sym} 1680 3330 0 1 {name=l170 lab=dn}
C {devices/lab_pin.sym} 1680 3300 0 1 {name=l171 lab=vdd}
T {pair of M27} 1710 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 3500 0 0 {name=M29 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 3470 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 200 3500 0 0 {name=l173 lab=sap}
C {devices/lab_pin.sym} 240 3530 0 1 {name=l174 lab=san}
C {devices/lab_pin.sym} 240 3500 0 1 {name=l175 lab=vdd}
T {cross-coupled, L 0.5 because their mismatch sets the latch offset} 270 3480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3500 0 0 {name=M30 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3470 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 680 3500 0 0 {name=l177 lab=san}
C {devices/lab_pin.sym} 720 3530 0 1 {name=l178 lab=sap}
C {devices/lab_pin.sym} 720 3500 0 1 {name=l179 lab=vdd}
T {pair of M29} 750 3480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3700 0 0 {name=M31 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 3670 0 1 {name=l180 lab=san}
C {devices/lab_pin.sym} 200 3700 0 0 {name=l181 lab=sap}
C {devices/lab_pin.sym} 240 3730 0 1 {name=l182 lab=dp}
C {devices/lab_pin.sym} 240 3700 0 1 {name=l183 lab=vss}
T {cross-coupled, as M29} 270 3680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3700 0 0 {name=M32 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3670 0 1 {name=l184 lab=sap}
C {devices/lab_pin.sym} 680 3700 0 0 {name=l185 lab=san}
C {devices/lab_pin.sym} 720 3730 0 1 {name=l186 lab=dn}
C {devices/lab_pin.sym} 720 3700 0 1 {name=l187 lab=vss}
T {pair of M31} 750 3680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 3900 0 0 {name=M33 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 3870 0 1 {name=l188 lab=dp}
C {devices/lab_pin.sym} 200 3900 0 0 {name=l189 lab=lp}
C {devices/lab_pin.sym} 240 3930 0 1 {name=l190 lab=ts}
C {devices/lab_pin.sym} 240 3900 0 1 {name=l191 lab=vss}
T {input pair 4/1, latch offset under 20 mV before the gain of 5000} 270 3880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3900 0 0 {name=M34 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3870 0 1 {name=l192 lab=dn}
C {devices/lab_pin.sym} 680 3900 0 0 {name=l193 lab=ln}
C {devices/lab_pin.sym} 720 3930 0 1 {name=l194 lab=ts}
C {devices/lab_pin.sym} 720 3900 0 1 {name=l195 lab=vss}
T {pair of M33} 750 3880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 4100 0 0 {name=M35 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 4070 0 1 {name=l196 lab=ts}
C {devices/lab_pin.sym} 440 4100 0 0 {name=l197 lab=clk}
C {devices/lab_pin.sym} 480 4130 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 480 4100 0 1 {name=l199 lab=vss}
T {tail, a rising clk starts the decision} 510 4080 0 0 0.15 0.15 {}
T {output latch} 2200 3200 0 0 0.3 0.3 {}
T {san falls when lp > ln and sets q.} 2200 3240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 3300 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 3270 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 2200 3300 0 0 {name=l201 lab=san}
C {devices/lab_pin.sym} 2240 3330 0 1 {name=l202 lab=sbn}
C {devices/lab_pin.sym} 2240 3300 0 1 {name=l203 lab=vdd}
T {buffer, keeps the latch state off san, which gave hysteresis} 2270 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 3400 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 3370 0 1 {name=l204 lab=sbn}
C {devices/lab_pin.sym} 2200 3400 0 0 {name=l205 lab=san}
C {devices/lab_pin.sym} 2240 3430 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 2240 3400 0 1 {name=l207 lab=vss}
T {pair of M36} 2270 3380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3300 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3270 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 2680 3300 0 0 {name=l209 lab=sap}
C {devices/lab_pin.sym} 2720 3330 0 1 {name=l210 lab=sbp}
C {devices/lab_pin.sym} 2720 3300 0 1 {name=l211 lab=vdd}
T {same buffer on sap} 2750 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3400 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3370 0 1 {name=l212 lab=sbp}
C {devices/lab_pin.sym} 2680 3400 0 0 {name=l213 lab=sap}
C {devices/lab_pin.sym} 2720 3430 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 2720 3400 0 1 {name=l215 lab=vss}
T {pair of M38} 2750 3380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 3600 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 3570 0 1 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 2200 3600 0 0 {name=l217 lab=sbp}
C {devices/lab_pin.sym} 2240 3630 0 1 {name=l218 lab=xq}
C {devices/lab_pin.sym} 2240 3600 0 1 {name=l219 lab=vdd}
T {NOR2 pair holds out while the latch precharges} 2270 3580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 3700 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 3670 0 1 {name=l220 lab=xq}
C {devices/lab_pin.sym} 2200 3700 0 0 {name=l221 lab=qb}
C {devices/lab_pin.sym} 2240 3730 0 1 {name=l222 lab=q}
C {devices/lab_pin.sym} 2240 3700 0 1 {name=l223 lab=vdd}
T {NOR2 stack} 2270 3680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 3800 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 3770 0 1 {name=l224 lab=q}
C {devices/lab_pin.sym} 2200 3800 0 0 {name=l225 lab=sbp}
C {devices/lab_pin.sym} 2240 3830 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 2240 3800 0 1 {name=l227 lab=vss}
T {NOR2 pull-down} 2270 3780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3800 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3770 0 1 {name=l228 lab=q}
C {devices/lab_pin.sym} 2680 3800 0 0 {name=l229 lab=qb}
C {devices/lab_pin.sym} 2720 3830 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 2720 3800 0 1 {name=l231 lab=vss}
T {NOR2 pull-down} 2750 3780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 4000 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 3970 0 1 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 2200 4000 0 0 {name=l233 lab=sbn}
C {devices/lab_pin.sym} 2240 4030 0 1 {name=l234 lab=xqb}
C {devices/lab_pin.sym} 2240 4000 0 1 {name=l235 lab=vdd}
T {second NOR2, as M40} 2270 3980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 4100 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 4070 0 1 {name=l236 lab=xqb}
C {devices/lab_pin.sym} 2200 4100 0 0 {name=l237 lab=q}
C {devices/lab_pin.sym} 2240 4130 0 1 {name=l238 lab=qb}
C {devices/lab_pin.sym} 2240 4100 0 1 {name=l239 lab=vdd}
T {NOR2 stack} 2270 4080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 4200 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 4170 0 1 {name=l240 lab=qb}
C {devices/lab_pin.sym} 2200 4200 0 0 {name=l241 lab=sbn}
C {devices/lab_pin.sym} 2240 4230 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 2240 4200 0 1 {name=l243 lab=vss}
T {NOR2 pull-down} 2270 4180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 4200 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 4170 0 1 {name=l244 lab=qb}
C {devices/lab_pin.sym} 2680 4200 0 0 {name=l245 lab=q}
C {devices/lab_pin.sym} 2720 4230 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 2720 4200 0 1 {name=l247 lab=vss}
T {NOR2 pull-down} 2750 4180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 3300 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 3270 0 1 {name=l248 lab=vdd}
C {devices/lab_pin.sym} 3160 3300 0 0 {name=l249 lab=qb}
C {devices/lab_pin.sym} 3200 3330 0 1 {name=l250 lab=out}
C {devices/lab_pin.sym} 3200 3300 0 1 {name=l251 lab=vdd}
T {output inverter, drives 10 fF into the logic} 3230 3280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 3400 0 0 {name=M49 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 3370 0 1 {name=l252 lab=out}
C {devices/lab_pin.sym} 3160 3400 0 0 {name=l253 lab=qb}
C {devices/lab_pin.sym} 3200 3430 0 1 {name=l254 lab=vss}
C {devices/lab_pin.sym} 3200 3400 0 1 {name=l255 lab=vss}
T {pair of M48} 3230 3380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 3700 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 3670 0 1 {name=l256 lab=vdd}
C {devices/lab_pin.sym} 3160 3700 0 0 {name=l257 lab=q}
C {devices/lab_pin.sym} 3200 3730 0 1 {name=l258 lab=qd}
C {devices/lab_pin.sym} 3200 3700 0 1 {name=l259 lab=vdd}
T {dummy, loads q as M48 loads qb} 3230 3680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 3800 0 0 {name=M51 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3200 3770 0 1 {name=l260 lab=qd}
C {devices/lab_pin.sym} 3160 3800 0 0 {name=l261 lab=q}
C {devices/lab_pin.sym} 3200 3830 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 3200 3800 0 1 {name=l263 lab=vss}
T {pair of M50} 3230 3780 0 0 0.15 0.15 {}
T {wire load} 3600 -200 0 0 0.3 0.3 {}
C {devices/capa.sym} 3620 -100 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l264 lab=t1}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l265 lab=vss}
C {devices/capa.sym} 3780 -100 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 3780 -130 0 1 {name=l266 lab=t2}
C {devices/lab_pin.sym} 3780 -70 0 1 {name=l267 lab=vss}
C {devices/capa.sym} 3940 -100 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 3940 -130 0 1 {name=l268 lab=t3}
C {devices/lab_pin.sym} 3940 -70 0 1 {name=l269 lab=vss}
C {devices/capa.sym} 4100 -100 0 0 {name=Cw4 value=6f m=1}
C {devices/lab_pin.sym} 4100 -130 0 1 {name=l270 lab=o1p}
C {devices/lab_pin.sym} 4100 -70 0 1 {name=l271 lab=vss}
C {devices/capa.sym} 4260 -100 0 0 {name=Cw5 value=6f m=1}
C {devices/lab_pin.sym} 4260 -130 0 1 {name=l272 lab=o1n}
C {devices/lab_pin.sym} 4260 -70 0 1 {name=l273 lab=vss}
C {devices/capa.sym} 4420 -100 0 0 {name=Cw6 value=2f m=1}
C {devices/lab_pin.sym} 4420 -130 0 1 {name=l274 lab=i2p}
C {devices/lab_pin.sym} 4420 -70 0 1 {name=l275 lab=vss}
C {devices/capa.sym} 4580 -100 0 0 {name=Cw7 value=2f m=1}
C {devices/lab_pin.sym} 4580 -130 0 1 {name=l276 lab=i2n}
C {devices/lab_pin.sym} 4580 -70 0 1 {name=l277 lab=vss}
C {devices/capa.sym} 3620 60 0 0 {name=Cw8 value=10f m=1}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l278 lab=o2p}
C {devices/lab_pin.sym} 3620 90 0 1 {name=l279 lab=vss}
C {devices/capa.sym} 3780 60 0 0 {name=Cw9 value=10f m=1}
C {devices/lab_pin.sym} 3780 30 0 1 {name=l280 lab=o2n}
C {devices/lab_pin.sym} 3780 90 0 1 {name=l281 lab=vss}
C {devices/capa.sym} 3940 60 0 0 {name=Cw10 value=2f m=1}
C {devices/lab_pin.sym} 3940 30 0 1 {name=l282 lab=i3p}
C {devices/lab_pin.sym} 3940 90 0 1 {name=l283 lab=vss}
C {devices/capa.sym} 4100 60 0 0 {name=Cw11 value=2f m=1}
C {devices/lab_pin.sym} 4100 30 0 1 {name=l284 lab=i3n}
C {devices/lab_pin.sym} 4100 90 0 1 {name=l285 lab=vss}
C {devices/capa.sym} 4260 60 0 0 {name=Cw12 value=10f m=1}
C {devices/lab_pin.sym} 4260 30 0 1 {name=l286 lab=o3p}
C {devices/lab_pin.sym} 4260 90 0 1 {name=l287 lab=vss}
C {devices/capa.sym} 4420 60 0 0 {name=Cw13 value=10f m=1}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l288 lab=o3n}
C {devices/lab_pin.sym} 4420 90 0 1 {name=l289 lab=vss}
C {devices/capa.sym} 4580 60 0 0 {name=Cw14 value=2f m=1}
C {devices/lab_pin.sym} 4580 30 0 1 {name=l290 lab=t4}
C {devices/lab_pin.sym} 4580 90 0 1 {name=l291 lab=vss}
C {devices/capa.sym} 3620 220 0 0 {name=Cw15 value=2f m=1}
C {devices/lab_pin.sym} 3620 190 0 1 {name=l292 lab=i4p}
C {devices/lab_pin.sym} 3620 250 0 1 {name=l293 lab=vss}
C {devices/capa.sym} 3780 220 0 0 {name=Cw16 value=2f m=1}
C {devices/lab_pin.sym} 3780 190 0 1 {name=l294 lab=i4n}
C {devices/lab_pin.sym} 3780 250 0 1 {name=l295 lab=vss}
C {devices/capa.sym} 3940 220 0 0 {name=Cw17 value=10f m=1}
C {devices/lab_pin.sym} 3940 190 0 1 {name=l296 lab=o4p}
C {devices/lab_pin.sym} 3940 250 0 1 {name=l297 lab=vss}
C {devices/capa.sym} 4100 220 0 0 {name=Cw18 value=10f m=1}
C {devices/lab_pin.sym} 4100 190 0 1 {name=l298 lab=o4n}
C {devices/lab_pin.sym} 4100 250 0 1 {name=l299 lab=vss}
C {devices/capa.sym} 4260 220 0 0 {name=Cw19 value=2f m=1}
C {devices/lab_pin.sym} 4260 190 0 1 {name=l300 lab=lp}
C {devices/lab_pin.sym} 4260 250 0 1 {name=l301 lab=vss}
C {devices/capa.sym} 4420 220 0 0 {name=Cw20 value=2f m=1}
C {devices/lab_pin.sym} 4420 190 0 1 {name=l302 lab=ln}
C {devices/lab_pin.sym} 4420 250 0 1 {name=l303 lab=vss}
C {devices/capa.sym} 4580 220 0 0 {name=Cw21 value=5f m=1}
C {devices/lab_pin.sym} 4580 190 0 1 {name=l304 lab=azb}
C {devices/lab_pin.sym} 4580 250 0 1 {name=l305 lab=vss}
C {devices/capa.sym} 3620 380 0 0 {name=Cw22 value=5f m=1}
C {devices/lab_pin.sym} 3620 350 0 1 {name=l306 lab=vrst}
C {devices/lab_pin.sym} 3620 410 0 1 {name=l307 lab=vss}
C {devices/capa.sym} 3780 380 0 0 {name=Cw23 value=10f m=1}
C {devices/lab_pin.sym} 3780 350 0 1 {name=l308 lab=vr1}
C {devices/lab_pin.sym} 3780 410 0 1 {name=l309 lab=vss}
C {devices/capa.sym} 3940 380 0 0 {name=Cw24 value=2f m=1}
C {devices/lab_pin.sym} 3940 350 0 1 {name=l310 lab=ts}
C {devices/lab_pin.sym} 3940 410 0 1 {name=l311 lab=vss}
C {devices/capa.sym} 4100 380 0 0 {name=Cw25 value=2f m=1}
C {devices/lab_pin.sym} 4100 350 0 1 {name=l312 lab=dp}
C {devices/lab_pin.sym} 4100 410 0 1 {name=l313 lab=vss}
C {devices/capa.sym} 4260 380 0 0 {name=Cw26 value=2f m=1}
C {devices/lab_pin.sym} 4260 350 0 1 {name=l314 lab=dn}
C {devices/lab_pin.sym} 4260 410 0 1 {name=l315 lab=vss}
C {devices/capa.sym} 4420 380 0 0 {name=Cw27 value=2f m=1}
C {devices/lab_pin.sym} 4420 350 0 1 {name=l316 lab=san}
C {devices/lab_pin.sym} 4420 410 0 1 {name=l317 lab=vss}
C {devices/capa.sym} 4580 380 0 0 {name=Cw28 value=2f m=1}
C {devices/lab_pin.sym} 4580 350 0 1 {name=l318 lab=sap}
C {devices/lab_pin.sym} 4580 410 0 1 {name=l319 lab=vss}
C {devices/capa.sym} 3620 540 0 0 {name=Cw29 value=2f m=1}
C {devices/lab_pin.sym} 3620 510 0 1 {name=l320 lab=sbn}
C {devices/lab_pin.sym} 3620 570 0 1 {name=l321 lab=vss}
C {devices/capa.sym} 3780 540 0 0 {name=Cw30 value=2f m=1}
C {devices/lab_pin.sym} 3780 510 0 1 {name=l322 lab=sbp}
C {devices/lab_pin.sym} 3780 570 0 1 {name=l323 lab=vss}
C {devices/capa.sym} 3940 540 0 0 {name=Cw31 value=2f m=1}
C {devices/lab_pin.sym} 3940 510 0 1 {name=l324 lab=xq}
C {devices/lab_pin.sym} 3940 570 0 1 {name=l325 lab=vss}
C {devices/capa.sym} 4100 540 0 0 {name=Cw32 value=2f m=1}
C {devices/lab_pin.sym} 4100 510 0 1 {name=l326 lab=xqb}
C {devices/lab_pin.sym} 4100 570 0 1 {name=l327 lab=vss}
C {devices/capa.sym} 4260 540 0 0 {name=Cw33 value=2f m=1}
C {devices/lab_pin.sym} 4260 510 0 1 {name=l328 lab=q}
C {devices/lab_pin.sym} 4260 570 0 1 {name=l329 lab=vss}
C {devices/capa.sym} 4420 540 0 0 {name=Cw34 value=2f m=1}
C {devices/lab_pin.sym} 4420 510 0 1 {name=l330 lab=qb}
C {devices/lab_pin.sym} 4420 570 0 1 {name=l331 lab=vss}
C {devices/capa.sym} 4580 540 0 0 {name=Cw35 value=2f m=1}
C {devices/lab_pin.sym} 4580 510 0 1 {name=l332 lab=qd}
C {devices/lab_pin.sym} 4580 570 0 1 {name=l333 lab=vss}
T {o1 to o4 and vr1 carry load resistors of 55 to 110 um. azb and vrst run to eight switches.} 3620 720 0 0 0.15 0.15 {}
