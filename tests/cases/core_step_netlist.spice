* extracted core for the core_step post: wiring capacitance on each output
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
C0 X VGND 1e-12
.ends

.subckt flexcode_core sel_a1 clk iref outp outn avdd dvdd vss
Cw0 avdd outn 4.5e-15
Cw1 dvdd outp 2.0915e-15
Cw2 OUTP vss 0.0125p
Cw3 outn
+ vss 3.5f
Cw4 outpx vss 1e-12
X1 avdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.24
Cw5 h1a outp 1.8e-16
.ends flexcode_core

.subckt other outp vss
C1 outp vss 1e-12
.ends
