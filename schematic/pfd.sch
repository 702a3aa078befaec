v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* pfd.sch : tri-state phase-frequency detector
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -20 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -160 0 0 {name=p1 lab=ref}
C {devices/iopin.sym} 0 -140 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} 0 -120 0 0 {name=p3 lab=rst}
C {devices/iopin.sym} 0 -100 0 0 {name=p4 lab=up}
C {devices/iopin.sym} 0 -80 0 0 {name=p5 lab=upb}
C {devices/iopin.sym} 0 -60 0 0 {name=p6 lab=dn}
C {devices/iopin.sym} 0 -40 0 0 {name=p7 lab=dnb}
C {devices/iopin.sym} 0 -20 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 0 0 0 {name=p9 lab=vss}
T {ref flip-flop, master} 180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=ru}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {standby PMOS, first of a 3 um stack} 270 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 130 0 0 {name=M2 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 100 0 1 {name=l5 lab=ru}
C {devices/lab_pin.sym} 180 130 0 0 {name=l6 lab=rs}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=su}
C {devices/lab_pin.sym} 220 130 0 1 {name=l8 lab=vdd}
T {reset PMOS, no charge while rs is high} 270 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M3 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l9 lab=su}
C {devices/lab_pin.sym} 180 260 0 0 {name=l10 lab=ref}
C {devices/lab_pin.sym} 220 290 0 1 {name=l11 lab=mu}
C {devices/lab_pin.sym} 220 260 0 1 {name=l12 lab=vdd}
T {clock PMOS, recharges the master in a half period} 270 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 390 0 0 {name=M4 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 360 0 1 {name=l13 lab=mu}
C {devices/lab_pin.sym} 180 390 0 0 {name=l14 lab=rs}
C {devices/lab_pin.sym} 220 420 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 390 0 1 {name=l16 lab=vss}
T {reset pull-down, wide, part of the reset delay} 270 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l17 lab=mu}
C {devices/lab_pin.sym} 180 520 0 0 {name=l18 lab=rst}
C {devices/lab_pin.sym} 220 550 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 520 0 1 {name=l20 lab=vss}
T {standby pull-down, small since rst is static} 270 500 0 0 0.15 0.15 {}
T {ref flip-flop, slave} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=M6 L=0.15 W=8.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 600 0 0 0 {name=l22 lab=mu}
C {devices/lab_pin.sym} 640 30 0 1 {name=l23 lab=qbu}
C {devices/lab_pin.sym} 640 0 0 1 {name=l24 lab=vdd}
T {pulls qb high while the master is low, wide for the heaviest node} 690 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 130 0 0 {name=M7 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 100 0 1 {name=l25 lab=qbu}
C {devices/lab_pin.sym} 600 130 0 0 {name=l26 lab=ref}
C {devices/lab_pin.sym} 640 160 0 1 {name=l27 lab=nu}
C {devices/lab_pin.sym} 640 130 0 1 {name=l28 lab=vss}
T {clock on top, it arrives last} 690 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=M8 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l29 lab=nu}
C {devices/lab_pin.sym} 600 260 0 0 {name=l30 lab=mu}
C {devices/lab_pin.sym} 640 290 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 640 260 0 1 {name=l32 lab=vss}
T {as wide as M7, one stack} 690 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 390 0 0 {name=M9 L=0.15 W=6.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 360 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 600 390 0 0 {name=l34 lab=qbu}
C {devices/lab_pin.sym} 640 420 0 1 {name=l35 lab=qu}
C {devices/lab_pin.sym} 640 390 0 1 {name=l36 lab=vdd}
T {wide so that q settles before the reset} 690 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=M10 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 490 0 1 {name=l37 lab=qu}
C {devices/lab_pin.sym} 600 520 0 0 {name=l38 lab=qbu}
C {devices/lab_pin.sym} 640 550 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 640 520 0 1 {name=l40 lab=vss}
T {ratio 2 for a mid-rail threshold} 690 500 0 0 0.15 0.15 {}
T {up and upb drivers} 1020 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M11 L=0.15 W=5.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l42 lab=qu}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l43 lab=iu}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l44 lab=vdd}
T {first inverter of the up path} 1110 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 130 0 0 {name=M12 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l45 lab=iu}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l46 lab=qu}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l48 lab=vss}
T {P/N 2.5, balances the pass gate} 1110 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=M13 L=0.15 W=6.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l50 lab=iu}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l51 lab=up}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l52 lab=vdd}
T {drives 15 fF of switch gate and route} 1110 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 390 0 0 {name=M14 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l53 lab=up}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l54 lab=iu}
C {devices/lab_pin.sym} 1060 420 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l56 lab=vss}
T {ratio 2, as every output driver} 1110 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=M15 L=0.15 W=1.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l57 lab=qu}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l59 lab=tu}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l60 lab=vss}
T {always-on pass gate in place of an inverter} 1110 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 650 0 0 {name=M16 L=0.15 W=3.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 620 0 1 {name=l61 lab=qu}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1060 680 0 1 {name=l63 lab=tu}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l64 lab=vdd}
T {sized with M15 to align up and upb} 1110 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=M17 L=0.15 W=6.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l66 lab=tu}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l67 lab=upb}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l68 lab=vdd}
T {same size as the true driver} 1110 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 910 0 0 {name=M18 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 880 0 1 {name=l69 lab=upb}
C {devices/lab_pin.sym} 1020 910 0 0 {name=l70 lab=tu}
C {devices/lab_pin.sym} 1060 940 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1060 910 0 1 {name=l72 lab=vss}
T {same size as the true driver} 1110 890 0 0 0.15 0.15 {}
T {fb flip-flop, master} 1440 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=M19 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l74 lab=rst}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l75 lab=rd}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l76 lab=vdd}
T {matches M1} 1530 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 130 0 0 {name=M20 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l77 lab=rd}
C {devices/lab_pin.sym} 1440 130 0 0 {name=l78 lab=rs}
C {devices/lab_pin.sym} 1480 160 0 1 {name=l79 lab=sd}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l80 lab=vdd}
T {matches M2} 1530 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 260 0 0 {name=M21 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l81 lab=sd}
C {devices/lab_pin.sym} 1440 260 0 0 {name=l82 lab=fb}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l83 lab=md}
C {devices/lab_pin.sym} 1480 260 0 1 {name=l84 lab=vdd}
T {matches M3} 1530 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 390 0 0 {name=M22 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 360 0 1 {name=l85 lab=md}
C {devices/lab_pin.sym} 1440 390 0 0 {name=l86 lab=rs}
C {devices/lab_pin.sym} 1480 420 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1480 390 0 1 {name=l88 lab=vss}
T {matches M4} 1530 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 520 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l89 lab=md}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l90 lab=rst}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l92 lab=vss}
T {matches M5} 1530 500 0 0 0.15 0.15 {}
T {fb flip-flop, slave} 1860 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=M24 L=0.15 W=8.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l94 lab=md}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l95 lab=qbd}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l96 lab=vdd}
T {matches M6} 1950 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 130 0 0 {name=M25 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 100 0 1 {name=l97 lab=qbd}
C {devices/lab_pin.sym} 1860 130 0 0 {name=l98 lab=fb}
C {devices/lab_pin.sym} 1900 160 0 1 {name=l99 lab=nd}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l100 lab=vss}
T {matches M7} 1950 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 260 0 0 {name=M26 L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l101 lab=nd}
C {devices/lab_pin.sym} 1860 260 0 0 {name=l102 lab=md}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1900 260 0 1 {name=l104 lab=vss}
T {matches M8} 1950 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 390 0 0 {name=M27 L=0.15 W=6.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 360 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1860 390 0 0 {name=l106 lab=qbd}
C {devices/lab_pin.sym} 1900 420 0 1 {name=l107 lab=qd}
C {devices/lab_pin.sym} 1900 390 0 1 {name=l108 lab=vdd}
T {matches M9} 1950 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 520 0 0 {name=M28 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 490 0 1 {name=l109 lab=qd}
C {devices/lab_pin.sym} 1860 520 0 0 {name=l110 lab=qbd}
C {devices/lab_pin.sym} 1900 550 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1900 520 0 1 {name=l112 lab=vss}
T {matches M10} 1950 500 0 0 0.15 0.15 {}
T {dn and dnb drivers} 2280 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M29 L=0.15 W=5.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l114 lab=qd}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l115 lab=id}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l116 lab=vdd}
T {matches M11} 2370 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 130 0 0 {name=M30 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l117 lab=id}
C {devices/lab_pin.sym} 2280 130 0 0 {name=l118 lab=qd}
C {devices/lab_pin.sym} 2320 160 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l120 lab=vss}
T {matches M12} 2370 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 260 0 0 {name=M31 L=0.15 W=6.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2280 260 0 0 {name=l122 lab=id}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l123 lab=dn}
C {devices/lab_pin.sym} 2320 260 0 1 {name=l124 lab=vdd}
T {matches M13} 2370 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 390 0 0 {name=M32 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 360 0 1 {name=l125 lab=dn}
C {devices/lab_pin.sym} 2280 390 0 0 {name=l126 lab=id}
C {devices/lab_pin.sym} 2320 420 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2320 390 0 1 {name=l128 lab=vss}
T {matches M14} 2370 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 520 0 0 {name=M33 L=0.15 W=1.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 490 0 1 {name=l129 lab=qd}
C {devices/lab_pin.sym} 2280 520 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 2320 550 0 1 {name=l131 lab=td}
C {devices/lab_pin.sym} 2320 520 0 1 {name=l132 lab=vss}
T {matches M15} 2370 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 650 0 0 {name=M34 L=0.15 W=3.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 620 0 1 {name=l133 lab=qd}
C {devices/lab_pin.sym} 2280 650 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 2320 680 0 1 {name=l135 lab=td}
C {devices/lab_pin.sym} 2320 650 0 1 {name=l136 lab=vdd}
T {matches M16} 2370 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 780 0 0 {name=M35 L=0.15 W=6.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 750 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2280 780 0 0 {name=l138 lab=td}
C {devices/lab_pin.sym} 2320 810 0 1 {name=l139 lab=dnb}
C {devices/lab_pin.sym} 2320 780 0 1 {name=l140 lab=vdd}
T {matches M17} 2370 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 910 0 0 {name=M36 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 880 0 1 {name=l141 lab=dnb}
C {devices/lab_pin.sym} 2280 910 0 0 {name=l142 lab=td}
C {devices/lab_pin.sym} 2320 940 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2320 910 0 1 {name=l144 lab=vss}
T {matches M18} 2370 890 0 0 0.15 0.15 {}
T {reset gate and delay} 2700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 0 0 0 {name=M37 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -30 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l146 lab=qbu}
C {devices/lab_pin.sym} 2740 30 0 1 {name=l147 lab=nr1}
C {devices/lab_pin.sym} 2740 0 0 1 {name=l148 lab=vdd}
T {NOR of both slaves, the stack is split} 2790 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 130 0 0 {name=M38 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 100 0 1 {name=l149 lab=nr1}
C {devices/lab_pin.sym} 2700 130 0 0 {name=l150 lab=qbd}
C {devices/lab_pin.sym} 2740 160 0 1 {name=l151 lab=both}
C {devices/lab_pin.sym} 2740 130 0 1 {name=l152 lab=vdd}
T {in two with the order swapped, so that} 2790 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 260 0 0 {name=M39 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 230 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2700 260 0 0 {name=l154 lab=qbd}
C {devices/lab_pin.sym} 2740 290 0 1 {name=l155 lab=nr2}
C {devices/lab_pin.sym} 2740 260 0 1 {name=l156 lab=vdd}
T {qbu and qbd see the same load} 2790 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 390 0 0 {name=M40 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 360 0 1 {name=l157 lab=nr2}
C {devices/lab_pin.sym} 2700 390 0 0 {name=l158 lab=qbu}
C {devices/lab_pin.sym} 2740 420 0 1 {name=l159 lab=both}
C {devices/lab_pin.sym} 2740 390 0 1 {name=l160 lab=vdd}
T {second half of the split stack} 2790 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 520 0 0 {name=M41 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 490 0 1 {name=l161 lab=both}
C {devices/lab_pin.sym} 2700 520 0 0 {name=l162 lab=qbu}
C {devices/lab_pin.sym} 2740 550 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2740 520 0 1 {name=l164 lab=vss}
T {pull-down only ends the reset, small} 2790 500 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 650 0 0 {name=M42 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 620 0 1 {name=l165 lab=both}
C {devices/lab_pin.sym} 2700 650 0 0 {name=l166 lab=qbd}
C {devices/lab_pin.sym} 2740 680 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2740 650 0 1 {name=l168 lab=vss}
T {pull-down only ends the reset, small} 2790 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 780 0 0 {name=M43 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 750 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 2700 780 0 0 {name=l170 lab=both}
C {devices/lab_pin.sym} 2740 810 0 1 {name=l171 lab=bothb}
C {devices/lab_pin.sym} 2740 780 0 1 {name=l172 lab=vdd}
T {delay pair, sets the 200 ps reset width} 2790 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 910 0 0 {name=M44 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 880 0 1 {name=l173 lab=bothb}
C {devices/lab_pin.sym} 2700 910 0 0 {name=l174 lab=both}
C {devices/lab_pin.sym} 2740 940 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2740 910 0 1 {name=l176 lab=vss}
T {falling edge starts the reset, NMOS wide} 2790 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 1040 0 0 {name=M45 L=0.15 W=6.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 1010 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2700 1040 0 0 {name=l178 lab=bothb}
C {devices/lab_pin.sym} 2740 1070 0 1 {name=l179 lab=rs}
C {devices/lab_pin.sym} 2740 1040 0 1 {name=l180 lab=vdd}
T {drives both masters, 6 fF of gate} 2790 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1170 0 0 {name=M46 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 1140 0 1 {name=l181 lab=rs}
C {devices/lab_pin.sym} 2700 1170 0 0 {name=l182 lab=bothb}
C {devices/lab_pin.sym} 2740 1200 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2740 1170 0 1 {name=l184 lab=vss}
T {releases the reset, not timing critical} 2790 1150 0 0 0.15 0.15 {}
T {wire loads} 3120 -120 0 0 0.3 0.3 {}
C {devices/capa.sym} 3140 0 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 3140 -30 0 1 {name=l185 lab=mu}
C {devices/lab_pin.sym} 3140 30 0 1 {name=l186 lab=vss}
T {2 fF on each local net} 3190 -10 0 0 0.15 0.15 {}
C {devices/capa.sym} 3140 100 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 3140 70 0 1 {name=l187 lab=ru}
C {devices/lab_pin.sym} 3140 130 0 1 {name=l188 lab=vss}
C {devices/capa.sym} 3140 200 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 3140 170 0 1 {name=l189 lab=su}
C {devices/lab_pin.sym} 3140 230 0 1 {name=l190 lab=vss}
C {devices/capa.sym} 3140 300 0 0 {name=Cw4 value=2f m=1}
C {devices/lab_pin.sym} 3140 270 0 1 {name=l191 lab=qbu}
C {devices/lab_pin.sym} 3140 330 0 1 {name=l192 lab=vss}
C {devices/capa.sym} 3140 400 0 0 {name=Cw5 value=2f m=1}
C {devices/lab_pin.sym} 3140 370 0 1 {name=l193 lab=nu}
C {devices/lab_pin.sym} 3140 430 0 1 {name=l194 lab=vss}
C {devices/capa.sym} 3140 500 0 0 {name=Cw6 value=2f m=1}
C {devices/lab_pin.sym} 3140 470 0 1 {name=l195 lab=qu}
C {devices/lab_pin.sym} 3140 530 0 1 {name=l196 lab=vss}
C {devices/capa.sym} 3140 600 0 0 {name=Cw7 value=2f m=1}
C {devices/lab_pin.sym} 3140 570 0 1 {name=l197 lab=iu}
C {devices/lab_pin.sym} 3140 630 0 1 {name=l198 lab=vss}
C {devices/capa.sym} 3140 700 0 0 {name=Cw8 value=2f m=1}
C {devices/lab_pin.sym} 3140 670 0 1 {name=l199 lab=tu}
C {devices/lab_pin.sym} 3140 730 0 1 {name=l200 lab=vss}
C {devices/capa.sym} 3140 800 0 0 {name=Cw9 value=2f m=1}
C {devices/lab_pin.sym} 3140 770 0 1 {name=l201 lab=md}
C {devices/lab_pin.sym} 3140 830 0 1 {name=l202 lab=vss}
C {devices/capa.sym} 3140 900 0 0 {name=Cw10 value=2f m=1}
C {devices/lab_pin.sym} 3140 870 0 1 {name=l203 lab=rd}
C {devices/lab_pin.sym} 3140 930 0 1 {name=l204 lab=vss}
C {devices/capa.sym} 3140 1000 0 0 {name=Cw11 value=2f m=1}
C {devices/lab_pin.sym} 3140 970 0 1 {name=l205 lab=sd}
C {devices/lab_pin.sym} 3140 1030 0 1 {name=l206 lab=vss}
C {devices/capa.sym} 3140 1100 0 0 {name=Cw12 value=2f m=1}
C {devices/lab_pin.sym} 3140 1070 0 1 {name=l207 lab=qbd}
C {devices/lab_pin.sym} 3140 1130 0 1 {name=l208 lab=vss}
C {devices/capa.sym} 3140 1200 0 0 {name=Cw13 value=2f m=1}
C {devices/lab_pin.sym} 3140 1170 0 1 {name=l209 lab=nd}
C {devices/lab_pin.sym} 3140 1230 0 1 {name=l210 lab=vss}
C {devices/capa.sym} 3140 1300 0 0 {name=Cw14 value=2f m=1}
C {devices/lab_pin.sym} 3140 1270 0 1 {name=l211 lab=qd}
C {devices/lab_pin.sym} 3140 1330 0 1 {name=l212 lab=vss}
C {devices/capa.sym} 3140 1400 0 0 {name=Cw15 value=2f m=1}
C {devices/lab_pin.sym} 3140 1370 0 1 {name=l213 lab=id}
C {devices/lab_pin.sym} 3140 1430 0 1 {name=l214 lab=vss}
C {devices/capa.sym} 3140 1500 0 0 {name=Cw16 value=2f m=1}
C {devices/lab_pin.sym} 3140 1470 0 1 {name=l215 lab=td}
C {devices/lab_pin.sym} 3140 1530 0 1 {name=l216 lab=vss}
C {devices/capa.sym} 3140 1600 0 0 {name=Cw17 value=2f m=1}
C {devices/lab_pin.sym} 3140 1570 0 1 {name=l217 lab=nr1}
C {devices/lab_pin.sym} 3140 1630 0 1 {name=l218 lab=vss}
C {devices/capa.sym} 3140 1700 0 0 {name=Cw18 value=2f m=1}
C {devices/lab_pin.sym} 3140 1670 0 1 {name=l219 lab=nr2}
C {devices/lab_pin.sym} 3140 1730 0 1 {name=l220 lab=vss}
C {devices/capa.sym} 3140 1800 0 0 {name=Cw19 value=2f m=1}
C {devices/lab_pin.sym} 3140 1770 0 1 {name=l221 lab=both}
C {devices/lab_pin.sym} 3140 1830 0 1 {name=l222 lab=vss}
C {devices/capa.sym} 3140 1900 0 0 {name=Cw20 value=2f m=1}
C {devices/lab_pin.sym} 3140 1870 0 1 {name=l223 lab=bothb}
C {devices/lab_pin.sym} 3140 1930 0 1 {name=l224 lab=vss}
C {devices/capa.sym} 3140 2000 0 0 {name=Cw21 value=3f m=1}
C {devices/lab_pin.sym} 3140 1970 0 1 {name=l225 lab=rs}
C {devices/lab_pin.sym} 3140 2030 0 1 {name=l226 lab=vss}
T {rs spans both flip-flops} 3190 1990 0 0 0.15 0.15 {}
