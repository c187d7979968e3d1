Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures name the run that gave
them. A block run is a scratch deck of one block at one corner, kept out of the repository. A bench run is
``signoff sim signoff/glov.toml BENCH --corner CORNER`` on the whole circuit, schematic.

Summing amplifier in triode at ff, 125 C
----------------------------------------

The first summing amplifier was a plain two-stage Miller amplifier with an NMOS mirror load. In block runs at ff, 125 C a device
of its first stage left saturation, and the gain fell below the 90 dB of the budget. It is now a folded cascode first stage with a class-A output stage,
compensated from the folding node to VREF (7.2 pF). It is still a two-stage Miller amplifier with a PMOS input pair.
Block runs gave 116 to 119 dB of gain and 83 to 90 degrees of phase margin with the real network and 10 pF.

Switch leakage into the ladders at 125 C
----------------------------------------

With the ladder switches in the common p-substrate, their junctions leaked into the ladder nodes at 125 C and VREF
rose by 3.5 mV near the hot end of the temperature sweep at tt. The switches were then put in an isolated p-well tied
to the diode end (MA) of their ladder. That well is the ladder's highest node, since the network draws current from
the diode towards INN, so the junctions below it were forward biased by up to 80 mV in the A2 ladder. Their current
at 125 C depended on the code and reached INN, which made the coarse steps described below. The well now sits on
the network end (MB), the ladder's lowest node, with its deep n-well on MA. Every junction is then reverse biased by
no more than the ladder's drop, and what leaks stays inside the ladder.

The kit's model of the well's own junctions (``diode_pw2dn``) stalls the transient: the first 3 us of power-up at tt
took 2879 time points with it and 101 without. Those junctions are left out of the ladder netlist.

R1/R0 ratio and the branch TC
-----------------------------

The hand fit set R1/R0 to 16.3 for a zero-TC branch. It left out the head resistance of the short R1 units and the
PNP's VAR and TNF terms. Block sweeps of the core over -40 to 125 C put the flattest branch current at R1/R0 = 15
for 0.35 um wide units. Those units were later widened for matching (see the R1 strings below), and the ratio
became 16 from a hand estimate. The branch bench at tt gives 19.70, 19.94 and 19.79 uA at -40, 25 and 125 C.

res_xhigh_po in the core
------------------------

The G2 filter in the core first used two 1 MOhm ``res_xhigh_po`` resistors to save area. The line bench at 125 C then
found a false operating point near 1e179 V. Both are now ``res_high_po`` (l = 1004 um each).

Positive loop through the core amplifier's output stage
-------------------------------------------------------

The core amplifier's second-stage load first took its gate from PG directly. That closed a positive loop around the output stage
and cost about 35 degrees of the core loop's margin in block runs. The load's gate now sees PG through a 10 kHz
low-pass (2 MOhm and a 7 pF MOS capacitor to VDD). A switch bypasses the filter while the start-up is active, since
the filter would otherwise hold the output stage off for tens of microseconds.

Core loop probe
---------------

The first core loop bench broke the loop at PG, between the core and the mirror legs. The local loop through the core
amplifier's output stage does not pass that point, and the return ratio there had a DC gain of only 51 and a phase that rose
through 200 degrees near 5 kHz, so no margin could be read from it (bench run ``loop_core`` at tt gave 413 degrees).
The core now brings the core amplifier's output (A1O) and the transconductor's gate (GM) out as two ports, joined in the top level,
and the bench breaks that wire, which every loop of the core passes once. Bench run ``loop_core`` at tt then gave
64.4 degrees.

Ladder centres
--------------

The ladders were first centred on the hand fit (A3 = 8.23, k = 0.907). The trim bench at tt fitted A3 = 7.97 and
picked A3 code 25 of 31, with VREF(27 C) 2.5 mV low after trim. Each later change to the switches, the R1 strings or
the core amplifier moved the fit again, so the centres were taken once more from the trim bench at tt on the final circuit: R2 is
2.4836 MOhm and R3 3.8233 MOhm at the middle code, and k is 0.8997. The trim bench at tt then picks A2 code 17 and
A3 code 15.

