* FlexCode analog core, full-scale step 0 to 255 and back, 20 ns each

* supplies, with the bench drivers on their own
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vbench bench 0 {vdd}
Iref avdd iref 125u

* clock at 100 MS/s rising at 0, as in the macro's harness, so the falling edges are at 5, 15, 25 ns ...
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Xdrive_clk clk_src 0 0 bench bench clk sky130_fd_sc_hd__buf_4

* Selects of code 0 (all low) and code 255 (all high) in the coding reference, set 1 ns after the rising
* edges at 20 and 40 ns, so the halves move on the falling edges at 25 and 45 ns. The core's own buf_2
* buffers take them.
Vsel_a1 sel_a1 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_a2 sel_a2 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_a3 sel_a3 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_a4 sel_a4 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_a5 sel_a5 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_a6 sel_a6 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_a7 sel_a7 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_a8 sel_a8 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_b1 sel_b1 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_b2 sel_b2 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_b3 sel_b3 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_b4 sel_b4 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_b5 sel_b5 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_b6 sel_b6 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_b7 sel_b7 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
Vsel_b8 sel_b8 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)

* trim bits at mid code 16
Vtrim_high trim_high 0 {vdd}

Xdut sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8
+ sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 clk
+ trim_high 0 0 0 0 trim_high 0 0 0 0
+ trim_high 0 0 0 0 trim_high 0 0 0 0
+ trim_high 0 0 0 0 trim_high 0 0 0 0
+ iref outp outn avdd dvdd 0 flexcode_core
Cload_p outp 0 2p
Cload_n outn 0 2p

* test currents for the output admittance, idle during the step
Iac_p 0 outp dc 0 ac 1
Iac_n 0 outn dc 0 ac 0

.options klu

* The settling time is read between points of the tail, so the step ceiling stays at 0.1 ns, as in the
* macro's step bench. The deck holds no XSPICE device, so ngspice keeps trtol at 7. On the schematic at
* tt that read the settling 13 ps early against trtol 1, reltol 1e-4 and a 10 ps ceiling (1.037 ns),
* for an eighth of the CPU time, and trtol 1 alone read it 18 ps early.
.control
set num_threads=1
save v(outp) v(outn) v(clk)
+ v(xdut.xswitch.gp1a) v(xdut.xswitch.gn1a) v(xdut.xswitch.gp1b) v(xdut.xswitch.gn1b)
+ v(xdut.xswitch.gp2a) v(xdut.xswitch.gn2a) v(xdut.xswitch.gp2b) v(xdut.xswitch.gn2b)
+ v(xdut.xswitch.gp3a) v(xdut.xswitch.gn3a) v(xdut.xswitch.gp3b) v(xdut.xswitch.gn3b)
+ v(xdut.xswitch.gp4a) v(xdut.xswitch.gn4a) v(xdut.xswitch.gp4b) v(xdut.xswitch.gn4b)
+ v(xdut.xswitch.gp5a) v(xdut.xswitch.gn5a) v(xdut.xswitch.gp5b) v(xdut.xswitch.gn5b)
+ v(xdut.xswitch.gp6a) v(xdut.xswitch.gn6a) v(xdut.xswitch.gp6b) v(xdut.xswitch.gn6b)
+ v(xdut.xswitch.gp7a) v(xdut.xswitch.gn7a) v(xdut.xswitch.gp7b) v(xdut.xswitch.gn7b)
+ v(xdut.xswitch.gp8a) v(xdut.xswitch.gn8a) v(xdut.xswitch.gp8b) v(xdut.xswitch.gn8b)
tran 0.1n 66n
wrdata core_step.txt v(outp) v(outn) v(clk)
wrdata core_step_gates.txt
+ v(xdut.xswitch.gp1a) v(xdut.xswitch.gn1a) v(xdut.xswitch.gp1b) v(xdut.xswitch.gn1b)
+ v(xdut.xswitch.gp2a) v(xdut.xswitch.gn2a) v(xdut.xswitch.gp2b) v(xdut.xswitch.gn2b)
+ v(xdut.xswitch.gp3a) v(xdut.xswitch.gn3a) v(xdut.xswitch.gp3b) v(xdut.xswitch.gn3b)
+ v(xdut.xswitch.gp4a) v(xdut.xswitch.gn4a) v(xdut.xswitch.gp4b) v(xdut.xswitch.gn4b)
+ v(xdut.xswitch.gp5a) v(xdut.xswitch.gn5a) v(xdut.xswitch.gp5b) v(xdut.xswitch.gn5b)
+ v(xdut.xswitch.gp6a) v(xdut.xswitch.gn6a) v(xdut.xswitch.gp6b) v(xdut.xswitch.gn6b)
+ v(xdut.xswitch.gp7a) v(xdut.xswitch.gn7a) v(xdut.xswitch.gp7b) v(xdut.xswitch.gn7b)
+ v(xdut.xswitch.gp8a) v(xdut.xswitch.gn8a) v(xdut.xswitch.gp8b) v(xdut.xswitch.gn8b)
rusage traniter accept rejected trantime

* Each output's admittance at code 0, one side driven at a time: the load from its real part at 1 MHz,
* and the whole capacitance on the node (bench, wiring and devices) from its imaginary part at 1 GHz,
* near the output pole
save v(outp) v(outn)
ac dec 1 1meg 1g
wrdata core_step_ac_p.txt v(outp)
alter @iac_p[acmag]=0
alter @iac_n[acmag]=1
ac dec 1 1meg 1g
wrdata core_step_ac_n.txt v(outn)
rusage time
.endc
.end
