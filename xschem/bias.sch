v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=vb}
C {devices/iopin.sym} 0 -360 0 0 {name=p3 lab=vcas}
C {devices/iopin.sym} 0 -340 0 0 {name=p4 lab=avdd}
C {devices/iopin.sym} 0 -320 0 0 {name=p5 lab=vss}
T {wide-swing cascode bias: vb comes from the eight reference units drawn inside the source array, vcas from a diode stack of unit cascodes} 0 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MN L=1 W=12 nf=3 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 220 0 0 {name=l67 lab=pgate}
C {devices/lab_pin.sym} 280 250 0 0 {name=l68 lab=vb}
C {devices/lab_pin.sym} 320 280 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 320 250 0 0 {name=l70 lab=vss}
T {three unit source widths from vb, about 3u (47 uA) for the level shift} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MP1 L=0.5 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 120 0 0 {name=l71 lab=avdd}
C {devices/lab_pin.sym} 280 150 0 0 {name=l72 lab=pgate}
C {devices/lab_pin.sym} 320 180 0 0 {name=l73 lab=pgate}
C {devices/lab_pin.sym} 320 150 0 0 {name=l74 lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=MP2 L=0.5 W=16 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 120 0 0 {name=l75 lab=avdd}
C {devices/lab_pin.sym} 680 150 0 0 {name=l76 lab=pgate}
C {devices/lab_pin.sym} 720 180 0 0 {name=l77 lab=vcas}
C {devices/lab_pin.sym} 720 150 0 0 {name=l78 lab=avdd}
T {W=16 L=0.5: stays saturated with vcas at 1.24 V on a 1.62 V supply} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=M5a L=0.5 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l79 lab=vcas}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l80 lab=vcas}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l81 lab=shift1}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l82 lab=vss}
T {four unit cascodes in series, a quarter of the cascode W/L at 3u. vcas less the cascode's vgs then leaves the unit source 0.14 to 0.21 V above its vdsat at every corner} 1160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=M5b L=0.5 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l83 lab=shift1}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l84 lab=vcas}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l85 lab=shift2}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=M5c L=0.5 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l87 lab=shift2}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l88 lab=vcas}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l89 lab=shift3}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=M5d L=0.5 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l91 lab=shift3}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l92 lab=vcas}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MDB L=10 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l96 lab=vb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l98 lab=vss}
T {vb decoupling W=20 L=10, up to 1.7 pF beside 6 pF of unit gates} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MDC L=10 W=20 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l100 lab=vcas}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l102 lab=vss}
T {vcas decoupling W=20 L=10, up to 1.7 pF, holds vcas while the half nodes dip} 2060 -110 0 0 0.2 0.2 {}
