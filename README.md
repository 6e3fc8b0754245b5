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

The analog core, flexcode_core, is drawn as one block: the current core (source_array, which holds
the bias with its eight reference units inside the array, the array and the six trim DACs) and the
switching core (switch_core, which holds four kit buf_16 clock buffers, the sixteen latch drivers
and the sixteen switch pairs) as subcells, the sixteen kit buf_2 select buffers, the two loads of
four res_high_po a side, the half buses from the array's edge to the pairs, and the supply straps.
Every macro bench simulates its one flat extraction (capacitance only), with the kit's cells of the
benches' drivers and of the routed coder as their extracted layouts too, so signoff's tables read
"met" for every row. The coder runs in d_cosim in the clocked benches and as the flow's routed kit
cells, without their routing, in the power bench. The trim, current and agreement benches solve
operating points of the analog core's DC path, taken from the same flat extraction (the array, the
loads and the switch pairs, with the pairs' gates at the rails that an open latch gives). The error
model takes its half currents from the extracted current core alone and its switching from the
extracted switching core alone, with the wiring between them (each half node's capacitance in the
flat core less that in the two blocks) from the analog core's extraction, at the corner of the run.

The figures below come from a CI run of commit 18f23c2 (`bash .ci/run` on a clean clone with an
empty HOME). `signoff run` ended SIGNOFF PASS on signoff/flexcode.toml, signoff/flexcode_core.toml,
signoff/source_array.toml and signoff/switch_core.toml. Every macro row below was met on the whole
extracted core in that run (the netlist handed to the ramp, sine, step, glitch, power and trim runs
holds flexcode_core as one flat extraction and no subcircuit of source_array or switch_core, read in
their cells.spice). The datasheet, doc/datasheet.rst, gives the pins, the operating conditions, the
tester's trim procedure, the error model, the binary mode and the same results with their plots.

