* RSD coder, rtl/coder_cosim.sv in Icarus through d_cosim

* d_cosim maps the nodes of each bracket onto the Verilog port from its leftmost bit
* down, so the first node is digital_in[10] (rst_n) and digital_out[15] (sel_b[1]).
* Input bridges switch at 0.4 and 0.6 of vdd and read x between. The output path has
* 1.0 ns in all from a clean clk input edge to the start of a select edge: 1 ps in the
* input bridge (its least) and 999 ps in d_cosim. Every bridge and d_cosim default to
* 1 ns, so each delay and edge is set here.

.subckt coder code7 code6 code5 code4 code3 code2 code1 code0 clk rst_n binary
+ sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8

abridge_in [rst_n clk binary code7 code6 code5 code4 code3 code2 code1 code0]
+ [d_rst_n d_clk d_binary d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ coder_input
.model coder_input adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
+ rise_delay=1p fall_delay=1p

acoder [d_rst_n d_clk d_binary d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_sel_b1 d_sel_b2 d_sel_b3 d_sel_b4 d_sel_b5 d_sel_b6 d_sel_b7 d_sel_b8
+ d_sel_a1 d_sel_a2 d_sel_a3 d_sel_a4 d_sel_a5 d_sel_a6 d_sel_a7 d_sel_a8]
+ coder_rtl
.model coder_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/coder/coder_cosim.vvp"] delay=999p

abridge_out [d_sel_a1 d_sel_a2 d_sel_a3 d_sel_a4 d_sel_a5 d_sel_a6 d_sel_a7 d_sel_a8
+ d_sel_b1 d_sel_b2 d_sel_b3 d_sel_b4 d_sel_b5 d_sel_b6 d_sel_b7 d_sel_b8]
+ [sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8]
+ coder_output
.model coder_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p

.ends coder
