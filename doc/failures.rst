Design failures
===============

Each failure met while building FlexCode, with its cause and its fix.

Coder in d_cosim stepped twice on each clock edge
-------------------------------------------------
The adc_bridge gives x between its two thresholds, and both 0 to x and x to 1 are rising edges in
Verilog, so every code came out one cycle early (the coder_cosim bench read 11 mismatches and a
clock-to-select delay of -8.9 ns). The wrapper now counts clk and rst_n as high only when they are a
clean 1. tests/test_coder.py drives x inside every clock edge and fails on the raw wrapper.

Power-up reset missed in d_cosim
--------------------------------
rst_n is already 0 at time 0, so the register block never saw it fall and the selects stayed at 0
until the first clock edge. The wrapper delays rst_n by 1 ps, and the selects of code 128 now appear
at 1.05 ns.

Icarus dump cut short
---------------------
$finish printed a line after the dump's END marker, so the test read the dump as garbled. The dump
testbench ends with $finish(0), and it drives rst_n from 1 to 0 at 1 ns so that its reset is seen.

ngspice waits for ever on a missing d_cosim program
----------------------------------------------------
Run by hand without build/coder/coder_cosim.vvp, ngspice sat idle for more than ten minutes. Every
bench that needs the coder depends on `make coder`, and the sign-off tool refuses a missing
sim_args file at once.

Trim bit 4 off by 7.5 % as one wide device
-------------------------------------------
A single W=8.26 L=1 source gave 34.7 uA instead of 32.3 uA, because it fell into another model bin,
and with nf=2 the operating point failed on a negative Eta0. Bit 4 is now two copies of the
bit 3 source.

Narrow trim sources read 12 % low
---------------------------------
At L=1, widths of 0.52 and 1.03 um came out 12 to 13 % low, and current against width is uneven
below about 0.65 um. Bit 0 is now W=1 L=2.16 and the other widths were set from a sweep at tt.
The bits still drift by up to 13 % at ss and ff, though the steps stay monotonic.

Half source 5 % low
-------------------
The stage 8 half source at half the unit width (W=2) gave 7.42 uA from the narrow-width effect.
It is W=2.1.

Two ports on one bias node
--------------------------
iref and vb are the same node in the bias, since the mirror's diode-connected reference units sink
the reference current at vb, but xschem can't give one net two pins. A metal resistor that carries
the reference current (res_generic_m1, W=1 L=1) joins them.

Trim made linearity worse on three draws
----------------------------------------
The first routine measured once at mid code and wrote codes from the nominal trim step, but mid code
was bit 4 alone and the 16 to 15 step drifted from 0.98 of a step at tt to 1.47 at ss_cold. Three of
21 draws came out worse than untrimmed. Bits 3 and 4 are now unit-geometry sources, so mid code is
exactly two units, and a second tester pass measures each half at its written code and both
neighbours and corrects from the measured steps.

Every point of the dc sweep cost a cold operating point
-------------------------------------------------------
ngspice's dc sweep here takes as many Newton iterations for each point as a cold operating point,
even for a lone inverter (8 a point) and even when nothing changes, so the whole macro cost 40
iterations a code. The static benches now play their codes as backward-Euler steps of 1 ms, each
starting from the previous code's solution, at about 25 iterations a code. A cold operating point at
code 255 is compared with the swept level in every run and agreed within 0.001 uV.

Unit source 43 mV above saturation at ff_hot
--------------------------------------------
vcas was vb plus iref across a res_high_po, which falls at low res while vdsat rises when hot. vcas
now comes from a stack of four unit cascodes fed about 3u through a PMOS mirror, so the shift tracks
the devices. The worst margin over every corner, crossing and supply and temperature point is
0.136 V.

Four-high trim stacks pushed the operating point into gmin stepping
--------------------------------------------------------------------
Trim bits made of four L=1 devices in series took 165 iterations with gmin stepping in array_dc once
combined with the new bias, against 13 before. Stacks are now at most two devices high, and the
solve takes 16 iterations.

