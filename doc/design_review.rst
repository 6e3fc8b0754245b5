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
       and glitch rows run at ss_cold. Open: the crossing runs outside CI (doc/corners.rst) come later.
   * - R2
     - A latch that closes late lets the next select through, and half 1a moves about 5 ns early at
       63/64 (about 450 pV.s) while every settled sample looks right.
     - high
     - The drivers are single latches, open while clk is low, that close within 0.3 ns of the rising
       edge at ff_hot. The coder's selects must not change until 0.8 ns after that edge.
     - The switch_tran bench checks that a select moving 0.8 ns after the rising edge is not passed.
       Clocked records are read in two windows (R3). Open: coder_hold_slack and coder_setup_slack
       come with the OpenROAD flow of the coder and its SDC.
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
     - The [[fault]] entry for half 4a, which must fail ramp_tracking. Open: the stage 2 edge fault
       comes with the error model, since it must move MTPR.
   * - R5
     - The model's delay term had the wrong sign and half the size, so skew error power read 6 dB
       low and model_agreement, which compares settled values, could not see it.
     - medium
     - A_h[n] = -(s_h[n] - s_h[n-1]) I_h d_h + abs(s_h[n] - s_h[n-1]) / 2 q_h.
     - Open: a model test in which one late half gives exactly -2 I_h d_h comes with the error model.
   * - R6
     - A 256-code transient takes 250 to 470 s a sample, and CI would run 37 to 40 minutes on
       8 cores.
     - high
     - The trim, current and agreement benches solve one operating point per code, with clk held low
       and the selects held through the kit buffers, in one ngspice session a sample.
     - The trim and current benches, whose times are recorded in each closing note. Open: one trim
       sample took about 350 s of CPU in the first cut against 150 s, so the row stays in the
       pending list.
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
     - glitch_impulse at ss_cold (4.77 pV.s in the first cut) and step.delay_ns (0.85 ns). Open: the
       switch_tran bench gives 0.74 ns from clock to switch at ss_cold against the 0.6 ns budget, and
       64 ps of driver skew against 20 ps.
