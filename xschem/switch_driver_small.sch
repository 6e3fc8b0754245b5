v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=d}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=clk}
C {devices/iopin.sym} 0 -360 0 0 {name=p3 lab=gp}
C {devices/iopin.sym} 0 -340 0 0 {name=p4 lab=gn}
C {devices/iopin.sym} 0 -320 0 0 {name=p5 lab=dvdd}
C {devices/iopin.sym} 0 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPC L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l1 lab=clkb}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l3 lab=dvdd}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=dvdd}
T {0.8 of the large driver, clkb rise opens the NMOS side, doubled with the clocked devices so the gates still cross high} 140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MNC L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l8 lab=vss}
T {0.8 of the large driver, clkb fall closes the latch, within 0.3 ns at ff_hot} 440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPD L=0.15 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l9 lab=db}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l11 lab=dvdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l12 lab=dvdd}
T {select inverse, settled long before clk falls} 740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MND L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l13 lab=db}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l16 lab=vss}
T {select inverse, settled long before clk falls} 1040 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 50 0 0 {name=MPQ1 L=0.15 W=12.8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 80 0 0 {name=l17 lab=sq}
C {devices/lab_pin.sym} 180 50 0 0 {name=l18 lab=db}
C {devices/lab_pin.sym} 220 20 0 0 {name=l19 lab=dvdd}
C {devices/lab_pin.sym} 220 50 0 0 {name=l20 lab=dvdd}
T {0.8 of the large driver, wide data device, pulls q and its 9 fF of extracted wire up well ahead of qb falling} 140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 50 0 0 {name=MPQ2 L=0.15 W=9.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 80 0 0 {name=l21 lab=q}
C {devices/lab_pin.sym} 480 50 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 520 20 0 0 {name=l23 lab=sq}
C {devices/lab_pin.sym} 520 50 0 0 {name=l24 lab=dvdd}
T {0.8 of the large driver, clock device next to q, doubled for clock to switch at ss_cold, the four root buffers carry its gate} 440 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MNQ2 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 20 0 0 {name=l25 lab=q}
C {devices/lab_pin.sym} 780 50 0 0 {name=l26 lab=clkb}
C {devices/lab_pin.sym} 820 80 0 0 {name=l27 lab=nq}
C {devices/lab_pin.sym} 820 50 0 0 {name=l28 lab=vss}
T {0.8 of the large driver, clock device next to q, this path sets the crossing, doubled with MPQ2 so the rising gate still leads} 740 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=MNQ1 L=0.15 W=9.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l29 lab=nq}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l30 lab=db}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l32 lab=vss}
T {0.8 of the large driver, data device under the clocked pull-down, doubled with MNQ2, a static d load only} 1040 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPB1 L=0.15 W=12.8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 330 0 0 {name=l33 lab=sqb}
C {devices/lab_pin.sym} 180 300 0 0 {name=l34 lab=d}
C {devices/lab_pin.sym} 220 270 0 0 {name=l35 lab=dvdd}
C {devices/lab_pin.sym} 220 300 0 0 {name=l36 lab=dvdd}
T {0.8 of the large driver, wide data device, pulls qb and its 9 fF of extracted wire up well ahead of q falling} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MPB2 L=0.15 W=9.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 330 0 0 {name=l37 lab=qb}
C {devices/lab_pin.sym} 480 300 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 520 270 0 0 {name=l39 lab=sqb}
C {devices/lab_pin.sym} 520 300 0 0 {name=l40 lab=dvdd}
T {0.8 of the large driver, clock device next to qb, doubled for clock to switch at ss_cold, the four root buffers carry its gate} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNB2 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 270 0 0 {name=l41 lab=qb}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=clkb}
C {devices/lab_pin.sym} 820 330 0 0 {name=l43 lab=nqb}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
T {0.8 of the large driver, clock device next to qb, this path sets the crossing, doubled with MPB2 so the rising gate still leads} 740 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MNB1 L=0.15 W=9.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l45 lab=nqb}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l46 lab=d}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l48 lab=vss}
T {0.8 of the large driver, data device under the clocked pull-down, doubled with MNB2, a static d load only} 1040 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 550 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 520 0 0 {name=l49 lab=qb}
C {devices/lab_pin.sym} 180 550 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} 220 580 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 550 0 0 {name=l52 lab=vss}
T {keeper of the low node while clk is high, weak} 140 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=MNK2 L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 520 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 480 550 0 0 {name=l54 lab=qb}
C {devices/lab_pin.sym} 520 580 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 520 550 0 0 {name=l56 lab=vss}
T {keeper of the low node while clk is high, weak} 440 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 550 0 0 {name=MPX1 L=0.15 W=9.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 580 0 0 {name=l57 lab=xp}
C {devices/lab_pin.sym} 780 550 0 0 {name=l58 lab=q}
C {devices/lab_pin.sym} 820 520 0 0 {name=l59 lab=dvdd}
C {devices/lab_pin.sym} 820 550 0 0 {name=l60 lab=dvdd}
T {0.8 of the large driver, predriver rise into the output gates and 11 fF of extracted xp wire, starts the fall of gp and so the crossing} 740 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=MNX1 L=0.15 W=9.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 520 0 0 {name=l61 lab=xp}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l62 lab=q}
C {devices/lab_pin.sym} 1120 580 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l64 lab=vss}
T {0.8 of the large driver, predriver fall, starts the rise of gp} 1040 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPX2 L=0.15 W=9.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 830 0 0 {name=l65 lab=xn}
C {devices/lab_pin.sym} 180 800 0 0 {name=l66 lab=qb}
C {devices/lab_pin.sym} 220 770 0 0 {name=l67 lab=dvdd}
C {devices/lab_pin.sym} 220 800 0 0 {name=l68 lab=dvdd}
T {0.8 of the large driver, predriver rise into the output gates and 11 fF of extracted xn wire, starts the fall of gn and so the crossing} 140 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MNX2 L=0.15 W=9.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 770 0 0 {name=l69 lab=xn}
C {devices/lab_pin.sym} 480 800 0 0 {name=l70 lab=qb}
C {devices/lab_pin.sym} 520 830 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 520 800 0 0 {name=l72 lab=vss}
T {0.8 of the large driver, predriver fall, starts the rise of gn} 440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPP L=0.15 W=48 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 830 0 0 {name=l73 lab=gp}
C {devices/lab_pin.sym} 780 800 0 0 {name=l74 lab=xp}
C {devices/lab_pin.sym} 820 770 0 0 {name=l75 lab=dvdd}
C {devices/lab_pin.sym} 820 800 0 0 {name=l76 lab=dvdd}
T {0.8 of the large driver, strong pull-up, gp is high before gn starts to fall} 740 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MNP L=0.15 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l77 lab=gp}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l78 lab=xp}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l80 lab=vss}
T {0.8 of the large driver, weaker pull-down, the start of its fall sets the crossing} 1040 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1050 0 0 {name=MPN L=0.15 W=48 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l81 lab=gn}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l82 lab=xn}
C {devices/lab_pin.sym} 220 1020 0 0 {name=l83 lab=dvdd}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l84 lab=dvdd}
T {0.8 of the large driver, strong pull-up, gn is high before gp starts to fall} 140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1050 0 0 {name=MNN L=0.15 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1020 0 0 {name=l85 lab=gn}
C {devices/lab_pin.sym} 480 1050 0 0 {name=l86 lab=xn}
C {devices/lab_pin.sym} 520 1080 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 520 1050 0 0 {name=l88 lab=vss}
T {0.8 of the large driver, weaker pull-down, the start of its fall sets the crossing} 440 1100 0 0 0.2 0.2 {}