Stacked trim bits read low
--------------------------
Two L=1 devices in series carry 8 % under half of one device, and four carry 12 % under a quarter.
Bit 1 is two W=2.27 L=1 devices and bit 0 two W=2.1 L=2.5 devices.

Margin probes lost in the extracted array
-----------------------------------------
The extracted source_array renumbers its devices, so array_dc's @m probes of the array's units voided
the run. The margins are now read on the trim DACs' unit and half cells and the bias reference,
which sit on the same vb, vcas and drain level and matched the schematic array within 0.3 uV at all
seven corners.

Silent probe in an ngspice loop
-------------------------------
Inside a foreach, `let m = @m.$dev.msky130_fd_pr__nfet_01v8[vds]` gives no value and no error, so a
margin would have stayed at its initial value. Writing `@m.{$dev}` works.

Stage 1 driver 64 ps late
-------------------------
The large and small drivers were sized apart, and the gate crossing followed the rising gate, whose
edge grows with the pair's width. The small driver is now the large one scaled by 0.8, and the
latch's clocked pull-up was widened so the rising gate is up before the other starts to fall. The
crossing then follows the start of the falling gate, which barely depends on load, and the skew is
7.8 ps at ss_cold.

Clock to switch 0.74 ns at ss_cold
----------------------------------
clkbuf_8 took 0.30 ns and gave the latches a slow edge, and q then rose through a narrow clocked
PMOS into a wide predriver. The clock buffer is now buf_16 (0.20 ns), and the latch and predriver
were resized, for 0.54 ns.

Gate crossing read low with a 50 ps step
----------------------------------------
switch_tran reported crossings at 0.84 to 0.90 of the supply, because the crossing lies on the steep
top of the rising gate and interpolation over 50 ps steps read it low. A 2 ps run gave 0.92 to 0.98.
The bench now runs at 10 ps, which agrees with 2 ps within 0.001 of the supply.

Gates crossed low with a stronger pull-down
-------------------------------------------
While sizing, a 12 um output NMOS with a 10 um predriver PMOS let the falling gate overtake the
rising one. Both switches were off at the crossing and half 1a's node dipped 257 mV. The wide
clocked pull-up keeps the rising gate ahead, and switch_tran prints cross_min_frac.

Command benches missing the new clock buffer
--------------------------------------------
With buf_16 in the macro, the command benches stopped at once with an unknown subcircuit, because
each lists the cells that it simulates. Their lists now name buf_16 in place of clkbuf_8.

Port labels on the wrong names
------------------------------
The layout script labelled the half buses with the table's names (1a) instead of the port names
(h1a), so LVS found ports with no label. The buses are labelled h1a to h8b.

Via2 wider than its track
-------------------------
0.28 um via2 cuts on 0.26 um metal2 tracks gave 928 errors in Magic's full rules. The tracks are
0.28 um wide.

Cells placed 0.15 um off the grid
---------------------------------
Magic's getcell places a cell by its bounding box, which started 0.15 um above the origin, so every
instance landed 0.15 um low. The cells carry a FIXED_BBOX property.

Bench blocks held the array's row on the schematic
--------------------------------------------------
Listed as cells with no layout, the bias and trim DAC of the array bench made the sign-off tool judge
the locked row on the schematic. The bench includes them as plain subcircuits that `make layout`
writes from their netlists, so the row is held on the extracted array, and the tool notes the 59
devices that are in no layout.

Switching areas moved with the time step
----------------------------------------
The model bench reads each half's switching from the areas of its two moves. With a 0.5 ns step
ceiling the down move of half 1a read 815.7 fC against 792.5 fC at 0.1 ns, and the small halves'
glitch charge changed sign, because the trapezoid rule had too few points on the settling tail. The
run uses 0.2 ns, which agrees with 0.1 ns within 4 fC on half 1a and within 1.5 fC on the glitch
charge of every half, for 7.1 s of CPU against 7.6 s. These figures come from the switching run
alone at tt with no mismatch, at the three ceilings, while the model bench was built. That run was
in the whole macro and has since been replaced by the switching core's own run (below).

