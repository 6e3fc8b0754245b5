Corners and crossings
=====================

CI runs every row at the three corners of the specification. Before the corners count as closed,
each block's shortest bench also runs once at four crossings that the supply, temperature and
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

The blocks and their benches are the bias, source array and trim DACs (array_dc, with the half
nodes held at 0.8 V and the extracted array), the switch drivers and pairs (switch_tran) and the
coder in d_cosim (coder_cosim). The main corners come from
`signoff sim signoff/flexcode.toml array_dc switch_tran coder_cosim --corner tt,ss_cold,ff_hot`
and the crossings from `make crossings`, both on the design as committed with this file. No block
stopped working or missed a budget at any crossing, so no case was added to the rows.

Bias, array and trim DACs
-------------------------

The margins are the smallest drain-source voltage above saturation over the units, the stage 8
half sources and the bias reference. The budget is 0.1 V for both source and cascode. The trim
steps are in units of the nominal u/8, over the five steps where a bit turns on and every lower
bit turns off.

.. list-table::
   :header-rows: 1

   * - corner
     - source margin (V)
     - cascode margin (V)
     - array (mA)
     - iref pin (V)
     - trim steps (u/8)
   * - tt
     - 0.173
     - 0.281
     - 3.999
     - 0.761
     - 0.98 to 1.03
   * - ss_cold
     - 0.145
     - 0.408
     - 4.000
     - 0.804
     - 0.90 to 1.16
   * - ff_hot
     - 0.202
     - 0.144
     - 3.998
     - 0.718
     - 0.90 to 1.14
   * - ff_lowv_hot
     - 0.184
     - 0.163
     - 3.998
     - 0.718
     - 0.90 to 1.14
   * - ss_lowv_hot
     - 0.194
     - 0.178
     - 3.997
     - 0.755
     - 0.96 to 1.14
   * - ss_cold_lowrc
     - 0.145
     - 0.408
     - 4.000
     - 0.804
     - 0.90 to 1.16
   * - ff_hot_highrc
     - 0.202
     - 0.144
     - 3.998
     - 0.718
     - 0.90 to 1.14

The smallest cascode margin belongs to the bias reference cascode, whose drain sits on vb. The
array's own cascodes keep at least 0.22 V everywhere. The res and cap crossings give the same
figures as their main corners, because no resistor sets a level in these blocks any more.

Switch drivers and pairs
------------------------

Skew is the spread of the gate crossings of all sixteen halves on one falling clock edge, and the
delay runs from the falling clk edge at the macro pin to the last crossing. The budgets are 20 ps
and 0.6 ns (at ss_cold), and the latch must close within 0.3 ns of the rising edge at ff_hot.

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
     - 8.5
     - 0.369
     - 0.981
     - 31.6
     - yes
     - 0.198
     - 0.95
   * - ss_cold
     - 7.8
     - 0.541
     - 0.984
     - 23.8
     - yes
     - 0.319
     - 0.72
   * - ff_hot
     - 8.2
     - 0.294
     - 0.974
     - 37.3
     - yes
     - 0.165
     - 1.54
   * - ff_lowv_hot
     - 10.3
     - 0.380
     - 0.979
     - 28.4
     - yes
     - 0.213
     - 0.90
   * - ss_lowv_hot
     - 8.3
     - 0.512
     - 0.990
     - 28.7
     - yes
     - 0.280
     - 0.78
   * - ss_cold_lowrc
     - 7.8
     - 0.541
     - 0.984
     - 23.8
     - yes
     - 0.319
     - 0.72
   * - ff_hot_highrc
     - 8.2
     - 0.294
     - 0.974
     - 37.3
     - yes
     - 0.165
     - 1.54

The latch closes 0.319 ns after the rising edge at ss_cold. The 0.3 ns budget applies at ff_hot,
where the coder's selects move soonest, and the coder's slower clock to output at ss_cold leaves
the hold margin larger there. The block bench's loads are plain resistors and capacitors, so the
res and cap crossings match their main corners.

Coder
-----

The coder's d_cosim bench gave no mismatch at all seven corners, with the selects 1.065 ns after
the rising edge, which is the wrapper's output bridge delay and does not depend on the corner.
