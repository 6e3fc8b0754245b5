Corners and crossings
=====================

CI runs every row at the three corners of the specification. Before the corners count as closed,
each block's shortest bench also runs once at five crossings that the supply, temperature and
passive ranges allow. `make crossings` runs them from benches/crossings.toml, which adds these
corners to the macro's configuration and is never run by CI.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - res and cap
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 105 C
     - low
   * - ff_lowv_hot
     - ff
     - 1.62 V
     - 105 C
     - low
   * - ss_lowv_hot
     - ss
     - 1.62 V
     - 105 C
     - high
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_highrc
     - ff
     - 1.98 V
     - 105 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low

The blocks and their benches are the current core (array_dc: the extracted source array with its
bias, reference units and trim DACs, every half node held at 0.8 V), the switching core of clock
buffer, drivers and pairs (switch_tran, on its extraction) and the coder in d_cosim (coder_cosim).
Each table below says which run its figures come from. The ff_cold crossing, where the latches close
soonest after the rising edge, was added after the review of the signed-off design (item R15). The
drawn switching core misses our own clock-to-switch budget at the slow corners and crossings, and its
hold margin at the fast ones is thin (see below). coder_cosim was not rerun for this step, since the
coder did not change.

Bias, array and trim DACs
-------------------------

The current core is drawn as one cell, so array_dc simulates its extraction: the eight reference
units inside the array, the rest of the bias and the six trim DACs at mid code, every half's drain at
0.8 V. The margins are the smallest drain-source voltage above saturation over the units, the stage 8
half sources and the bias reference units. The budget is 0.1 V for both source and cascode. The trim
steps are in units of the nominal u/8, over the five steps where a bit turns on and every lower
bit turns off. Because the core's vcas is inside the cell, the bench measures the trim steps on
separate trim DAC schematics fed from a schematic copy of the bias on the core's own iref line.

.. list-table::
   :header-rows: 1

   * - corner
     - source margin (V)
     - cascode margin (V)
     - array (mA)
     - iref pin (V)
     - trim steps (u/8)
   * - tt
     - 0.172
     - 0.282
     - 3.985
     - 0.761
     - 0.98 to 1.03
   * - ss_cold
     - 0.145
     - 0.408
     - 3.984
     - 0.804
     - 0.90 to 1.15
   * - ff_hot
     - 0.201
     - 0.144
     - 3.986
     - 0.718
     - 0.90 to 1.14
   * - ff_lowv_hot
     - 0.183
     - 0.163
     - 3.986
     - 0.718
     - 0.90 to 1.13
   * - ss_lowv_hot
     - 0.194
     - 0.178
     - 3.985
     - 0.755
     - 0.96 to 1.14
   * - ss_cold_lowrc
     - 0.145
     - 0.408
     - 3.984
     - 0.804
     - 0.90 to 1.15
   * - ff_hot_highrc
     - 0.201
     - 0.144
     - 3.986
     - 0.718
     - 0.90 to 1.14
   * - ff_cold
     - 0.151
     - 0.376
     - 3.985
     - 0.768
     - 0.80 to 1.03

The smallest cascode margin belongs to the bias reference cascode, whose drain sits on vb. The
array's own cascodes keep at least 0.22 V everywhere. The res and cap crossings give the same
figures as their main corners, because no resistor sets a level in these blocks any more. At ff_cold
the steps where bit 3 or bit 4 turns on (codes 7 to 8 and 15 to 16) are 0.80 of a nominal step. The
tester trims at 27 C and measures the steps it relies on, so this only moves the held codes'
currents with temperature, which the array current and INL rows cover at the corners.

The array figures above come from `signoff sim benches/crossings.toml array_dc --corner` with all
eight corners, run on the drawn current core of this step.

Ground drop of the current core
-------------------------------

The extraction holds capacitance only, so no bench sees the resistance of the vss straps (design
review, item R28). layout/vss_drop.py, which `make layout` runs after drawing the core, builds the
resistor network of the drawn vss return (the metal1 strap of every row, 1.31 um wide, the two 3 um
metal2 spines fed along their whole length, and the via fields up to a metal5 plate over the array)
with the sheet and via resistances of Magic's sky130A tech file, puts each unit's 15.625 uA on its
tap, and solves for every tap's rise above the metal5 plate's bottom edge, where the analog core will
join the macro's ground. With a gm/Id of about 10.5 /V, each millivolt costs about 1 % of a unit's
current.