Each code step costs some twenty Newton iterations
--------------------------------------------------
In sweeps of the macro with sense sources at tt with no mismatch, run while the model bench was built, the 20
tester codes took 641 iterations, but the same 20 steps with the code held took 94.
So the cost of a code step is the selects flipping through the buffer, latch and driver chain, one
stage after another, and neither the tolerances (reltol 1e-2, vntol 1e-4, abstol 1e-9), itl4, rshunt
nor device bypass changed the count by more than a tenth. The static benches keep one step a code.

RSD gain short of its 6 dB stretch
----------------------------------
RSD and binary coding give the same codes to the same halves, so both records carry the same
8-bit quantization noise, 45.5 dB below the carriers with ideal halves. The gain can only come from
error power that binary coding adds on top of that floor, and 6 dB would need binary's extra error
to be three times the quantization noise. Three runs in the CI run of commit bf3aacd, each over the
same 30 draws, show how far off that is. With the trimmed halves and their measured switching, the
gain was -0.31 to 0.70 dB. With the switching terms left out, it was -0.36 to 0.75 dB, so the
switching adds almost nothing. With every trim DAC back at mid code it was -0.58 to 1.89 dB, where
RSD itself fell to 44.4 dB at worst. A coarser array or slower switches would raise the gain only by
making binary coding worse, and the row stays unmet with its best figure, 0.70 dB (ff_hot sample 3).
With MTPR read at the worst empty carrier of 64 averaged symbols, the CI run of commit 7a4ecca gave
-0.35 to 0.59 dB over its 30 draws, on a quantization floor of 43.66 dB with ideal halves.

Glitch charge depended on the side a half was parked on
--------------------------------------------------------
The first switching run of the core alone moved each half out of a balanced array and back, so the
output moved with it. A half node follows its drain a little, and its capacitance then added a
charge whose sign depended on the output the half was parked on: at tt half 1a read +2.26 fC and
half 1b -2.54 fC. Moving every a half to outn while every b half moves to outp, and back, keeps the
outputs at their level, so each half moves between two drains at the same level, and the stage 1
charges read -0.08 and -0.15 fC.

Switching run of the core took most of a model draw
---------------------------------------------------
With one half moving in each 8 ns cycle, 41 cycles, the switching core's run cost 22.9 s of a 27.5 s
draw at tt, and 60 draws a CI run would have cost some 28 CPU minutes. A 0 V source between each
pair and each output gives every half's current on its own, so all sixteen halves move in the two
crossing cycles, and a third cycle steps the output for the common delay. The run now costs about
4 s, and ceilings of 1 ns and 0.2 ns give areas within 0.01 fC and the common delay within 1 ps.

A planted latch fault broke the tester's drain levels
-----------------------------------------------------
With the stage 2 latches open while clk is high, an operating point with clk low leaves them in no
defined state. The drain levels read there put the array's half currents below zero, and the model
stopped. The levels at the tester's conditions now come from a 3 ns transient after the first
rising clock edge.

Node capacitance from one ac run a node
---------------------------------------
The half nodes' capacitance was first read with sixteen ac runs, one node driven at a time, which
cost 6.9 s, because ngspice solves an operating point for each. Driving the a halves together and
then the b halves takes two runs, 0.4 s, and agrees within 4 %.

Binary pin not timed
--------------------
The SDC listed only code and rst_n as data inputs, so the new pin's path to its register had no
input delay. binary is now in the list, with 0.67 ns of hold slack at ff_n40C_1v95.

Hold at ff_n40C_1v95 out of reach of the stock repair
-----------------------------------------------------
With the fast library moved to ff_n40C_1v95, hold stayed at -0.022 ns, because the hold buffer
that the stock repair picks is dlygate4sd3_1, whose slow delay is larger than the selects' setup
slack. One buf_1 ahead of each select's port buffer, placed after the clock tree, brought hold to
+22 ps with setup at +60 ps or more.

Repair after global routing undid the hold fix
----------------------------------------------
The repair after global routing works from a wire estimate that read up to 0.22 ns less setup slack
on the selects than the extracted SPEF. It upsized seven port buffers to fix setup misses that the
SPEF does not have, and hold fell to -0.18 ns. The flow skips that repair, the select buffers are
dont_touch, and the flow bench times the routed result on its SPEF.

