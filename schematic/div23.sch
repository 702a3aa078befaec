v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* div23.sch : TSPC 2/3 prescaler cell of the feedback divider
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -20 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=p}
C {devices/iopin.sym} 0 -160 0 0 {name=p3 lab=modin}
C {devices/iopin.sym} 0 -140 0 0 {name=p4 lab=rst}
C {devices/iopin.sym} 0 -120 0 0 {name=p5 lab=modout}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=out}
C {devices/iopin.sym} 0 -80 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -60 0 0 {name=p8 lab=vss}
T {reset inverter} -20 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 300 0 0 {name=MRP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 270 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 40 330 0 1 {name=l2 lab=rstb}
C {devices/lab_pin.sym} 0 300 0 0 {name=l3 lab=rst}
C {devices/lab_pin.sym} 40 300 0 1 {name=l4 lab=vdd}
T {0.42 um: minimum, rst is static} 130 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 420 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 390 0 1 {name=l5 lab=rstb}
C {devices/lab_pin.sym} 40 450 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 0 420 0 0 {name=l7 lab=rst}
C {devices/lab_pin.sym} 40 420 0 1 {name=l8 lab=vss}
T {0.42 um: minimum, rst is static} 130 400 0 0 0.15 0.15 {}
T {swallow gate} -20 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 800 0 0 {name=MGP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 770 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 40 830 0 1 {name=l10 lab=swallowb_up}
C {devices/lab_pin.sym} 0 800 0 0 {name=l11 lab=rst}
C {devices/lab_pin.sym} 40 800 0 1 {name=l12 lab=vdd}
T {0.84 um: opens the pull-up in reset} 130 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 920 0 0 {name=MGP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 890 0 1 {name=l13 lab=swallowb_up}
C {devices/lab_pin.sym} 40 950 0 1 {name=l14 lab=swallowb}
C {devices/lab_pin.sym} 0 920 0 0 {name=l15 lab=modout}
C {devices/lab_pin.sym} 40 920 0 1 {name=l16 lab=vdd}
T {0.84 um: a whole input period to settle} 130 900 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 1040 0 0 {name=MGP3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 1010 0 1 {name=l17 lab=swallowb_up}
C {devices/lab_pin.sym} 40 1070 0 1 {name=l18 lab=swallowb}
C {devices/lab_pin.sym} 0 1040 0 0 {name=l19 lab=p}
C {devices/lab_pin.sym} 40 1040 0 1 {name=l20 lab=vdd}
T {0.84 um: a whole input period to settle} 130 1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 1160 0 0 {name=MGN1 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 1130 0 1 {name=l21 lab=swallowb}
C {devices/lab_pin.sym} 40 1190 0 1 {name=l22 lab=swallowb_dn}
C {devices/lab_pin.sym} 0 1160 0 0 {name=l23 lab=modout}
C {devices/lab_pin.sym} 40 1160 0 1 {name=l24 lab=vss}
T {0.64 um: two-high stack, a period to settle} 130 1140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 1280 0 0 {name=MGN2 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 1250 0 1 {name=l25 lab=swallowb_dn}
C {devices/lab_pin.sym} 40 1310 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l27 lab=p}
C {devices/lab_pin.sym} 40 1280 0 1 {name=l28 lab=vss}
T {0.64 um: two-high stack, a period to settle} 130 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 1400 0 0 {name=MGN3 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 1370 0 1 {name=l29 lab=swallowb}
C {devices/lab_pin.sym} 40 1430 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 0 1400 0 0 {name=l31 lab=rst}
C {devices/lab_pin.sym} 40 1400 0 1 {name=l32 lab=vss}
T {0.64 um: holds swallowb low in reset} 130 1380 0 0 0.15 0.15 {}
T {toggle flop, input stage} 680 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=MAP1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 740 330 0 1 {name=l34 lab=toggle1_up}
C {devices/lab_pin.sym} 700 300 0 0 {name=l35 lab=outb}
C {devices/lab_pin.sym} 740 300 0 1 {name=l36 lab=vdd}
T {1.5 um: charges toggle1 in half a period at ss} 830 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 420 0 0 {name=MAP2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 390 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 740 450 0 1 {name=l38 lab=toggle1_up}
C {devices/lab_pin.sym} 700 420 0 0 {name=l39 lab=swallowb}
C {devices/lab_pin.sym} 740 420 0 1 {name=l40 lab=vdd}
T {1.5 um: charges toggle1 in half a period at ss} 830 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 540 0 0 {name=MAP3 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 510 0 1 {name=l41 lab=toggle1_up}
C {devices/lab_pin.sym} 740 570 0 1 {name=l42 lab=toggle1}
C {devices/lab_pin.sym} 700 540 0 0 {name=l43 lab=in}
C {devices/lab_pin.sym} 740 540 0 1 {name=l44 lab=vdd}
T {1.5 um: clock device next to toggle1 keeps stack charge off it} 830 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=MAN1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 1 {name=l45 lab=toggle1}
C {devices/lab_pin.sym} 740 690 0 1 {name=l46 lab=toggle1_dn}
C {devices/lab_pin.sym} 700 660 0 0 {name=l47 lab=outb}
C {devices/lab_pin.sym} 740 660 0 1 {name=l48 lab=vss}
T {1.0 um: discharges toggle1 while in is high} 830 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=MAN2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 750 0 1 {name=l49 lab=toggle1_dn}
C {devices/lab_pin.sym} 740 810 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 700 780 0 0 {name=l51 lab=swallowb}
C {devices/lab_pin.sym} 740 780 0 1 {name=l52 lab=vss}
T {1.0 um: discharges toggle1 while in is high} 830 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=MAR L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 740 930 0 1 {name=l54 lab=toggle1}
C {devices/lab_pin.sym} 700 900 0 0 {name=l55 lab=rstb}
C {devices/lab_pin.sym} 740 900 0 1 {name=l56 lab=vdd}
T {0.42 um: holds toggle1 high in reset} 830 880 0 0 0.15 0.15 {}
T {toggle flop, precharge stage} 1380 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 300 0 0 {name=MBP L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 270 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1440 330 0 1 {name=l58 lab=toggle2}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l59 lab=in}
C {devices/lab_pin.sym} 1440 300 0 1 {name=l60 lab=vdd}
T {1.0 um: precharges toggle2 in half a period} 1530 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 420 0 0 {name=MBN1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 390 0 1 {name=l61 lab=toggle2}
C {devices/lab_pin.sym} 1440 450 0 1 {name=l62 lab=toggle2_dn}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l63 lab=toggle1}
C {devices/lab_pin.sym} 1440 420 0 1 {name=l64 lab=vss}
T {2.0 um: fast discharge keeps the outb dip under 0.5 V} 1530 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 540 0 0 {name=MBN2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 510 0 1 {name=l65 lab=toggle2_dn}
C {devices/lab_pin.sym} 1440 570 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l67 lab=in}
C {devices/lab_pin.sym} 1440 540 0 1 {name=l68 lab=vss}
T {2.0 um: fast discharge keeps the outb dip under 0.5 V} 1530 520 0 0 0.15 0.15 {}
T {toggle flop, output stage} 2080 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 300 0 0 {name=MCP L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 270 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2140 330 0 1 {name=l70 lab=outb}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l71 lab=toggle2}
C {devices/lab_pin.sym} 2140 300 0 1 {name=l72 lab=vdd}
T {1.5 um: restores outb after the clock-edge dip} 2230 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 420 0 0 {name=MCN1 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 390 0 1 {name=l73 lab=outb}
C {devices/lab_pin.sym} 2140 450 0 1 {name=l74 lab=outb_dn}
C {devices/lab_pin.sym} 2100 420 0 0 {name=l75 lab=in}
C {devices/lab_pin.sym} 2140 420 0 1 {name=l76 lab=vss}
T {0.6 um: weak, clock next to outb avoids charge sharing} 2230 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 540 0 0 {name=MCN2 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 510 0 1 {name=l77 lab=outb_dn}
C {devices/lab_pin.sym} 2140 570 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2100 540 0 0 {name=l79 lab=toggle2}
C {devices/lab_pin.sym} 2140 540 0 1 {name=l80 lab=vss}
T {0.6 um: weak, so outb dips little while toggle2 falls} 2230 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 660 0 0 {name=MCR L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 630 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2140 690 0 1 {name=l82 lab=outb}
C {devices/lab_pin.sym} 2100 660 0 0 {name=l83 lab=rstb}
C {devices/lab_pin.sym} 2140 660 0 1 {name=l84 lab=vdd}
T {0.42 um: holds outb high in reset} 2230 640 0 0 0.15 0.15 {}
T {out driver} 2780 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 300 0 0 {name=MOP L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 270 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2840 330 0 1 {name=l86 lab=out}
C {devices/lab_pin.sym} 2800 300 0 0 {name=l87 lab=outb}
C {devices/lab_pin.sym} 2840 300 0 1 {name=l88 lab=vdd}
T {2.0 um: drives the next clock input and 5 fF} 2930 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 420 0 0 {name=MON L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 390 0 1 {name=l89 lab=out}
C {devices/lab_pin.sym} 2840 450 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2800 420 0 0 {name=l91 lab=outb}
C {devices/lab_pin.sym} 2840 420 0 1 {name=l92 lab=vss}
T {1.0 um: drives the next clock input and 5 fF} 2930 400 0 0 0.15 0.15 {}
T {out or reset} -20 1500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 1600 0 0 {name=MKP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 1570 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 40 1630 0 1 {name=l94 lab=outr}
C {devices/lab_pin.sym} 0 1600 0 0 {name=l95 lab=outb}
C {devices/lab_pin.sym} 40 1600 0 1 {name=l96 lab=vdd}
T {0.42 um: minimum, also adds hold margin} 130 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 1720 0 0 {name=MKP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 1690 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 40 1750 0 1 {name=l98 lab=outr}
C {devices/lab_pin.sym} 0 1720 0 0 {name=l99 lab=rstb}
C {devices/lab_pin.sym} 40 1720 0 1 {name=l100 lab=vdd}
T {0.42 um: minimum, forces outr high in reset} 130 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 1840 0 0 {name=MKN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 1810 0 1 {name=l101 lab=outr}
C {devices/lab_pin.sym} 40 1870 0 1 {name=l102 lab=outr_dn}
C {devices/lab_pin.sym} 0 1840 0 0 {name=l103 lab=outb}
C {devices/lab_pin.sym} 40 1840 0 1 {name=l104 lab=vss}
T {0.42 um: minimum, also adds hold margin} 130 1820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 1960 0 0 {name=MKN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 1930 0 1 {name=l105 lab=outr_dn}
C {devices/lab_pin.sym} 40 1990 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 0 1960 0 0 {name=l107 lab=rstb}
C {devices/lab_pin.sym} 40 1960 0 1 {name=l108 lab=vss}
T {0.42 um: minimum, forces outr high in reset} 130 1940 0 0 0.15 0.15 {}
T {modulus flop, input stage} 680 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=MDP1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l110 lab=mod1_up}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l111 lab=outr}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l112 lab=vdd}
T {1.5 um: charges mod1 once modin falls, first cell setup path} 830 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1420 0 0 {name=MDP2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1390 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 740 1450 0 1 {name=l114 lab=mod1_up}
C {devices/lab_pin.sym} 700 1420 0 0 {name=l115 lab=modin}
C {devices/lab_pin.sym} 740 1420 0 1 {name=l116 lab=vdd}
T {1.5 um: charges mod1 once modin falls, first cell setup path} 830 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1540 0 0 {name=MDP3 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1510 0 1 {name=l117 lab=mod1_up}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l118 lab=mod1}
C {devices/lab_pin.sym} 700 1540 0 0 {name=l119 lab=in}
C {devices/lab_pin.sym} 740 1540 0 1 {name=l120 lab=vdd}
T {1.5 um: clock device next to mod1 keeps stack charge off it} 830 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1660 0 0 {name=MDN1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l121 lab=mod1}
C {devices/lab_pin.sym} 740 1690 0 1 {name=l122 lab=mod1_dn}
C {devices/lab_pin.sym} 700 1660 0 0 {name=l123 lab=modin}
C {devices/lab_pin.sym} 740 1660 0 1 {name=l124 lab=vss}
T {1.0 um: late input placed next to mod1} 830 1640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1780 0 0 {name=MDN2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1750 0 1 {name=l125 lab=mod1_dn}
C {devices/lab_pin.sym} 740 1810 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 700 1780 0 0 {name=l127 lab=outr}
C {devices/lab_pin.sym} 740 1780 0 1 {name=l128 lab=vss}
T {1.0 um: discharges mod1 while in is high} 830 1760 0 0 0.15 0.15 {}
T {modulus flop, precharge stage} 1380 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 1300 0 0 {name=MEP L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1270 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1440 1330 0 1 {name=l130 lab=mod2}
C {devices/lab_pin.sym} 1400 1300 0 0 {name=l131 lab=in}
C {devices/lab_pin.sym} 1440 1300 0 1 {name=l132 lab=vdd}
T {1.0 um: precharges mod2 in half a period} 1530 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 1420 0 0 {name=MER L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1390 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1440 1450 0 1 {name=l134 lab=mod2}
C {devices/lab_pin.sym} 1400 1420 0 0 {name=l135 lab=rstb}
C {devices/lab_pin.sym} 1440 1420 0 1 {name=l136 lab=vdd}
T {0.42 um: holds mod2 high in reset} 1530 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1540 0 0 {name=MEN1 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1510 0 1 {name=l137 lab=mod2}
C {devices/lab_pin.sym} 1440 1570 0 1 {name=l138 lab=mod2_dn}
C {devices/lab_pin.sym} 1400 1540 0 0 {name=l139 lab=mod1}
C {devices/lab_pin.sym} 1440 1540 0 1 {name=l140 lab=vss}
T {2.0 um: fast discharge keeps the modoutb dip under 0.5 V} 1530 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1660 0 0 {name=MEN2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 1630 0 1 {name=l141 lab=mod2_dn}
C {devices/lab_pin.sym} 1440 1690 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1400 1660 0 0 {name=l143 lab=in}
C {devices/lab_pin.sym} 1440 1660 0 1 {name=l144 lab=vss}
T {2.0 um: fast discharge keeps the modoutb dip under 0.5 V} 1530 1640 0 0 0.15 0.15 {}
T {modulus flop, output stage} 2080 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1300 0 0 {name=MFP L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1270 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2140 1330 0 1 {name=l146 lab=modoutb}
C {devices/lab_pin.sym} 2100 1300 0 0 {name=l147 lab=mod2}
C {devices/lab_pin.sym} 2140 1300 0 1 {name=l148 lab=vdd}
T {1.5 um: restores modoutb after the clock-edge dip} 2230 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1420 0 0 {name=MFN1 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1390 0 1 {name=l149 lab=modoutb}
C {devices/lab_pin.sym} 2140 1450 0 1 {name=l150 lab=modoutb_dn}
C {devices/lab_pin.sym} 2100 1420 0 0 {name=l151 lab=in}
C {devices/lab_pin.sym} 2140 1420 0 1 {name=l152 lab=vss}
T {0.6 um: weak, clock next to modoutb avoids charge sharing} 2230 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1540 0 0 {name=MFN2 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1510 0 1 {name=l153 lab=modoutb_dn}
C {devices/lab_pin.sym} 2140 1570 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2100 1540 0 0 {name=l155 lab=mod2}
C {devices/lab_pin.sym} 2140 1540 0 1 {name=l156 lab=vss}
T {0.6 um: weak, so modoutb dips little while mod2 falls} 2230 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1660 0 0 {name=MFR L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1630 0 1 {name=l157 lab=modoutb}
C {devices/lab_pin.sym} 2140 1690 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2100 1660 0 0 {name=l159 lab=rst}
C {devices/lab_pin.sym} 2140 1660 0 1 {name=l160 lab=vss}
T {0.42 um: holds modoutb low in reset} 2230 1640 0 0 0.15 0.15 {}
T {modout driver} 2780 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 1300 0 0 {name=MMP L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 1270 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2840 1330 0 1 {name=l162 lab=modout}
C {devices/lab_pin.sym} 2800 1300 0 0 {name=l163 lab=modoutb}
C {devices/lab_pin.sym} 2840 1300 0 1 {name=l164 lab=vdd}
T {1.68 um: drives modin of the previous cell and 5 fF} 2930 1280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 1420 0 0 {name=MMN L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 1390 0 1 {name=l165 lab=modout}
C {devices/lab_pin.sym} 2840 1450 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2800 1420 0 0 {name=l167 lab=modoutb}
C {devices/lab_pin.sym} 2840 1420 0 1 {name=l168 lab=vss}
T {0.84 um: drives modin of the previous cell and 5 fF} 2930 1400 0 0 0.15 0.15 {}
T {wire loads} 3500 200 0 0 0.3 0.3 {}
T {2 fF on every internal net, routes under 10 um} 3500 240 0 0 0.15 0.15 {}
C {devices/capa.sym} 3520 340 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 3520 310 0 1 {name=l169 lab=mod1}
C {devices/lab_pin.sym} 3520 370 0 1 {name=l170 lab=vss}
C {devices/capa.sym} 3680 340 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 3680 310 0 1 {name=l171 lab=mod1_dn}
C {devices/lab_pin.sym} 3680 370 0 1 {name=l172 lab=vss}
C {devices/capa.sym} 3840 340 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 3840 310 0 1 {name=l173 lab=mod1_up}
C {devices/lab_pin.sym} 3840 370 0 1 {name=l174 lab=vss}
C {devices/capa.sym} 4000 340 0 0 {name=Cw4 value=2f m=1}
C {devices/lab_pin.sym} 4000 310 0 1 {name=l175 lab=mod2}
C {devices/lab_pin.sym} 4000 370 0 1 {name=l176 lab=vss}
C {devices/capa.sym} 3520 460 0 0 {name=Cw5 value=2f m=1}
C {devices/lab_pin.sym} 3520 430 0 1 {name=l177 lab=mod2_dn}
C {devices/lab_pin.sym} 3520 490 0 1 {name=l178 lab=vss}
C {devices/capa.sym} 3680 460 0 0 {name=Cw6 value=2f m=1}
C {devices/lab_pin.sym} 3680 430 0 1 {name=l179 lab=modoutb}
C {devices/lab_pin.sym} 3680 490 0 1 {name=l180 lab=vss}
C {devices/capa.sym} 3840 460 0 0 {name=Cw7 value=2f m=1}
C {devices/lab_pin.sym} 3840 430 0 1 {name=l181 lab=modoutb_dn}
C {devices/lab_pin.sym} 3840 490 0 1 {name=l182 lab=vss}
C {devices/capa.sym} 4000 460 0 0 {name=Cw8 value=2f m=1}
C {devices/lab_pin.sym} 4000 430 0 1 {name=l183 lab=outb}
C {devices/lab_pin.sym} 4000 490 0 1 {name=l184 lab=vss}
C {devices/capa.sym} 3520 580 0 0 {name=Cw9 value=2f m=1}
C {devices/lab_pin.sym} 3520 550 0 1 {name=l185 lab=outb_dn}
C {devices/lab_pin.sym} 3520 610 0 1 {name=l186 lab=vss}
C {devices/capa.sym} 3680 580 0 0 {name=Cw10 value=2f m=1}
C {devices/lab_pin.sym} 3680 550 0 1 {name=l187 lab=outr}
C {devices/lab_pin.sym} 3680 610 0 1 {name=l188 lab=vss}
C {devices/capa.sym} 3840 580 0 0 {name=Cw11 value=2f m=1}
C {devices/lab_pin.sym} 3840 550 0 1 {name=l189 lab=outr_dn}
C {devices/lab_pin.sym} 3840 610 0 1 {name=l190 lab=vss}
C {devices/capa.sym} 4000 580 0 0 {name=Cw12 value=2f m=1}
C {devices/lab_pin.sym} 4000 550 0 1 {name=l191 lab=rstb}
C {devices/lab_pin.sym} 4000 610 0 1 {name=l192 lab=vss}
C {devices/capa.sym} 3520 700 0 0 {name=Cw13 value=2f m=1}
C {devices/lab_pin.sym} 3520 670 0 1 {name=l193 lab=swallowb}
C {devices/lab_pin.sym} 3520 730 0 1 {name=l194 lab=vss}
C {devices/capa.sym} 3680 700 0 0 {name=Cw14 value=2f m=1}
C {devices/lab_pin.sym} 3680 670 0 1 {name=l195 lab=swallowb_dn}
C {devices/lab_pin.sym} 3680 730 0 1 {name=l196 lab=vss}
C {devices/capa.sym} 3840 700 0 0 {name=Cw15 value=2f m=1}
C {devices/lab_pin.sym} 3840 670 0 1 {name=l197 lab=swallowb_up}
C {devices/lab_pin.sym} 3840 730 0 1 {name=l198 lab=vss}
C {devices/capa.sym} 4000 700 0 0 {name=Cw16 value=2f m=1}
C {devices/lab_pin.sym} 4000 670 0 1 {name=l199 lab=toggle1}
C {devices/lab_pin.sym} 4000 730 0 1 {name=l200 lab=vss}
C {devices/capa.sym} 3520 820 0 0 {name=Cw17 value=2f m=1}
C {devices/lab_pin.sym} 3520 790 0 1 {name=l201 lab=toggle1_dn}
C {devices/lab_pin.sym} 3520 850 0 1 {name=l202 lab=vss}
C {devices/capa.sym} 3680 820 0 0 {name=Cw18 value=2f m=1}
C {devices/lab_pin.sym} 3680 790 0 1 {name=l203 lab=toggle1_up}
C {devices/lab_pin.sym} 3680 850 0 1 {name=l204 lab=vss}
C {devices/capa.sym} 3840 820 0 0 {name=Cw19 value=2f m=1}
C {devices/lab_pin.sym} 3840 790 0 1 {name=l205 lab=toggle2}
C {devices/lab_pin.sym} 3840 850 0 1 {name=l206 lab=vss}
C {devices/capa.sym} 4000 820 0 0 {name=Cw20 value=2f m=1}
C {devices/lab_pin.sym} 4000 790 0 1 {name=l207 lab=toggle2_dn}
C {devices/lab_pin.sym} 4000 850 0 1 {name=l208 lab=vss}