.. list-table::
   :header-rows: 1

   * - figure
     - drawn core
     - limit
   * - peak drop at full current (mV)
     - 0.621
     - 1.5
   * - mean drop of the array's units (mV)
     - 0.500
     -
   * - mean drop of the eight reference units (mV)
     - 0.443
     - within 0.2 of the array's
   * - full-scale error from the reference units' shift
     - -0.060 %
     -
   * - worst half error from its mean drop (LSB)
     - 0.0012 (halves 1a and 1b)
     -

The reference units sit 0.057 mV lower than the array's mean, so the array carries 0.06 % less than
the mirror ratio asks, and the trimmed halves' own mean drops move their currents by at most
0.005 % against the array's mean.
Both are far inside the array current row and the INL budget, and the figures hold for a ground that
is fed at the plate's bottom edge.

In the analog core the plate's bottom edge is held by a metal5 band, 27.9 um tall, over the trim
channel, which runs 79 um on to the core's vss pin at its left edge. The same script, given
layout/flexcode_core.tcl as well (`make layout` writes build/layout/vss_drop_core.txt), adds the
band as a mesh held at the pin. The switching core's return joins the band at the pin, so it adds
nothing to the array's drop.

.. list-table::
   :header-rows: 1

   * - figure
     - fed from the analog core's vss pin
     - limit
   * - peak drop at full current (mV)
     - 1.020
     - 1.5
   * - mean drop of the array's units (mV)
     - 0.899
     -
   * - mean drop of the eight reference units (mV)
     - 0.842
     - within 0.2 of the array's
   * - full-scale error from the reference units' shift
     - -0.060 %
     -
   * - worst half error from its mean drop (LSB)
     - 0.0012 (halves 1a and 1b)
     -

The band adds 0.40 mV to every unit alike and a slope along the plate's edge that the reference
units' point-symmetric placement cancels, so the shift and the half errors are those of the plate
alone.

Switch drivers and pairs
------------------------

The switching core is drawn, and switch_tran simulates its extraction with the sixteen half currents
as ideal sources. Each half node carries a stand-in for the array's drains and trim DAC (measured on
the extracted array at tt with the node at 1.05 V) plus the bus estimate, and the outputs carry the
four res_high_po loads a side and 2.05 pF. Skew is the spread of the gate crossings of all sixteen
halves on one falling clock edge, and the delay runs from the falling clk edge at the core's pin to
the last crossing. Our own budgets are 20 ps and 0.6 ns at ss_cold (rows of signoff/switch_core.toml),
and the latch must close within 0.3 ns of the rising edge at ff_hot.

.. list-table::
   :header-rows: 1

   * - corner
     - skew (ps)
     - clock to switch (ns)
     - lowest crossing (of supply)
     - half 1a dip (mV)
     - latch holds
     - latch closes (ns)
     - power (mW)
   * - tt
     - 6.7
     - 0.372
     - 0.989
     - 12.7
     - yes
     - 0.242
     - 1.71
   * - ss_cold
     - 7.7
     - 0.572
     - 0.988
     - 8.2
     - yes
     - 0.418
     - 1.32
   * - ff_hot
     - 4.9
     - 0.289
     - 0.985
     - 15.9
     - yes
     - 0.188
     - 2.45
   * - ff_lowv_hot
     - 6.4
     - 0.383
     - 0.987
     - 12.3
     - yes
     - 0.261
     - 1.51
   * - ss_lowv_hot
     - 7.4
     - 0.539
     - 0.993
     - 11.3
     - yes
     - 0.361
     - 1.40
   * - ss_cold_lowrc
     - 7.7
     - 0.572
     - 0.988
     - 9.3
     - yes
     - 0.418
     - 1.32
   * - ff_hot_highrc
     - 4.9
     - 0.289
     - 0.985
     - 13.8
     - yes
     - 0.188
     - 2.45
   * - ff_cold
     - 5.6
     - 0.267
     - 0.982
     - 14.5
     - yes
     - 0.176
     - 2.04