Port buffers left unpowered in the coder's netlist
--------------------------------------------------
The flow's last global_connect skips dont_touch cells, so the select port buffers, their new hold
buffers and the clock tree's dummy load came out of write_cdl with open supply pins. The power deck
then simulated a coder whose selects never switched, and read 0.31 mW from dvdd against 1.25 mW,
well inside the power row. The flow connects every cell before it marks the buffers, flow/run.sh
stops on any cell without both supplies, and the power bench now fails unless the output swings
full scale every cycle.

insert_buffer crashed without names
-----------------------------------
OpenROAD's insert_buffer without -buffer_name and -net_name stopped with signal 11. The flow names
both.

Icarus padded a string in $display
----------------------------------
A conditional string inside $display ("binary" or "rsd") printed as a padded vector, and the coder
bench's strict parser rejected the line. The mode name is assigned to a string variable first.


Latches flipping in every operating-point step
----------------------------------------------
The static sweeps (trim, current, agreement and the tester's trim ahead of every clocked bench)
cost 24.6 Newton iterations a code at tt, 14.5 ms each, and a sweep of 64 codes in which nothing
changes cost 2 a code, so the work was in the codes' changes. With each switch pair's gates driven
at the rails by ideal sources the count fell to 12 a code. A latch that flips inside a 1 ms
backward-Euler step has no capacitance to guide it, so Newton walks its regenerative loop from the
previous state, and at sf or fs with 1.62 V and -40 C it did not converge within ten iterations, so
ngspice cut the step back again and again (1471 rejected steps in a 42-point sweep at sf_cold, 2568 s
against 12.9 s at tt).

The static sweeps now run on flexcode_static, built from flexcode_core and switch_core at deck
time: bias, array, trim DACs, loads and switch pairs, with each pair's gp following its select and
gn the complement. A first cut kept the select buffers, clock buffer and latches in place, idle,
because the kit draws mismatch in instance order and leaving them out moves every draw. Over two
draws at each of tt, ss_cold and ff_hot that cut left the trim codes and the trimmed INL and DNL
unchanged in the printed digits, the derived untrimmed INL and DNL within 0.0003 LSB and the
levels within 0.56 uV, which shows that the static core reads the same levels as the latched
netlist on the same draw. The final core leaves the idle cells out, since they carry no current at
DC and cost a third of each iteration, so the trim, current and agreement benches read new draws
of the same distribution (INL of tt sample 1 went from 0.2183 to 0.0958 LSB). The clocked benches
keep the latches. They and the agreement bench run without mismatch, so the tester's trim on the
static core sees the same devices as their clocked netlist.
In the CI run of commit 06d23e4 a trim draw took 21 to 40 s of CPU, against 91 to 183 s of wall
time a draw, eight runs at a time, in a CI run of commit 1e5a15e on the same machine.

ngspice's device bypass would save a quarter more, but with it the cold operating point of the
current bench at ff_hot, 1.98 V and -40 C settled in a false state with 86.2 mA in the array
against 4.008 mA without it, and CI failed on array_current. No static sweep uses bypass.

Selects one Newton iteration a link late
----------------------------------------
The static sweeps set each select from a chain of sources: the sequence position from time, the code
from the position through a flat table, and the select from the code through another. A flat
table's slope is zero, so Newton's first iteration at a new code kept the old code and the second
the old selects, and the pair gates moved only in the third. Each select is now one source on time
and the sweep's start position. On the trim bench's tester passes and 256-code sweep at tt, sample
1, the Newton iterations went from 4898 to 4254 and the CPU of the 256-code sweep from 22.2 to 18.2 s,
with every level within 0.0001 uV of the chained sources.

First code of a sweep short of convergence
------------------------------------------
On the static core, code 1 of the 0 to 255 sweep at ff_hot read 3.75 uV (0.0024 LSB) away from a
cold operating point at the same code, while every other code agreed within 0.1 uV. Each sweep is
a new transient, and its first step predicts the devices' voltages from the initial operating point
alone, so Newton stopped inside its tolerance but short of the point. The first position is now
held for one more step, which costs two iterations, and code 1 agrees within 0.01 uV.

Device bypass moved the glitch areas
------------------------------------
With `.options bypass=1` the glitch bench at tt took 255 s of CPU against 395 s, but the worst
area went from 1.18 to 1.26 pV.s, the binary area from 1.03 to 1.36 pV.s and the step's settling
from 1.14 to 1.24 ns. The clocked runs keep ngspice's default, bypass off.

Glitch areas need ngspice's trtol of 1
--------------------------------------
Setting xtrtol back toward ngspice's default would cut the glitch bench's CPU at tt from 239 to 183 s
(xtrtol 3) or 145 s (xtrtol 7), with 26471 or 20108 Newton iterations against 35452. The worst area
moved by 0.013 and 0.009 pV.s, but single transitions moved by up to 0.051 and 0.208 pV.s against
trtol 1, whose areas stayed within 0.005 pV.s of a run at reltol 1e-4 and a 20 ps ceiling. The
glitch, binary glitch and agreement benches keep trtol 1.

Clocked runs stepped at 0.1 ns through flat stretches
-----------------------------------------------------
A .tran with a tstep of 0.1 or 0.2 ns caps every step there, although the output is flat for most
of each 10 ns cycle. The truncation error sets the step through the edges, so the clocked runs now
give a ceiling of 1 ns and keep only the vectors they write. ngspice lowers trtol from 7 to 1 in a
deck with XSPICE devices, and the glitch areas need that (with 7 they moved by up to 0.05 pV.s
against a run at reltol 1e-4 with a 20 ps ceiling). The ramp, binary ramp and sine read only
settled windows, so they set xtrtol back to 7, but with a 1 ns ceiling the sine at tt read 0.0619
against 0.0574 LSB, because its 1 ns windows average a tail that is still moving. They take a
0.5 ns ceiling, and read 0.0573 LSB. The step bench keeps 0.1 ns, since it reads the settling time
between points of the tail.

Binary pin not proven on transistors
------------------------------------
Both codings settle to the same sum, so with the macro's binary pin tied to vss the binary ramp and
the binary glitch impulse still passed, and the only binary fault was in the RTL. A short deck plays
binary 127, 128, 127 and reads the largest excursion of v_d outside the band between the settled
levels before and after each step (design review R18). At tt it reads 5.19 mV with the pin working
and 0.82 mV with the pin tied to vss, where only the stage 8 halves move. A row of our own holds it
at 2.0 mV or more, and a planted fault ties the pin to vss.

Half-node capacitance read at 0.8 V
-----------------------------------
The model read the half nodes' capacitance before the switching core gave their levels (about
1.05 V at tt and 1.31 V at ff_hot, design review R19). A short run of the switching core now reads
the levels first, the capacitance is read there, and the full switching run must reproduce the
levels within 0.1 mV. Half 1a's node went from 623.0 to 610.9 fF at tt and from 605.5 to 582.3 fF
at ff_hot, q_h moved by at most 0.055 fC, either way, and MTPR was unchanged to three decimals on
two draws at each corner. A model draw costs about 2.6 s more.

