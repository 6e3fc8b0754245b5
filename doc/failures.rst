Design failures
===============

Each failure met while building FlexCode, with its cause and its fix.

Coder in d_cosim stepped twice on each clock edge
-------------------------------------------------
The adc_bridge gives x between its two thresholds, and both 0 to x and x to 1 are rising edges in
Verilog, so every code came out one cycle early (the coder_cosim bench read 11 mismatches and a
clock-to-select delay of -8.9 ns). The wrapper now counts clk and rst_n as high only when they are a
clean 1. tests/test_coder.py drives x inside every clock edge and fails on the raw wrapper.

Power-up reset missed in d_cosim
--------------------------------
rst_n is already 0 at time 0, so the register block never saw it fall and the selects stayed at 0
until the first clock edge. The wrapper delays rst_n by 1 ps, and the selects of code 128 now appear
at 1.05 ns.

Icarus dump cut short
---------------------
$finish printed a line after the dump's END marker, so the test read the dump as garbled. The dump
testbench ends with $finish(0), and it drives rst_n from 1 to 0 at 1 ns so that its reset is seen.

ngspice waits for ever on a missing d_cosim program
----------------------------------------------------
Run by hand without build/coder/coder_cosim.vvp, ngspice sat idle for more than ten minutes. Every
bench that needs the coder depends on `make coder`, and the sign-off tool refuses a missing
sim_args file at once.

Trim bit 4 off by 7.5 % as one wide device
-------------------------------------------
A single W=8.26 L=1 source gave 34.7 uA instead of 32.3 uA, because it fell into another model bin,
and with nf=2 the operating point failed on a negative Eta0. Bit 4 is now two copies of the
bit 3 source.

Narrow trim sources read 12 % low
---------------------------------
At L=1, widths of 0.52 and 1.03 um came out 12 to 13 % low, and current against width is uneven
below about 0.65 um. Bit 0 is now W=1 L=2.16 and the other widths were set from a sweep at tt.
The bits still drift by up to 13 % at ss and ff, though the steps stay monotonic.

Half source 5 % low
-------------------
The stage 8 half source at half the unit width (W=2) gave 7.42 uA from the narrow-width effect.
It is W=2.1.

Two ports on one bias node
--------------------------
iref and vcas are the same node in the bias, but xschem can't give one net two pins. A resistor
that carries no current joins them.
