* FlexCode power, codes alternating 0 and 255 at 100 MS/s, coder as routed kit cells
.include $ROOT/spice/flexcode.spice
.include $ROOT/build/flow/rsd_coder.spice
.include $ROOT/benches/harness_power.spice

* every code bit toggles each cycle, set half a cycle ahead of the sampling edge
Vcode7 code7_src 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
Vcode6 code6_src 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
Vcode5 code5_src 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
Vcode4 code4_src 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
Vcode3 code3_src 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
Vcode2 code2_src 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
Vcode1 code1_src 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
Vcode0 code0_src 0 pulse(0 {vdd} 15n 100p 100p 9.9n 20n)
Vbinary binary_src 0 0

* KLU is faster than the default solver on clocked runs of the macro
.options klu

* The step ceiling only bounds the flat stretches. At tt, 1 ns moved the total by 0.004 mW from
* 0.1 ns, while 0.05 ns moved it by 0.010 mW.
.control
set num_threads=1
save v(avdd) i(vavdd) v(dvdd) i(vdvdd) v(outp) v(outn)
tran 0.1n 300n 0 1n
wrdata power.txt v(avdd) i(vavdd) v(dvdd) i(vdvdd) v(outp) v(outn)
rusage traniter accept rejected trantime
.endc
.end