Bias contacts drawn on no layer
-------------------------------
The first cut of the current core's bias row painted every finger contact as the layer nc, which
Magic's sky130A tech file does not have. Magic printed only "Unrecognized layer" and drew none of
them. The script now paints ndc and pdc.

Trim DAC switches out of tap reach
----------------------------------
The trim DACs' switch NMOS sat between two wide n-wells, so Magic's latch-up rule (LU.2) found no
p-tap within reach. Each switch slice now carries its own substrate tap. KLayout then flagged a
narrow p+ implant strip between that tap and the vcas-well PMOS (psdm.2, 30 places), so the tap was
shortened and moved 0.2 um away.

Via enclosures in the bias row
------------------------------
Several via1 in the bias row had less metal1 and metal2 around them than the rules ask, and the via1
on the 0.4 um bias straps were too narrow. The pads were enlarged and the wire ends extended.

Switching core's first DRC run
------------------------------
The first build of the drawn switching core failed Magic's rules in three ways. Metal strips ended at
the centre of their via1 or via2 and lacked the 0.03 or 0.045 um overlap along the strip, so stubs
now start 0.03 um past the via and the clock tree's verticals run 0.2 um past each level. The poly
bar under the gate contacts overlapped them by 0.065 um against licon.8a's 0.08, so the bar is 0.34
um wide. The nwell missed the nwell tap row's 0.18 um enclosure at the core's two ends and now runs
0.3 um past both.

