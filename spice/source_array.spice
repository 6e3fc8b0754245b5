* FlexCode current core: 242 unit sources and two half sources from repeated instances, the bias with
* its eight reference units, and the six trim DACs

* groups of 2, 4, 8, 16 and 32 units
.subckt units_2 vb vcas d vss
X1 vb vcas d vss unit_source
X2 vb vcas d vss unit_source
.ends units_2

.subckt units_4 vb vcas d vss
X1 vb vcas d vss units_2
X2 vb vcas d vss units_2
.ends units_4

.subckt units_8 vb vcas d vss
X1 vb vcas d vss units_4
X2 vb vcas d vss units_4
.ends units_8

.subckt units_16 vb vcas d vss
X1 vb vcas d vss units_8
X2 vb vcas d vss units_8
.ends units_16

.subckt units_32 vb vcas d vss
X1 vb vcas d vss units_16
X2 vb vcas d vss units_16
.ends units_32

* Trimmed halves of stages 1 to 3 are 2u short of 2^(7-j) u, because their trim DAC
* supplies the other 2u at mid code.
.subckt units_62 vb vcas d vss
X32 vb vcas d vss units_32
X16 vb vcas d vss units_16
X8 vb vcas d vss units_8
X4 vb vcas d vss units_4
X2 vb vcas d vss units_2
.ends units_62

.subckt units_30 vb vcas d vss
X16 vb vcas d vss units_16
X8 vb vcas d vss units_8
X4 vb vcas d vss units_4
X2 vb vcas d vss units_2
.ends units_30

.subckt units_14 vb vcas d vss
X8 vb vcas d vss units_8
X4 vb vcas d vss units_4
X2 vb vcas d vss units_2
.ends units_14

* The gate line vb is the iref pin, the diode node of the eight reference units.
.subckt source_array iref
+ trim_1a4 trim_1a3 trim_1a2 trim_1a1 trim_1a0 trim_1b4 trim_1b3 trim_1b2 trim_1b1 trim_1b0
+ trim_2a4 trim_2a3 trim_2a2 trim_2a1 trim_2a0 trim_2b4 trim_2b3 trim_2b2 trim_2b1 trim_2b0
+ trim_3a4 trim_3a3 trim_3a2 trim_3a1 trim_3a0 trim_3b4 trim_3b3 trim_3b2 trim_3b1 trim_3b0
+ h1a h1b h2a h2b h3a h3b h4a h4b h5a h5b h6a h6b h7a h7b h8a h8b avdd vss

* bias: eight reference units as drawn in the array, then the level shift and decoupling
Xref1 iref vcas iref vss unit_source
Xref2 iref vcas iref vss unit_source
Xref3 iref vcas iref vss unit_source
Xref4 iref vcas iref vss unit_source
Xref5 iref vcas iref vss unit_source
Xref6 iref vcas iref vss unit_source
Xref7 iref vcas iref vss unit_source
Xref8 iref vcas iref vss unit_source
Xbias iref vcas avdd vss bias

* stages 1 to 3, trimmed
Xh1a iref vcas h1a vss units_62
Xh1b iref vcas h1b vss units_62
Xh2a iref vcas h2a vss units_30
Xh2b iref vcas h2b vss units_30
Xh3a iref vcas h3a vss units_14
Xh3b iref vcas h3b vss units_14

* stages 4 to 7
Xh4a iref vcas h4a vss units_8
Xh4b iref vcas h4b vss units_8
Xh5a iref vcas h5a vss units_4
Xh5b iref vcas h5b vss units_4
Xh6a iref vcas h6a vss units_2
Xh6b iref vcas h6b vss units_2
Xh7a iref vcas h7a vss unit_source
Xh7b iref vcas h7b vss unit_source

* stage 8, half-size cells
Xh8a iref vcas h8a vss half_source
Xh8b iref vcas h8b vss half_source

* trim DACs, one on each half of stages 1 to 3
Xtrim_1a trim_1a4 trim_1a3 trim_1a2 trim_1a1 trim_1a0 iref vcas h1a avdd vss trim_dac
Xtrim_1b trim_1b4 trim_1b3 trim_1b2 trim_1b1 trim_1b0 iref vcas h1b avdd vss trim_dac
Xtrim_2a trim_2a4 trim_2a3 trim_2a2 trim_2a1 trim_2a0 iref vcas h2a avdd vss trim_dac
Xtrim_2b trim_2b4 trim_2b3 trim_2b2 trim_2b1 trim_2b0 iref vcas h2b avdd vss trim_dac
Xtrim_3a trim_3a4 trim_3a3 trim_3a2 trim_3a1 trim_3a0 iref vcas h3a avdd vss trim_dac
Xtrim_3b trim_3b4 trim_3b3 trim_3b2 trim_3b1 trim_3b0 iref vcas h3b avdd vss trim_dac
.ends source_array
