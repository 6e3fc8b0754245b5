Design review
=============

The plan was reviewed once, before any design work, by reviewers who had no part in it. Each finding
below was worked through with its failing case, the plan was fixed, and no requirement was eased.
A row stays open until the test or run that covers it is in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, -40 C and 1.62 V a plain nfet_01v8 switch has a threshold of 0.78 to 0.9 V, so with its
       gate at 1.62 V the common node falls to about 0.59 V and squeezes the source and cascode out
       of saturation.
     - high
     - The switch pairs are nfet_01v8_lvt, sized for the same current density in every stage, so the
       common node sits near 0.8 V at ss_cold.
     - The switch_tran block bench at ss_cold prints the common-node level and its dip. The settling
       and glitch rows run at ss_cold, and `make crossings` runs the block benches at the four
       crossings (doc/corners.rst).
   * - R2
     - A latch that closes late lets the next select through, and half 1a moves about 5 ns early at
       63/64 (about 450 pV.s) while every settled sample looks right.
     - high
     - The drivers are single latches, open while clk is low, that close within 0.3 ns of the rising
       edge at ff_hot. The coder's selects must not change until 0.8 ns after that edge.
     - The switch_tran bench checks that a select pulse 0.7 ns after the rising edge is not passed.
       Clocked records are read in two windows (R3). coder_hold_slack and coder_setup_slack hold
       the selects between 0.8 ns and 3 ns after the rising edge, by the SDC's output delays, over
       four libraries with a 5 % derate (R15).
   * - R3
     - If every driver moved on the wrong edge, each code would appear half a cycle late and a sample
       in the last nanosecond of the cycle would still read it settled.
     - high
     - Each code of a clocked record is read twice, 3 to 4 ns and 9 to 10 ns after the falling edge
       that should move it. The step bench prints the clock-to-output delay.
     - ramp_tracking and sine_tracking. The measurement tests in which the output moves 5 ns late or
       4 ns early must fail tracking.
   * - R4
     - With stage 1 drivers on the wrong edge, MTPR stays at 38 dB on about half of the phase seeds,
       and a swapped stage 8 pair moves the ramp by less than 1 LSB.
     - high
     - The swapped pair is half 4a (ramp error about 12 LSB) and the edge fault goes on the stage 2
       drivers.
     - The [[fault]] entry for half 4a, which must fail ramp_tracking, and the one that clocks the
       stage 2 drivers through an inverter, which must fail mtpr on every draw at every corner.
   * - R5
     - The model's delay term had the wrong sign and half the size, so skew error power read 6 dB
       low and model_agreement, which compares settled values, could not see it.
     - medium
     - A_h[n] = -(s_h[n] - s_h[n-1]) I_h d_h + abs(s_h[n] - s_h[n-1]) / 2 q_h.
     - tests/test_model.py, in which half 1a alone moves 20 ps late and must give exactly
       -2 I_h d_h (-40 fC), and a glitch charge must add on both moves.
   * - R6
     - A 256-code transient takes 250 to 470 s a sample, and CI would run 37 to 40 minutes on
       8 cores.
     - high
     - The trim, current and agreement benches solve one operating point per code, with clk held low
       and the selects held through the kit buffers, in one ngspice session a sample.
     - The trim and current benches, whose times are recorded in each closing note. A trim draw
       costs under 150 s of CPU since R11.
   * - R7
     - At code 255 v(outp) - v(outn) is -199 mV while the current is +3.984 mA, and one code moves
       each output by 0.78 mV, not 1.5625 mV.
     - medium
     - The output is v_d = v(outn) - v(outp), 1.5625 mV a code, and the measurements refuse a record
       whose v_d falls with the code.
     - The measurement test at codes 0 and 255 with the outputs swapped, which must fail.
   * - R8
     - The glitch area is integrated from the falling edge, so one LSB held through the clock-to-switch
       delay counts, and at ss_cold 2.2 ns of delay alone gives 4.0 pV.s.
     - medium
     - The clock-to-switch delay is budgeted at 0.6 ns at ss_cold (1.3 pV.s), within 6 pV.s in all.
     - glitch_impulse at ss_cold and step.delay_ns. The switch_tran bench prints the clock-to-switch
       delay, delay_max_ns, against the 0.6 ns budget (R12).