Array extraction in make layout broke the layout faults
-------------------------------------------------------
The switching core's bench includes the array's extraction, written by `signoff extract`. That
command exits 1 and writes nothing when LVS does not match, so with the rule in `make layout` every
layout fault's build failed, which signoff counts as no catch. The rule hangs on `make all` instead,
and the layout faults' builds draw the cells alone.

switch_tran on the extraction
-----------------------------
The bench probed the latches' clkb as xcore.xdrv_1a.clkb, a name that only the schematic has. The
flat extraction calls that net xdrv_1a_clkb, so the bench probes that. Its half nodes also carried
the old estimates (200 fF on stage 1, 20 to 40 fF elsewhere), while the array's extraction gives
602 to 612 fF on a stage 1 half. The stand-ins are now measured by an AC run of the extracted array
at tt with the node at 1.05 V, plus the bus estimate (665 down to 80 fF).

Model levels compared below the solver's tolerance
--------------------------------------------------
The model reads the half nodes' levels from a short run and requires the full switching run to give
them within 0.1 mV. With the stage 2 drivers clocked through an inverter (the planted fault), those
latches hold while clk is low, have no defined state in the operating point, and resolve on the first
rising edge, so half 2b moves in both runs. On the extracted switching core the two runs, which carry
different node capacitance and take different time steps, read it 0.12 to 0.18 mV apart 2 ns and more
after the edge, wiggling by about 0.1 mV in each (tt sample 6 of the CI run of commit 27032e9), and 5
to 16 of the fault's 30 model runs stopped with an error instead of failing MTPR. Two transients agree
only to ngspice's reltol of 1e-3 once a node has moved, about 1 mV at 1.05 V, and the node capacitance
moves by less than 0.01 % a millivolt, so the levels must now agree within 1 mV. Both runs also read
them at the end of the idle first clock-high phase, 4.5 to 5 ns after the edge, instead of 2.5 to 3 ns.

Tall driver rows out of tap reach
---------------------------------
Raising the switching core's PMOS row to 16 um for the larger latch devices put the PMOS diffusion at
the channel edge about 16.5 um from the n-tap on the dvdd rail, past the 15 um of LU.3 (420 errors in
Magic). A second n-tap row now runs on the channel side of the PMOS row, under the extended nwell and
joined to the dvdd straps at both ends. It costs about 0.9 um of height in the same 24.5 um slots.

Clock to switch on the drawn switching core
-------------------------------------------
On the schematic with estimated wires, switch_tran read a skew of 9.1 ps and a clock-to-switch time
of 0.516 ns at ss_cold. The first extraction read 23.6 ps and 0.746 ns against our own budgets of
20 ps and 0.6 ns. The clock tree adds about 87 ps (clk_drv carries 177 fF of wire against the 40 fF
estimate) and the drivers' inner wiring about 125 ps, most of it on the latch nodes q and qb, which
coupled to nets moving the other way. The large stage 1 driver crossed about 21 ps ahead of the
small ones, which set the skew. Three attempts followed, each read by switch_tran at ss_cold on the
extracted core.

1. The driver channel's track order was changed so that q sits beside the static d and db tracks,
   away from qb and clk. Its coupling to qb fell from 2.09 to 1.16 fF and clk_drv's wire from 177 to
   165 fF. Skew 23.4 ps, clock to switch 0.739 ns.
2. The latch devices, the clkb inverter and the inverters after the latch were sized for the
   extracted wiring (the small driver kept at 0.8 of the large one), drawn in taller rows. Skew
   17.7 ps, which meets its budget, and clock to switch 0.718 ns, with the gates crossing at 0.996
   of the supply and the latch closing 0.289 ns after the rising edge at ff_hot (budget 0.3 ns). The
   larger clock-side gates put clk_drv back at 177 fF, so the buffer lost 13 to 15 ps of the gain.
