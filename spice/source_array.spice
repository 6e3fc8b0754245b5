* FlexCode source array: 242 unit sources and two half sources, built from repeated instances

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

.subckt source_array vb vcas h1a h1b h2a h2b h3a h3b h4a h4b h5a h5b h6a h6b h7a h7b h8a h8b vss
* stages 1 to 3, trimmed
Xh1a vb vcas h1a vss units_62
Xh1b vb vcas h1b vss units_62
Xh2a vb vcas h2a vss units_30
Xh2b vb vcas h2b vss units_30
Xh3a vb vcas h3a vss units_14
Xh3b vb vcas h3b vss units_14

* stages 4 to 7
Xh4a vb vcas h4a vss units_8
Xh4b vb vcas h4b vss units_8
Xh5a vb vcas h5a vss units_4
Xh5b vb vcas h5b vss units_4
Xh6a vb vcas h6a vss units_2
Xh6b vb vcas h6b vss units_2
Xh7a vb vcas h7a vss unit_source
Xh7b vb vcas h7b vss unit_source

* stage 8, half-size cells
Xh8a vb vcas h8a vss half_source
Xh8b vb vcas h8b vss half_source
.ends source_array
