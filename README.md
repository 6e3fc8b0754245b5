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

The source array is drawn and extracted, and every macro bench below simulates the extracted array
with the other blocks as transistor schematics. The figures below come from the CI run of this step
(`bash .ci/run` on a clean clone of commit 6db9073, whose `signoff run signoff/flexcode.toml`
ended SIGNOFF OPEN with every built row met). Trimmed rows use the tester routine at 27 C and
1.8 V, with the trim held while the bench moves to the corner. The table names the three rows that
the specification holds on the extracted array.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ramp tracking, 52 codes (LSB) | at most 1 | 0.027 | not run | not run |
| sine tracking, 48 samples (LSB) | at most 1 | 0.057 | 0.057 | 0.107 |
| INL after trim, worst of 10 draws, held on the extracted array (LSB) | at most 1 | 0.218 | 0.241 | 0.170 |
| DNL after trim, worst of 10 draws (LSB, stretch) | at most 0.3 | 0.205 | 0.235 | 0.223 |
| array current over supply and temperature (mA) | 3.825 to 4.139 | 3.998 to 4.003 | 3.997 to 4.002 | 4.003 to 4.008 |
| full-scale settling, held on the extracted array (ns) | at most 8 | 1.14 | 1.43 | 0.96 |
| clock to output, step bench (ns) | none | 0.47 | 0.65 | 0.39 |
| glitch impulse, held on the extracted array (pV.s) | at most 10 | 1.18 | 1.95 | 1.10 |
| power, coder left out (mW) | at most 20 | 8.60 | not run | not run |
| MTPR, model agreement, coder bench and flow rows | | not built | | |

The untrimmed INL of the same draws ran from 0.14 to 0.40 LSB and the untrimmed DNL from 0.17 to
0.64 LSB, both derived from the trimmed sweep and each top-three half's step at mid code, measured
at the corner. Trim made one draw of the 30 worse (ff_hot sample 3, INL 0.139 to 0.170 LSB and DNL
0.198 to 0.223 LSB). Its stage 1 halves were trimmed four steps above mid code at 27 C, the highest code
of any draw, and the cause of the loss at 105 C has not been traced yet.

The drawn array (signoff/source_array.toml) ended SIGNOFF PASS in the same run: no DRC error in
Magic's full rules or the kit's KLayout deck, an LVS match of 488 devices, and an array current of
3.997 to 4.001 mA over supply and temperature at all three corners, with the bias and the six trim
DACs at mid code as schematics (the tool notes their 59 devices as in no layout) and every half's
drain held at 0.8 V. The array is 136.6 x 99.0 um. Its 242 units and two half-size cells sit on a
16 x 16 grid inside a ring of dummies, every half of two units or more is centred on the array in
both directions, each b half mirrors its a half, and halves 1a and 1b interleave on a checkerboard.
The extraction keeps every unit as its own device (no m), so each unit has its own mismatch draw.

![source array layout](doc/source_array_layout.png)

The whole of `make check` took 114.4 CPU minutes (user plus sys) and 22 minutes on 8 cores in that
run. One trim draw took 50 s of CPU at tt run alone (`signoff sim signoff/flexcode.toml trim
--corner tt --samples 0`, this step). With eight runs sharing the machine in that CI run, the tt
draws took 89 to 112 s of wall time each and the ss_cold draws up to 150 s. The block benches at
the four crossings of process, supply, temperature and passives are in doc/corners.rst.

The ramp at tt from the same run, as `make sim` plots it:

![52-code ramp at tt](doc/ramp_tt.png)

The rows that are not built yet, and every figure still short of its budget, are listed in
signoff/pending.

## Using it

The build needs the SKY130 kit under PDK_ROOT, ngspice, xschem, Icarus Verilog, Magic, Netgen,
KLayout and the project's sign-off tool, `signoff`. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

| command | what it does |
|---|---|
| `make sim` | netlists the cells, builds the coder and the layout, plays the 52-code ramp through the whole macro at tt, prints the tracking error and writes build/ramp.png |
| `make layout` | draws the source array with Magic into build/layout/source_array.gds |
| `make check` | the test command: pytest, then `signoff run` on every configuration in signoff/ |
| `make crossings` | runs the block benches at the four crossing corners of benches/crossings.toml, outside CI |

`bash .ci/run` installs the Python packages of requirements.txt, runs `make check`, prints its CPU
time and prints the pending list.

## Files

| folder | holds |
|---|---|
| xschem/ | leaf cells: bias, unit_source, half_source, trim_dac, switch drivers and pairs |
| spice/ | source_array.spice (the array's schematic), flexcode.spice (top level with loads and wire estimates), coder.spice (d_cosim wrapper) |
| layout/ | source_array.tcl (the Magic script that draws the array), png.py (writes doc/source_array_layout.png) |
| rtl/ | rsd_coder.sv and its d_cosim wrapper |
| benches/ | whole-macro benches, block benches, the array's own bench and the crossing corners |
| flexcode/ | coding reference, measurements, trim routine, bench helpers |
| signoff/ | flexcode.limits.toml and source_array.limits.toml (locked copies), flexcode.toml, source_array.toml, pending |
| doc/ | design review table, design failures, corners and crossings |