Coarse steps at the ladders' carries
------------------------------------

The first ladders had one 6 um shunt switch a bit, in a well on MA. The codes bench at tt found the A2 step from code
15 to 16 at 9.0 ppm/C and from 23 to 24 at 8.0 ppm/C, against about 3.1 for their neighbours. Two causes added up at
a carry, where the number of closed switches changes by more than one. The step carried extra on-resistance with its
own TC, and at 125 C the forward-biased junctions below the well moved VREF by 0.65 to 1.4 mV depending on the code
(a scratch copy with the switches' junction areas at zero showed the second part). Three ladders were tried on the
whole circuit before the one that stays:

1. Switch widths halving from the LSB up (8 to 0.5 um), so that each on-resistance scales with its segment. The
   largest step fell to 4.7 ppm/C at tt and 4.9 ppm/C at fast_hot, but at slow_cold, -40 C the narrow switches have
   so little overdrive that their on-resistance doubles for 50 mV on their source. The step from 15 to 16 rose to
   51 ppm/C and bent the untrimmed curve so far that the fit left the A2 ladder.
2. A series and a bypass switch in each bit (4 um each), so that five switches are closed at every code. Steps at
   -40 C came out clean, but the leakage steps at 125 C grew (10.8 ppm/C at tt), and the five switches'
   on-resistance follows VDD, so the line regulation at tt, -40 C rose from 1.39 to 2.87 mV.
3. The first ladder with its well moved to MB. The hot steps went (4.4 ppm/C at fast_hot), but slow_cold still gave
   8.4 ppm/C from on-resistance.

The ladders now have 24 um shunt switches (0.25 kOhm at ss, -40 C) in the well on MB. The codes bench gives a
largest step of 4.6 ppm/C at slow_cold, and the line regulation fell to 0.36 mV, since the switches' on-resistance
had been most of the supply dependence of the weights.

Mismatch of the R1 strings
--------------------------

The first R1 strings and R0 were built from 0.35 by 3.69 um units (1.8 % sigma each). With 20 mismatch samples at tt
the untrimmed VREF at 27 C spread from 0.925 to 1.080 V, and 18 of the 20 fits asked for an A3 code beyond the
ladder, by up to 59 codes. The tap ratios of the two strings set NA - NB, an error of a few mV against the 46 mV
across R0, so the PTAT current and with it V1 move by percent, and V1 has a weight of about 13 in VREF. The units are
now 2.8 by 38.72 um (0.2 % each). At this width the head resistance, which has no TC, is only 3 % of a unit, and a
hand estimate with the unit's higher TC puts the flattest branch current near R1/R0 = 16.3, so the strings now have 16
units. No sweep of the ratio was run with the wide units: the branch bench at tt gives a box TC of 77 ppm/C against
60 ppm/C with the first units at 15. The taps sit 10 units up (beta = 0.625). With 20 samples the untrimmed sigma
fell to 8.6 mV and every fit stayed inside both ladders.

Supply rejection at 10 kHz
--------------------------

The psrr bench first gave 17.8 dB at tt against the specification's 40 dB. The ripple entered through the core
amplifier's input pair. With its n-well on VDD, the gate-to-well capacitance of the 4 x 55/20 devices on each side put about -44 dB of
VDD on TAPA and TAPB, and the summing amplifier, which takes TAPA as its non-inverting input, returned it at VREF times its noise gain.
Three attempts to move the wells were made in scratch copies at tt:

1. Wells on TAIL. VREF ripple fell to -36.8 dB, but the pair lost its body effect and with it the headroom above its
   NMOS load. At tt, 125 C the pair's drains sat 43 mV below TAIL and the core amplifier had 4.6 mV of systematic offset.
2. As 1, with the core amplifier's load and second stage in nfet_01v8_lvt. The offset at ff, 125 C, 1.62 V was still 1.8 mV.
3. As 1, with the pair in pfet_01v8. Its VSG of 1.09 V at -40 C pushed the tail source into triode at 1.62 V.

The psrr bench measures at the default codes and with every ladder switch closed, and prints the worse. The core
now has the wells on TAIL with loads of 64/10 in place of 16/40, at the same area. Their lower VGS leaves the
pair 0.15 V of drain voltage at ff, 125 C, and the core amplifier's systematic offset is at most 0.1 mV over the corners. The
supply rejection rose to 29.7 to 32.5 dB over the corners, and the row stays on the pending list. In scratch runs at
fast_hot, holding the ladder switches' gates still gave 34.6 dB, and holding the summing amplifier's bias (NBIAS) still as well gave
57 dB. The closed switches' gates sit at VDD and couple into the upper nodes of the A2 ladder, and NBIAS follows
PG's small error in tracking VDD. Both fixes are filters, and each needs a start-up bypass so that the codes and the summing
amplifier's bias are in place within the start-up time.

Start-up at slow_cold, 125 C
----------------------------

The startup bench at slow_cold, 125 C gives 111 us against the specification's 100 us. The other five cases take
55 to 98 us. A transient with the inner nodes saved shows the sequence. The core starts near 15 us, but its current
overshoots when the start-up releases (PG falls to 0.26 V against 0.42 V final). The core amplifier's load gate G2 follows PG
only through its 10 kHz filter, so while the core amplifier slews, the local loop through the load drives the current further up.
The core then falls back with the core amplifier out of regulation, the comparator kicks it a second time near 28 us, and it settles
near 45 us. The summing amplifier follows TAPA through all of this, so VREF swings from rail to rail and needs until about 80 us to
recover. G2 then settles to PG with the filter's time constant, and the core amplifier's offset that this leaves meanwhile is a 2 %
overshoot on VREF that decays until about 110 us.

Scratch runs of the startup bench at the three corners, with the first core amplifier, tried a PG kick four times weaker
(135 us at slow_cold, 125 C), four and ten times stronger (111 and 118 us), the filter at half and a quarter of its
resistance (107 and 89 us, but the core loop's margin fell to 54 and 30 degrees at fast_hot), and a bypass of the
filter held on for 20 us after the release (no operating point at slow_cold). The fix belongs in the bias of the core amplifier's load, so that the core has no slow
local loop, and is not made yet.

Fringe capacitance of the resistor bodies
-----------------------------------------

Neither the kit's res_high_po model nor Magic's extraction gives a resistor body its fringe capacitance. For a
0.35 um unit that fringe is about three times the area capacitance that the model does give. Added as Magic's
perimeter figure for poly over field (55.27 aF/um an edge), it took start-up from under 100 us to 147 to 191 us at
the three corners and cost the summing loop 25 degrees at fast_hot. We now carry the estimate in every run. The
generator writes it for every unit of the summing network and both ladders into ip/fringe.spice, half of each unit's
figure at each end, and glov_open includes that file. It sits at the top level with hierarchical node names because a
drawn cell is compared against its layout and may hold no capacitor that the layout lacks. The hand-written strings of
the core and the R1 strings carry the estimate beside each unit. A test checks that every generated unit has its
pair of capacitors and that every node they name exists.

Trim fit on the 1/R ladders
---------------------------

The first VREF-only fit read the two basis curves as a change of VREF per code and rounded the fitted offset. The
ladders are linear in conductance, so the coefficient step of one code falls by a factor of 1.9 from code 0 to
code 31. A die whose best A2 code was 3 got code 1, and one at code 1 was refused as off the ladder. On a second seed a
sample trimmed to A2 code 9 was predicted at 0.34 ppm/C and measured 6.36 ppm/C. The fit now divides each measured
difference by the coefficient step that the ladder table gives for the move, solves for A2 and A3 themselves and
takes the nearest code from the table. Its tests use a table with the real 1/R steps and dies at codes 1, 3 and 30,
and a die beyond either end is refused. A table whose temperatures lie outside -55 to 150 C is refused too, since a
column in kelvin would otherwise give a fit of nonsense.

One top-level wiring
--------------------

The top level was first wired in four places: the top cell, the probed copy for the loop benches and two copies in the
trim sweeps. A change in one of them did not reach the others. ip/glov.spice now wires it once. ``glov`` wraps
``glov_open``, whose port pairs (A1O and GM, INN and its feed) are the probe points. benches/fixture.spi includes
it with the one supply feed of benches/feed.spi, benches/probed.spi opens the loops, and the trim and codes sweeps
include the fixture. The generator writes both ladders' lengths into the ladder table, so no default is left behind.

Drawn core
----------

The layout script draws the four cells of the core, one GDS a cell, from the generated netlists, so a new unit count
in the network generator reaches the drawing without an edit. The PNP array uses the kit's fixed PNP cell. Every
resistor unit, MOS device and the lead capacitor comes from Magic's own device generators, which the script runs
once for each size and places with KLayout's Python module. The script routes with straight metal runs only.

The summing network is one row of 153 res_high_po units at the generator's pitch of 0.83 um, with two dummies at
each end tied to VSS. Each of Rf, R2, R3, Rg and the two copies is spread evenly over the whole row, so that a
gradient along the row moves every string alike. The centroid of every string lies within 4 um of the centre of the
127 um row, and the short rest units move it most. A string runs up one unit and down the next, and its joints sit on
metal2 tracks under and over the row. Every string is turned so that its INN end lands under the row, where INN
runs to the lead capacitor at the left end, far from the ladders. Cf is the kit's MIM device (cap_mim_m3_1, 14.1 um
square), so it is drawn and compared like the resistors. VREF takes its top plate and INN its bottom plate, the
order of the netlist. The extraction gives 19 fF from INN to VREF beside the device, which adds to Cf, and 24 fF
from INN to VSS. With the drawn core extracted, loop_sum bench runs at tt, slow_cold and fast_hot give 63.2, 74.9 and
53.8 degrees, against 59.8, 70.8 and 50.8 on the schematic.

Each ladder has its main and copy strings in two rows of equal units with their dummies, and the switches and
drivers in a row of devices beside them. The five switches share one deep n-well, whose n-well ring is tied to MA,
and their guard rings tie the isolated p-well to MB. Drains, sources and well ties rise to the tracks under the
resistor rows, and the gates drop to a second channel under the devices, where the code pins come in. Every track
carries the label of its net, so the extracted cells keep the schematic's inner names and the fringe estimate lands
on the nodes that it was written for.

The extraction gives the deep n-well no device, and the netlist leaves the well's junctions out, so neither LVS nor a
simulation sees which net the ring is tied to. A scratch copy with the ring on MB passed LVS. The ring's net is
therefore set in one place in the script and named there.

A second planted fault swaps the code pins of bits 3 and 4 of the A2 ladder in the drawing, which LVS must catch.
``signoff run signoff/core.toml`` gives all four cells DRC clean and LVS matched, catches both planted faults, and
gives 1.42, 1.46 and 1.37 % of draw at tt, slow_cold and fast_hot on the extracted core. The coupling bench drives
each ladder's supply in turn over all 32 codes, with a high code pin following the supply, and holds INN at its
working level. It takes the capacitance from the imaginary part of INN's current at 100 MHz, above the corners of the
ladder nodes, so that only the capacitance between the wires counts. Both ladders at their worst codes give
0.013 fF at every corner. In a scratch copy of the tt run, 2 fF added from INN to a ladder's supply read 2.006 fF,
and 1 fF added from INN to the gate line of bit 4 read 0.998 fF. At 10 kHz the same current gives 26 fF (25 fF on the schematic). That part flows through the
switches' gate capacitance and the ladder resistors, the path of the supply rejection notes above, and the layout
cannot remove it.
