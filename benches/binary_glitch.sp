* FlexCode binary 127/128 step and back, with the binary pin high
.include $ROOT/spice/flexcode.spice
.include $ROOT/benches/harness.spice

* codes 127 128 127 sampled from 20 ns, the binary pin high from the start
Vcode0 code0_src 0 pwl(0 {vdd*1} 2.5e-08 {vdd*1} 2.51e-08 {vdd*0} 3.5e-08 {vdd*0} 3.51e-08 {vdd*1})
Vcode1 code1_src 0 pwl(0 {vdd*1} 2.5e-08 {vdd*1} 2.51e-08 {vdd*0} 3.5e-08 {vdd*0} 3.51e-08 {vdd*1})
Vcode2 code2_src 0 pwl(0 {vdd*1} 2.5e-08 {vdd*1} 2.51e-08 {vdd*0} 3.5e-08 {vdd*0} 3.51e-08 {vdd*1})
Vcode3 code3_src 0 pwl(0 {vdd*1} 2.5e-08 {vdd*1} 2.51e-08 {vdd*0} 3.5e-08 {vdd*0} 3.51e-08 {vdd*1})
Vcode4 code4_src 0 pwl(0 {vdd*1} 2.5e-08 {vdd*1} 2.51e-08 {vdd*0} 3.5e-08 {vdd*0} 3.51e-08 {vdd*1})
Vcode5 code5_src 0 pwl(0 {vdd*1} 2.5e-08 {vdd*1} 2.51e-08 {vdd*0} 3.5e-08 {vdd*0} 3.51e-08 {vdd*1})
Vcode6 code6_src 0 pwl(0 {vdd*1} 2.5e-08 {vdd*1} 2.51e-08 {vdd*0} 3.5e-08 {vdd*0} 3.51e-08 {vdd*1})
Vcode7 code7_src 0 pwl(0 {vdd*0} 2.5e-08 {vdd*0} 2.51e-08 {vdd*1} 3.5e-08 {vdd*1} 3.51e-08 {vdd*0})
Vbinary binary_src 0 pwl(0 {vdd*1})

* KLU is faster than the default solver on clocked runs of the macro
.options klu

.control
set num_threads=1
save outp outn clk
tran 0.1n 66n
wrdata binary_glitch.txt v(outp) v(outn) v(clk)
.endc
.end
