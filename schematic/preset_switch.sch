v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* preset_switch.sch : control voltage preset transmission gate
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -20 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p1 lab=en}
C {devices/iopin.sym} 0 -60 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} 0 -40 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} 0 -20 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 0 0 0 {name=p5 lab=vss}
T {pass gate} 180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=0.3 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vref}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=vctrl}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {LVT, since a standard-Vt pair reaches 32 kOhm
at ss -40 C. L 0.3 lowers the off leakage} 250 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M2 L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=vref}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 520 30 0 1 {name=l7 lab=vctrl}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {twice the NMOS width at the LVT minimum length,
under 1.8 kOhm with M1 at every corner} 550 -20 0 0 0.15 0.15 {}
T {enable inverter} 180 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 220 230 0 1 {name=l11 lab=enb}
C {devices/lab_pin.sym} 220 200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l13 lab=enb}
C {devices/lab_pin.sym} 180 300 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 220 330 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l16 lab=vss}
T {minimum inverter, the gate only switches at band search} 250 220 0 0 0.15 0.15 {}
T {wire load} 380 130 0 0 0.3 0.3 {}
C {devices/capa.sym} 400 250 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 400 220 0 1 {name=l17 lab=enb}
C {devices/lab_pin.sym} 400 280 0 1 {name=l18 lab=vss}