The first cut was reviewed again from its netlists, logs and waveforms and from short block runs at
single corners. Those findings follow the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - Mid code 16 of the trim DAC was bit 4 alone, so every code below it swapped bit 4 for bits 0
       to 3, whose narrow devices drift with process. The 16 to 15 step was 0.98 of a nominal step
       at tt, 1.24 at the tester's condition in ss and 1.47 at ss_cold, and the one-pass routine
       assumed the nominal step, so trim made three of 21 draws worse.
     - medium
     - Bits 3 and 4 are unit-geometry sources (one and two units), so mid code is exactly two units
       and the step is u/8. The tester's second pass measures each half at its written code and the
       codes on either side and corrects from the measured steps, repeating while a correction lands
       on a code it has not measured.
     - tests/test_trim.py, where the DAC's steps are unequal by 50 % in five patterns and the routine
       must land on the best code. The trim bench prints the trimmed and untrimmed INL and DNL and
       made_worse for every draw, and the README counts the draws that trim made worse.
   * - R10
     - vcas sat a res_high_po drop above vb, so at ff_hot the bottom device of a unit kept only 43 mV
       above its saturation voltage, and 31 mV at ss with low res at 1.62 V and 105 C.
     - medium
     - A wide-swing bias whose vcas comes from a stack of four unit cascodes fed about 3u through a
       PMOS mirror, so the shift tracks the devices, with no resistor and no loop.
     - The array_dc block bench prints source_margin_v and cascode_margin_v, run at the three
       corners and the four crossings (doc/corners.rst).
   * - R11
     - The trim bench needed about 550 operating points a draw at 28 to 46 Newton iterations each,
       so 30 draws took four fifths of CI and a 2-core machine would pass its 120-minute limit.
     - high
     - The untrimmed sweep is derived from the trimmed sweep and each half's step at mid code,
       measured at the corner. Each code is one backward-Euler step of 1 ms from the previous code's
       solution, which needs about 25 iterations against 40 for a point of ngspice's dc sweep, and a
       cold operating point at code 255 must agree with the swept level within 0.01 LSB in every run.
     - .ci/run prints the CPU time of make check, and each closing note records the CPU time of
       every bench.
   * - R12
     - The stage 1 driver was 64 ps slower than the others against a 20 ps budget, and at 191/192 at
       ss_cold the output rose 12 mV and then dipped 24 mV for about half a nanosecond.
     - low
     - The small driver is the large one scaled by 0.8, with a wide clocked pull-up so the crossing
       follows the falling gate, and the clock buffer is buf_16.
     - The switch_tran block bench prints skew_ps over all sixteen halves and delay_max_ns at every
       corner and crossing (doc/corners.rst), and glitch_impulse holds the whole macro.
   * - R13
     - The selects must hold until 0.8 ns after the rising edge at the fast corner and settle within
       3 ns of it at the slow corner, with a 5 % derate, so a path may be at most 3.39 times slower
       at ss_n40C_1v60 than at ff_n40C_1v95 (2.857 ns against 0.842 ns). On the routed coder the
       kit's gates run 2.6 to 3.9 times slower there (inv_1, buf_1, dlygate4sd3_1, clkbuf_16) and
       its reset flops 3.2 to 3.4 (dfrtp_1 clock to output, 0.83 ns against 0.27 ns into 14 fF),
       and a set flop takes 1.37 ns against 0.36 ns. The stock hold repair left all sixteen selects
       about 0.25 ns short. These ratios were first read against ff_100C_1v95, which is not the
       fastest library (R15).
     - medium
     - The flow keeps set flops out of synthesis (a reset flop between inverters takes their
       place), buffers each select port with dlygate4sd3_1, adds one buf_1 ahead of each port
       buffer after the clock tree (R15) and leaves the inputs unbuffered. The window itself is
       unchanged.
     - coder_hold_slack and coder_setup_slack, from OpenSTA on the routed coder at four libraries.
   * - R14
     - Block simulations of the drivers and pairs in their own deck draw their mismatch in another
       order than the macro, so the model would not be on the agreement bench's draw. And with the
       tester's routine on transistor sweeps, a model draw cost about 44 s of CPU, so the 30 draws
       of mtpr and the 30 of its planted fault put make check near 165 CPU minutes.
     - high
     - The model's parameters come from the macro itself, with a 0 V source between each pair and
       each output, so they share its draw. The tester's routine runs on the model's settled output
       with the half currents read at each trial code, one operating point a measurement. A draw
       now costs 12 to 22 s. This made model_agreement a near self-comparison, and R17 replaced it
       with block simulations.
     - model_agreement at every corner (at most 0.0014 LSB in the CI run of commit bf3aacd), and
       the CPU time that .ci/run prints (122.3 minutes in that run).

