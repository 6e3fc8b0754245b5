FlexCode datasheet
==================

FlexCode is an 8-bit, 100 MS/s current-steering transmit DAC macro in SKY130 for an OFDM wireline
transmitter. It takes a binary code on every rising clock edge and steers a binary-weighted NMOS
current array into two 50 ohm loads to avdd, which sit inside the macro. The chip supplies a
125 uA reference current and the six 5-bit trim codes that a production tester writes once.

Design
------

Stage j of eight weighs 2^(8-j) u, with u = 15.625 uA, and is built as two equal halves, a and b.
The coder turns the code m into one signed digit S_j in {-1, 0, +1} per stage. With r_1 = 2m - 255,
stages 1 to 7 take S_j = +1 for r_j >= 128, -1 for r_j <= -128 and 0 otherwise, and pass
r_(j+1) = 2 r_j - 256 S_j on. Stage 8 takes the sign of its residue, which is always +128 or -128.
A stage at +1 sends both halves to outp and a stage at -1 sends both to outn. A stage at 0 holds
half a on outp and half b on outn, so it adds no differential current and does not switch. The
differential current is u (2m - 255) for every code, exactly as with binary coding.

The point of this coding is that the large stages stay parked while the signal is small. Stages 1
to 3 all sit at 0 for codes 112 to 143, and stage 1, whose halves carry 1 mA each, moves only when
the code leaves 64 to 191. Crossing mid-scale from code 127 to 128 moves only the two halves of
stage 8, where binary coding would switch every stage. The heaviest one-code steps are 63/64 and
191/192, where a half of stage 1 moves against a half of each of stages 2 to 7.

Each half is a set of cascoded unit sources, with its own latch driver and nfet_01v8_lvt switch
pair. The code is registered on a rising clk edge and the selects on the next one. The drivers are
latches that are open while clk is low, so every switch moves on the falling edge that follows,
1.5 cycles after the code was sampled.

The halves of stages 1 to 3 carry a 5-bit trim DAC each, which supplies the last two units of the
half at mid code 16 and moves it in steps of u/8 (0 to 31/8 u). A tester sets the six codes once
at 27 C and 1.8 V, and they are then held over supply and temperature.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 22 46

   * - pin
     - direction
     - level
     - function
   * - code7 ... code0
     - input
     - CMOS, dvdd
     - Sample code, code7 the most significant bit. Code 0 gives the lowest v_d and code 255 the highest.
   * - clk
     - input
     - CMOS, dvdd
     - 100 MHz sample clock. The code is sampled on the rising edge and the output moves on a falling edge.
   * - rst_n
     - input
     - CMOS, dvdd
     - Asynchronous reset, active low. It sets the coder to the RSD selects of code 128.
   * - binary
     - input
     - CMOS, dvdd
     - Coding of the sample taken with it: 0 for RSD, 1 for plain binary (see Modes).
   * - trim_1a4 ... trim_1a0, trim_1b4 ... trim_1b0
     - input
     - CMOS, avdd, static
     - Trim codes of halves 1a and 1b, bit 4 the most significant. Mid code is 16.
   * - trim_2a4 ... trim_2a0, trim_2b4 ... trim_2b0
     - input
     - CMOS, avdd, static
     - Trim codes of halves 2a and 2b.
   * - trim_3a4 ... trim_3a0, trim_3b4 ... trim_3b0
     - input
     - CMOS, avdd, static
     - Trim codes of halves 3a and 3b.
   * - iref
     - input
     - current, 0.718 to 0.804 V
     - Reference current of 125 uA, which the bias mirror sinks to vss.
   * - outp
     - output
     - avdd less 0 to 199 mV
     - Output with its 50 ohm load to avdd. It falls as the code rises.
   * - outn
     - output
     - avdd less 0 to 199 mV
     - Output with its 50 ohm load to avdd. It rises as the code rises.
   * - avdd
     - supply
     - 1.62 to 1.98 V
     - Bias, source array, trim DACs and output loads.
   * - dvdd
     - supply
     - 1.62 to 1.98 V
     - Coder, select buffers, clock buffer and switch drivers.
   * - vss
     - ground
     - 0 V
     - Ground of both supplies and of the array.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - item
     - range
   * - avdd and dvdd
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 105 C
   * - sample rate
     - 100 MS/s, clk at 50 % duty cycle
   * - iref
     - 125 uA into the pin, from the chip's reference
   * - iref pin voltage
     - 0.718 to 0.804 V
   * - output load
     - 2 pF from each output to vss, as on every bench

