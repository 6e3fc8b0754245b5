v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=t4}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=t3}
C {devices/iopin.sym} 0 -360 0 0 {name=p3 lab=t2}
C {devices/iopin.sym} 0 -340 0 0 {name=p4 lab=t1}
C {devices/iopin.sym} 0 -320 0 0 {name=p5 lab=t0}
C {devices/iopin.sym} 0 -300 0 0 {name=p6 lab=vb}
C {devices/iopin.sym} 0 -280 0 0 {name=p7 lab=vcas}
C {devices/iopin.sym} 0 -260 0 0 {name=p8 lab=out}
C {devices/iopin.sym} 0 -240 0 0 {name=p9 lab=avdd}
C {devices/iopin.sym} 0 -220 0 0 {name=p10 lab=vss}
T {each bit is a cascoded sink weighted 2^k x 4u/31, on while its cascode gate is at vcas} 0 -480 0 0 0.2 0.2 {}
T {the bits steer the cascode gates only, so no switch sits in the current path} 0 -460 0 0 0.2 0.2 {}
T {bit 4 is two copies of bit 3, because one 8 um device lands in a model bin that reads 7 % high} 0 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MC0 L=0.5 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2 lab=g0}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l3 lab=src0}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l4 lab=vss}
T {bit 0 cascode at minimum width} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MS0 L=2.16 W=1.0 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=src0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {bit 0 source W=1 L=2.16: 2.016 uA at vb, kept 1 um wide to stay off the narrow-width bins} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPI0 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l9 lab=avdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l10 lab=t0}
C {devices/lab_pin.sym} 320 230 0 0 {name=l11 lab=tb0}
C {devices/lab_pin.sym} 320 200 0 0 {name=l12 lab=avdd}
T {minimum inverter from avdd} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l13 lab=tb0}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=t0}
C {devices/lab_pin.sym} 320 330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MPG0 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 170 0 0 {name=l17 lab=vcas}
C {devices/lab_pin.sym} 480 200 0 0 {name=l18 lab=tb0}
C {devices/lab_pin.sym} 520 230 0 0 {name=l19 lab=g0}
C {devices/lab_pin.sym} 520 200 0 0 {name=l20 lab=vcas}
T {gate inverter from vcas, its well on vcas to avoid body effect} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNG0 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 270 0 0 {name=l21 lab=g0}
C {devices/lab_pin.sym} 480 300 0 0 {name=l22 lab=tb0}
C {devices/lab_pin.sym} 520 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MC1 L=0.5 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l26 lab=g1}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l27 lab=src1}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MS1 L=1 W=1.165 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l29 lab=src1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 lab=vb}
C {devices/lab_pin.sym} 720 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l32 lab=vss}
T {bit 1 source W=1.165 L=1: 4.03 uA at vb, width tuned at tt} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MPI1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l33 lab=avdd}
C {devices/lab_pin.sym} 680 200 0 0 {name=l34 lab=t1}
C {devices/lab_pin.sym} 720 230 0 0 {name=l35 lab=tb1}
C {devices/lab_pin.sym} 720 200 0 0 {name=l36 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 270 0 0 {name=l37 lab=tb1}
C {devices/lab_pin.sym} 680 300 0 0 {name=l38 lab=t1}
C {devices/lab_pin.sym} 720 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPG1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 170 0 0 {name=l41 lab=vcas}
C {devices/lab_pin.sym} 880 200 0 0 {name=l42 lab=tb1}
C {devices/lab_pin.sym} 920 230 0 0 {name=l43 lab=g1}
C {devices/lab_pin.sym} 920 200 0 0 {name=l44 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNG1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 270 0 0 {name=l45 lab=g1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l46 lab=tb1}
C {devices/lab_pin.sym} 920 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 300 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MC2 L=0.5 W=1.55 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l50 lab=g2}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l51 lab=src2}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MS2 L=1 W=2.165 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l53 lab=src2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l54 lab=vb}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l56 lab=vss}
T {bit 2 source W=2.165 L=1: 8.06 uA at vb, width tuned at tt} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MPI2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l57 lab=avdd}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l58 lab=t2}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l59 lab=tb2}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l60 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l61 lab=tb2}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l62 lab=t2}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MPG2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l65 lab=vcas}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l66 lab=tb2}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l67 lab=g2}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l68 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MNG2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l69 lab=g2}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l70 lab=tb2}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MC3 L=0.5 W=3.1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l74 lab=g3}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l75 lab=src3}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MS3 L=1 W=4.12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l77 lab=src3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l78 lab=vb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l80 lab=vss}
T {bit 3 source W=4.12 L=1: 16.13 uA, the unit width tuned to 32/31 u} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPI3 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l81 lab=avdd}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l82 lab=t3}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l83 lab=tb3}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l84 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l85 lab=tb3}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l86 lab=t3}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MPG3 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l89 lab=vcas}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l90 lab=tb3}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l91 lab=g3}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l92 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MNG3 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l93 lab=g3}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l94 lab=tb3}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MC4a L=0.5 W=3.1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l97 lab=out}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l98 lab=g4}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l99 lab=src4a}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l100 lab=vss}
T {cascodes W=3.1 L=0.5 as the unit cascode} 1960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MS4a L=1 W=4.12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l101 lab=src4a}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l102 lab=vb}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l104 lab=vss}
T {bit 4 sources, two bit 3 devices: 32.26 uA} 1960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MC4b L=0.5 W=3.1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l105 lab=out}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l106 lab=g4}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l107 lab=src4b}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MS4b L=1 W=4.12 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l109 lab=src4b}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l110 lab=vb}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=MPI4 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l113 lab=avdd}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l114 lab=t4}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l115 lab=tb4}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l116 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l117 lab=tb4}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l118 lab=t4}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MPG4 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l121 lab=vcas}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l122 lab=tb4}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l123 lab=g4}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l124 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MNG4 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l125 lab=g4}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l126 lab=tb4}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l128 lab=vss}
