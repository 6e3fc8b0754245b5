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
T {bit k sinks 2^k u/8 from vb and vcas, gated statically at its cascode gate, so no switch sits in the current path} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MC0 L=0.5 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2 lab=g0}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l3 lab=src0}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l4 lab=vss}
T {half-source cascode W=1.5 L=0.5} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MS0a L=2.5 W=2.1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=src0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=mid0}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {bit 0: two W=2.1 L=2.5 in series, u/8 within 4 % of tt at every corner. Taller stacks made the operating point fall back to gmin stepping} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MS0b L=2.5 W=2.1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 70 0 0 {name=l9 lab=mid0}
C {devices/lab_pin.sym} 280 100 0 0 {name=l10 lab=vb}
C {devices/lab_pin.sym} 320 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPI0 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l13 lab=avdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l14 lab=t0}
C {devices/lab_pin.sym} 320 630 0 0 {name=l15 lab=tb0}
C {devices/lab_pin.sym} 320 600 0 0 {name=l16 lab=avdd}
T {minimum inverter from avdd} 360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 670 0 0 {name=l17 lab=tb0}
C {devices/lab_pin.sym} 280 700 0 0 {name=l18 lab=t0}
C {devices/lab_pin.sym} 320 730 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 700 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MPG0 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 570 0 0 {name=l21 lab=vcas}
C {devices/lab_pin.sym} 480 600 0 0 {name=l22 lab=tb0}
C {devices/lab_pin.sym} 520 630 0 0 {name=l23 lab=g0}
C {devices/lab_pin.sym} 520 600 0 0 {name=l24 lab=vcas}
T {gate inverter from vcas, its well on vcas to avoid body effect} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MNG0 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 670 0 0 {name=l25 lab=g0}
C {devices/lab_pin.sym} 480 700 0 0 {name=l26 lab=tb0}
C {devices/lab_pin.sym} 520 730 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 700 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MC1 L=0.5 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l30 lab=g1}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l31 lab=src1}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MS1a L=1 W=2.27 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l33 lab=src1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 lab=vb}
C {devices/lab_pin.sym} 720 30 0 0 {name=l35 lab=mid1}
C {devices/lab_pin.sym} 720 0 0 0 {name=l36 lab=vss}
T {bit 1: two L=1 in series, u/4. A stack of two reads 8 % under half a device, so the width is 2.27, not 2.1} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MS1b L=1 W=2.27 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 70 0 0 {name=l37 lab=mid1}
C {devices/lab_pin.sym} 680 100 0 0 {name=l38 lab=vb}
C {devices/lab_pin.sym} 720 130 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 720 100 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MPI1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l41 lab=avdd}
C {devices/lab_pin.sym} 680 600 0 0 {name=l42 lab=t1}
C {devices/lab_pin.sym} 720 630 0 0 {name=l43 lab=tb1}
C {devices/lab_pin.sym} 720 600 0 0 {name=l44 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 670 0 0 {name=l45 lab=tb1}
C {devices/lab_pin.sym} 680 700 0 0 {name=l46 lab=t1}
C {devices/lab_pin.sym} 720 730 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 720 700 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPG1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l49 lab=vcas}
C {devices/lab_pin.sym} 880 600 0 0 {name=l50 lab=tb1}
C {devices/lab_pin.sym} 920 630 0 0 {name=l51 lab=g1}
C {devices/lab_pin.sym} 920 600 0 0 {name=l52 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MNG1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 670 0 0 {name=l53 lab=g1}
C {devices/lab_pin.sym} 880 700 0 0 {name=l54 lab=tb1}
C {devices/lab_pin.sym} 920 730 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 700 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MC2 L=0.5 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l57 lab=out}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l58 lab=g2}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l59 lab=src2}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MS2 L=1 W=2.1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l61 lab=src2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l62 lab=vb}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l64 lab=vss}
T {bit 2: the half source, W=2.1 L=1 for u/2} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=MPI2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l65 lab=avdd}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l66 lab=t2}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l67 lab=tb2}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l68 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l69 lab=tb2}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l70 lab=t2}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MPG2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l73 lab=vcas}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l74 lab=tb2}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l75 lab=g2}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l76 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MNG2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l77 lab=g2}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l78 lab=tb2}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MC3 L=0.5 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l82 lab=g3}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l83 lab=src3}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l84 lab=vss}
T {unit cascode W=3 L=0.5} 1560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MS3 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l85 lab=src3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l86 lab=vb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l88 lab=vss}
T {bit 3: one unit source W=4 L=1, exactly u} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPI3 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l89 lab=avdd}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l90 lab=t3}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l91 lab=tb3}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l92 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l93 lab=tb3}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l94 lab=t3}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MPG3 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l97 lab=vcas}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l98 lab=tb3}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l99 lab=g3}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l100 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=MNG3 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l101 lab=g3}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l102 lab=tb3}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MC4a L=0.5 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l105 lab=out}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l106 lab=g4}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l107 lab=src4a}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MS4a L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l109 lab=src4a}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l110 lab=vb}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l112 lab=vss}
T {bit 4: two unit cells, 2u, so mid code 16 is exactly two units} 1960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MC4b L=0.5 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l113 lab=out}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l114 lab=g4}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l115 lab=src4b}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MS4b L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l117 lab=src4b}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l118 lab=vb}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=MPI4 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l121 lab=avdd}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l122 lab=t4}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l123 lab=tb4}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l124 lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 670 0 0 {name=l125 lab=tb4}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l126 lab=t4}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1920 700 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MPG4 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l129 lab=vcas}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l130 lab=tb4}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l131 lab=g4}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l132 lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MNG4 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l133 lab=g4}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l134 lab=tb4}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l136 lab=vss}