3. Scaling the latch's data devices three times and its clocked PMOS twice, tried on a copy of the
   extracted netlist, read 0.688 ns, since clk_drv slowed again by as much as the latch gained.
   Speeding only the clkb side (the clkb inverter, the n-side latch and the PMOS after it) flipped the
   gate crossing low (0.005 V on half 2a), because the falling gate then led the rising one.

With every driver's inner wiring removed from the extraction, the same deck still read 0.587 ns, and
the H tree's 192.3 um path is close to the shortest that reaches sixteen latches 24.5 um apart along
a 399 um row with equal length. So 0.6 ns is out of reach with one buf_16 driving the latches' own
clock inputs. The row stayed pending at 0.718 ns, the second attempt, until the fourth attempt
below changed the clock buffer itself.

Landing vias with no cut
------------------------
The first LVS of flexcode_core found every half node split in two: the array's half buses and the
pairs' rails were separate nets. Each drop's via3 at the landing was drawn 0.30 um tall, below the
0.32 um that Magic needs for one via3 cut with its border, so the GDS held the metal3 and metal4 pads
and no cut between them. The landing via3 is now 0.40 um tall, like the one on the bus, and LVS
matches.

Drop check handed the current core's GDS
----------------------------------------
The current core's drop rule passed all its prerequisites to vss_drop.py, which ignored the GDS
after the script. Once the script took a second argument (the analog core's script, for the core's
own drop map), it tried to read the GDS as Tcl and stopped, and the bus-swap fault's `make layout`
failed before its LVS could run. The rule now names its arguments.

Clock to switch, fourth attempt
-------------------------------
With the analog core to be assembled, the row was taken up again. At ss_cold one buf_16 took 285 ps
from the pin to its output into the tree and the latches' clock gates, and about 130 to 160 ps of
that is its first stage, whose PMOS is the kit's hvt device and can't be made faster. Four buf_16 now
drive the tree in parallel from a metal3 bar that is symmetric about the centre (the script stops if
their outputs are not mirrored), and the latch's clocked devices, the clkb inverter and the NMOS data
devices under them were doubled on both sides, so the rising gate still leads. switch_tran reads
0.572 ns at ss_cold against 0.6 ns, skew 7.7 ps, the gates crossing at 0.985 of the supply or
higher, and the latch closing 0.188 ns after the rising edge at ff_hot. Two, three and four buffers
alone gave 0.646, 0.628 and 0.623 ns on copies of the extraction, and a larger predriver PMOS gave
0.552 ns but pulled the crossing down to 0.971, so it was not kept. A second level of buffers would
add a second hvt stage of about 130 ps.

Via2 at the new clock root
--------------------------
The first drawing of the four buffers' output bar left the tree's first metal2 stub 0.02 um short of
the via at the bar, which broke Magic's via2.4a and KLayout's via2.5. The root now has its own
metal2 pad 0.2 um round the bar.

Extracted loads under the generator's model name
------------------------------------------------
Magic writes the 5.73 um loads as sky130_fd_pr__res_high_po_5p73 with only l, while the static core
of the trim, current and agreement benches reads each load's current at xload_*.rbody. The flat
static core now finds the four loads of each side and writes them as res_high_po with w=5.73, the
device that the kit's 5p73 subcircuit itself holds, and stops unless it finds four a side.

Settling at ss_cold past the margin
-----------------------------------
The first drawing ran metal4 over the whole length of outp and outn for current density, and the
extraction put 242 and 244 fF of wiring on them. core_step read 1.519 ns at ss_cold, past our
margin of 1.5 ns, with the clock-to-switch time at 0.573 ns and 6.2 RC at 0.869 ns. Only the stretch
from the loads to the stage 1 pairs carries more than 3 mA, and 1 um of metal3 takes 3.8 mA at
105 C, so the overlay now stops at the end of the first slot. The wiring fell to 194 and 196 fF and the
settling to 1.491 ns.