The signed-off design was reviewed once more, from its netlists, benches, model, layout script and
flow, with the routed coder timed at four libraries and the MTPR record recomputed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The flow timed its fast corner at ff_100C_1v95, but at 1.95 V the cold library is the faster
       one. OpenSTA on the routed coder gave a hold slack of -0.025 ns at ff_n40C_1v95 (sel_a[3]
       against the 0.8 ns bound), so coder_hold_slack passed only because of the library chosen.
       The clocked benches can't see it, since d_cosim moves the selects 1.0 ns after every edge.
     - medium
     - The flow's fast corner is ff_n40C_1v95 and its slow corner stays ss_n40C_1v60. One buf_1
       ahead of each select's port buffer, placed after the clock tree and kept from later
       resizing, adds about 50 ps at the fast library, and the repair after global routing is
       skipped because its wire estimate undid that fix. The binary pin is timed as a data input.
       The latches close 0.153 ns after the rising edge at ff, 1.98 V and -40 C, inside the
       0.3 ns that the hold budget assumes.
     - coder_setup_slack and coder_hold_slack, the worst over ss_n40C_1v60, ff_n40C_1v95,
       ss_100C_1v60 and ff_100C_1v95, which benches/flow.py prints library by library. The
       ff_cold crossing of switch_tran (doc/corners.rst).
   * - R16
     - MTPR was the mean power of the active bins over the mean of the missing bins on one
       1024-point record (phase seed 2026). With ideal halves that read 45.55 dB, while the worst
       empty carrier of the same record was 37.91 dB, below the 38 dB row, because one record's
       quantization noise in a single bin spreads like an exponential variable.
     - high
     - The power spectrum is averaged over 64 symbols, each a 1024-point record with its own phase
       seed (2026 to 2089), and MTPR is read at the worst empty carrier, with the mean over the empty
       carriers printed beside it. rsd_gain uses the same reading. Ideal halves give 43.66 dB at
       the worst carrier and 44.87 dB on average.
     - mtpr, and tests/test_model.py, which holds the ideal halves' worst-carrier and mean figures
       for the 64 symbols and shows that single records read 36.5 to 41.8 dB at their worst
       carrier.
   * - R17
     - The agreement bench took the model's half currents from 0 V sense sources in the same macro,
       draw and operating point as the transistor figure that it was compared with. The load
       currents equal the sum of the sensed currents, so the 0.001 LSB figure could not fail, and
       the delays and glitch charges behind MTPR were never held against a transistor record.
     - medium
     - The model takes I_h from the source array with its bias and trim DACs alone, every drain held
       at the common-node level that the switching core gives, at the trim codes that the tester's
       routine writes on the model's settled output. d_h, q_h and the common delay come from the
       switching core alone, fed by ideal half currents. The agreement bench runs at no mismatch
       and holds that model against the whole macro at 33 codes and through the glitch bench's 28
       transitions.
     - model_agreement at every corner, and dynamic_difference_pvs, which the agreement bench
       prints without a limit.

