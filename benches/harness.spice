* FlexCode bench harness for clocked runs

* supplies, with the bench drivers on their own so that the macro draws only avdd, dvdd and iref
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vbench bench 0 {vdd}
Iref avdd iref 125u

* Clock at 100 MS/s rising at 0. Reset is released 2.5 ns after that edge, inside the input
* window of the pins, so the first code is sampled at 10 ns and its output has settled long
* before the first edge that a bench reads.
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Vrst rst_src 0 pwl(0 0 2.5n 0 2.6n {vdd})
Xdrive_clk clk_src 0 0 bench bench clk sky130_fd_sc_hd__buf_4
Xdrive_rst rst_src 0 0 bench bench rst_n sky130_fd_sc_hd__buf_2

* code bits and the mode pin; each deck defines the sources code7_src ... code0_src and binary_src
Xdrive_binary binary_src 0 0 bench bench binary sky130_fd_sc_hd__buf_2
Xdrive_code7 code7_src 0 0 bench bench code7 sky130_fd_sc_hd__buf_2
Xdrive_code6 code6_src 0 0 bench bench code6 sky130_fd_sc_hd__buf_2
Xdrive_code5 code5_src 0 0 bench bench code5 sky130_fd_sc_hd__buf_2
Xdrive_code4 code4_src 0 0 bench bench code4 sky130_fd_sc_hd__buf_2
Xdrive_code3 code3_src 0 0 bench bench code3 sky130_fd_sc_hd__buf_2
Xdrive_code2 code2_src 0 0 bench bench code2 sky130_fd_sc_hd__buf_2
Xdrive_code1 code1_src 0 0 bench bench code1 sky130_fd_sc_hd__buf_2
Xdrive_code0 code0_src 0 0 bench bench code0 sky130_fd_sc_hd__buf_2

* trim codes, mid code unless the deck sets them after this file
.param trim_1a=16 trim_1b=16 trim_2a=16 trim_2b=16 trim_3a=16 trim_3b=16
Vtrim_1a4 trim_1a4_src 0 {vdd*(floor(trim_1a/16)-2*floor(trim_1a/32))}
Vtrim_1a3 trim_1a3_src 0 {vdd*(floor(trim_1a/8)-2*floor(trim_1a/16))}
Vtrim_1a2 trim_1a2_src 0 {vdd*(floor(trim_1a/4)-2*floor(trim_1a/8))}
Vtrim_1a1 trim_1a1_src 0 {vdd*(floor(trim_1a/2)-2*floor(trim_1a/4))}
Vtrim_1a0 trim_1a0_src 0 {vdd*(floor(trim_1a/1)-2*floor(trim_1a/2))}
Vtrim_1b4 trim_1b4_src 0 {vdd*(floor(trim_1b/16)-2*floor(trim_1b/32))}
Vtrim_1b3 trim_1b3_src 0 {vdd*(floor(trim_1b/8)-2*floor(trim_1b/16))}
Vtrim_1b2 trim_1b2_src 0 {vdd*(floor(trim_1b/4)-2*floor(trim_1b/8))}
Vtrim_1b1 trim_1b1_src 0 {vdd*(floor(trim_1b/2)-2*floor(trim_1b/4))}
Vtrim_1b0 trim_1b0_src 0 {vdd*(floor(trim_1b/1)-2*floor(trim_1b/2))}
Vtrim_2a4 trim_2a4_src 0 {vdd*(floor(trim_2a/16)-2*floor(trim_2a/32))}
Vtrim_2a3 trim_2a3_src 0 {vdd*(floor(trim_2a/8)-2*floor(trim_2a/16))}
Vtrim_2a2 trim_2a2_src 0 {vdd*(floor(trim_2a/4)-2*floor(trim_2a/8))}
Vtrim_2a1 trim_2a1_src 0 {vdd*(floor(trim_2a/2)-2*floor(trim_2a/4))}
Vtrim_2a0 trim_2a0_src 0 {vdd*(floor(trim_2a/1)-2*floor(trim_2a/2))}
Vtrim_2b4 trim_2b4_src 0 {vdd*(floor(trim_2b/16)-2*floor(trim_2b/32))}
Vtrim_2b3 trim_2b3_src 0 {vdd*(floor(trim_2b/8)-2*floor(trim_2b/16))}
Vtrim_2b2 trim_2b2_src 0 {vdd*(floor(trim_2b/4)-2*floor(trim_2b/8))}
Vtrim_2b1 trim_2b1_src 0 {vdd*(floor(trim_2b/2)-2*floor(trim_2b/4))}
Vtrim_2b0 trim_2b0_src 0 {vdd*(floor(trim_2b/1)-2*floor(trim_2b/2))}
Vtrim_3a4 trim_3a4_src 0 {vdd*(floor(trim_3a/16)-2*floor(trim_3a/32))}
Vtrim_3a3 trim_3a3_src 0 {vdd*(floor(trim_3a/8)-2*floor(trim_3a/16))}
Vtrim_3a2 trim_3a2_src 0 {vdd*(floor(trim_3a/4)-2*floor(trim_3a/8))}
Vtrim_3a1 trim_3a1_src 0 {vdd*(floor(trim_3a/2)-2*floor(trim_3a/4))}
Vtrim_3a0 trim_3a0_src 0 {vdd*(floor(trim_3a/1)-2*floor(trim_3a/2))}
Vtrim_3b4 trim_3b4_src 0 {vdd*(floor(trim_3b/16)-2*floor(trim_3b/32))}
Vtrim_3b3 trim_3b3_src 0 {vdd*(floor(trim_3b/8)-2*floor(trim_3b/16))}
Vtrim_3b2 trim_3b2_src 0 {vdd*(floor(trim_3b/4)-2*floor(trim_3b/8))}
Vtrim_3b1 trim_3b1_src 0 {vdd*(floor(trim_3b/2)-2*floor(trim_3b/4))}
Vtrim_3b0 trim_3b0_src 0 {vdd*(floor(trim_3b/1)-2*floor(trim_3b/2))}
.include $ROOT/benches/trim_drivers.spice

* macro and output loads
Xdut code7 code6 code5 code4 code3 code2 code1 code0 clk rst_n binary
+ trim_1a4 trim_1a3 trim_1a2 trim_1a1 trim_1a0 trim_1b4 trim_1b3 trim_1b2 trim_1b1 trim_1b0
+ trim_2a4 trim_2a3 trim_2a2 trim_2a1 trim_2a0 trim_2b4 trim_2b3 trim_2b2 trim_2b1 trim_2b0
+ trim_3a4 trim_3a3 trim_3a2 trim_3a1 trim_3a0 trim_3b4 trim_3b3 trim_3b2 trim_3b1 trim_3b0
+ iref outp outn avdd dvdd 0 flexcode
Cload_p outp 0 2p
Cload_n outn 0 2p
