v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* vco_vi.sch : ring bias with res_high_po degenerated transconductor
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -20 -180 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -140 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} 0 -120 0 0 {name=p2 lab=en}
C {devices/iopin.sym} 0 -100 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} 0 -80 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} 0 -60 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} 0 -40 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -20 0 0 {name=p7 lab=vss}
T {enable} 180 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {enb for the switches, 0.3 pF of gate in about 1 ns, so the switches add nothing to the ring start} 270 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 130 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 100 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 180 130 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 130 0 1 {name=l8 lab=vss}
T {as M1} 270 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M3 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 180 260 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 220 290 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 260 0 1 {name=l12 lab=vss}
T {holds vbn low, every tail off; sized to the three tails' 720 um2 of gate} 270 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 390 0 0 {name=M4 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 360 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 180 390 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 220 420 0 1 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 220 390 0 1 {name=l16 lab=vdd}
T {holds vbp high, against the PMOS tails' 810 um2 of gate} 270 370 0 0 0.15 0.15 {}
T {fixed current} 680 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M5 L=6 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 lab=ibias}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 720 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 lab=vss}
T {diode for the 50 uA from the bias cell, W/L of its bench load, 16 x its area for flicker noise} 770 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 130 0 0 {name=M6 L=6 W=192 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 100 0 1 {name=l21 lab=pg}
C {devices/lab_pin.sym} 680 130 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 720 160 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 130 0 1 {name=l24 lab=vss}
T {1:8 copy, 400 uA, same L} 770 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 260 0 0 {name=M7 L=2 W=128 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 680 260 0 0 {name=l26 lab=pg}
C {devices/lab_pin.sym} 720 290 0 1 {name=l27 lab=pg}
C {devices/lab_pin.sym} 720 260 0 1 {name=l28 lab=vdd}
T {PMOS diode at 400 uA, L 2 and 256 um2 for flicker noise, low gm/I} 770 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 390 0 0 {name=M8 L=2 W=128 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 360 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 680 390 0 0 {name=l30 lab=pg}
C {devices/lab_pin.sym} 720 420 0 1 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 720 390 0 1 {name=l32 lab=vdd}
T {fixed 400 uA into the vbn diode, 8 x the bias current, which lowers the ring's relative current noise} 770 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 520 0 0 {name=M9 L=2 W=33.6 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 490 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 680 520 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 720 550 0 1 {name=l35 lab=vr}
C {devices/lab_pin.sym} 720 520 0 1 {name=l36 lab=vdd}
T {105 uA copy for vr, 4 x the current into R/4 so vr's own noise falls 6 dB} 770 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 680 0 0 {name=R1 L=7.55 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 650 0 1 {name=l37 lab=vr}
C {devices/lab_pin.sym} 700 710 0 1 {name=l38 lab=rr1}
C {devices/lab_pin.sym} 680 680 0 0 {name=l39 lab=vss}
T {4 segments, each 4 x the bias cell's 7.2 um unit in width (1.41 um, L 7.55 gives R/4); vr = 0.85 V as a bandgap ratio} 740 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 770 0 0 {name=R2 L=7.55 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 740 0 1 {name=l40 lab=rr1}
C {devices/lab_pin.sym} 700 800 0 1 {name=l41 lab=rr2}
C {devices/lab_pin.sym} 680 770 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 860 0 0 {name=R3 L=7.55 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 830 0 1 {name=l43 lab=rr2}
C {devices/lab_pin.sym} 700 890 0 1 {name=l44 lab=rr3}
C {devices/lab_pin.sym} 680 860 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 950 0 0 {name=R4 L=7.55 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 920 0 1 {name=l46 lab=rr3}
C {devices/lab_pin.sym} 700 980 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 680 950 0 0 {name=l48 lab=vss}
T {transconductor, NMOS half} 1180 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M10 L=1 W=160 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l49 lab=pn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=vctrl}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l51 lab=sn1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l52 lab=vss}
T {wide lvt, weak inversion, conducts from about 0.45 V; 32 fingers carry 8 x the 50 uA scale} 1270 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 140 0 0 {name=R5 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 110 0 1 {name=l53 lab=sn1}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l54 lab=rn1}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l55 lab=vss}
T {degeneration, 6 units of 2.85 um width (L 7.65 gives 1/8 of the 0.35 um unit), as many as the PMOS half: the sixth sets K' so that the loop's bandwidth stays under 1.05 MHz at fast} 1240 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 230 0 0 {name=R6 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 200 0 1 {name=l56 lab=rn1}
C {devices/lab_pin.sym} 1200 260 0 1 {name=l57 lab=rn2}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 320 0 0 {name=R7 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l59 lab=rn2}
C {devices/lab_pin.sym} 1200 350 0 1 {name=l60 lab=rn3}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 410 0 0 {name=R8 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 380 0 1 {name=l62 lab=rn3}
C {devices/lab_pin.sym} 1200 440 0 1 {name=l63 lab=rn4}
C {devices/lab_pin.sym} 1180 410 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 500 0 0 {name=R9 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l65 lab=rn4}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l66 lab=rn5}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M11 L=1 W=160 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l68 lab=vbn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l69 lab=vr}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l70 lab=sn2}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l71 lab=vss}
T {replica at vr, cancels Vt and sets the zero at 0.85 V} 1570 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 140 0 0 {name=R10 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 110 0 1 {name=l72 lab=sn2}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l73 lab=rm1}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l74 lab=vss}
T {as the vctrl side} 1540 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 230 0 0 {name=R11 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l75 lab=rm1}
C {devices/lab_pin.sym} 1500 260 0 1 {name=l76 lab=rm2}
C {devices/lab_pin.sym} 1480 230 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 320 0 0 {name=R12 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l78 lab=rm2}
C {devices/lab_pin.sym} 1500 350 0 1 {name=l79 lab=rm3}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 410 0 0 {name=R13 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 380 0 1 {name=l81 lab=rm3}
C {devices/lab_pin.sym} 1500 440 0 1 {name=l82 lab=rm4}
C {devices/lab_pin.sym} 1480 410 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 500 0 0 {name=R14 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l84 lab=rm4}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l85 lab=rm5}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M12 L=4 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l88 lab=pn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l89 lab=pn}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l90 lab=vdd}
T {returns the vctrl current, L 4 for flicker noise} 1870 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 130 0 0 {name=M13 L=4 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l92 lab=pn}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l93 lab=vbn}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l94 lab=vdd}
T {1:1 into vbn, as M12} 1870 110 0 0 0.15 0.15 {}
T {transconductor, PMOS half} 2180 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 0 0 0 {name=R15 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -30 0 1 {name=l95 lab=swp}
C {devices/lab_pin.sym} 2200 30 0 1 {name=l96 lab=rp1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l97 lab=vss}
T {degeneration, 6 units as R5} 2240 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 90 0 0 {name=R16 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 60 0 1 {name=l98 lab=rp1}
C {devices/lab_pin.sym} 2200 120 0 1 {name=l99 lab=rp2}
C {devices/lab_pin.sym} 2180 90 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 180 0 0 {name=R17 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 150 0 1 {name=l101 lab=rp2}
C {devices/lab_pin.sym} 2200 210 0 1 {name=l102 lab=rp3}
C {devices/lab_pin.sym} 2180 180 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 270 0 0 {name=R18 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 240 0 1 {name=l104 lab=rp3}
C {devices/lab_pin.sym} 2200 300 0 1 {name=l105 lab=rp4}
C {devices/lab_pin.sym} 2180 270 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 360 0 0 {name=R19 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 330 0 1 {name=l107 lab=rp4}
C {devices/lab_pin.sym} 2200 390 0 1 {name=l108 lab=rp5}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 450 0 0 {name=R20 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 420 0 1 {name=l110 lab=rp5}
C {devices/lab_pin.sym} 2200 480 0 1 {name=l111 lab=sp1}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 620 0 0 {name=M14 L=1 W=160 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 590 0 1 {name=l113 lab=sp1}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l114 lab=vctrl}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l115 lab=np}
C {devices/lab_pin.sym} 2220 620 0 1 {name=l116 lab=sp1}
T {own well at its source, conducts up to vdd - 0.5 V and covers the low end} 2270 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2500 0 0 0 {name=R21 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l117 lab=swq}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l118 lab=rq1}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l119 lab=vss}
T {as the vctrl side} 2540 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2500 90 0 0 {name=R22 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 60 0 1 {name=l120 lab=rq1}
C {devices/lab_pin.sym} 2500 120 0 1 {name=l121 lab=rq2}
C {devices/lab_pin.sym} 2480 90 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2500 180 0 0 {name=R23 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 150 0 1 {name=l123 lab=rq2}
C {devices/lab_pin.sym} 2500 210 0 1 {name=l124 lab=rq3}
C {devices/lab_pin.sym} 2480 180 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2500 270 0 0 {name=R24 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 240 0 1 {name=l126 lab=rq3}
C {devices/lab_pin.sym} 2500 300 0 1 {name=l127 lab=rq4}
C {devices/lab_pin.sym} 2480 270 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2500 360 0 0 {name=R25 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 330 0 1 {name=l129 lab=rq4}
C {devices/lab_pin.sym} 2500 390 0 1 {name=l130 lab=rq5}
C {devices/lab_pin.sym} 2480 360 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2500 450 0 0 {name=R26 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 420 0 1 {name=l132 lab=rq5}
C {devices/lab_pin.sym} 2500 480 0 1 {name=l133 lab=sp2}
C {devices/lab_pin.sym} 2480 450 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 620 0 0 {name=M15 L=1 W=160 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 590 0 1 {name=l135 lab=sp2}
C {devices/lab_pin.sym} 2480 620 0 0 {name=l136 lab=vr}
C {devices/lab_pin.sym} 2520 650 0 1 {name=l137 lab=vbn}
C {devices/lab_pin.sym} 2520 620 0 1 {name=l138 lab=sp2}
T {replica at vr, removes vdd from the PMOS half} 2570 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M16 L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l139 lab=np}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l140 lab=np}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l142 lab=vss}
T {returns the vctrl current, L 4 for flicker noise} 2870 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 130 0 0 {name=M17 L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l143 lab=vbn}
C {devices/lab_pin.sym} 2780 130 0 0 {name=l144 lab=np}
C {devices/lab_pin.sym} 2820 160 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l146 lab=vss}
T {1:1 out of vbn, as M16} 2870 110 0 0 0.15 0.15 {}
T {ring bias} 3180 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M18 L=2 W=192 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l147 lab=vbn}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l148 lab=vbn}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l150 lab=vss}
T {vbn diode, 400 uA, L 2 and 384 um2 for flicker noise; 1:2.5 per tail in W/L, 1:1.66 in current, the L 1 tail's Vt being 50 mV higher} 3270 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 130 0 0 {name=M19 L=2 W=192 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l151 lab=vbp}
C {devices/lab_pin.sym} 3180 130 0 0 {name=l152 lab=vbn}
C {devices/lab_pin.sym} 3220 160 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l154 lab=vss}
T {copy for the PMOS side, as M18} 3270 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 260 0 0 {name=M20 L=2 W=384 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 3180 260 0 0 {name=l156 lab=vbp}
C {devices/lab_pin.sym} 3220 290 0 1 {name=l157 lab=vbp}
C {devices/lab_pin.sym} 3220 260 0 1 {name=l158 lab=vdd}
T {vbp diode, 400 uA, L 2 and 768 um2 for flicker noise; 1:1.4 per tail in W/L, 1:1.7 in current} 3270 240 0 0 0.15 0.15 {}
T {wire loads} 3580 -140 0 0 0.3 0.3 {}
C {devices/capa.sym} 3600 0 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=l159 lab=enb}
C {devices/lab_pin.sym} 3600 30 0 1 {name=l160 lab=vss}
T {2 fF on each local net} 3640 -20 0 0 0.15 0.15 {}
C {devices/capa.sym} 3600 130 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 3600 100 0 1 {name=l161 lab=pg}
C {devices/lab_pin.sym} 3600 160 0 1 {name=l162 lab=vss}
C {devices/capa.sym} 3600 260 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 3600 230 0 1 {name=l163 lab=vr}
C {devices/lab_pin.sym} 3600 290 0 1 {name=l164 lab=vss}
C {devices/capa.sym} 3600 390 0 0 {name=Cw4 value=2f m=1}
C {devices/lab_pin.sym} 3600 360 0 1 {name=l165 lab=sn1}
C {devices/lab_pin.sym} 3600 420 0 1 {name=l166 lab=vss}
C {devices/capa.sym} 3600 520 0 0 {name=Cw5 value=2f m=1}
C {devices/lab_pin.sym} 3600 490 0 1 {name=l167 lab=sn2}
C {devices/lab_pin.sym} 3600 550 0 1 {name=l168 lab=vss}
C {devices/capa.sym} 3600 650 0 0 {name=Cw6 value=2f m=1}
C {devices/lab_pin.sym} 3600 620 0 1 {name=l169 lab=pn}
C {devices/lab_pin.sym} 3600 680 0 1 {name=l170 lab=vss}
C {devices/capa.sym} 3600 780 0 0 {name=Cw7 value=2f m=1}
C {devices/lab_pin.sym} 3600 750 0 1 {name=l171 lab=sp1}
C {devices/lab_pin.sym} 3600 810 0 1 {name=l172 lab=vss}
C {devices/capa.sym} 3600 910 0 0 {name=Cw8 value=2f m=1}
C {devices/lab_pin.sym} 3600 880 0 1 {name=l173 lab=sp2}
C {devices/lab_pin.sym} 3600 940 0 1 {name=l174 lab=vss}
C {devices/capa.sym} 3750 0 0 0 {name=Cw9 value=2f m=1}
C {devices/lab_pin.sym} 3750 -30 0 1 {name=l175 lab=np}
C {devices/lab_pin.sym} 3750 30 0 1 {name=l176 lab=vss}
C {devices/capa.sym} 3750 130 0 0 {name=Cw10 value=2f m=1}
C {devices/lab_pin.sym} 3750 100 0 1 {name=l177 lab=rr1}
C {devices/lab_pin.sym} 3750 160 0 1 {name=l178 lab=vss}
C {devices/capa.sym} 3750 260 0 0 {name=Cw11 value=2f m=1}
C {devices/lab_pin.sym} 3750 230 0 1 {name=l179 lab=rr2}
C {devices/lab_pin.sym} 3750 290 0 1 {name=l180 lab=vss}
C {devices/capa.sym} 3750 390 0 0 {name=Cw12 value=2f m=1}
C {devices/lab_pin.sym} 3750 360 0 1 {name=l181 lab=rr3}
C {devices/lab_pin.sym} 3750 420 0 1 {name=l182 lab=vss}
C {devices/capa.sym} 3750 520 0 0 {name=Cw13 value=2f m=1}
C {devices/lab_pin.sym} 3750 490 0 1 {name=l183 lab=rn1}
C {devices/lab_pin.sym} 3750 550 0 1 {name=l184 lab=vss}
C {devices/capa.sym} 3750 650 0 0 {name=Cw14 value=2f m=1}
C {devices/lab_pin.sym} 3750 620 0 1 {name=l185 lab=rn2}
C {devices/lab_pin.sym} 3750 680 0 1 {name=l186 lab=vss}
C {devices/capa.sym} 3750 780 0 0 {name=Cw15 value=2f m=1}
C {devices/lab_pin.sym} 3750 750 0 1 {name=l187 lab=rn3}
C {devices/lab_pin.sym} 3750 810 0 1 {name=l188 lab=vss}
C {devices/capa.sym} 3750 910 0 0 {name=Cw16 value=2f m=1}
C {devices/lab_pin.sym} 3750 880 0 1 {name=l189 lab=rn4}
C {devices/lab_pin.sym} 3750 940 0 1 {name=l190 lab=vss}
C {devices/capa.sym} 3900 0 0 0 {name=Cw17 value=2f m=1}
C {devices/lab_pin.sym} 3900 -30 0 1 {name=l191 lab=rm1}
C {devices/lab_pin.sym} 3900 30 0 1 {name=l192 lab=vss}
C {devices/capa.sym} 3900 130 0 0 {name=Cw18 value=2f m=1}
C {devices/lab_pin.sym} 3900 100 0 1 {name=l193 lab=rm2}
C {devices/lab_pin.sym} 3900 160 0 1 {name=l194 lab=vss}
C {devices/capa.sym} 3900 260 0 0 {name=Cw19 value=2f m=1}
C {devices/lab_pin.sym} 3900 230 0 1 {name=l195 lab=rm3}
C {devices/lab_pin.sym} 3900 290 0 1 {name=l196 lab=vss}
C {devices/capa.sym} 3900 390 0 0 {name=Cw20 value=2f m=1}
C {devices/lab_pin.sym} 3900 360 0 1 {name=l197 lab=rm4}
C {devices/lab_pin.sym} 3900 420 0 1 {name=l198 lab=vss}
C {devices/capa.sym} 3900 520 0 0 {name=Cw21 value=2f m=1}
C {devices/lab_pin.sym} 3900 490 0 1 {name=l199 lab=rp1}
C {devices/lab_pin.sym} 3900 550 0 1 {name=l200 lab=vss}
C {devices/capa.sym} 3900 650 0 0 {name=Cw22 value=2f m=1}
C {devices/lab_pin.sym} 3900 620 0 1 {name=l201 lab=rp2}
C {devices/lab_pin.sym} 3900 680 0 1 {name=l202 lab=vss}
C {devices/capa.sym} 3900 780 0 0 {name=Cw23 value=2f m=1}
C {devices/lab_pin.sym} 3900 750 0 1 {name=l203 lab=rp3}
C {devices/lab_pin.sym} 3900 810 0 1 {name=l204 lab=vss}
C {devices/capa.sym} 3900 910 0 0 {name=Cw24 value=2f m=1}
C {devices/lab_pin.sym} 3900 880 0 1 {name=l205 lab=rp4}
C {devices/lab_pin.sym} 3900 940 0 1 {name=l206 lab=vss}
C {devices/capa.sym} 4050 0 0 0 {name=Cw25 value=2f m=1}
C {devices/lab_pin.sym} 4050 -30 0 1 {name=l207 lab=rp5}
C {devices/lab_pin.sym} 4050 30 0 1 {name=l208 lab=vss}
C {devices/capa.sym} 4050 130 0 0 {name=Cw26 value=2f m=1}
C {devices/lab_pin.sym} 4050 100 0 1 {name=l209 lab=rq1}
C {devices/lab_pin.sym} 4050 160 0 1 {name=l210 lab=vss}
C {devices/capa.sym} 4050 260 0 0 {name=Cw27 value=2f m=1}
C {devices/lab_pin.sym} 4050 230 0 1 {name=l211 lab=rq2}
C {devices/lab_pin.sym} 4050 290 0 1 {name=l212 lab=vss}
C {devices/capa.sym} 4050 390 0 0 {name=Cw28 value=2f m=1}
C {devices/lab_pin.sym} 4050 360 0 1 {name=l213 lab=rq3}
C {devices/lab_pin.sym} 4050 420 0 1 {name=l214 lab=vss}
C {devices/capa.sym} 4050 520 0 0 {name=Cw29 value=2f m=1}
C {devices/lab_pin.sym} 4050 490 0 1 {name=l215 lab=rq4}
C {devices/lab_pin.sym} 4050 550 0 1 {name=l216 lab=vss}
C {devices/capa.sym} 4050 650 0 0 {name=Cw30 value=2f m=1}
C {devices/lab_pin.sym} 4050 620 0 1 {name=l217 lab=rq5}
C {devices/lab_pin.sym} 4050 680 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 590 0 0 {name=R27 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 560 0 1 {name=l219 lab=rn5}
C {devices/lab_pin.sym} 1200 620 0 1 {name=l220 lab=swn}
C {devices/lab_pin.sym} 1180 590 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 590 0 0 {name=R28 L=7.65 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 560 0 1 {name=l222 lab=rm5}
C {devices/lab_pin.sym} 1500 620 0 1 {name=l223 lab=swm}
C {devices/lab_pin.sym} 1480 590 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 4050 780 0 0 {name=Cw31 value=2f m=1}
C {devices/lab_pin.sym} 4050 750 0 1 {name=l225 lab=rn5}
C {devices/lab_pin.sym} 4050 810 0 1 {name=l226 lab=vss}
C {devices/capa.sym} 4050 910 0 0 {name=Cw32 value=2f m=1}
C {devices/lab_pin.sym} 4050 880 0 1 {name=l227 lab=rm5}
C {devices/lab_pin.sym} 4050 940 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=M21 L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=ls21a lab=swn}
C {devices/lab_pin.sym} 180 520 0 0 {name=ls21b lab=en}
C {devices/lab_pin.sym} 220 550 0 1 {name=ls21c lab=vss}
C {devices/lab_pin.sym} 220 520 0 1 {name=ls21d lab=vss}
T {opens the NMOS half at R27 in standby, where the cell drew 354 uA with vctrl held at 0.85 V; 40 um for under 0.2 % of the chain's resistance} 270 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 650 0 0 {name=M22 L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 620 0 1 {name=ls22a lab=swm}
C {devices/lab_pin.sym} 180 650 0 0 {name=ls22b lab=en}
C {devices/lab_pin.sym} 220 680 0 1 {name=ls22c lab=vss}
C {devices/lab_pin.sym} 220 650 0 1 {name=ls22d lab=vss}
T {as M21, for the replica at R28, so both sides keep equal degeneration} 270 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=M23 L=0.15 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 750 0 1 {name=ls23a lab=vdd}
C {devices/lab_pin.sym} 180 780 0 0 {name=ls23b lab=enb}
C {devices/lab_pin.sym} 220 810 0 1 {name=ls23c lab=swp}
C {devices/lab_pin.sym} 220 780 0 1 {name=ls23d lab=vdd}
T {opens the PMOS half at R15 in standby; 80 um for the same share of R15 to R20 as M21} 270 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 910 0 0 {name=M24 L=0.15 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 880 0 1 {name=ls24a lab=vdd}
C {devices/lab_pin.sym} 180 910 0 0 {name=ls24b lab=enb}
C {devices/lab_pin.sym} 220 940 0 1 {name=ls24c lab=swq}
C {devices/lab_pin.sym} 220 910 0 1 {name=ls24d lab=vdd}
T {as M23, for the replica at R21} 270 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 4050 1040 0 0 {name=Cw33 value=2f m=1}
C {devices/lab_pin.sym} 4050 1010 0 1 {name=lc33a lab=swn}
C {devices/lab_pin.sym} 4050 1070 0 1 {name=lc33b lab=vss}
C {devices/capa.sym} 4050 1170 0 0 {name=Cw34 value=2f m=1}
C {devices/lab_pin.sym} 4050 1140 0 1 {name=lc34a lab=swm}
C {devices/lab_pin.sym} 4050 1200 0 1 {name=lc34b lab=vss}
C {devices/capa.sym} 4050 1300 0 0 {name=Cw35 value=2f m=1}
C {devices/lab_pin.sym} 4050 1270 0 1 {name=lc35a lab=swp}
C {devices/lab_pin.sym} 4050 1330 0 1 {name=lc35b lab=vss}
C {devices/capa.sym} 4050 1430 0 0 {name=Cw36 value=2f m=1}
C {devices/lab_pin.sym} 4050 1400 0 1 {name=lc36a lab=swq}
C {devices/lab_pin.sym} 4050 1460 0 1 {name=lc36b lab=vss}