The iref pin sits on the bias node vb, so the reference must deliver its current at the pin
voltage above. The range is what the array_dc block bench measured on the drawn current core at
the three corners and the five crossings of process, supply, temperature and passives, with 0.718 V
at ff_hot and 0.804 V at ss_cold (Corners and crossings, section Bias, array and trim DACs). Every
bench ran avdd and dvdd at the same voltage.

Output
------

The differential output is v_d = v(outn) - v(outp) = R (I_p - I_n), where I_p and I_n are the
currents that the array draws through the outp and outn loads and R is 50 ohm. With the nominal R,
one code moves v_d by 1.5625 mV (each output by 0.78 mV), and v_d runs from -199 mV at code 0 to
+199 mV at code 255. Note that v(outp) - v(outn) falls as the code rises. The loads are parallel
res_high_po resistors, so the full scale follows their sheet resistance over the res corners. The
total array current is 255 u = 3.984 mA at every code, and each output swings between avdd and
199 mV below it.

Timing
------

.. list-table::
   :header-rows: 1

   * - event
     - edge
   * - code sampled
     - clk rising, cycle n
   * - selects updated
     - clk rising, cycle n+1
   * - switches move
     - clk falling after cycle n+1, so the latency is 1.5 cycles
   * - latches close
     - clk rising, cycle n+2

Code, binary and rst_n must change between 0.5 ns and 5.0 ns after a rising clk edge, which are the
input delays that the coder's constraints give the flow. Inside the macro the latches close on the
edge that launches the next selects, so the hold margin is set on purpose. The coder's selects
must not change until 0.8 ns after a rising edge, and they must settle 2 ns before the falling
edge. The latches close within 0.3 ns of the rising edge at ff_hot, which leaves 0.5 ns. The
coder's setup and hold slack rows below hold both limits over four libraries (ss_n40C_1v60,
ff_n40C_1v95, ss_100C_1v60 and ff_100C_1v95) with a 5 % derate. The fastest is ff_n40C_1v95, where
the latches also close soonest, 0.153 ns after the edge at ff, 1.98 V and -40 C (Corners and
crossings, section Switch drivers and pairs). Because the falling edge moves the switches, the clock's high phase must stay near half
the period.

Trim procedure
--------------

The tester trims the six halves of stages 1 to 3 in two passes at 27 C with avdd and dvdd at
1.8 V and 125 uA into iref. Each measurement is the settled v_d with the code held. The trim bench
reads the same levels as operating points of the analog core's DC path (bias, array, trim DACs,
switch pairs and loads), with the selects set from the coding reference and each switch pair's gates
at the rails that its open latch gives them. The latches, select buffers and clock buffer carry no
current at DC and are left out of that netlist, since a latch that flips at every code took half of
the solver's Newton iterations.

Two codes isolate half h when their select bits differ in that half alone. For stage j, two codes
that differ only in code bit 7 - j isolate half ja when code7 is 0 and half jb when code7 is 1. For
example, codes 32 and 96 differ only in half 1a, codes 192 and 224 only in half 2b, and codes 64
and 80 only in half 3a. Each half has 64 such pairs, and the tester uses the first, the middle and
the last in code order. With codes 0 and 255 these are 20 codes: 0, 16, 32, 63, 64, 80, 95, 96,
111, 127, 128, 144, 160, 191, 192, 208, 223, 224, 239 and 255.

#. Set all six trim codes to 16 and read v_d at the 20 codes.
#. Solve by least squares for seven steps of v_d: each trimmed half's step (v_d at the upper code
   of a pair less v_d at the lower code) and the step of the ten untrimmed halves together. The
   full-scale step, v_d at 255 less v_d at 0, counts as the sum of all seven.
#. The ten untrimmed halves hold 31 units, so their step over 31 is the step of one unit u. A
   trimmed half's error e is its step in units less its nominal 64, 32 or 16 units.
#. Write code 16 - round(8 e) to each half, clipped to 0 to 31, since one trim step is u/8. For
   example, a half 1b that reads 0.45 u high gets code 16 - round(3.6) = 12.
