v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* vco_buffer.sch : ring output to rail-to-rail clock
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -20 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 -80 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 -60 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 -40 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -20 0 0 {name=p5 lab=vss}
T {input inverters} 180 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=xn}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {small input load on the ring, threshold near the ring's mid swing} 270 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 130 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 100 0 1 {name=l5 lab=xn}
C {devices/lab_pin.sym} 180 130 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 220 160 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 130 0 1 {name=l8 lab=vss}
T {P/N 2 for a mid-rail threshold} 270 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 220 330 0 1 {name=l11 lab=xp}
C {devices/lab_pin.sym} 220 300 0 1 {name=l12 lab=vdd}
T {as M1, keeps both ring sides loaded alike} 270 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 430 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 400 0 1 {name=l13 lab=xp}
C {devices/lab_pin.sym} 180 430 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 220 460 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 430 0 1 {name=l16 lab=vss}
T {as M2} 270 410 0 0 0.15 0.15 {}
T {crossing latch} 680 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=xn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l19 lab=xp}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 lab=vdd}
T {weak, pulls both edges to the differential crossing} 770 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 130 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 100 0 1 {name=l21 lab=xp}
C {devices/lab_pin.sym} 680 130 0 0 {name=l22 lab=xn}
C {devices/lab_pin.sym} 720 160 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 130 0 1 {name=l24 lab=vss}
T {minimum width} 770 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 680 300 0 0 {name=l26 lab=xp}
C {devices/lab_pin.sym} 720 330 0 1 {name=l27 lab=xn}
C {devices/lab_pin.sym} 720 300 0 1 {name=l28 lab=vdd}
T {as M5} 770 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 430 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 400 0 1 {name=l29 lab=xn}
C {devices/lab_pin.sym} 680 430 0 0 {name=l30 lab=xp}
C {devices/lab_pin.sym} 720 460 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 430 0 1 {name=l32 lab=vss}
T {as M6} 770 410 0 0 0.15 0.15 {}
T {second stage} 1180 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 lab=xn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 lab=yp}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdd}
T {fanout about 2} 1270 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 130 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l37 lab=yp}
C {devices/lab_pin.sym} 1180 130 0 0 {name=l38 lab=xn}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l40 lab=vss}
T {P/N 2} 1270 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=xp}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l43 lab=yn}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l44 lab=vdd}
T {as M9, balances the load on xp} 1270 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 430 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l45 lab=yn}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 1220 460 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l48 lab=vss}
T {as M10} 1270 410 0 0 0.15 0.15 {}
T {output driver} 1680 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M13 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l50 lab=yp}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l51 lab=out}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l52 lab=vdd}
T {drives about 40 fF (divider and output buffer inputs with wire)} 1770 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 130 0 0 {name=M14 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 1680 130 0 0 {name=l54 lab=yp}
C {devices/lab_pin.sym} 1720 160 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l56 lab=vss}
T {fanout 2 from the second stage} 1770 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M15 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l58 lab=yn}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l59 lab=outd}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l60 lab=vdd}
T {dummy, same load on yn as on yp} 1770 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 430 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l61 lab=outd}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l62 lab=yn}
C {devices/lab_pin.sym} 1720 460 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1720 430 0 1 {name=l64 lab=vss}
T {as M14} 1770 410 0 0 0.15 0.15 {}
T {wire loads} 2180 -140 0 0 0.3 0.3 {}
C {devices/capa.sym} 2200 0 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 2200 -30 0 1 {name=l65 lab=xn}
C {devices/lab_pin.sym} 2200 30 0 1 {name=l66 lab=vss}
T {2 fF on each local net} 2240 -20 0 0 0.15 0.15 {}
C {devices/capa.sym} 2200 130 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 2200 100 0 1 {name=l67 lab=xp}
C {devices/lab_pin.sym} 2200 160 0 1 {name=l68 lab=vss}
C {devices/capa.sym} 2200 260 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 2200 230 0 1 {name=l69 lab=yp}
C {devices/lab_pin.sym} 2200 290 0 1 {name=l70 lab=vss}
C {devices/capa.sym} 2200 390 0 0 {name=Cw4 value=2f m=1}
C {devices/lab_pin.sym} 2200 360 0 1 {name=l71 lab=yn}
C {devices/lab_pin.sym} 2200 420 0 1 {name=l72 lab=vss}
C {devices/capa.sym} 2200 520 0 0 {name=Cw5 value=2f m=1}
C {devices/lab_pin.sym} 2200 490 0 1 {name=l73 lab=outd}
C {devices/lab_pin.sym} 2200 550 0 1 {name=l74 lab=vss}
