* FlexCode full-scale step, 0 to 255 and back, 40 ns each
.include $ROOT/spice/flexcode.spice
.include $ROOT/benches/harness.spice

* every code bit moves together: code 255 is sampled at 50 ns, code 0 again at 90 ns
Vcode7 code7_src 0 pwl(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
Vcode6 code6_src 0 pwl(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
Vcode5 code5_src 0 pwl(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
Vcode4 code4_src 0 pwl(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
Vcode3 code3_src 0 pwl(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
Vcode2 code2_src 0 pwl(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
Vcode1 code1_src 0 pwl(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
Vcode0 code0_src 0 pwl(0 0 45n 0 45.1n {vdd} 85n {vdd} 85.1n 0)
Vbinary binary_src 0 0

* KLU is faster than the default solver on clocked runs of the macro
.options klu

* The settling time is read between points of the tail, so the step ceiling stays at 0.1 ns. At tt,
* 2 ns read 1.068 ns and 0.1 ns 1.136 ns, against 1.158 ns at reltol 1e-4 with a 10 ps ceiling.
.control
set num_threads=1
save v(outp) v(outn) v(clk)
tran 0.1n 146n
wrdata step.txt v(outp) v(outn) v(clk)
rusage traniter accept rejected trantime
.endc
.end