#. Read the 20 codes again with each half at its written code, at the code below it and at the
   code above it, and solve for the six errors each time as in steps 2 and 3. The six halves are
   stepped together, because a trim DAC adds current to its own half alone.
#. For each half, take the measured code with the smallest error magnitude and its nearest
   measured neighbour. The difference of their errors over the difference of their codes is the
   local step, and the next code is the best code less its error over that step. Where the error
   does not rise with the code, the best code stays.
#. Where a half's next code, or a code beside it, has not been measured yet, repeat steps 5 and 6
   around the next code, at most three times in all.
#. Write to each half the measured code with the smallest error magnitude. The codes then stay
   fixed at every supply and temperature.

The second pass never relies on the nominal step. In the first cut the 16 to 15 step of the trim
DAC drifted with process, and a one-pass routine made three of 21 draws worse (Design review,
item R9).

Error model
-----------

Records too long for a transistor run, such as the multitone record behind MTPR, use the error
model (flexcode/model.py). With s_h[n] = +1 while half h is on outp and -1 while it is on outn, the
settled output is y[n] = sum over h of s_h[n] I_h. A half that moves at sample n adds the error area
A_h[n] = -(s_h[n] - s_h[n-1]) I_h d_h + |s_h[n] - s_h[n-1]| / 2 q_h, where d_h is its switching
delay less the mean of the sixteen (positive when late) and q_h its glitch charge. The record is
y[n] + sum of A_h[n] / T with T = 10 ns. For example, half 1a at 1 mA moving 20 ps late from outn
to outp gives -40 fC. Binary coding uses the same halves with a_j = b_j.

The model takes its parameters from two block simulations at the corner of the run. The first is
the source array with its bias and six trim DACs alone, each half's drain held by a voltage source
at the level that the switch pairs give it, which reads all sixteen I_h at one operating point and
carries the run's mismatch draw. The tester's routine runs on this block at 27 C and 1.8 V, with the
model's settled output 50 ohm x y[n] at the tester's codes as its measurement, and writes the trim
codes, which are then held at the corner. The second is the switching core alone (clock buffer,
drivers and pairs, with the select buffers and output loads of the macro), fed by ideal half
currents and the half nodes' capacitance read from the array. A short run of the same block first
gives the half nodes' levels at rest, and the capacitance is read with the array's drains held
there, since the junctions lose capacitance as the level rises (about 1.05 V at tt and 1.31 V at
ff_hot). In one cycle every half a moves to
outn while every half b moves to outp, and the next cycle moves them back, so the outputs hold
their level. Each half's current is read between its pair and the outputs, and its two error areas
against an ideal step at the falling clock edge give E_up = -2 I_h D_h + q_h and
E_down = 2 I_h D_h + q_h, where D_h is the delay from the edge. d_h is D_h less the mean of the
sixteen. A third cycle steps the output and gives the common delay t_0 from the edge to the load
current.

The agreement bench runs with no mismatch, so the model and the macro share no figure. It
holds the model's settled output against the macro's output current at codes 0, 8, ... 248 and 255,
with the macro at the trim codes that the model's routine wrote. It also plays the glitch bench's
28 transitions through the clocked macro and prints, for each, the model's area
50 ohm x A[n] - dV t_0 (dV the settled step of v_d, since A[n] leaves out the common delay) beside
the net area of v_d less its settled level over 10 ns from the falling edge.

MTPR is read from a spectrum analyser's view of the output. Each symbol is a 1024-point record with
carriers in bins 32 to 159 and every fourth bin (35, 39, ... 159) left empty, 96 active and 32
missing, phases from its own fixed seed and an rms of one sixth of peak differential full scale
(21.25 codes about mid-scale). The power spectrum is averaged over 64 symbols (seeds 2026 to 2089),
and MTPR is the mean power of the active bins over the power of the worst empty bin. The mean over
the empty bins is given beside it. Ideal halves give 43.66 dB at the worst empty carrier and
44.87 dB on average, which is the 8-bit quantization floor that both codings share. A single
record reads 36.5 to 41.8 dB at its worst empty carrier over the 64 seeds, because one bin's
quantization noise spreads widely from record to record.

Results
-------

