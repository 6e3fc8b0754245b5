# FlexCode

FlexCode is an 8-bit, 100 MS/s current-steering transmit DAC macro in SKY130 for an OFDM wireline
transmitter. A binary-weighted NMOS current array is driven by Redundant Signed Digit (RSD) selection
logic, so the large stages stay parked while the signal is small. Each stage is split into two
equal halves, and a stage whose digit is 0 sends one half to each output instead of switching.
The top three stages carry 5-bit trim DACs that a production tester sets once at 27 C and 1.8 V.
The macro runs from one 1.62 to 1.98 V supply over -40 to 105 C and drives two 50 ohm loads to avdd.

```
code[7:0] --> rsd_coder --sel_a[1:8], sel_b[1:8]--> switch_driver x16 --gp, gn--> switch_pair x16 --> outp, outn
clk ----------+---------------------------------------------^                              ^        50 ohm to avdd
              rising edge registers                latch, open while clk is low            | h1a ... h8b
iref --> bias --vb, vcas--> source_array (16 cascoded halves) -----------------------------+
                  +-------> trim_dac x6 --> h1a, h1b, h2a, h2b, h3a, h3b
```

A half of stage j carries 2^(7-j) u with u = 15.625 uA, so the differential output
v(outn) - v(outp) steps by 1.5625 mV a code and reaches +199 mV at code 255. The coder registers
the code on a rising clk edge and the selects on the next one, and the switches move on the falling
edge after that, 1.5 cycles after the code was sampled.

## Results

Both analog cores are drawn and extracted with capacitance only, and every macro bench simulates
both extractions: the current core (source_array, which holds the bias with its eight reference
units inside the array, the array and the six trim DACs) and the switching core (switch_core, which
holds the kit's buf_16 clock buffer, the sixteen latch drivers and the sixteen switch pairs). The
select buffers and output loads are transistor schematics, and the only estimated wires left are the
half buses from the array's edge to the pairs and the outputs from the switching core's pins to the
loads, until the analog core is assembled. The coder runs in d_cosim in the clocked benches and as
the flow's routed kit cells in the power bench. The trim, current and agreement benches solve
operating points of the analog core's DC path (the extracted current core, the switch pairs taken
from the switching core's extraction with their gates at the rails that an open latch gives, and the
loads). The error model takes its half currents from the extracted current core alone and its
switching from the extracted switching core alone, at the corner of the run.

The figures below come from a CI run of commit 040a828 (`bash .ci/run` on a clean clone with an
empty HOME). `signoff run` ended SIGNOFF PASS on signoff/flexcode.toml and
signoff/source_array.toml and SIGNOFF OPEN on signoff/switch_core.toml, whose only open item is the
clock-to-switch row of our own in the pending list. signoff's tables mark the macro's rows "met on
the schematic", although the netlist handed to each bench holds source_array and switch_core as
their flat extractions and only the kit's buffers as SPICE cells (read in the cells.spice of that
run's trim, glitch, model and ramp runs). The datasheet, doc/datasheet.rst,
gives the pins, the operating conditions, the tester's trim procedure, the error model, the binary
mode and the same results with their plots.