| row | limit | tt | ss_cold | ff_hot | extracted |
|---|---|---|---|---|---|
| ramp tracking, 52 codes (LSB) | at most 1 | 0.029 | not run | not run | whole core |
| ramp tracking in binary mode, 52 codes (LSB, our own row) | at most 1 | 0.024 | not run | not run | whole core |
| binary 127/128 and back, excursion outside the settled band (mV, our own row) | at least 2.0 | 5.86 | not run | not run | whole core |
| sine tracking, 48 samples (LSB) | at most 1 | 0.056 | 0.056 | 0.064 | whole core |
| INL after trim, worst of 10 draws (LSB) | at most 1 | 0.211 | 0.249 | 0.168 | whole core |
| DNL after trim, worst of 10 draws (LSB, stretch) | at most 0.3 | 0.183 | 0.250 | 0.181 | whole core |
| array current over supply and temperature (mA) | 3.825 to 4.139 | 3.985 to 3.988 | 3.984 to 3.987 | 3.986 to 3.989 | whole core |
| array current of the current core alone (mA, source_array's row) | 3.825 to 4.139 | 3.984 to 3.985 | 3.984 to 3.985 | 3.985 to 3.986 | current core |
| full-scale settling (ns) | at most 8 | 1.17 | 1.49 | 0.99 | whole core |
| full-scale settling of the analog core alone (ns, flexcode_core's row) | at most 8 | 1.18 | 1.49 | 0.97 | whole core |
| glitch impulse, 28 RSD transitions (pV.s) | at most 10 | 1.29 | 2.27 | 1.24 | whole core |
| glitch impulse of the switching core fed by the current core, 28 transitions (pV.s, switch_core's row) | at most 10 | 1.23 | 2.10 | 1.16 | both cores |
| gate crossing skew, sixteen halves (ps, our own row) | at most 20 at ss_cold | 6.7 | 7.7 | 4.9 | switching core |
| clock to switch (ns, our own row) | at most 0.6 at ss_cold | 0.372 | 0.572 | 0.289 | switching core |
| load resistance, each side (ohm, our own row) | 48.5 to 51.5 at tt | 49.91 | 55.37 | 44.37 | whole core |
| loads p against n (%, our own row) | at most 0.5 | below 1e-5 | below 1e-5 | below 1e-5 | whole core |
| power, coder included (mW) | at most 20 | 9.86 | not run | not run | whole core |
| MTPR at the worst empty carrier of 64 averaged symbols, lowest of 10 draws, model (dB) | at least 38 | 43.38 | 43.30 | 43.37 | blocks and wiring |
| MTPR over the mean of the empty carriers, lowest of 10 draws, model (dB) | none | 44.72 | 44.67 | 44.72 | blocks and wiring |
| RSD gain over binary, lowest of 10 draws, model (dB, stretch) | at least 6 | -0.23 | 0.41 | -0.29 | blocks and wiring |
| model agreement, 33 codes, no mismatch (LSB) | at most 0.25 | 0.0011 | 0.0015 | 0.0010 | whole core |
| model against transistors, largest area difference over 28 transitions (pV.s) | none | 1.43 | 1.21 | 1.34 | whole core |
| coder bench failures in both modes, reset test unknown outputs | 0 | 0, 0 | | | |
| coder setup and hold slack, worst of four libraries (ns) | at least 0 | 0.061, 0.023 | | | |
| coder route violations | 0 | 0 | | | |

The skew and clock-to-switch figures at tt and ff_hot come from switch_tran (`signoff sim
signoff/switch_core.toml switch_tran --corner`, runs build/signoff/helper-clock.tran_tt and
helper-clock.tran_ff_hot on the same layout), and at ss_cold from the CI run's own rows. Four buf_16
in parallel and doubled clocked devices in the latches brought the clock to switch from 0.718 to
0.572 ns at ss_cold (doc/failures.rst, clock to switch, fourth attempt), and with it the glitch
impulse at ss_cold from 3.56 to 2.27 pV.s and the settling from 1.63 to 1.49 ns. The settling at
ss_cold sits 0.07 ns above its floor, the clock to switch (0.573 ns in the core) plus 6.2 time
constants of the 55.4 ohm loads at res high into 2.47 pF (0.853 ns), where the analog core's own
wiring puts 194 and 196 fF on outp and outn. The load rows read the extracted segments, so the
mismatch is the drawn geometry's alone, and the loads' straps are not in the figure since the
extraction is capacitance only. The ground drop of the current core is calculated from its drawn
straps, since no bench sees it: fed through the analog core's metal5 band from the core's vss pin,
the peak is 1.020 mV at full current and the reference units sit 0.057 mV below the array's mean, a
full-scale error of -0.06 % (doc/corners.rst, ground drop of the current core, from `make layout`).

The RSD gain, a stretch row, is not met: both codings share the record's 8-bit quantization floor,
and the best draw gave 1.08 dB (ss_cold sample 1, doc/failures.rst). The
lock marks the row out of reach. The planted faults were all caught on the drawn cores: half 4a's
swapped pair, patched in the switching core's schematic and layout alike, gave a ramp error of
12.30 LSB; the stage 2 drivers clocked through an inverter, patched alike, gave MTPR of 22.04 to
22.34 dB over the 30 draws; the macro's binary pin tied to vss gave an excursion of 0.89 mV; the
residue passed as 2r - 128 S gave 4793 coder bench failures; stage 1's b select taken from the RSD
coding in binary mode gave 368; and each of the four layout faults failed its core's LVS (a unit
moved from half 1a to 1b, a reference unit's drain on half 1a's bus, pair 1a's gates swapped at its
driver, and the buses of halves 2a and 3a swapped between the array's edge and the pairs). Both
circuit faults kept LVS matching.

The analog core is 471.5 x 225.7 um, with an LVS match of 1381 devices and 7679 fF of wiring. The
switching core sits at the bottom with the select buffers in front of its drivers, and the current
core above it faces the pairs with its half buses. Each bus drops straight down on metal4 to its
pair, and buses whose pairs lie past the array's edge run on straight first, so every drop has the
same length and the a and b buses of a stage are equal. The trim bits, iref, outp, outn and the
supplies leave on the left edge, which will face the macro's boundary, and the selects and clk on
the bottom edge, which will face the coder. The current core is 210.6 x 130.7 um (717 devices,
3527 fF of wiring), and the switching core 399.0 x 59.1 um (560 devices, 2951 fF).

![analog core layout](doc/flexcode_core_layout.png)

![current core layout](doc/source_array_layout.png)

![switching core layout](doc/switch_core_layout.png)

The whole of `make check` took 112.8 CPU minutes (user plus sys) and 28.3 minutes on 8 cores in that
run, against 95.0 CPU minutes for commit 6a634e3 with the cores joined by estimated wires. The
benches run single-threaded, eight at a time. By the CPU that each command bench prints and the
transient analysis time that each deck prints, in that run each trim draw took 18 to 29 s (667 s
over the 30 draws), each model draw 15 to 22 s (515 s), each current run 6 to 8 s (86 s),
agreement 306 to 344 s a corner, sine 167 to 171 s, glitch 351 to 402 s, step 92 to 96 s, ramp
177 s, the binary ramp 203 s, power 220 s, the analog core's core_step 20 to 27 s and loads 3 to
4 s a corner, the switching core's core bench 172 to 204 s a corner and switch_tran 81 s at ss_cold,
and the flow 64 s. The five faults of the macro took 546 s of wall time on 8 cores. Clocked runs use
ngspice's KLU solver and the static sweeps its default one. The block benches at the main corners
and the crossings of process, supply, temperature and passives are in doc/corners.rst.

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