The figures come from ``signoff run signoff/flexcode.toml`` in a CI run (``bash .ci/run`` on a
clean clone with an empty HOME) of commit 18f23c2, which ended SIGNOFF PASS on the macro, the
analog core, the current core and the switching core.
The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff,
1.98 V, 105 C, res and cap low). Rows with draws give the worst of 10 fixed-seed mismatch draws at
each corner. Trimmed rows use the procedure above, with the codes held while the bench moves to the
corner. The source column says what each figure was simulated on. The analog core (flexcode_core)
is drawn as one block around the two drawn cores, the current core (source_array: the bias with its
reference units inside the array, the array and the six trim DACs) and the switching core
(switch_core: four buf_16 clock buffers, the sixteen latch drivers and the sixteen switch pairs),
with the sixteen select buffers, the loads, the half buses and the straps. "Transistors, whole core
extracted" is the whole macro with the analog core's one flat extraction (capacitance only) in
place of its schematic and the kit's cells as their extracted layouts. The coder runs in d_cosim
there, except in the power bench, which takes the flow's routed netlist of kit cells without its
routing. "Model" is the error model fed by the extracted current core, at the draw of the row, by
the extracted switching core, at the same corner, and by the wiring between them that the analog
core's extraction adds to each half node and output. The coder rows come from its RTL in Icarus and
from the routed netlist in OpenROAD and OpenSTA.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - ramp tracking, 52 codes (LSB)
     - at most 1
     - 0.029
     - tt only
     - tt only
     - transistors, whole core extracted
   * - sine tracking, 48 samples (LSB)
     - at most 1
     - 0.056
     - 0.056
     - 0.064
     - transistors, whole core extracted
   * - INL after trim, worst of 10 draws (LSB)
     - at most 1
     - 0.211
     - 0.249
     - 0.168
     - transistors, whole core extracted
   * - DNL after trim, worst of 10 draws (LSB, stretch)
     - at most 0.3
     - 0.183
     - 0.250
     - 0.181
     - transistors, whole core extracted
   * - array current over supply and temperature (mA)
     - 3.825 to 4.139
     - 3.985 to 3.988
     - 3.984 to 3.987
     - 3.986 to 3.989
     - transistors, whole core extracted, vss strap drop calculated apart (see below)
   * - full-scale settling (ns)
     - at most 8
     - 1.17
     - 1.49
     - 0.99
     - transistors, whole core extracted
   * - clock to output, full-scale step (ns)
     - none
     - 0.49
     - 0.70
     - 0.40
     - transistors, whole core extracted
   * - glitch impulse, worst of 28 RSD transitions (pV.s)
     - at most 10
     - 1.29
     - 2.27
     - 1.24
     - transistors, whole core extracted
   * - binary 127/128 and back, excursion outside the settled band (mV, our own row)
     - at least 2.0
     - 5.86
     - tt only
     - tt only
     - transistors, whole core extracted
   * - load resistance, each side (ohm, our own row at tt)
     - 48.5 to 51.5
     - 49.91
     - 55.37
     - 44.37
     - extracted loads of the analog core
   * - power, coder included (mW)
     - at most 20
     - 9.86
     - tt only
     - tt only
     - transistors, whole core extracted, coder as routed kit cells
   * - MTPR at the worst empty carrier, lowest of 10 draws (dB)
     - at least 38
     - 43.38
     - 43.30
     - 43.37
     - model fed by both extracted cores and the wiring between them
   * - MTPR over the mean of the empty carriers, lowest of 10 draws (dB)
     - none
     - 44.72
     - 44.67
     - 44.72
     - model fed by both extracted cores and the wiring between them
   * - RSD gain over binary coding, lowest of 10 draws (dB, stretch)
     - at least 6
     - -0.23
     - 0.41
     - -0.29
     - model fed by both extracted cores and the wiring between them
   * - model agreement, 33 codes, no mismatch (LSB)
     - at most 0.25
     - 0.0011
     - 0.0015
     - 0.0010
     - model against transistors, whole core extracted
   * - model against transistors, largest area difference over 28 transitions (pV.s)
     - none
     - 1.43
     - 1.21
     - 1.34
     - model against transistors, whole core extracted
   * - coder bench (failures, both modes)
     - 0
     - 0
     - no corners
     - no corners
     - RTL in Icarus
   * - coder reset (unknown outputs)
     - 0
     - 0
     - no corners
     - no corners
     - RTL in Icarus
   * - coder setup slack, worst of four libraries (ns)
     - at least 0
     - 0.061
     - no corners
     - no corners
     - routed netlist
   * - coder hold slack, worst of four libraries (ns)
     - at least 0
     - 0.023
     - no corners
     - no corners
     - routed netlist
   * - coder route violations
     - 0
     - 0
     - no corners
     - no corners
     - routed netlist

