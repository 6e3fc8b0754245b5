v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=vb}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=vcas}
C {devices/iopin.sym} 0 -360 0 0 {name=p3 lab=d}
C {devices/iopin.sym} 0 -340 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M2 L=0.5 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 lab=vcas}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l3 lab=src}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l4 lab=vss}
T {cascode W=3 L=0.5: Vdsat 0.11 V at ss_cold, small drain junction on d} 160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 L=1 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l5 lab=src}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} 120 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
T {source W=4 L=1: 15.625 uA with Vdsat 0.13 V at ss_cold, sigma(I)/I about 2 %} 160 -10 0 0 0.2 0.2 {}
