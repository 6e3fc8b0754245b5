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

The source array is drawn and extracted, and every macro bench simulates the extracted array with
the other blocks as transistor schematics. The coder runs in d_cosim in the clocked benches and as
the flow's routed kit cells in the power bench. The trim, current and agreement benches solve
operating points of the analog core's DC path (bias, array, trim DACs, switch pairs and loads, each
pair's gates at the rails that its open latch gives), since the latches and buffers carry no
current at DC. The error model takes its half currents from the extracted array with its bias and
trim DACs alone and its switching from the switching core alone, at the corner of the run. The
figures below come from a CI run of commit 06d23e4 (`bash .ci/run` on a clean clone with an empty
HOME), in which `signoff run` ended SIGNOFF PASS on both configurations. The datasheet,
doc/datasheet.rst, gives the pins, the operating conditions, the tester's trim procedure, the error
model, the binary mode and the same results with their plots.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ramp tracking, 52 codes (LSB) | at most 1 | 0.027 | not run | not run |
| ramp tracking in binary mode, 52 codes (LSB, our own row) | at most 1 | 0.025 | not run | not run |
| binary 127/128 and back, excursion outside the settled band (mV, our own row) | at least 2.0 | 5.19 | not run | not run |
| sine tracking, 48 samples (LSB) | at most 1 | 0.057 | 0.058 | 0.107 |
| INL after trim, worst of 10 draws (LSB) | at most 1 | 0.201 | 0.223 | 0.224 |
| DNL after trim, worst of 10 draws (LSB, stretch) | at most 0.3 | 0.211 | 0.243 | 0.189 |
| array current over supply and temperature (mA) | 3.825 to 4.139 | 3.998 to 4.003 | 3.997 to 4.002 | 4.003 to 4.008 |
| full-scale settling (ns) | at most 8 | 1.14 | 1.44 | 0.97 |
| glitch impulse, 28 RSD transitions (pV.s) | at most 10 | 1.18 | 1.95 | 1.11 |
| glitch impulse in binary mode, its three heaviest steps both ways (pV.s) | none | 1.03 | 1.93 | 0.91 |
| power, coder included (mW) | at most 20 | 8.86 | not run | not run |
| MTPR at the worst empty carrier of 64 averaged symbols, lowest of 10 draws, model (dB) | at least 38 | 43.39 | 43.32 | 43.40 |
| MTPR over the mean of the empty carriers, lowest of 10 draws, model (dB) | none | 44.69 | 44.60 | 44.72 |
| RSD gain over binary, lowest of 10 draws, model (dB, stretch) | at least 6 | -0.21 | 0.04 | -0.35 |
| model agreement, 33 codes, no mismatch (LSB) | at most 0.25 | 0.0011 | 0.0015 | 0.0010 |
| model against transistors, largest area difference over 28 transitions (pV.s) | none | 0.83 | 0.59 | 0.66 |
| coder bench failures in both modes, reset test unknown outputs | 0 | 0, 0 | | |
| coder setup and hold slack, worst of four libraries (ns) | at least 0 | 0.061, 0.023 | | |
| coder route violations | 0 | 0 | | |

The trim draws are other draws than those of runs before commit 06d23e4, because the kit draws
mismatch in instance order and the trim bench's netlist no longer holds the latches and buffers.
Trim made one draw worse (tt sample 2, INL 0.190 to 0.201 LSB). The RSD gain, a stretch row, is
not met: both codings share the record's 8-bit quantization floor, and the best draw gave 0.59 dB
(doc/failures.rst). The lock marks the row out of reach. The planted faults were all caught: half
4a's swapped pair gave a ramp error of 12.96 LSB, the stage 2 drivers clocked through an inverter
gave MTPR of 22.00 to 22.26 dB over the 30 draws, the macro's binary pin tied to vss gave an
excursion of 0.82 mV, the residue passed as 2r - 128 S gave 4793 coder bench failures, stage 1's b
select taken from the RSD coding in binary mode gave 368, and the unit moved from half 1a to 1b
failed the array's LVS.

The drawn array (signoff/source_array.toml) ended SIGNOFF PASS in the same run: no DRC error, an
LVS match of 488 devices, and the array current within its locked row at all three corners. The
array is 136.6 x 99.0 um, and its extraction keeps every unit as its own device (no m), so each unit
has its own mismatch draw. The switching core, the analog core and the hard macro are not drawn
yet, so signoff/switch_core.limits.toml, signoff/flexcode_core.limits.toml and
signoff/macro.limits.toml wait in the pending list.

![source array layout](doc/source_array_layout.png)

The whole of `make check` took 72.0 CPU minutes (user plus sys) and 13.8 minutes on 8 cores in that
run, against 132.1 CPU minutes and 23.4 minutes for commit 1e5a15e on the same machine. The benches
run single-threaded, eight at a time. In the run of 06d23e4, by the CPU that each command bench
prints and the transient analysis time that each deck prints, each trim draw took 21 to 40 s, each
model draw 6 to 13 s, each current run 8 to 12 s, agreement 211 to 220 s a corner (its static
sweep 3.0 to 3.5 s), sine 137 to 145 s, glitch 245 to 255 s, step 61 to 64 s, ramp 158 s, the
binary ramp 154 s, power 144 s and the binary glitch deck 43 s of wall time. In the run of 1e5a15e,
by the wall time of each run folder, which bounds its CPU, each trim draw took 91 to 183 s, each
model draw 5 to 8 s, each current run 19 to 30 s, agreement 232 to 264 s, sine 297 to 313 s,
glitch 290 to 314 s, step 60 s, ramp 322 s, the binary ramp 283 s and power 211 s. The cuts are
recorded in doc/failures.rst: the static sweeps leave the latches out, which took half of their
Newton iterations and most of them at the skewed processes, and read each select straight from the
sweep's position; the clocked runs take a 1 ns step ceiling, or 0.5 ns with ngspice's trtol of 7
where only settled samples are read, and keep only the vectors they write. The model draw grew by
the half-node levels that it now reads from the switching core (design review R19). Clocked runs
use ngspice's KLU solver and the static sweeps its default one. The block benches at the main
corners and the crossings of process, supply, temperature and passives, and the static sweep at
the four skewed processes, are in doc/corners.rst.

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
| `make layout` | draws the current core (source_array) and the switching core (switch_core) with Magic into build/layout, and prints the current core's vss drop map |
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
| spice/ | source_array.spice (the current core: bias, reference units, array and trim DACs), switch_core.spice (clock buffer, drivers and pairs), flexcode.spice (top level with loads and the wire estimates between the drawn cores), coder.spice (d_cosim wrapper) |
| layout/ | source_array.tcl and switch_core.tcl (the Magic scripts of the two drawn cores), vss_drop.py (the current core's ground drop map from the drawn straps), png.py (`png.py [CELL [WIDTH HEIGHT]]` writes doc/CELL_layout.png) |
| rtl/ | rsd_coder.sv and its d_cosim wrapper |
| flow/ | the coder's OpenROAD configuration, constraint.sdc and run.sh |
| benches/ | whole-macro benches, block benches, the array's own bench and the crossing corners |
| flexcode/ | coding reference, measurements, trim routine, error model and its block simulations, bench helpers |
| signoff/ | flexcode, source_array, switch_core, flexcode_core and macro limits (locked copies), flexcode.toml, source_array.toml, switch_core.toml, pending |
| doc/ | datasheet and its plot generator, design review table, design failures, corners and crossings |
