* FlexCode macro: the coder and the analog core (spice/flexcode_core.spice, or its extraction)

.include coder.spice

.subckt flexcode code7 code6 code5 code4 code3 code2 code1 code0 clk rst_n binary
+ trim_1a4 trim_1a3 trim_1a2 trim_1a1 trim_1a0 trim_1b4 trim_1b3 trim_1b2 trim_1b1 trim_1b0
+ trim_2a4 trim_2a3 trim_2a2 trim_2a1 trim_2a0 trim_2b4 trim_2b3 trim_2b2 trim_2b1 trim_2b0
+ trim_3a4 trim_3a3 trim_3a2 trim_3a1 trim_3a0 trim_3b4 trim_3b3 trim_3b2 trim_3b1 trim_3b0
+ iref outp outn avdd dvdd vss
Xcoder code7 code6 code5 code4 code3 code2 code1 code0 clk rst_n binary
+ sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 coder
Xcore sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 clk
+ trim_1a4 trim_1a3 trim_1a2 trim_1a1 trim_1a0 trim_1b4 trim_1b3 trim_1b2 trim_1b1 trim_1b0
+ trim_2a4 trim_2a3 trim_2a2 trim_2a1 trim_2a0 trim_2b4 trim_2b3 trim_2b2 trim_2b1 trim_2b0
+ trim_3a4 trim_3a3 trim_3a2 trim_3a1 trim_3a0 trim_3b4 trim_3b3 trim_3b2 trim_3b1 trim_3b0
+ iref outp outn avdd dvdd vss flexcode_core
.ends flexcode
