* FlexCode analog core: select buffers, switching core, current core and output loads

.subckt flexcode_core sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 clk
+ trim_1a4 trim_1a3 trim_1a2 trim_1a1 trim_1a0 trim_1b4 trim_1b3 trim_1b2 trim_1b1 trim_1b0
+ trim_2a4 trim_2a3 trim_2a2 trim_2a1 trim_2a0 trim_2b4 trim_2b3 trim_2b2 trim_2b1 trim_2b0
+ trim_3a4 trim_3a3 trim_3a2 trim_3a1 trim_3a0 trim_3b4 trim_3b3 trim_3b2 trim_3b1 trim_3b0
+ iref outp outn avdd dvdd vss

* select buffers, one kit buf_2 for each select (A VGND VNB VPWR VPB X)
Xbuf_a1 sel_a1 vss vss dvdd dvdd d1a sky130_fd_sc_hd__buf_2
Xbuf_a2 sel_a2 vss vss dvdd dvdd d2a sky130_fd_sc_hd__buf_2
Xbuf_a3 sel_a3 vss vss dvdd dvdd d3a sky130_fd_sc_hd__buf_2
Xbuf_a4 sel_a4 vss vss dvdd dvdd d4a sky130_fd_sc_hd__buf_2
Xbuf_a5 sel_a5 vss vss dvdd dvdd d5a sky130_fd_sc_hd__buf_2
Xbuf_a6 sel_a6 vss vss dvdd dvdd d6a sky130_fd_sc_hd__buf_2
Xbuf_a7 sel_a7 vss vss dvdd dvdd d7a sky130_fd_sc_hd__buf_2
Xbuf_a8 sel_a8 vss vss dvdd dvdd d8a sky130_fd_sc_hd__buf_2
Xbuf_b1 sel_b1 vss vss dvdd dvdd d1b sky130_fd_sc_hd__buf_2
Xbuf_b2 sel_b2 vss vss dvdd dvdd d2b sky130_fd_sc_hd__buf_2
Xbuf_b3 sel_b3 vss vss dvdd dvdd d3b sky130_fd_sc_hd__buf_2
Xbuf_b4 sel_b4 vss vss dvdd dvdd d4b sky130_fd_sc_hd__buf_2
Xbuf_b5 sel_b5 vss vss dvdd dvdd d5b sky130_fd_sc_hd__buf_2
Xbuf_b6 sel_b6 vss vss dvdd dvdd d6b sky130_fd_sc_hd__buf_2
Xbuf_b7 sel_b7 vss vss dvdd dvdd d7b sky130_fd_sc_hd__buf_2
Xbuf_b8 sel_b8 vss vss dvdd dvdd d8b sky130_fd_sc_hd__buf_2

* clock buffer, latch drivers and switch pairs
Xswitch d1a d1b d2a d2b d3a d3b d4a d4b
+ d5a d5b d6a d6b d7a d7b d8a d8b clk
+ h1a h1b h2a h2b h3a h3b h4a h4b
+ h5a h5b h6a h6b h7a h7b h8a h8b outp outn dvdd vss switch_core

* current core: bias, array and trim DACs
Xarray iref trim_1a4 trim_1a3 trim_1a2 trim_1a1 trim_1a0 trim_1b4 trim_1b3 trim_1b2 trim_1b1 trim_1b0
+ trim_2a4 trim_2a3 trim_2a2 trim_2a1 trim_2a0 trim_2b4 trim_2b3 trim_2b2 trim_2b1 trim_2b0
+ trim_3a4 trim_3a3 trim_3a2 trim_3a1 trim_3a0 trim_3b4 trim_3b3 trim_3b2 trim_3b1 trim_3b0
+ h1a h1b h2a h2b h3a h3b h4a h4b h5a h5b h6a h6b h7a h7b h8a h8b avdd vss source_array

* output loads, four 197 ohm res_high_po in parallel on each side, 49 ohm a side (5.73 um wide, 1 mA
* each at full scale); the layout draws them interdigitated p n n p with dummies at both ends
Xload_p1 avdd outp vss sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_p2 avdd outp vss sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_p3 avdd outp vss sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_p4 avdd outp vss sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_n1 avdd outn vss sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_n2 avdd outn vss sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_n3 avdd outn vss sky130_fd_pr__res_high_po W=5.73 L=2.24
Xload_n4 avdd outn vss sky130_fd_pr__res_high_po W=5.73 L=2.24

.ends flexcode_core
