v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=gp}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} 0 -360 0 0 {name=p3 lab=h}
C {devices/iopin.sym} 0 -340 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} 0 -320 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} 0 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=h}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=vss}
T {7.8 uA, floor size of the small stages, h 0.81 V at ss_cold} 140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 0 {name=M2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l5 lab=outn}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l6 lab=gn}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l7 lab=h}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l8 lab=vss}
T {matches M1} 440 -150 0 0 0.2 0.2 {}
