v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* vco_stage.sch : current-starved differential ring delay cell
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -20 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -280 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 0 -260 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 0 -240 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} 0 -220 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 0 -200 0 0 {name=p5 lab=band5}
C {devices/iopin.sym} 0 -180 0 0 {name=p6 lab=band4}
C {devices/iopin.sym} 0 -160 0 0 {name=p7 lab=band3}
C {devices/iopin.sym} 0 -140 0 0 {name=p8 lab=band2}
C {devices/iopin.sym} 0 -120 0 0 {name=p9 lab=band1}
C {devices/iopin.sym} 0 -100 0 0 {name=p10 lab=band0}
C {devices/iopin.sym} 0 -80 0 0 {name=p11 lab=vbp}
C {devices/iopin.sym} 0 -60 0 0 {name=p12 lab=vbn}
C {devices/iopin.sym} 0 -40 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} 0 -20 0 0 {name=p14 lab=vss}
T {starving tails} 180 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=1 W=270 nf=90 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=tp}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {90 fingers of 3 um, L 1 for flicker noise; 683 uA at typical from the 400 uA vbp diode} 270 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M2 L=1 W=240 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l5 lab=tn}
C {devices/lab_pin.sym} 180 160 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 220 190 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 160 0 1 {name=l8 lab=vss}
T {80 fingers of 3 um, L 1 for flicker noise; 665 uA at typical from the 400 uA vbn diode, sets the stage current} 270 140 0 0 0.15 0.15 {}
T {tail reservoirs} 180 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 1 {name=l9 lab=tp}
C {devices/lab_pin.sym} 200 430 0 1 {name=l10 lab=vdd}
T {500 fF reservoir, each edge draws on it rather than on the tail alone} 240 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 540 0 0 {name=C2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 510 0 1 {name=l11 lab=tn}
C {devices/lab_pin.sym} 200 570 0 1 {name=l12 lab=vss}
T {500 fF, as C1} 240 520 0 0 0.15 0.15 {}
T {delay inverters} 680 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M3 L=0.15 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 lab=tn}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
T {lvt, minimum L; at L 0.3 the ring needs 40 % more power for 1 GHz} 770 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 160 0 0 {name=M4 L=0.15 W=20 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 1 {name=l17 lab=outp}
C {devices/lab_pin.sym} 680 160 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 720 190 0 1 {name=l19 lab=tn}
C {devices/lab_pin.sym} 720 160 0 1 {name=l20 lab=vss}
T {as M3} 770 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=M5 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 1 {name=l21 lab=tp}
C {devices/lab_pin.sym} 680 320 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 720 350 0 1 {name=l23 lab=outn}
C {devices/lab_pin.sym} 720 320 0 1 {name=l24 lab=vdd}
T {standard Vt, speeds up when hot} 770 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=M6 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 1 {name=l25 lab=tp}
C {devices/lab_pin.sym} 680 480 0 0 {name=l26 lab=inn}
C {devices/lab_pin.sym} 720 510 0 1 {name=l27 lab=outp}
C {devices/lab_pin.sym} 720 480 0 1 {name=l28 lab=vdd}
T {as M5} 770 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 640 0 0 {name=M7 L=0.35 W=36 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 1 {name=l29 lab=tp}
C {devices/lab_pin.sym} 680 640 0 0 {name=l30 lab=inp}
C {devices/lab_pin.sym} 720 670 0 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} 720 640 0 1 {name=l32 lab=vdd}
T {lvt at its minimum L, slows down when hot; the 16:36 mix holds the typical drift within 5 % at 0.85 V} 770 620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=M8 L=0.35 W=36 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l33 lab=tp}
C {devices/lab_pin.sym} 680 800 0 0 {name=l34 lab=inn}
C {devices/lab_pin.sym} 720 830 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 720 800 0 1 {name=l36 lab=vdd}
T {as M7} 770 780 0 0 0.15 0.15 {}
T {cross-coupled latch} 1180 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l37 lab=outn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 lab=outp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l39 lab=tn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l40 lab=vss}
T {15 % of M3, holds the sides complementary} 1270 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 160 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l42 lab=outn}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l43 lab=tn}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l44 lab=vss}
T {as M9} 1270 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=M11 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l45 lab=tp}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l46 lab=outp}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l47 lab=outn}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l48 lab=vdd}
T {about 12 % of the PMOS pair} 1270 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=M12 L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l49 lab=tp}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l50 lab=outn}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l51 lab=outp}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l52 lab=vdd}
T {as M11} 1270 460 0 0 0.15 0.15 {}
T {band bank} 1680 -140 0 0 0.3 0.3 {}
T {unit cell: MIM 1.5 x 1.5 um (5.4 fF), two 0.42 um switch fingers, 2 fF local route} 1680 -110 0 0 0.15 0.15 {}
T {outp bit 5} 1680 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 40 0 0 {name=M13 L=0.15 W=26.88 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 10 0 1 {name=l53 lab=bp5}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l54 lab=band5}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1720 40 0 1 {name=l56 lab=vss}
T {32 unit cells, drain shared by finger pairs} 1770 20 0 0 0.15 0.15 {}
C {devices/capa.sym} 1850 40 0 0 {name=Cw1 value=64f m=1}
C {devices/lab_pin.sym} 1850 10 0 1 {name=l57 lab=bp5}
C {devices/lab_pin.sym} 1850 70 0 1 {name=l58 lab=vss}
T {32 x 2 fF} 1890 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 180 0 0 {name=C3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 150 0 1 {name=l59 lab=outp}
C {devices/lab_pin.sym} 1700 210 0 1 {name=l60 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 180 0 0 {name=C4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 150 0 1 {name=l61 lab=outp}
C {devices/lab_pin.sym} 1780 210 0 1 {name=l62 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 180 0 0 {name=C5 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 150 0 1 {name=l63 lab=outp}
C {devices/lab_pin.sym} 1860 210 0 1 {name=l64 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 180 0 0 {name=C6 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 150 0 1 {name=l65 lab=outp}
C {devices/lab_pin.sym} 1940 210 0 1 {name=l66 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 270 0 0 {name=C7 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 240 0 1 {name=l67 lab=outp}
C {devices/lab_pin.sym} 1700 300 0 1 {name=l68 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 270 0 0 {name=C8 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 240 0 1 {name=l69 lab=outp}
C {devices/lab_pin.sym} 1780 300 0 1 {name=l70 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 270 0 0 {name=C9 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 240 0 1 {name=l71 lab=outp}
C {devices/lab_pin.sym} 1860 300 0 1 {name=l72 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 270 0 0 {name=C10 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l73 lab=outp}
C {devices/lab_pin.sym} 1940 300 0 1 {name=l74 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 360 0 0 {name=C11 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l75 lab=outp}
C {devices/lab_pin.sym} 1700 390 0 1 {name=l76 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 360 0 0 {name=C12 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 330 0 1 {name=l77 lab=outp}
C {devices/lab_pin.sym} 1780 390 0 1 {name=l78 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 360 0 0 {name=C13 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 330 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} 1860 390 0 1 {name=l80 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 360 0 0 {name=C14 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l81 lab=outp}
C {devices/lab_pin.sym} 1940 390 0 1 {name=l82 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 450 0 0 {name=C15 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l83 lab=outp}
C {devices/lab_pin.sym} 1700 480 0 1 {name=l84 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 450 0 0 {name=C16 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 420 0 1 {name=l85 lab=outp}
C {devices/lab_pin.sym} 1780 480 0 1 {name=l86 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 450 0 0 {name=C17 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 420 0 1 {name=l87 lab=outp}
C {devices/lab_pin.sym} 1860 480 0 1 {name=l88 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 450 0 0 {name=C18 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 420 0 1 {name=l89 lab=outp}
C {devices/lab_pin.sym} 1940 480 0 1 {name=l90 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 540 0 0 {name=C19 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l91 lab=outp}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l92 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 540 0 0 {name=C20 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 510 0 1 {name=l93 lab=outp}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l94 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 540 0 0 {name=C21 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 510 0 1 {name=l95 lab=outp}
C {devices/lab_pin.sym} 1860 570 0 1 {name=l96 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 540 0 0 {name=C22 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 510 0 1 {name=l97 lab=outp}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l98 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 630 0 0 {name=C23 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l99 lab=outp}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l100 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 630 0 0 {name=C24 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l101 lab=outp}
C {devices/lab_pin.sym} 1780 660 0 1 {name=l102 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 630 0 0 {name=C25 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 600 0 1 {name=l103 lab=outp}
C {devices/lab_pin.sym} 1860 660 0 1 {name=l104 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 630 0 0 {name=C26 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l105 lab=outp}
C {devices/lab_pin.sym} 1940 660 0 1 {name=l106 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 720 0 0 {name=C27 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l107 lab=outp}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l108 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 720 0 0 {name=C28 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 690 0 1 {name=l109 lab=outp}
C {devices/lab_pin.sym} 1780 750 0 1 {name=l110 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 720 0 0 {name=C29 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 690 0 1 {name=l111 lab=outp}
C {devices/lab_pin.sym} 1860 750 0 1 {name=l112 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 720 0 0 {name=C30 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 690 0 1 {name=l113 lab=outp}
C {devices/lab_pin.sym} 1940 750 0 1 {name=l114 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 810 0 0 {name=C31 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l115 lab=outp}
C {devices/lab_pin.sym} 1700 840 0 1 {name=l116 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 810 0 0 {name=C32 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 780 0 1 {name=l117 lab=outp}
C {devices/lab_pin.sym} 1780 840 0 1 {name=l118 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 810 0 0 {name=C33 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 780 0 1 {name=l119 lab=outp}
C {devices/lab_pin.sym} 1860 840 0 1 {name=l120 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 810 0 0 {name=C34 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 780 0 1 {name=l121 lab=outp}
C {devices/lab_pin.sym} 1940 840 0 1 {name=l122 lab=bp5}
T {outp bit 4} 2060 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 40 0 0 {name=M14 L=0.15 W=13.44 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 10 0 1 {name=l123 lab=bp4}
C {devices/lab_pin.sym} 2060 40 0 0 {name=l124 lab=band4}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 2100 40 0 1 {name=l126 lab=vss}
C {devices/capa.sym} 2230 40 0 0 {name=Cw2 value=32f m=1}
C {devices/lab_pin.sym} 2230 10 0 1 {name=l127 lab=bp4}
C {devices/lab_pin.sym} 2230 70 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 180 0 0 {name=C35 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 150 0 1 {name=l129 lab=outp}
C {devices/lab_pin.sym} 2080 210 0 1 {name=l130 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 180 0 0 {name=C36 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 150 0 1 {name=l131 lab=outp}
C {devices/lab_pin.sym} 2160 210 0 1 {name=l132 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 180 0 0 {name=C37 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 150 0 1 {name=l133 lab=outp}
C {devices/lab_pin.sym} 2240 210 0 1 {name=l134 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 180 0 0 {name=C38 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l135 lab=outp}
C {devices/lab_pin.sym} 2320 210 0 1 {name=l136 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 270 0 0 {name=C39 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 240 0 1 {name=l137 lab=outp}
C {devices/lab_pin.sym} 2080 300 0 1 {name=l138 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 270 0 0 {name=C40 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 240 0 1 {name=l139 lab=outp}
C {devices/lab_pin.sym} 2160 300 0 1 {name=l140 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 270 0 0 {name=C41 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 240 0 1 {name=l141 lab=outp}
C {devices/lab_pin.sym} 2240 300 0 1 {name=l142 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 270 0 0 {name=C42 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 240 0 1 {name=l143 lab=outp}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l144 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 360 0 0 {name=C43 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 330 0 1 {name=l145 lab=outp}
C {devices/lab_pin.sym} 2080 390 0 1 {name=l146 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 360 0 0 {name=C44 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 330 0 1 {name=l147 lab=outp}
C {devices/lab_pin.sym} 2160 390 0 1 {name=l148 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 360 0 0 {name=C45 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 330 0 1 {name=l149 lab=outp}
C {devices/lab_pin.sym} 2240 390 0 1 {name=l150 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 360 0 0 {name=C46 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l151 lab=outp}
C {devices/lab_pin.sym} 2320 390 0 1 {name=l152 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 450 0 0 {name=C47 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 420 0 1 {name=l153 lab=outp}
C {devices/lab_pin.sym} 2080 480 0 1 {name=l154 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 450 0 0 {name=C48 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 420 0 1 {name=l155 lab=outp}
C {devices/lab_pin.sym} 2160 480 0 1 {name=l156 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 450 0 0 {name=C49 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 420 0 1 {name=l157 lab=outp}
C {devices/lab_pin.sym} 2240 480 0 1 {name=l158 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 450 0 0 {name=C50 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 420 0 1 {name=l159 lab=outp}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l160 lab=bp4}
T {outp bit 3} 2440 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2460 40 0 0 {name=M15 L=0.15 W=6.72 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 10 0 1 {name=l161 lab=bp3}
C {devices/lab_pin.sym} 2440 40 0 0 {name=l162 lab=band3}
C {devices/lab_pin.sym} 2480 70 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2480 40 0 1 {name=l164 lab=vss}
C {devices/capa.sym} 2610 40 0 0 {name=Cw3 value=16f m=1}
C {devices/lab_pin.sym} 2610 10 0 1 {name=l165 lab=bp3}
C {devices/lab_pin.sym} 2610 70 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 180 0 0 {name=C51 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 150 0 1 {name=l167 lab=outp}
C {devices/lab_pin.sym} 2460 210 0 1 {name=l168 lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 180 0 0 {name=C52 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 150 0 1 {name=l169 lab=outp}
C {devices/lab_pin.sym} 2540 210 0 1 {name=l170 lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 180 0 0 {name=C53 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 150 0 1 {name=l171 lab=outp}
C {devices/lab_pin.sym} 2620 210 0 1 {name=l172 lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 180 0 0 {name=C54 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 150 0 1 {name=l173 lab=outp}
C {devices/lab_pin.sym} 2700 210 0 1 {name=l174 lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 270 0 0 {name=C55 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2460 240 0 1 {name=l175 lab=outp}
C {devices/lab_pin.sym} 2460 300 0 1 {name=l176 lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 270 0 0 {name=C56 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 240 0 1 {name=l177 lab=outp}
C {devices/lab_pin.sym} 2540 300 0 1 {name=l178 lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 270 0 0 {name=C57 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 240 0 1 {name=l179 lab=outp}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l180 lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 270 0 0 {name=C58 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 240 0 1 {name=l181 lab=outp}
C {devices/lab_pin.sym} 2700 300 0 1 {name=l182 lab=bp3}
T {outp bit 2} 2820 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 40 0 0 {name=M16 L=0.15 W=3.36 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 10 0 1 {name=l183 lab=bp2}
C {devices/lab_pin.sym} 2820 40 0 0 {name=l184 lab=band2}
C {devices/lab_pin.sym} 2860 70 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 2860 40 0 1 {name=l186 lab=vss}
C {devices/capa.sym} 2990 40 0 0 {name=Cw4 value=8f m=1}
C {devices/lab_pin.sym} 2990 10 0 1 {name=l187 lab=bp2}
C {devices/lab_pin.sym} 2990 70 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 180 0 0 {name=C59 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2840 150 0 1 {name=l189 lab=outp}
C {devices/lab_pin.sym} 2840 210 0 1 {name=l190 lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 180 0 0 {name=C60 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2920 150 0 1 {name=l191 lab=outp}
C {devices/lab_pin.sym} 2920 210 0 1 {name=l192 lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 180 0 0 {name=C61 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 150 0 1 {name=l193 lab=outp}
C {devices/lab_pin.sym} 3000 210 0 1 {name=l194 lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 180 0 0 {name=C62 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3080 150 0 1 {name=l195 lab=outp}
C {devices/lab_pin.sym} 3080 210 0 1 {name=l196 lab=bp2}
T {outp bit 1} 3200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3220 40 0 0 {name=M17 L=0.15 W=1.68 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3240 10 0 1 {name=l197 lab=bp1}
C {devices/lab_pin.sym} 3200 40 0 0 {name=l198 lab=band1}
C {devices/lab_pin.sym} 3240 70 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 3240 40 0 1 {name=l200 lab=vss}
C {devices/capa.sym} 3370 40 0 0 {name=Cw5 value=4f m=1}
C {devices/lab_pin.sym} 3370 10 0 1 {name=l201 lab=bp1}
C {devices/lab_pin.sym} 3370 70 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 180 0 0 {name=C63 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3220 150 0 1 {name=l203 lab=outp}
C {devices/lab_pin.sym} 3220 210 0 1 {name=l204 lab=bp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 180 0 0 {name=C64 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 150 0 1 {name=l205 lab=outp}
C {devices/lab_pin.sym} 3300 210 0 1 {name=l206 lab=bp1}
T {outp bit 0} 3580 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 40 0 0 {name=M18 L=0.15 W=0.84 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 10 0 1 {name=l207 lab=bp0}
C {devices/lab_pin.sym} 3580 40 0 0 {name=l208 lab=band0}
C {devices/lab_pin.sym} 3620 70 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 3620 40 0 1 {name=l210 lab=vss}
C {devices/capa.sym} 3750 40 0 0 {name=Cw6 value=2f m=1}
C {devices/lab_pin.sym} 3750 10 0 1 {name=l211 lab=bp0}
C {devices/lab_pin.sym} 3750 70 0 1 {name=l212 lab=vss}
T {1 x 2 fF} 3790 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 180 0 0 {name=C65 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 150 0 1 {name=l213 lab=outp}
C {devices/lab_pin.sym} 3600 210 0 1 {name=l214 lab=bp0}
T {outn bit 5} 4160 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4180 40 0 0 {name=M19 L=0.15 W=26.88 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4200 10 0 1 {name=l215 lab=bn5}
C {devices/lab_pin.sym} 4160 40 0 0 {name=l216 lab=band5}
C {devices/lab_pin.sym} 4200 70 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 4200 40 0 1 {name=l218 lab=vss}
T {32 unit cells, drain shared by finger pairs} 4250 20 0 0 0.15 0.15 {}
C {devices/capa.sym} 4330 40 0 0 {name=Cw7 value=64f m=1}
C {devices/lab_pin.sym} 4330 10 0 1 {name=l219 lab=bn5}
C {devices/lab_pin.sym} 4330 70 0 1 {name=l220 lab=vss}
T {32 x 2 fF} 4370 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 180 0 0 {name=C66 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4180 150 0 1 {name=l221 lab=outn}
C {devices/lab_pin.sym} 4180 210 0 1 {name=l222 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 180 0 0 {name=C67 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4260 150 0 1 {name=l223 lab=outn}
C {devices/lab_pin.sym} 4260 210 0 1 {name=l224 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 180 0 0 {name=C68 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4340 150 0 1 {name=l225 lab=outn}
C {devices/lab_pin.sym} 4340 210 0 1 {name=l226 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 180 0 0 {name=C69 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4420 150 0 1 {name=l227 lab=outn}
C {devices/lab_pin.sym} 4420 210 0 1 {name=l228 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 270 0 0 {name=C70 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4180 240 0 1 {name=l229 lab=outn}
C {devices/lab_pin.sym} 4180 300 0 1 {name=l230 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 270 0 0 {name=C71 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4260 240 0 1 {name=l231 lab=outn}
C {devices/lab_pin.sym} 4260 300 0 1 {name=l232 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 270 0 0 {name=C72 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4340 240 0 1 {name=l233 lab=outn}
C {devices/lab_pin.sym} 4340 300 0 1 {name=l234 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 270 0 0 {name=C73 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4420 240 0 1 {name=l235 lab=outn}
C {devices/lab_pin.sym} 4420 300 0 1 {name=l236 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 360 0 0 {name=C74 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4180 330 0 1 {name=l237 lab=outn}
C {devices/lab_pin.sym} 4180 390 0 1 {name=l238 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 360 0 0 {name=C75 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4260 330 0 1 {name=l239 lab=outn}
C {devices/lab_pin.sym} 4260 390 0 1 {name=l240 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 360 0 0 {name=C76 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4340 330 0 1 {name=l241 lab=outn}
C {devices/lab_pin.sym} 4340 390 0 1 {name=l242 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 360 0 0 {name=C77 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4420 330 0 1 {name=l243 lab=outn}
C {devices/lab_pin.sym} 4420 390 0 1 {name=l244 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 450 0 0 {name=C78 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4180 420 0 1 {name=l245 lab=outn}
C {devices/lab_pin.sym} 4180 480 0 1 {name=l246 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 450 0 0 {name=C79 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4260 420 0 1 {name=l247 lab=outn}
C {devices/lab_pin.sym} 4260 480 0 1 {name=l248 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 450 0 0 {name=C80 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4340 420 0 1 {name=l249 lab=outn}
C {devices/lab_pin.sym} 4340 480 0 1 {name=l250 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 450 0 0 {name=C81 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4420 420 0 1 {name=l251 lab=outn}
C {devices/lab_pin.sym} 4420 480 0 1 {name=l252 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 540 0 0 {name=C82 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4180 510 0 1 {name=l253 lab=outn}
C {devices/lab_pin.sym} 4180 570 0 1 {name=l254 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 540 0 0 {name=C83 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4260 510 0 1 {name=l255 lab=outn}
C {devices/lab_pin.sym} 4260 570 0 1 {name=l256 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 540 0 0 {name=C84 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4340 510 0 1 {name=l257 lab=outn}
C {devices/lab_pin.sym} 4340 570 0 1 {name=l258 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 540 0 0 {name=C85 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4420 510 0 1 {name=l259 lab=outn}
C {devices/lab_pin.sym} 4420 570 0 1 {name=l260 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 630 0 0 {name=C86 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4180 600 0 1 {name=l261 lab=outn}
C {devices/lab_pin.sym} 4180 660 0 1 {name=l262 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 630 0 0 {name=C87 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4260 600 0 1 {name=l263 lab=outn}
C {devices/lab_pin.sym} 4260 660 0 1 {name=l264 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 630 0 0 {name=C88 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4340 600 0 1 {name=l265 lab=outn}
C {devices/lab_pin.sym} 4340 660 0 1 {name=l266 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 630 0 0 {name=C89 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4420 600 0 1 {name=l267 lab=outn}
C {devices/lab_pin.sym} 4420 660 0 1 {name=l268 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 720 0 0 {name=C90 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4180 690 0 1 {name=l269 lab=outn}
C {devices/lab_pin.sym} 4180 750 0 1 {name=l270 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 720 0 0 {name=C91 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4260 690 0 1 {name=l271 lab=outn}
C {devices/lab_pin.sym} 4260 750 0 1 {name=l272 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 720 0 0 {name=C92 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4340 690 0 1 {name=l273 lab=outn}
C {devices/lab_pin.sym} 4340 750 0 1 {name=l274 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 720 0 0 {name=C93 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4420 690 0 1 {name=l275 lab=outn}
C {devices/lab_pin.sym} 4420 750 0 1 {name=l276 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 810 0 0 {name=C94 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4180 780 0 1 {name=l277 lab=outn}
C {devices/lab_pin.sym} 4180 840 0 1 {name=l278 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 810 0 0 {name=C95 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4260 780 0 1 {name=l279 lab=outn}
C {devices/lab_pin.sym} 4260 840 0 1 {name=l280 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4340 810 0 0 {name=C96 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4340 780 0 1 {name=l281 lab=outn}
C {devices/lab_pin.sym} 4340 840 0 1 {name=l282 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 810 0 0 {name=C97 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4420 780 0 1 {name=l283 lab=outn}
C {devices/lab_pin.sym} 4420 840 0 1 {name=l284 lab=bn5}
T {outn bit 4} 4540 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 40 0 0 {name=M20 L=0.15 W=13.44 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4580 10 0 1 {name=l285 lab=bn4}
C {devices/lab_pin.sym} 4540 40 0 0 {name=l286 lab=band4}
C {devices/lab_pin.sym} 4580 70 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 4580 40 0 1 {name=l288 lab=vss}
C {devices/capa.sym} 4710 40 0 0 {name=Cw8 value=32f m=1}
C {devices/lab_pin.sym} 4710 10 0 1 {name=l289 lab=bn4}
C {devices/lab_pin.sym} 4710 70 0 1 {name=l290 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4560 180 0 0 {name=C98 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4560 150 0 1 {name=l291 lab=outn}
C {devices/lab_pin.sym} 4560 210 0 1 {name=l292 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4640 180 0 0 {name=C99 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4640 150 0 1 {name=l293 lab=outn}
C {devices/lab_pin.sym} 4640 210 0 1 {name=l294 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4720 180 0 0 {name=C100 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4720 150 0 1 {name=l295 lab=outn}
C {devices/lab_pin.sym} 4720 210 0 1 {name=l296 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 180 0 0 {name=C101 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 150 0 1 {name=l297 lab=outn}
C {devices/lab_pin.sym} 4800 210 0 1 {name=l298 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4560 270 0 0 {name=C102 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4560 240 0 1 {name=l299 lab=outn}
C {devices/lab_pin.sym} 4560 300 0 1 {name=l300 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4640 270 0 0 {name=C103 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4640 240 0 1 {name=l301 lab=outn}
C {devices/lab_pin.sym} 4640 300 0 1 {name=l302 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4720 270 0 0 {name=C104 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4720 240 0 1 {name=l303 lab=outn}
C {devices/lab_pin.sym} 4720 300 0 1 {name=l304 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 270 0 0 {name=C105 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 240 0 1 {name=l305 lab=outn}
C {devices/lab_pin.sym} 4800 300 0 1 {name=l306 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4560 360 0 0 {name=C106 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4560 330 0 1 {name=l307 lab=outn}
C {devices/lab_pin.sym} 4560 390 0 1 {name=l308 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4640 360 0 0 {name=C107 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4640 330 0 1 {name=l309 lab=outn}
C {devices/lab_pin.sym} 4640 390 0 1 {name=l310 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4720 360 0 0 {name=C108 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4720 330 0 1 {name=l311 lab=outn}
C {devices/lab_pin.sym} 4720 390 0 1 {name=l312 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 360 0 0 {name=C109 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 330 0 1 {name=l313 lab=outn}
C {devices/lab_pin.sym} 4800 390 0 1 {name=l314 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4560 450 0 0 {name=C110 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4560 420 0 1 {name=l315 lab=outn}
C {devices/lab_pin.sym} 4560 480 0 1 {name=l316 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4640 450 0 0 {name=C111 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4640 420 0 1 {name=l317 lab=outn}
C {devices/lab_pin.sym} 4640 480 0 1 {name=l318 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4720 450 0 0 {name=C112 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4720 420 0 1 {name=l319 lab=outn}
C {devices/lab_pin.sym} 4720 480 0 1 {name=l320 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 450 0 0 {name=C113 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 420 0 1 {name=l321 lab=outn}
C {devices/lab_pin.sym} 4800 480 0 1 {name=l322 lab=bn4}
T {outn bit 3} 4920 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4940 40 0 0 {name=M21 L=0.15 W=6.72 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4960 10 0 1 {name=l323 lab=bn3}
C {devices/lab_pin.sym} 4920 40 0 0 {name=l324 lab=band3}
C {devices/lab_pin.sym} 4960 70 0 1 {name=l325 lab=vss}
C {devices/lab_pin.sym} 4960 40 0 1 {name=l326 lab=vss}
C {devices/capa.sym} 5090 40 0 0 {name=Cw9 value=16f m=1}
C {devices/lab_pin.sym} 5090 10 0 1 {name=l327 lab=bn3}
C {devices/lab_pin.sym} 5090 70 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4940 180 0 0 {name=C114 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4940 150 0 1 {name=l329 lab=outn}
C {devices/lab_pin.sym} 4940 210 0 1 {name=l330 lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5020 180 0 0 {name=C115 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5020 150 0 1 {name=l331 lab=outn}
C {devices/lab_pin.sym} 5020 210 0 1 {name=l332 lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 180 0 0 {name=C116 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 150 0 1 {name=l333 lab=outn}
C {devices/lab_pin.sym} 5100 210 0 1 {name=l334 lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5180 180 0 0 {name=C117 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5180 150 0 1 {name=l335 lab=outn}
C {devices/lab_pin.sym} 5180 210 0 1 {name=l336 lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4940 270 0 0 {name=C118 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4940 240 0 1 {name=l337 lab=outn}
C {devices/lab_pin.sym} 4940 300 0 1 {name=l338 lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5020 270 0 0 {name=C119 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5020 240 0 1 {name=l339 lab=outn}
C {devices/lab_pin.sym} 5020 300 0 1 {name=l340 lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5100 270 0 0 {name=C120 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5100 240 0 1 {name=l341 lab=outn}
C {devices/lab_pin.sym} 5100 300 0 1 {name=l342 lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5180 270 0 0 {name=C121 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5180 240 0 1 {name=l343 lab=outn}
C {devices/lab_pin.sym} 5180 300 0 1 {name=l344 lab=bn3}
T {outn bit 2} 5300 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5320 40 0 0 {name=M22 L=0.15 W=3.36 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5340 10 0 1 {name=l345 lab=bn2}
C {devices/lab_pin.sym} 5300 40 0 0 {name=l346 lab=band2}
C {devices/lab_pin.sym} 5340 70 0 1 {name=l347 lab=vss}
C {devices/lab_pin.sym} 5340 40 0 1 {name=l348 lab=vss}
C {devices/capa.sym} 5470 40 0 0 {name=Cw10 value=8f m=1}
C {devices/lab_pin.sym} 5470 10 0 1 {name=l349 lab=bn2}
C {devices/lab_pin.sym} 5470 70 0 1 {name=l350 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5320 180 0 0 {name=C122 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5320 150 0 1 {name=l351 lab=outn}
C {devices/lab_pin.sym} 5320 210 0 1 {name=l352 lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 180 0 0 {name=C123 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5400 150 0 1 {name=l353 lab=outn}
C {devices/lab_pin.sym} 5400 210 0 1 {name=l354 lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5480 180 0 0 {name=C124 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5480 150 0 1 {name=l355 lab=outn}
C {devices/lab_pin.sym} 5480 210 0 1 {name=l356 lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5560 180 0 0 {name=C125 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5560 150 0 1 {name=l357 lab=outn}
C {devices/lab_pin.sym} 5560 210 0 1 {name=l358 lab=bn2}
T {outn bit 1} 5680 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 40 0 0 {name=M23 L=0.15 W=1.68 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 10 0 1 {name=l359 lab=bn1}
C {devices/lab_pin.sym} 5680 40 0 0 {name=l360 lab=band1}
C {devices/lab_pin.sym} 5720 70 0 1 {name=l361 lab=vss}
C {devices/lab_pin.sym} 5720 40 0 1 {name=l362 lab=vss}
C {devices/capa.sym} 5850 40 0 0 {name=Cw11 value=4f m=1}
C {devices/lab_pin.sym} 5850 10 0 1 {name=l363 lab=bn1}
C {devices/lab_pin.sym} 5850 70 0 1 {name=l364 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 180 0 0 {name=C126 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5700 150 0 1 {name=l365 lab=outn}
C {devices/lab_pin.sym} 5700 210 0 1 {name=l366 lab=bn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5780 180 0 0 {name=C127 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5780 150 0 1 {name=l367 lab=outn}
C {devices/lab_pin.sym} 5780 210 0 1 {name=l368 lab=bn1}
T {outn bit 0} 6060 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 6080 40 0 0 {name=M24 L=0.15 W=0.84 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6100 10 0 1 {name=l369 lab=bn0}
C {devices/lab_pin.sym} 6060 40 0 0 {name=l370 lab=band0}
C {devices/lab_pin.sym} 6100 70 0 1 {name=l371 lab=vss}
C {devices/lab_pin.sym} 6100 40 0 1 {name=l372 lab=vss}
C {devices/capa.sym} 6230 40 0 0 {name=Cw12 value=2f m=1}
C {devices/lab_pin.sym} 6230 10 0 1 {name=l373 lab=bn0}
C {devices/lab_pin.sym} 6230 70 0 1 {name=l374 lab=vss}
T {1 x 2 fF} 6270 20 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6080 180 0 0 {name=C128 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 6080 150 0 1 {name=l375 lab=outn}
C {devices/lab_pin.sym} 6080 210 0 1 {name=l376 lab=bn0}
T {wire loads} 180 700 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 800 0 0 {name=Cw13 value=5f m=1}
C {devices/lab_pin.sym} 200 770 0 1 {name=l377 lab=tp}
C {devices/lab_pin.sym} 200 830 0 1 {name=l378 lab=vss}
T {tp runs along the wide tail and eight sources} 240 780 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 940 0 0 {name=Cw14 value=5f m=1}
C {devices/lab_pin.sym} 200 910 0 1 {name=l379 lab=tn}
C {devices/lab_pin.sym} 200 970 0 1 {name=l380 lab=vss}
T {tn, as tp} 240 920 0 0 0.15 0.15 {}