The plan for the drawn cores, the assembled core and the hard macro was reviewed next, from the
plan's layout, views, planted faults and budgets, the locked limits of the core and the macro, and
the project as signed off, with runs at corners outside CI's. The last column says which step of
the work carries each fix: this step (the CPU cut and the small repairs), the drawing of the
current core and the switching core, the assembly of the analog core and of the macro, or the modes
that follow the macro.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 22 14

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Carried by
   * - R18
     - Both codings give the same settled sum of s_h I_h, so with the macro's binary pin tied to vss
       in spice/flexcode.spice the binary ramp plays RSD codes and still tracks (0.027 against
       0.025 LSB), and the binary 127/128 glitch becomes RSD's smaller stage-8 step and passes. The
       only binary fault was in the RTL and failed the coder's own bench alone.
     - medium
     - A short deck at tt plays binary 127, 128, 127 through the macro and prints a figure that only
       binary coding makes, held by a row of our own with a lower bound. A planted fault ties the
       binary pin to vss in spice/flexcode.spice.
     - The binary glitch row and its planted fault.
     - this step
   * - R19
     - The model read each half node's capacitance with its drain at 0.8 V, while the switching core
       holds the half nodes at about 1.05 V at tt and 1.31 V at ff_hot. The review estimated 7 % and
       12 % less junction capacitance there. Read on the whole node, half 1a's capacitance falls by
       2 % at tt and 4 % at ff_hot, and q_h moves by at most 0.055 fC, either way.
     - low
     - The capacitance is read at the levels that the switching core gives the half nodes.
     - The model bench.
     - this step
   * - R20
     - The clocked harness released rst_n 7.5 ns after a rising edge, outside the datasheet's input
       window of 0.5 to 5.0 ns.
     - low
     - The harness releases rst_n inside the window.
     - Every clocked bench.
     - this step
   * - R21
     - swap_half_4a and stage2_drivers_early patch spice/switch_core.spice. Once the switching core
       has a layout, every bench simulates its extraction, so the patched schematic changes no
       figure, no item goes from pass to fail, and the macro can't end SIGNOFF PASS.
     - high
     - A circuit fault in a drawn block patches the schematic and the layout script alike, built
       with `make layout`, so LVS still matches and the row catches the fault for its own reason.
     - The two faults, rerun on the drawn switching core.
     - the drawing of the two cores
   * - R22
     - make check used 124.6 to 134.6 CPU minutes with only the array drawn. The switching core's
       glitch row, a binary-pin fault on a 300 s glitch bench, coupling capacitance in every clocked
       run, and the core's and the macro's benches, DRC, LVS and faults would bring it to 185 to
       200, about 95 to 100 minutes of simulation on a 2-core machine before the serial steps,
       against CI's 120-minute limit.
     - high
     - The existing benches shed about a third first with no row, draw, corner, code or transition
       dropped, and the binary row of R18 runs on a short deck at tt alone.
     - The CPU time that .ci/run prints, and each bench's CPU time in the closing notes.
     - this step
   * - R23
     - The flexcode subcircuit holds the d_cosim coder (bridges and a d_cosim instance, 27 nodes and
       no supply). LVS fails on ideal elements, and the flow's rsd_coder has 29 ports in another
       order with its supplies.
     - high
     - The flexcode subcircuit gives its coder dvdd and vss, which the d_cosim wrapper ignores, the
       benches include spice/coder.spice from their harness, and the macro's LVS takes a coder
       subcircuit that wraps the flow's netlist of kit cells in the macro's port order.
     - LVS of the macro.
     - the assembly of the macro
   * - R24
     - The plan said eight res_high_po a side where the schematic has four (W 5.73, L 2.24, about
       197 ohm each). LVS does not compare resistor bodies, so eight drawn would give 24.6 ohm and
       halve every v_d figure, and a 12 pV.s glitch would read 6.
     - medium
     - The layout draws the schematic's four segments a side, and a row of our own on the extracted
       core holds each side at 50 ohm within 3 % at tt and p against n within 0.5 %.
     - That row.
     - the assembly of the analog core
   * - R25
     - The plan put the digital pins on the coder's side, but the thirty trim bits feed the trim
       DACs at the array's bus edge, so straight wires would cross the routed coder or wrap round
       both blocks.
     - medium
     - The trim bits, iref, outp, outn and the supplies go on the core's side, and the analog core
       labels its trim ports on the edge that faces the boundary. Only code, clk, rst_n and binary
       go on the coder's side.
     - DRC and LVS of the macro.
     - the assembly of the analog core and of the macro
   * - R26
     - The switching run holds the outputs still, so the model leaves out charge that depends on the
       output level. The dynamic difference was 0.57 to 0.81 pV.s at CI's corners against
       transistor areas up to 1.9 pV.s, and about twice that at a corner outside them. MTPR moves by
       0.02 dB, but the model's glitch areas don't follow the output level.
     - low
     - A second switching schedule moves the output between its extremes, and the model takes a
       charge linear in the output level.
     - dynamic_difference_pvs, with a goal of our own once the fix is in.
     - the modes step
   * - R27
     - The agreement bench's static sweep over 33 codes took 19 s of CPU at CI's corners and about
       fifty times that at a corner outside them, with the same agreement. The trim bench sweeps
       256 codes the same way.
     - low
     - Find what the sweep's solver does at those corners and keep its cost within a few times that
       of CI's corners. The CPU of the sweep at the skewed crossings goes in doc/corners.rst.
     - The crossings.
     - this step
   * - R28
     - The extraction is capacitance only, so no bench sees the array's vss straps (metal1 row
       straps 0.42 um wide, metal2 spines 0.6 um wide). The layout's geometry puts the unit sources
       5 to 23 mV above the cell's vss label, or 2 to 16 mV with both spines fed at their foot.
       With a gm/Id of 10.5 /V, against a reference outside the array the full-scale current falls
       by 12 to 19 %, past the 4 % row. The placement keeps half-to-half errors under 0.02 LSB, so
       INL is not the risk.
     - high
     - The spines are fed along their whole length, with an upper-metal vss mesh if needed, for a
       peak drop of at most 1.5 mV at full current. The bias's reference units sit inside the array
       at slots whose mean drop equals the array's within 0.2 mV. The drop map is calculated from
       the drawn geometry and the kit's sheet resistances.
     - That calculation, and array_current once the reference units share the array's ground.
     - the drawing of the two cores