The load rows read each side's extracted segments with the array's current off. The extraction
gives each side the same four segments, so p against n differs by less than 1e-5 % at every corner,
and neither the straps' resistance nor a gradient across the row is in the figure, since the
extraction is capacitance only. The loads follow the kit's res_high_po over process and
temperature (55.4 ohm at ss_cold with res high, 44.4 ohm at ff_hot with res low), which is why their
row is held at tt. The full-scale settling sits close to its floor: at ss_cold the analog core alone
(flexcode_core's own row, 1.49 ns) reads 0.573 ns from clk to the slowest gate crossing and 6.2 time
constants of 0.853 ns, the loads into the 2 pF of the bench, the extracted wiring (194 and 196 fF
on outp and outn) and the devices, 2.47 pF in all.

The array current figures leave out the resistance of the vss return, because the extraction is
capacitance only. It is calculated apart from the drawn straps instead (doc/corners.rst, ground drop
of the current core): fed through the analog core's metal5 band from its vss pin, the peak drop at
full current is 1.020 mV against a design limit of 1.5 mV, and the reference units' mean drop sits
0.057 mV below the array's, which lowers the full-scale current by 0.06 %. The worst half error it
gives is 0.0012 LSB (Design review, item R28).

The RSD gain is a stretch row and is not met. Over the 30 draws it ran from -0.29 to 1.08 dB,
because both codings sit on the same quantization floor (43.66 dB at the worst empty carrier with
ideal halves), and the macro's static and switching errors after trim add little to it (MTPR
43.30 to 43.72 dB). The largest switching delay less the mean was 220 ps, on a stage 8 half of
7.6 uA at ss_cold, and the largest glitch charge 7.6 fC, on half 1a at ss_cold. The failure notes
record the three runs behind the row being out of reach.

The model's area and the transistors' net area over the 28 transitions differ by up to 1.43 pV.s
(tt), against transistor areas of up to 2.27 pV.s. The difference follows the output level,
which the model's fixed d_h and q_h can't express (Design review, item R26).

Trim lowered INL and DNL on every one of the 30 draws. Over the same draws the untrimmed INL,
derived from each trimmed sweep and the six halves' steps at mid code, ran from 0.19 to 0.36 LSB
and the untrimmed DNL from 0.17 to 0.42 LSB.

Power is 7.57 mW from avdd (iref included) and 2.28 mW from dvdd. The drawn drivers and the four
clock buffers draw 1.71 mW of that in the switch_tran block bench at tt with every select toggling
(run build/signoff/helper-clock.tran_tt), which leaves about 0.6 mW for the coder and the select
buffers. The transistor netlist of the coder carries its cells' own extracted wiring but not its
routing, so its share may read a little low. The coder's setup slack of 0.061 ns at
ss_n40C_1v60 and hold slack of 0.023 ns at ff_n40C_1v95 are thin, because the select window
allows a path at most 3.39 times the fast library's delay at the slow one (Design review, item
R13).

Modes
-----

The binary pin selects the coding of each sample. It is registered with the code on the rising
clk edge, so a change takes effect on the sample taken with it. At 0 the selects are the RSD ones
above. At 1 they are plain binary, with both halves of stage j on the code's bit 8 - j
(a_j = b_j), so stage 1 follows the MSB. The latency stays 1.5 cycles in both modes, and the
settled output is u (2m - 255) in both. rst_n clears the mode register with the code register, so
reset leaves the RSD selects of code 128 whatever the pin's level, and the first sample after
release takes the pin's mode. For example, with binary going high together with code 191 ahead of
rising edge n, the selects of edge n + 1 are 191's binary selects (a = b = 10111111). Binary mode
is there to compare the two codings on one part and as a fallback.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - figure, binary mode
     - tt
     - ss_cold
     - ff_hot
     - source
   * - ramp tracking, 52 codes (LSB, our own row of at most 1)
     - 0.024
     - tt only
     - tt only
     - transistors, whole core extracted
   * - glitch impulse, worst of 127/128, 63/64 and 191/192 both ways (pV.s)
     - 1.12
     - 2.33
     - 1.01
     - transistors, whole core extracted
   * - excursion outside the settled band at 127/128 and back (mV, our own row of at least 2.0)
     - 5.86
     - tt only
     - tt only
     - transistors, whole core extracted
   * - MTPR at the worst empty carrier, the same 10 draws as RSD (dB)
     - 43.34 to 43.63
     - 42.61 to 43.02
     - 43.09 to 43.75
     - model fed by both extracted cores and the wiring between them

