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

Every figure below comes from the transistor schematics (no layout is extracted yet), in the
`signoff run signoff/flexcode.toml` run of this step unless the row says otherwise. Trimmed rows
use the tester routine at 27 C and 1.8 V, with the trim held while the bench moves to the corner.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ramp tracking, 52 codes (LSB) | at most 1 | 0.053 | not run | not run |
| sine tracking, 48 samples (LSB) | at most 1 | 0.073 | 0.115 | 0.086 |
| INL after trim, worst of 10 draws (LSB) | at most 1 | 0.224 | 0.287 | 0.202 |
| DNL after trim, worst of 10 draws (LSB, stretch) | at most 0.3 | 0.270 | 0.255 | 0.219 |
| array current over supply and temperature (mA) | 3.825 to 4.144 | 3.972 to 4.002 over all three corners | | |
| full-scale settling (ns) | at most 8 | 1.24 | 1.60 | 1.05 |
| clock to output, step bench (ns) | none | 0.58 | 0.85 | 0.48 |
| glitch impulse (pV.s) | at most 10 | 3.43 | 4.77 | 2.50 |
| power, coder left out (mW) | at most 20 | 8.16 | not run | not run |
| MTPR, model agreement, coder bench and flow rows | | not built | | |

The untrimmed INL of the same draws ran from 0.11 to 0.53 LSB. The ramp at tt, as `make sim`
plots it (from `signoff sim signoff/flexcode.toml ramp --corner tt` of this step):

![52-code ramp at tt](doc/ramp_tt.png)
 The rows that are not built yet,
and every figure still short of its budget, are listed in signoff/pending.

## Using it

The build needs the SKY130 kit under PDK_ROOT, ngspice, xschem, Icarus Verilog and the project's
sign-off tool, `signoff`. Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

| command | what it does |
|---|---|
| `make sim` | netlists the cells, builds the coder, plays the 52-code ramp through the whole macro at tt, prints the tracking error and writes build/ramp.png |
| `make check` | the test command: pytest, then `signoff run` on every configuration in signoff/ |

`bash .ci/run` installs the Python packages of requirements.txt, runs `make check` and prints the
pending list.

## Files

| folder | holds |
|---|---|
| xschem/ | leaf cells: bias, unit_source, half_source, trim_dac, switch drivers and pairs |
| spice/ | source_array.spice, flexcode.spice (top level with loads and wire estimates), coder.spice (d_cosim wrapper) |
| rtl/ | rsd_coder.sv and its d_cosim wrapper |
| benches/ | whole-macro benches and block benches |
| flexcode/ | coding reference, measurements, trim routine, bench helpers |
| signoff/ | flexcode.limits.toml (locked copy), flexcode.toml, pending |
| doc/ | design review table and design failures |