R21 and R28 are carried by the drawing of the two cores and covered in the CI run of commit 040a828.
The two circuit faults now patch spice/switch_core.spice and layout/switch_core.tcl alike, build
with `make layout`, keep the switching core's LVS matching, and are caught for their own reason on
the drawn core: ramp_tracking read 12.96 LSB with half 4a's pair swapped, and mtpr 21.98 to 22.30 dB
with the stage 2 drivers clocked early. The current core's vss return was designed for the drop
limit, and layout/vss_drop.py, run by `make layout`, gives a peak of 0.621 mV at full current and
the reference units 0.057 mV below the array's mean (Corners and crossings, section Ground drop of
the current core), while array_current reads 3.984 to 3.989 mA with the reference units inside the
array.

R24 and R25 are carried by the assembly of the analog core and covered in the CI run of commit
18f23c2. The layout draws the schematic's four res_high_po segments a side (W 5.73, L 2.24) in one
row, a dummy, p n n p p n n p, and a dummy, and the rows of our own in signoff/flexcode_core.toml
read 49.91 ohm on each side at tt and p against n within 1e-5 % at every corner, on the extracted
segments. The analog core labels the thirty trim bits, iref, outp, outn and the supplies on its left
edge, which will face the macro's boundary, and only the selects and clk on its bottom edge, which
will face the coder. The trim wires leave the array's bottom edge on metal2 and run to the left edge
on their own metal3 tracks, each with one jog. LVS of the macro is still to come.