With the faster clock drive of the switching core the two codings' net areas are close. Binary
mode's heaviest steps move every half (127/128) or stage 1 against stages 2 to 8 (63/64 and
191/192), and their net areas reach 2.33 pV.s at ss_cold against RSD's 2.27 pV.s (1.12 against
1.29 pV.s at tt, 1.01 against 1.24 pV.s at ff_hot). Their peaks are larger, and only the peaks show
that the pin reaches the coder. Both codings settle to the same output at every code, so with the
pin cut off inside the macro the binary ramp would play RSD codes and still track.

The binary_glitch bench plays codes 127, 128 and 127 with the pin high and reads, over 10 ns from
each falling edge, the largest excursion of v_d outside the band between its settled levels before
and after the step. A move that runs straight from one level to the other reads 0, however large it
is. In binary mode stage 1 moves against stages 2 to 8 there, and at tt the output leaves the band
by 5.86 mV (the CI run above; 14.16 mV with the single buf_16 of commit 040a828, whose stage 1
driver crossed 20 ps ahead of the rest). With the pin tied to vss inside the macro, a planted fault,
the same codes are coded RSD, only the stage 8 halves move, and the figure is 0.89 mV (the same
run's fault check). Our own row asks for at least 2.0 mV at tt. The other corners were not run for
this step.

In the model the two codings give the same MTPR within the RSD gain above, since both share the
record's quantization floor. The binary ramp and excursion rows are ours and not the
specification's, and the glitch impulse in binary mode has no limit.

Figures
-------

The first three figures are written by ``python3 doc/plots.py build/signoff/flexcode/spec`` from
the run named in the results. Each names its corner and draw in its title, and the run folders it
read in its PNG text. The layout views are written by ``layout/png.py`` (``png.py [CELL [WIDTH
HEIGHT]]``) from the drawn cores.

.. figure:: transfer_inl_tt.png

   Transfer after trim and INL before and after trim, from the trim bench's draw with the worst
   trimmed INL at tt.

.. figure:: step_glitch.png

   Full-scale step from code 0 to 255 and back at tt, and the worst one-code transition of the
   glitch bench at the corner where the glitch impulse was largest. The shaded span is the 10 ns
   over which the impulse is integrated.

.. figure:: mtpr_spectrum.png

   The model's spectrum averaged over 64 symbols with RSD and with binary coding, on the tt draw
   with the lowest MTPR, with the worst empty carrier of each circled. The empty carriers are every
   fourth bin from 35 to 159.

.. figure:: flexcode_core_layout.png

   The drawn analog core, 471.5 x 225.7 um: the switching core at the bottom with the sixteen select
   buffers in front of its drivers, the current core above it with its half buses facing the pairs
   and their straight metal4 drops of equal length, the trim channel between the two, and the loads
   at the left end of outp and outn (a dummy, then p n n p p n n p, then a dummy). Trim bits, iref,
   outp, outn and the supplies leave on the left edge, the selects and clk on the bottom edge.

.. figure:: source_array_layout.png

   The drawn current core, 210.6 x 130.7 um: 242 units, two half-size cells and the bias's eight
   reference units on a 16 x 16 grid inside a ring of dummies, the half buses below it, then the
   rest of the bias and the six trim DACs with the trim pins at the bottom edge.

.. figure:: switch_core_layout.png

   The drawn switching core, 399.0 x 59.1 um: sixteen slots in the order of the array's half buses,
   each a switch pair over its latch driver, with the a and b slots of a stage mirrored, the outp
   and outn buses along the row, and four buf_16 in parallel driving a clock tree of 190.8 um from
   their output bar to every latch.
