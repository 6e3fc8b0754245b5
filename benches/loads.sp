* FlexCode analog core, resistance of each output load

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Vbench bench 0 {vdd}

* The array is off (no reference current), so only the forced current runs through a load. Selects at
* code 0, clk low and trim bits at mid code keep every other pin where the step bench has it.
Iref avdd iref 0
Vclk clk_src 0 0
Xdrive_clk clk_src 0 0 bench bench clk sky130_fd_sc_hd__buf_4
Vtrim_high trim_high 0 {vdd}

Xdut 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 clk
+ trim_high 0 0 0 0 trim_high 0 0 0 0
+ trim_high 0 0 0 0 trim_high 0 0 0 0
+ trim_high 0 0 0 0 trim_high 0 0 0 0
+ iref outp outn avdd dvdd 0 flexcode_core

* full-scale current, 255 LSB of 15.625 uA, forced through one side at a time
Iforce_p outp 0 0
Iforce_n outn 0 0

* Each side's resistance is the chord from no current to full scale, so any leakage into the node
* drops out.
.control
set num_threads=1
save v(outp) v(outn)
dc iforce_p 0 3.984375m 3.984375m
let outp_ohm = (v(outp)[0] - v(outp)[1]) / 3.984375m
dc iforce_n 0 3.984375m 3.984375m
let outn_ohm = (v(outn)[0] - v(outn)[1]) / 3.984375m
let outp_ohm = dc1.outp_ohm
let mismatch_pct = 200 * abs(outp_ohm - outn_ohm) / (outp_ohm + outn_ohm)
print outp_ohm outn_ohm mismatch_pct
rusage time
.endc
.end
