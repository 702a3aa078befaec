v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* outbuf.sch : tapered clock output buffer, 200 fF load
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -20 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 0 -60 0 0 {name=p2 lab=en}
C {devices/iopin.sym} 0 -40 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 -20 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 0 0 0 {name=p5 lab=vss}
T {enable gate} 180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=g1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {width trims the duty cycle to 50 %} 270 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 130 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 100 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 130 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=g1}
C {devices/lab_pin.sym} 220 130 0 1 {name=l8 lab=vdd}
T {static, holds g1 high while en is low} 270 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 260 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l9 lab=g1}
C {devices/lab_pin.sym} 180 260 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 220 290 0 1 {name=l11 lab=ns}
C {devices/lab_pin.sym} 220 260 0 1 {name=l12 lab=vss}
T {on top of the stack, about 5 fF on in with M1} 270 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 390 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 360 0 1 {name=l13 lab=ns}
C {devices/lab_pin.sym} 180 390 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 220 420 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 390 0 1 {name=l16 lab=vss}
T {en at the bottom, always on when enabled} 270 370 0 0 0.15 0.15 {}
T {taper, fanout about 2.5} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=M5 L=0.15 W=5.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 600 0 0 0 {name=l18 lab=g1}
C {devices/lab_pin.sym} 640 30 0 1 {name=l19 lab=g2}
C {devices/lab_pin.sym} 640 0 0 1 {name=l20 lab=vdd}
T {fanout 2.5 from the gate} 690 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 130 0 0 {name=M6 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 100 0 1 {name=l21 lab=g2}
C {devices/lab_pin.sym} 600 130 0 0 {name=l22 lab=g1}
C {devices/lab_pin.sym} 640 160 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 640 130 0 1 {name=l24 lab=vss}
T {P/N 2.5 for equal edges} 690 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=M7 L=0.15 W=12.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 600 260 0 0 {name=l26 lab=g2}
C {devices/lab_pin.sym} 640 290 0 1 {name=l27 lab=g3}
C {devices/lab_pin.sym} 640 260 0 1 {name=l28 lab=vdd}
T {fanout 2.4, two fingers} 690 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 390 0 0 {name=M8 L=0.15 W=5.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 360 0 1 {name=l29 lab=g3}
C {devices/lab_pin.sym} 600 390 0 0 {name=l30 lab=g2}
C {devices/lab_pin.sym} 640 420 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 640 390 0 1 {name=l32 lab=vss}
T {P/N 2.4} 690 370 0 0 0.15 0.15 {}
T {output driver} 1020 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M9 L=0.15 W=38.0 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l34 lab=g3}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l35 lab=out}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l36 lab=vdd}
T {about 100 ps into 200 fF at ss 125 C} 1110 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 130 0 0 {name=M10 L=0.15 W=14.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l38 lab=g3}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l40 lab=vss}
T {P/N 2.7, balances rise and fall} 1110 110 0 0 0.15 0.15 {}
T {wire loads} 1440 -120 0 0 0.3 0.3 {}
C {devices/capa.sym} 1460 0 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l41 lab=g1}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l42 lab=vss}
T {2 fF on each local net} 1510 -10 0 0 0.15 0.15 {}
C {devices/capa.sym} 1460 100 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 1460 70 0 1 {name=l43 lab=ns}
C {devices/lab_pin.sym} 1460 130 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 1460 200 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l45 lab=g2}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 1460 300 0 0 {name=Cw4 value=3f m=1}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l47 lab=g3}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l48 lab=vss}
T {g3 spans the wide driver, 3 fF} 1510 290 0 0 0.15 0.15 {}