| row | limit | tt | ss_cold | ff_hot | extracted |
|---|---|---|---|---|---|
| ramp tracking, 52 codes (LSB) | at most 1 | 0.028 | not run | not run | both cores |
| ramp tracking in binary mode, 52 codes (LSB, our own row) | at most 1 | 0.024 | not run | not run | both cores |
| binary 127/128 and back, excursion outside the settled band (mV, our own row) | at least 2.0 | 14.16 | not run | not run | both cores |
| sine tracking, 48 samples (LSB) | at most 1 | 0.056 | 0.057 | 0.064 | both cores |
| INL after trim, worst of 10 draws (LSB) | at most 1 | 0.161 | 0.211 | 0.172 | both cores |
| DNL after trim, worst of 10 draws (LSB, stretch) | at most 0.3 | 0.188 | 0.227 | 0.178 | both cores |
| array current over supply and temperature (mA) | 3.825 to 4.139 | 3.985 to 3.988 | 3.984 to 3.987 | 3.986 to 3.989 | both cores |
| array current of the current core alone (mA, source_array's row) | 3.825 to 4.139 | 3.984 to 3.985 | 3.984 to 3.985 | 3.985 to 3.986 | current core |
| full-scale settling (ns) | at most 8 | 1.27 | 1.63 | 1.07 | both cores |
| glitch impulse, 28 RSD transitions (pV.s) | at most 10 | 1.57 | 3.56 | 1.25 | both cores |
| glitch impulse of the switching core fed by the current core, 28 transitions (pV.s, switch_core's row) | at most 10 | 1.38 | 2.83 | 1.23 | both cores |
| gate crossing skew, sixteen halves (ps, our own row) | at most 20 at ss_cold | 9.8 | 17.7 | 5.3 | switching core |
| clock to switch (ns, our own row) | at most 0.6 at ss_cold | 0.478 | 0.718, unmet | 0.377 | switching core |
| power, coder included (mW) | at most 20 | 9.42 | not run | not run | both cores |
| MTPR at the worst empty carrier of 64 averaged symbols, lowest of 10 draws, model (dB) | at least 38 | 43.39 | 43.29 | 43.38 | both cores |
| MTPR over the mean of the empty carriers, lowest of 10 draws, model (dB) | none | 44.71 | 44.67 | 44.72 | both cores |
| RSD gain over binary, lowest of 10 draws, model (dB, stretch) | at least 6 | -0.17 | 0.31 | -0.30 | both cores |
| model agreement, 33 codes, no mismatch (LSB) | at most 0.25 | 0.0011 | 0.0015 | 0.0010 | both cores |
| model against transistors, largest area difference over 28 transitions (pV.s) | none | 0.93 | 1.33 | 1.29 | both cores |
| coder bench failures in both modes, reset test unknown outputs | 0 | 0, 0 | | | |
| coder setup and hold slack, worst of four libraries (ns) | at least 0 | 0.061, 0.023 | | | |
| coder route violations | 0 | 0 | | | |

The skew and clock-to-switch figures come from switch_tran at each corner (`signoff sim
signoff/switch_core.toml switch_tran --corner`, runs build/signoff/helper-e.tran_tt and
helper-e.tran_ff_hot on the same layout), except ss_cold, where the CI run's own row read them. The
clock to switch stays 0.118 ns over our own budget after three attempts (doc/failures.rst, clock to
switch on the drawn switching core), since the extracted wiring inside the drivers and the clock
tree's 177 fF on the one buf_16 cost about 0.2 ns against the schematic. The glitch impulse rose
from 1.95 to 3.56 pV.s at ss_cold against the run of 06d23e4 with the switching core as a schematic.
The ground drop of the current core is calculated from its drawn straps, since no bench sees it:
0.621 mV at most at full current, and the reference units sit 0.057 mV below the array's mean, a
full-scale error of -0.06 % (doc/corners.rst, ground drop of the current core, from `make layout`).

The RSD gain, a stretch row, is not met: both codings share the record's 8-bit quantization floor,
and the best draw gave 1.15 dB (ss_cold sample 7, doc/failures.rst). The lock marks the row out of reach.
The planted faults were all caught on the drawn cores: half 4a's swapped pair, patched in the
switching core's schematic and layout alike, gave a ramp error of 12.96 LSB; the stage 2 drivers
clocked through an inverter, patched alike, gave MTPR of 21.98 to 22.30 dB over the 30 draws; the
macro's binary pin tied to vss gave an excursion of 0.76 mV; the residue passed as 2r - 128 S gave
4793 coder bench failures; stage 1's b select taken from the RSD coding in binary mode gave 368; and
each of the three layout faults failed its core's LVS (a unit moved from half 1a to 1b, a reference
unit's drain on half 1a's bus, pair 1a's gates swapped at its driver). Both circuit faults kept
LVS matching.

The current core is 210.6 x 130.7 um, with an LVS match of 717 devices and 3527 fF of wiring. Its
extraction keeps every unit and reference unit as its own device (no m), so each has its own
mismatch draw. The switching core is 399.0 x 59.1 um, with an LVS match of 428 devices and 2813 fF
of wiring. It is about three times the array's width, because the drivers' 48 finger pitches set
each slot, so the assembled core's half buses will need runs along the row to reach their pairs.
The analog core and the hard macro are not assembled yet, so signoff/flexcode_core.limits.toml and
signoff/macro.limits.toml wait in the pending list.

![current core layout](doc/source_array_layout.png)

![switching core layout](doc/switch_core_layout.png)

The whole of `make check` took 96.5 CPU minutes (user plus sys) and 23.5 minutes on 8 cores in that
run, against 72.0 CPU minutes for commit 06d23e4 with the switching core as a schematic. The benches
run single-threaded, eight at a time. By the CPU that each command bench prints and the transient
analysis time that each deck prints, in that run each trim draw took 21 to 38 s (828 s over the 30
draws), each model draw 12 to 17 s (430 s), each current run 8 to 13 s (131 s), agreement 257 to
284 s a corner, sine 142 to 149 s, glitch 271 to 304 s, step 67 to 75 s, ramp 164 s, the binary
ramp 191 s, power 159 s, the switching core's core bench 139 to 144 s a corner and switch_tran 65 s
at ss_cold, and the binary glitch deck 52 s and the array bench 2 s a point of wall time. The five
faults of the macro took 494 s of wall time on 8 cores. Clocked runs use ngspice's KLU solver and
the static sweeps its default one. The block benches at the main corners and the crossings of
process, supply, temperature and passives are in doc/corners.rst.

The ramp at tt, as `make sim` plots it:

![52-code ramp at tt](doc/ramp_tt.png)

Every figure still short of its limit is listed in signoff/pending.

## Using it

The build needs the SKY130 kit under PDK_ROOT, ngspice, xschem, Icarus Verilog, Magic, Netgen,
KLayout, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, Yosys, OpenSTA and the project's
sign-off tool, `signoff`. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

| command | what it does |
|---|---|
| `make sim` | netlists the cells, builds the coder and the layout, plays the 52-code ramp through the whole macro at tt, prints the tracking error and writes build/ramp.png |
| `make layout` | draws the current core (source_array), the switching core (switch_core) and the analog core around them (flexcode_core) with Magic into build/layout, and prints the current core's vss drop map, alone and fed through the analog core's straps |
| `make flow` | runs the coder through the stock OpenROAD flow on sky130hd into build/flow, with its routed netlist in kit cells |
| `make plots` | writes the datasheet's plots from the last `signoff run` of the macro |
| `make check` | the test command: pytest, then `signoff run` on every configuration in signoff/ |
| `make crossings` | runs the block benches at the five crossing corners of benches/crossings.toml, and the agreement bench at the four skewed processes, outside CI |

`bash .ci/run` installs the Python packages of requirements.txt, runs `make check`, prints its CPU
time and prints the pending list.

## Files

| folder | holds |
|---|---|
| xschem/ | leaf cells: bias (mirror, shift stack and decoupling), unit_source, half_source, trim_dac, switch drivers and pairs |
| spice/ | source_array.spice (the current core: bias, reference units, array and trim DACs), switch_core.spice (clock buffers, drivers and pairs), flexcode_core.spice (the analog core: select buffers, both cores and the loads), flexcode.spice (top level with the coder), coder.spice (d_cosim wrapper) |
| layout/ | source_array.tcl, switch_core.tcl and flexcode_core.tcl (the Magic scripts of the two drawn cores and of the analog core that assembles them), vss_drop.py (the current core's ground drop map from the drawn straps), png.py (`png.py [CELL [WIDTH HEIGHT]]` writes doc/CELL_layout.png) |
| rtl/ | rsd_coder.sv and its d_cosim wrapper |
| flow/ | the coder's OpenROAD configuration, constraint.sdc and run.sh |
| benches/ | whole-macro benches, block benches, the current core's array bench, the switching core's core bench (benches/core.sp, written by benches/make_core.py) and the crossing corners |
| flexcode/ | coding reference, measurements, trim routine, error model and its block simulations, bench helpers |
| signoff/ | flexcode, source_array, switch_core, flexcode_core and macro limits (locked copies), flexcode.toml, source_array.toml, switch_core.toml, flexcode_core.toml, pending |
| doc/ | datasheet and its plot generator, design review table, design failures, corners and crossings |