The main corners come from `signoff sim signoff/switch_core.toml switch_tran --corner` (runs
build/signoff/helper-clock.tran_tt and helper-clock.tran_ff_hot) and, at ss_cold, from the CI run of
commit 18f23c2. The crossings come from `signoff sim benches/crossings.toml switch_tran --corner`
with the five crossings (run build/signoff/lead.switch_tran_x16), all on the drawn switching core
with its four buf_16. The clock to switch meets its 0.6 ns budget at every corner, 0.572 ns at
worst (ss_cold), against 0.687 to 0.718 ns with one buf_16 (doc/failures.rst, clock to switch,
fourth attempt). The skew meets its budget at every corner.

The hold budget assumes that the latches close within 0.3 ns of the rising edge where the coder's
selects move soonest. The kit's cells are fastest at ff, 1.95 V and -40 C (the flow's fast library
ff_n40C_1v95), and there the latches close 0.176 ns after the edge, which leaves 124 ps of the
0.3 ns budget. At ff_hot they close after 0.188 ns. The four buffers and the faster latches gained
about 0.1 ns here against the single buf_16 (0.269 ns at ff_cold). The latch closes 0.418 ns after
the edge at ss_cold, past the budget, but there the coder's selects move about three times later
than at the fast library (3.0 to 3.2 times on the routed select paths), so the hold margin is
larger.

Coder
-----

The coder's d_cosim bench gave no mismatch at all eight corners, in RSD mode and for a binary-mode
sample and the mode change after it, with the selects 1.065 ns after the rising edge, which is the
wrapper's output bridge delay and does not depend on the corner.

Static sweep at the skewed processes
------------------------------------

The trim, current and agreement benches solve one operating point per code, as a backward-Euler
step of 1 ms from the previous code. With the latches in that path, the agreement bench's sweep
over its 33 codes took 12 to 21 s at CI's corners but 2568 s at sf, 1.62 V and -40 C and 1734 s at
fs, 1.62 V and -40 C, where a latch that flips inside one step did not converge in ngspice's ten
iterations and the step was cut back 1471 and 1010 times. The sweep now runs on the analog core's
DC path, with each switch pair's gates at the rails that its open latch gives and the latches, select
buffers and clock buffer left out (Failures, section Latches flipping in every operating-point
step), and `make crossings` runs the agreement bench at the four skewed crossings below. Each row
is one run of the bench, and the CPU is the sweep's own, printed by the bench as "macro at 33
codes".

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - sweep before (s)
     - sweep now (s)
     - agreement (LSB)
     - dynamic difference (pV.s)
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - 14.3
     - 3.5
     - 0.0011
     - 0.83
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - 21.2
     - 3.0
     - 0.0015
     - 0.59
   * - ff_hot
     - ff
     - 1.98 V
     - 105 C
     - 12.3
     - 3.3
     - 0.0010
     - 0.66
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - 2568
     - 3.0
     - 0.0015
     - 1.30
   * - sf_hot
     - sf
     - 1.98 V
     - 105 C
     - 19.6
     - 2.5
     - 0.0009
     - 0.88
   * - fs_cold
     - fs
     - 1.62 V
     - -40 C
     - 1734
     - 3.6
     - 0.0016
     - 0.67
   * - fs_hot
     - fs
     - 1.98 V
     - 105 C
     - 23.5
     - 4.4
     - 0.0009
     - 0.77

The figures before come, at tt, ss_cold and ff_hot, from a CI run of commit 1e5a15e on this machine
(`bash .ci/run` on a clean clone), and at the skewed crossings from the same sweep deck run by hand
on that netlist with ngspice's own counters. The figures now come, at tt, ss_cold and ff_hot, from
the CI run of commit 06d23e4 and, at the skewed crossings, from `signoff sim benches/crossings.toml
agreement --corner sf_cold,sf_hot,fs_cold,fs_hot` on the same commit. res and cap are nominal at the
four skewed crossings. The sweep now costs 2.5 to 4.4 s at every corner. The trim bench, which
sweeps some 400 codes a draw, took 32.7 and 34.2 s of CPU for two draws at sf_cold against 32.4 and
30.0 s for two draws at tt in the same `signoff sim` run, and 21 to 40 s a draw in that CI run. The
agreement stays within 0.0016 LSB. The dynamic difference reaches 1.30 pV.s at sf_cold, where the
model's fixed switching charge follows the output level least (design review R26).

This section was not rerun on the drawn cores. The static sweep now takes the switch pairs from the
switching core's extraction, and its cost at CI's corners is in the README's bench times.
