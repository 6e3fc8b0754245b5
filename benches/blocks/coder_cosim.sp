FlexCode coder through d_cosim, register latency and output delay

* Rising clk edges start at 5, 15, 25 ... ns and codes change on the falling edges, so
* the code present at rising edge n shows on the selects 1.0 ns after rising edge n+1.
* Codes 0, 63, 64, 191 and 255 are sampled at 15, 25, 35, 45 and 55 ns in RSD mode, code
* 191 at 65 ns in binary mode and at 75 ns in RSD mode again, so the last step changes the
* mode alone. rst_n is released at 7.5 ns, 2.5 ns after the first rising edge, inside the
* input window of the pins.

.include $ROOT/spice/coder.spice

vclk clk 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst rst_n 0 PWL(0 0 7.5n 0 7.6n {vdd})

* code7 and code6 apart, bits 5 to 0 alike for every code
vcode7 code7 0 PWL(0 0 40n 0 40.1n {vdd})
vcode6 code6 0 PWL(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0)
vcode_low code_low 0 PWL(0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
vbinary binary 0 PWL(0 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0)

xcoder code7 code6 code_low code_low code_low code_low code_low code_low clk rst_n binary
+ sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 coder

* select words for reading, stage 1 as the MSB
bword_a word_a 0 V = 128*(v(sel_a1) > {0.5*vdd}) + 64*(v(sel_a2) > {0.5*vdd})
+ + 32*(v(sel_a3) > {0.5*vdd}) + 16*(v(sel_a4) > {0.5*vdd}) + 8*(v(sel_a5) > {0.5*vdd})
+ + 4*(v(sel_a6) > {0.5*vdd}) + 2*(v(sel_a7) > {0.5*vdd}) + (v(sel_a8) > {0.5*vdd})
bword_b word_b 0 V = 128*(v(sel_b1) > {0.5*vdd}) + 64*(v(sel_b2) > {0.5*vdd})
+ + 32*(v(sel_b3) > {0.5*vdd}) + 16*(v(sel_b4) > {0.5*vdd}) + 8*(v(sel_b5) > {0.5*vdd})
+ + 4*(v(sel_b6) > {0.5*vdd}) + 2*(v(sel_b7) > {0.5*vdd}) + (v(sel_b8) > {0.5*vdd})

.tran 10p 95n
.save v(clk) v(binary) v(word_a) v(word_b) v(sel_a1)

* reset selects (code 128) until the first launch at 26 ns
.meas tran reset_a find v(word_a) at=25.9n
.meas tran reset_b find v(word_b) at=25.9n

* each code just before and just after its launch, 1.0 ns after a rising edge
.meas tran code0_a find v(word_a) at=26.3n
.meas tran code0_b find v(word_b) at=26.3n
.meas tran code63_a_early find v(word_a) at=35.9n
.meas tran code63_a find v(word_a) at=36.3n
.meas tran code63_b find v(word_b) at=36.3n
.meas tran code64_a_early find v(word_a) at=45.9n
.meas tran code64_a find v(word_a) at=46.3n
.meas tran code64_b find v(word_b) at=46.3n
.meas tran code191_b_early find v(word_b) at=55.9n
.meas tran code191_a find v(word_a) at=56.3n
.meas tran code191_b find v(word_b) at=56.3n
.meas tran code255_b_early find v(word_b) at=65.9n
.meas tran code255_a find v(word_a) at=66.3n
.meas tran code255_b find v(word_b) at=66.3n

* code 191 in binary mode (both words 191), then in RSD mode again
.meas tran binary191_a_early find v(word_a) at=75.9n
.meas tran binary191_a find v(word_a) at=76.3n
.meas tran binary191_b find v(word_b) at=76.3n
.meas tran rsd191_b_early find v(word_b) at=85.9n
.meas tran rsd191_a find v(word_a) at=86.3n
.meas tran rsd191_b find v(word_b) at=86.3n

* clk 50 % at 25.05 ns to sel_a1 falling through 50 % as code 0 launches
.meas tran delay trig v(clk) val={0.5*vdd} rise=3 targ v(sel_a1) val={0.5*vdd} fall=1
.meas tran delay_ns param='delay*1e9'

* expected words from the coding rule
.meas tran mismatches param='(abs(reset_a-255) > 0.5) + (abs(reset_b-1) > 0.5)
+ + (abs(code0_a) > 0.5) + (abs(code0_b) > 0.5)
+ + (abs(code63_a_early) > 0.5) + (abs(code63_a-126) > 0.5) + (abs(code63_b) > 0.5)
+ + (abs(code64_a_early-126) > 0.5) + (abs(code64_a-128) > 0.5) + (abs(code64_b) > 0.5)
+ + (abs(code191_b_early) > 0.5) + (abs(code191_a-255) > 0.5) + (abs(code191_b-127) > 0.5)
+ + (abs(code255_b_early-127) > 0.5) + (abs(code255_a-255) > 0.5) + (abs(code255_b-255) > 0.5)
+ + (abs(binary191_a_early-255) > 0.5) + (abs(binary191_a-191) > 0.5) + (abs(binary191_b-191) > 0.5)
+ + (abs(rsd191_b_early-191) > 0.5) + (abs(rsd191_a-255) > 0.5) + (abs(rsd191_b-127) > 0.5)'

.end
