Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures name the run that gave
them. A block run is a scratch deck of one block at one corner, kept out of the repository. A bench run is
``signoff sim signoff/glov.toml BENCH --corner CORNER`` on the whole circuit, schematic.

Summing amplifier in triode at ff, 125 C
----------------------------------------

The first summing amplifier was a plain two-stage Miller amplifier with an NMOS mirror load. In block runs at ff, 125 C a device
of its first stage left saturation, and the gain fell below the 90 dB of the budget. It is now a folded cascode first stage with a class-A output stage,
compensated from the folding node to VREF (7.2 pF, since split, see the inner loop below). It is still a two-stage
Miller amplifier with a PMOS input pair.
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
low-pass (2 MOhm and a 7 pF MOS capacitor to VDD), which later made start-up slow. The load now has a bias of its
own (G2), described under start-up, with no loop through the core.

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
the core amplifier moved the fit again, so the centres were taken once more from the trim bench at tt: R2 was
2.4836 MOhm and R3 3.8233 MOhm at the middle code, and k 0.8997, and the trim bench at tt picked A2 code 17 and
A3 code 15. The wide ladder units below moved A2 again, and R3 is now 4.00 MOhm with a 32 kOhm A2 step.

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
amplifier's input pair, whose n-well sat on VDD, and its gate-to-well capacitance put about -44 dB of VDD on TAPA
and TAPB. The pair's wells now sit on TAIL, with loads of 64/10 that leave the pair 0.15 V of drain voltage at ff,
125 C. Two other ways of moving the wells were tried first and dropped, since they cost the core amplifier its
headroom or up to 4.6 mV of systematic offset. That left 29.7 to 32.5 dB over the corners.

The rest of the ripple entered inside the summing loop, which has little gain left at 10 kHz. We found the paths in
scratch copies of the psrr bench, holding one node at a time still with a large capacitor to its reference. At
fast_hot, holding the ladder switches' gates gave 32.6 dB, holding NBIAS gave 33.1 dB, and holding both 49.3 dB.
Inside the summing amplifier, NBIAS reaches the output through the two cascode biases. NCAS and PCAS are each
lifted by a resistor (0.36 and 0.1 MOhm), which turns the ripple of the bias current into gate ripple, and holding
both gave 56 dB. A resistor in series with INP, meant to make the pair's tail coupling common mode, made the loop
slower and the rejection no better (30.6 to 32.4 dB), so it was dropped.

Both paths are now filtered, and each filter is shorted during power-up so that nothing waits for it.

- The summing amplifier biases itself from NBF, a low-pass of NBIAS (now 20 MOhm and 10 pF, 0.8 kHz; 10 MOhm and
  1.6 kHz until the start-up mend below). A switch across
  the filter is on while the core is in its power-up state and for 20 to 33 us after it (the bypass hold, below).
- Each ladder's gate drivers run from VGATE, a 0.8 kHz low-pass of VDD (20 units and 20 pF). The drivers draw only
  leakage, so VGATE sits 1.2 mV under VDD at fast_hot. A PMOS across the filter is held on by a shorter pulse of
  its own (it ends at 18 us in the same run), since VGATE only has to follow the ramp. The drivers are 1 um long
  to keep the leakage low.

The bench gives 46.3, 44.4 and 44.5 dB at tt, fast_hot and slow_cold. Six other codes at fast_hot, from (1, 30) to
(31, 31), gave 44.6 to 47.3 dB. The crossings give 42.5 to 46.0 dB, except sf at 1.62 V and -40 C (39.6 dB) and fs
at 1.62 V and 125 C (39.1 dB). There, holding the switch gates and NBF still changed little, and a first scratch run
that held PG and PC to VDD gave 48.1 dB, so the core's tracking of VDD was taken for the path left.

A later split did not bear that out. We fed each block's supply pin from its own quiet source at sf, 1.62 V and
-40 C (codes 24 and 24), and since the run is linear the parts add. The summing amplifier's own supply pin gave
-38.9 dB there, against -49 dB or less at every other corner, and the core's part (-42.0 dB) partly cancelled it,
so holding PG and PC to VDD made the figure worse (37.9 dB). The amplifier's tail cascode had only 22 mV over its
saturation voltage at that crossing, so the node between the tail source and its cascode followed VDD at -18.6 dB
and the tail current followed VDD. The 0.31 V under the pair's tail is shared by the source and the cascode in the
ratio that the drop across xrpc sets, and that drop scales with the current that the core hands over on NBIAS. The
NBIAS leg now carries 1.8 uA instead of 2 uA (1.7 uA was tried first and cost start-up time). The cascode then has
43 mV of margin, the crossing gives 41.4 dB, and the other corners and crossings give 43.1 to 48.2 dB
(``signoff sim benches/crossings.toml psrr --corner sf_low,fs_low,ss_low,ff_low --at temp=-40,125`` and the psrr
bench at the three corners at both ends).

Start-up
--------

With the resistor fringe estimate in the netlist, the startup bench gave 147 and 163 us at tt, 191 us at slow_cold
and two rises of VREF everywhere. The transient with the inner nodes saved showed three faults in the core, each of
which let the core amplifier's output run ahead of the core.

1. The second stage's load took PG through a 10 kHz filter. The kick pulls PG down, and the load then pulled A1O up
   before the core amplifier's first stage could act. The current overshot, fell back below the comparator's
   threshold and was kicked a second time, and the filter then held an offset for about 100 us. The load now has a
   bias of its own (G2), a diode fed through 1 MOhm to PG, so that its current is the difference of two VSG over
   the resistor. That bias has no loop through the core. With its return on VSS, tried first, the current followed VDD,
   and the supply rejection at tt fell from 28.4 to 24.7 dB.
2. The input pair's gate capacitance sits on TAIL, and a 2 uA tail needs several microseconds to build the pair's
   VSG. The tail now takes G2, and a follower lifts TAIL while S2 is high.
3. At -40 C the pull-up of S2 was so weak that S2 rose only near 30 us at slow_cold. Meanwhile the core amplifier
   pulled PG down while PC still sat near VDD, so the cascodes were off, and the kick then released a surge ten
   times the final current. The pull-up devices are now low-Vth.

About twenty other variants were run on the three corners at both temperature ends and dropped. These included
stronger and weaker kicks, an A1O clamp while S2 is high (the core either stayed under the kick or oscillated with
the comparator), more degeneration with a smaller Cc (no start at slow_cold, -40 C), and the load on PG through a
source resistor.

To split the time between the core and the summing loop, a scratch copy of each startup deck fed the summing
amplifier's input from an ideal copy of TAPA. There the core starts once, with one release of S2 and no overshoot of
the drop across R0, at the three corners and at the six crossings at both temperature ends. TAPA is within 0.1 %
after 26 to 48 us. With the summing amplifier on TAPA, VREF reached the rail (53 to 81 % over its final value) and
the core was kicked a second time.

The summing amplifier's inner nodes showed two causes. The output sinks were two stacks of 20/20 units, so OUT1
carried 13.6 pF of gate on a 1 uA fold branch and moved at 0.07 V/us. When the pair turned on, the output source
lifted VREF at 0.6 V/us while OUT1 was still near ground, and VREF sat at the rail for about 10 us. The swing of
the pair's tail that followed pushed TAPA through the pair's gate capacitance. The sinks became stacks of 5/5
units, with the same W/L and so the same match to the fold sinks (one stack of 5/10 units since the inner loop
fix). With that alone VREF rises once at every corner, and overshoots by 0.7 to 2.7 %. The second cause was PBIAS, which carries about 60 pF of gate and was brought down
by 2 uA alone, so the amplifier was biased only some 15 us after the core. A boost now sinks 16 uA from PBIAS until a
quarter-size replica of the PMOS unit carries its current, and it turns itself off 12 to 19 us into the ramp.
Matched capacitors of 10 and 25 pF on TAPA and TAPB, a Cc of 3.6 pF, a clamp across the fold nodes, a stronger
boost, a permanent NBF bypass, a resistor in series with INP, twice the fold current on half the tail, the
pair's well on VDD, and a follower lifting the pair's tail until NBF is up were tried as well. None of them shortened the worst case.

With both changes the startup bench gives one rise at the three corners and at the six crossings at 1.62 V, at both
temperature ends. VREF is
within 1 % after 84 to 108 us at the corners and 87 to 115 us at the crossings, with the worst at sf, 1.62 V and
125 C. The overshoot is 0.8 to 2.8 % at the corners and up to 3.4 % at ss with low resistors.
What is left is the summing network. Once VREF lags the core, it can only catch up as fast as Cf is charged through
Rf, and Rf Cf is about 18 us at tt. The lead's residue then gives the overshoot at the fast corners and the slow
approach at slow_cold. An extra 0.1 pF from VREF to INN (scratch only) brought tt to 80 and 84 us and the
overshoot under 1.5 % everywhere, but slow_cold to 106 and 115 us. With the lead matched, Rf Cf is close to the
network's resistance at INN times the pair's input capacitance, so only a lower network impedance or a smaller pair
can make it shorter, and the row stays open on that.

With the lower NBIAS current of the supply rejection fix, the summing amplifier came up later and slow_cold at
125 C took 111 us. A follower on S2 (xk7) now lifts NBIAS during the kick, so the amplifier is biased when the core's
current reaches the diodes. The startup bench then gives 80 to 106 us at the corners (96.0 and 80.0 us at tt, 97.2
and 106.0 us at slow_cold, 79.8 and 88.2 us at fast_hot, at -40 and 125 C) and 86 to 106 us at the crossings, with
one rise in each of those cases, and 76.4 to 99.0 us over the 20 samples of the CI seed at tt. A stronger follower biases the
amplifier during the ramp, and VREF kicks up before the core runs, to 0.49 V at tt, 125 C for a 0.7/1 device, which
is close to the half-value where a second rise is counted. The 0.42/1.5 device peaks at 0.445 V. Only slow_cold at
125 C misses the 100 us row now.

The startup bench's cases are the three corners and the six crossings, all of these at 1.62 V but tt and fast_hot.
At 1.98 V on slow transistors with high resistors at 125 C, which no row runs, VREF rises through half its value
once at the end of the supply ramp, before the core starts. The core's kick lifts TAPA ahead of INN there, VREF
reaches 0.52 V at 12 us, falls back to 0.01 V and rises for good from about 45 us, so the bench counts two rises in
that case (a scratch configuration with that corner, on the circuit with the inner loop fix). At -40 C the same
corner peaks at 0.43 V and rises once. That case is now in the crossings configuration, and since the OUT1 clamp
(start-up at the typical corner, below) it rises once.

Bias bypass on the power-up state
---------------------------------

The power-on pulse that held the bias filter's bypass did not fire again after a supply interruption or a dip, so
the bypass was moved to the core's power-up state (PUP, high while the start-up comparator holds its kick). That
made start-up two to three times slower. PUP falls as soon as the diodes conduct, while the core's current and
NBIAS are still 6 to 42 mV below their final values. The switch then opened with NBF short by that much, and NBF
crept up with the filter's 100 us. The startup bench gave 74.5 to 296.6 us at the corners, with VREF about 5 % low at
100 us at slow_cold, 125 C.

The bypass now stays on for a hold after PUP falls. PUP charges a 1.6 pF capacitor to VDD, which then falls through
12 MOhm, and the bypass opens when it crosses an inverter's threshold, 20 to 33 us after PUP (16 to 27 us were
enough in the first ramp, where NBIAS settles 5 to 17 us after PUP). Any loss of the core's current raises PUP
and arms the hold again. Three other holds were tried. A capacitor discharged by a copy of the NBIAS
current ended too early after a dip to 1.1 V, where the core's mirrors come back overdriven and NBIAS sits 70 mV
high for some 20 us, and NBF then held that error (VREF rose to 1.21 V and had not settled 259 us after the dip). A
6 MOhm hold (16 to 27 us) did the same at slow_cold. A 12 MOhm hold on 3.3 pF (about 50 us) opened the switch
while VREF made its final approach, and the switch's charge moved VREF by about 1 mV there, which took tt at 125 C
from 79 to 104 us.

With the hold, the startup bench gives 98.3 and 79.2 us at tt, 96.4 and 104.9 us at slow_cold and 83.0 and 87.4 us
at fast_hot (at -40 and 125 C), and 99.2 us at tt, 27 C. The circuit before the power-up state gives 97.7, 79.1,
96.4, 104.9, 80.7, 87.9 and 99.9 us in the same bench, and the crossings of both lie within 1.2 us of each other
(85.8 to 104.9 us). VREF crosses 50 and 90 % of its value within 0.4 us of the earlier circuit at every corner, and
the differences come from its overshoot near the 1 % band. At fast_hot, -40 C the earlier circuit's pulse ended
4 us after the core's release, before VREF reached 90 %, and its switch's charge lowered NBF by 0.35 mV early on.
The hold ends at 60 us, during the final approach, and VREF peaks 1.39 % over its final value against 1.18 %, which
costs 2.3 us there. The restart bench gives 70 to 77 us after an interruption and 75 to 92 us after a dip, where
the earlier circuit took 240 us or more after an interruption and 158 to 226 us after a dip.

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
resistor unit, MOS device and MIM capacitor comes from Magic's own device generators, which the script runs once for
each size and places with KLayout's Python module. The script routes with straight metal runs only.

The summing network is one row of 96 res_high_po units at the generator's pitch of 0.83 um, with two dummies at
each end tied to VSS. Each of Rf, R2, R3, Rg and the two copies is spread evenly over the whole row, so that a
gradient along the row moves every string alike. The centroid of every string, weighted by unit length, lies within
2.2 um of the centre of the 83 um row, and the short rest units move it most. A string runs up one unit and down the
next, and its joints sit on metal2 tracks under and over the row. Every string is turned so that its INN end lands
under the row, where INN runs to the lead capacitor at the left end, far from the ladders. Rg ends on FOOT, which the
channels route like any other port. Cf is the kit's MIM device (cap_mim_m3_1, 22 um square), so it is drawn and
compared like the resistors. VREF takes its top plate and INN its bottom plate, the order of the netlist. The
extraction gives 44 fF from INN to VREF beside the device, which adds to Cf, and 24 fF from INN to VSS.

Each ladder has its main and copy strings in two rows of equal units with their dummies. The gate supply's filter
(20 units of 500 um) and the ramp pulse's resistor (4 units) share a third row of their own with two dummies at each
end, and their inner joints sit on tracks over that row only, so both strings start and end on the channel under the
rows. The switches, the drivers, the bypass and the pulse inverter form one row of devices left of the strings, with
one n-well for the PMOS devices on VGATE and another for those on VDD. The 20 pF and 5 pF capacitors stand over the
device row, the larger one below, and each plate reaches its track on a metal3 column left of the device row. The
Magic generator stops at 30 um a side, so the script raises its limits to the netlist's size. The five switches
share one deep n-well, whose n-well ring is tied to MA, and their guard rings tie the isolated p-well to MB. Drains,
sources and well ties rise to the tracks under the resistor rows, and the gates drop to a second channel under the
devices, where the code pins come in. Every track carries the label of its net, so the extracted cells keep the
schematic's inner names and the fringe estimate lands on the nodes that it was written for. A ladder covers
102,400 um2, which the 504 um height of the filter row sets.

The extraction gives the deep n-well no device, and the netlist leaves the well's junctions out, so neither LVS nor a
simulation sees which net the ring is tied to. A scratch copy with the ring on MB passed LVS. The ring's net is
therefore set in one place in the script and named there.

A second planted fault swaps the code pins of bits 3 and 4 of the A2 ladder in the drawing, which LVS must catch.
``signoff run signoff/core.toml`` gives all four cells DRC clean and LVS matched, catches both planted faults, and
gives 1.38, 1.42 and 1.33 % of draw at tt, slow_cold and fast_hot on the extracted core.

The coupling bench holds INN, VREF, FOOT and the diode ends at the levels of the whole extracted circuit at tt and
takes the capacitance from the imaginary part of INN's current, one ladder at a time over all 32 codes. At 100 MHz,
above the corners of the ladder nodes, only the capacitance between the wires counts. The drivers run from VGATE,
which its filter holds to VSS at that frequency, so both rails of the driven ladder move together and every gate
line follows them at one code or another. Both ladders at their worst codes give 0.108 to 0.116 fF over the three
corners. The cells are extracted one at a time, so INN meets a ladder only through sum_net's own wires beside the
ladder's nodes. In a scratch copy of the tt run, 2 fF added from INN to a ladder's supply read 2.053 fF, and 1 fF
added from INN to the gate line of bit 4 read 1.001 fF. At 10 kHz only VDD is driven, as a supply ripple is, and the
same current gives 2.0 to 2.1 fF (0.30 fF on the schematic at tt). That part flows through the switches' gate
capacitance and the ladder resistors, the path of the supply rejection notes above.

With the drawn core extracted, the loop_sum and psrr benches at tt, slow_cold and fast_hot give the following.

===================  ====================================  ====================================
Bench                Extracted, tt / slow_cold / fast_hot  Schematic, tt / slow_cold / fast_hot
===================  ====================================  ====================================
Summing loop margin  97.0 / 90.8 / 103.3 deg               99.8 / 92.7 / 106.8 deg
Rejection at 10 kHz  47.5 / 44.3 / 44.4 dB                 46.8 / 43.4 / 45.6 dB
===================  ====================================  ====================================

Summing loop speed
------------------

The slowest mode of the summing network was the distributed RC of Rg, 84 units and 41.9 MOhm, near 26 us. Rg's
foot now sits on the NA string's tap at 7/16 (FOOT) instead of VSS. Rg then sees 3/10 of INN's voltage, so it is
3/10 as long for the same k, and its RC is about eleven times shorter. The current that it returns into the NA
string (about 11 nA) moved VREF up by 3 mV, which the fit trims like any other error.

That alone moved the margin by only 1 degree. A scan of the loop showed the phase falling to -120 degrees near
10 kHz, from the pole of INN's resistance and the input pair's capacitance, which the lead of Cf (0.4 pF) cancelled
only near 30 kHz. The loop's step response also had a slow tail with the same time constant, since a lead that
does not match R_INN C_IN leaves a pole-zero doublet. We measured it in a scratch copy of the loop bench, with a
0.5 V step in the VREF loop break and the time until VREF stays within 10 mV.

============  ====================================  ====================================
Cf side (um)  Settling, tt / slow_cold / fast_hot   Margin, tt / slow_cold / fast_hot
============  ====================================  ====================================
14.1          82 / 61 / 77 us                       60.9 / 72.0 / 51.8 deg
20            49 / 34 / 50 us                       111.3 / 98.5 / 100.5 deg
22            33 / 40 / 25 us                       96.4 / 87.3 / 108.2 deg
26            46 / 56 / 33 us                       74.2 / 69.3 / 79.5 deg
============  ====================================  ====================================

Cf is now 22 um on a side (about 1 pF). With the split Cc of the inner loop fix (below) the loop crosses over at 27
to 62 kHz with 96 to 106 degrees of margin at the three corners, and 96 to 108 degrees over the crossings
(loop_sum bench). The doublet remains, since C_IN
follows the transistors and Cf the MIM corner. The doublet and Rf Cf now set the start-up time, as the section on start-up explains.

Summing amplifier's inner loop
------------------------------

Cc first ran from VREF to the folding node FOLDP, so the output stage, Cc and the folding cascode closed a loop of
their own inside the amplifier. The loop_sum bench breaks the summing loop between the amplifier's output and the
network, where that loop stays closed, so it never showed it. Broken at Cc's output plate, with the summing loop
open for AC at the pair's INN gates (loop_sum_inner), the loop had 15.4, 14.1 and 17.4 degrees at tt, slow_cold and
fast_hot. The current into FOLDP passes the cascode, whose 20 uS at 0.9 uA against 7.2 pF makes a pole near
0.5 MHz, and above it the loop has two integrators (Cc into OUT1, and the output stage into 10 pF). The loop then
crossed over at 1.7 to 2.1 MHz, and a 20 mV supply step rang at VREF at 1.4 to 2.3 MHz.

Five attempts failed before the one that stays. Each was run with loop_sum_inner, loop_sum, psrr and startup at the
three corners, except the fourth, which failed on startup alone.

1. The whole Cc on OUT1 through a 40 kOhm nulling resistor (plain Miller). The inner loop had 85 to 87 degrees and
   start-up got faster, but at the end of the supply ramp, where the core's kick lifts TAPA ahead of INN, VREF ran
   up to 0.60 to 0.77 V before it turned, and the startup bench counted two rises at every corner. Supply
   rejection fell from 44.4 to 41.0 dB at fast_hot and to 40.1 dB at sf, 1.62 V, -40 C, since ripple at OUT1 now
   reaches VREF through Cc.
2. Cc on FOLDP cut to 2.4 pF, with 1.2 pF from OUT1 to VSS. 62.5 to 66 degrees, but VREF ran up to 0.73 V at the
   end of the ramp (two rises).
3. Three times the fold current (3 uA sources) with 2.4 pF on FOLDP. 54 to 64 degrees and 44.6 dB, but start-up
   took 100.9 us at tt, 125 C (79.2 us before) and 115 us at slow_cold, 125 C, more than a tenth slower, and the
   larger fold sources carry a larger share of the offset.
4. Plain Miller with OUT1 held at VDD while PUP is high, so that VREF cannot run up. One rise, but VREF then waits
   for OUT1 after PUP falls, and start-up took 84 to 120 us with 1.0 to 5.2 % overshoot.
5. Plain Miller with the output stage at 2 uA. One rise at the corners, but VREF overshot by 15 % at fs, 1.62 V,
   125 C, where OUT1 can only pull VREF down at 1 uA into Cc, and supply rejection was 40.1 dB at sf, 1.62 V, -40 C.

Cc is now split. 3.6 pF reach OUT1 through 160 kOhm, above 1/gm_o of the output stage (110 kOhm at tt), and make the
inner loop one integrator that crosses over near gm_o/CL. 4.6 pF stay on FOLDP (3.6 pF since the start-up mend below), whose low impedance gives the fast
large-signal recovery and the supply rejection of the first circuit. The output stage runs at 1.5 uA on one sink
stack of the fold sinks' W/L, which keeps VREF under half its value at the end of the ramp (0.40 to 0.47 V). The
bench runs of this circuit give the following.

===========================  ==================================  ==================================
Bench                        Before, tt / slow_cold / fast_hot    Now, tt / slow_cold / fast_hot
===========================  ==================================  ==================================
loop_sum_inner               15.4 / 14.1 / 17.4 deg              95.5 / 94.0 / 92.6 deg
loop_sum                     107.5 / 102.5 / 112.1 deg           102.9 / 96.1 / 106.2 deg
psrr                         48.8 / 44.1 / 44.4 dB               48.3 / 46.6 / 43.2 dB
startup at -40 C             98.3 / 96.4 / 83.0 us               102.4 / 99.0 / 86.9 us
startup at 125 C             79.2 / 104.9 / 87.4 us              81.0 / 107.6 / 88.8 us
iq                           86.9 / 76.0 / 99.8 uA               82.7 / 72.2 / 95.2 uA
===========================  ==================================  ==================================

Start-up is 1.6 to 4.7 % slower at the corners. At the crossings the inner loop has 92.1 to 96.2 degrees and the
rejection is 41.4 dB at worst (sf, 1.62 V, -40 C, 41.5 dB before), and start-up takes 89.8 to 112.1 us, against
85.8 to 104.9 us before. The worst crossing, sf at 1.62 V and 125 C, went from 85.8 to 112.1 us, since its
overshoot rose from 0.94 to 1.07 % and VREF now leaves the 1 % band on its way down. Line regulation, the noise at
1 kHz, the draw and VREF after power-up did not move. A 20 mV supply step with a 100 ns edge now gives one peak of
0.18 to 0.32 mV at VREF, with no ringing, where it rang at 1.4 to 2.3 MHz before (scratch copies of the startup
deck at the three corners and both temperature ends). With 0.1 pF instead of 10 pF the inner loop keeps 66 to
71 degrees.

Start-up at the typical corner
------------------------------

The inner loop fix made start-up at tt miss 100 us where it had met: 104.9 us at 27 C and 102.4 us at -40 C, with
1.16 and 1.21 % of overshoot, and at ss, 1.98 V with high resistors 100.0 and 102.2 us (startup bench at tt and the
three new supply-end cases of the crossings configuration, before the fix). The transient with the inner nodes
saved (scratch copy of the startup deck at tt, 27 C) showed where the time went. Near the end of the ramp the
pair's tail drags INN up through the pair's gate capacitance, and the core's kick lifts VREF to about 0.42 V
through Cf as well, so INN sits above INP from 12 to 20 us. The amplifier then pulls VREF to ground, and OUT1
runs to 1.75 V. Once INN falls below INP, OUT1 has to come down a volt with Cc's Miller part (3.6 pF) on it, from
the pair's imbalance of under 1 uA, and it took until 34 us, when the core left its power-up state and NBIAS
stepped up. VREF only then started its rise, and the summing loop's doublet (section on its speed) gave the 1.2 %
overshoot, which left the 1 % band after 100 us. The amplifier of the bias hold alone, without the Miller part,
brought OUT1 back by 32 us. At ss, 1.98 V with high resistors the loop itself is slow (Rf Cf is larger), and
VREF came into the band from below.

A small step of INP in a scratch copy of the deck at tt shows the loop's trade. A smaller Cf, a smaller Cc or a
larger tail current each make the first part of the response faster and the overshoot larger: Cf of 20 um a side
gave 4.7 % against 1.4 % at 22 um, and Cc 20 % smaller 1.7 %. Leaving out the estimated fringe of Rf made the
response slow and without overshoot (99 % after 97 us), so the lead is matched with that fringe in the network.

Five attempts failed before the one that stays, each with the startup bench (``signoff sim``, or for the second and
third scratch copies of its decks with the amplifier or Cf changed) at the three corners, the six crossings and the
supply ends of tt and ss at both temperature ends.

1. Cc on FOLDP at 3.6 pF alone. tt, 27 C still took 104.2 us, and tt, 125 C rose twice.
2. A diode from OUT1 to VREF alone (1/1, then 1/4). tt came within 81 us, but ss, 1.98 V, -40 C went from 100.0 to
   100.2 us, a case that met, and stayed at 102.1 us at 125 C. The 1/1 diode also let VREF rise twice at sf,
   1.62 V, 125 C: it was over half its value when the core left its power-up state, and the step of NBIAS lifted
   the pair's tail and INN with it.
3. The diode with Cf at 21.5 um. ss, 1.98 V came within 97.3 us, but tt, 27 C took 102.2 us with 1.18 % of overshoot.
4. The diode (1/8) with Cc on FOLDP at 3.6 pF. Every start-up case that had to come back did, with one rise, but the
   supply rejection at fast_hot fell from 43.2 to 42.6 dB, under the psrr aim's 43 dB, which it met before.
   Holding one node at a time with a large capacitor (scratch copies of the psrr bench) gave 51.7 dB for NBF,
   49.0 dB for PBIAS and 50.0 dB for PCAS, so the bias filter is the larger path.
5. The diode with the Miller part at 2.6 pF and 4.6 pF on FOLDP. 43.05 dB at fast_hot, but two rises at tt,
   1.62 V, 125 C.

The amplifier now has the fourth attempt with the bias filter at 20 MOhm on 10 pF (0.8 kHz, 10 MOhm before). The
diode, an NMOS of 1/8 from OUT1 to VREF, keeps OUT1 within a VGS of VREF while the amplifier pulls VREF down, and
once the reference runs OUT1 sits 0.2 to 0.35 V under VREF and the diode is off: VREF moves by 1 uV at fast_hot with
it (main bench, scratch copy without it). The filter is shorted by the same bypass and hold as before, and its
longer time constant only follows the hold. On that circuit (bench runs of startup, loop_sum, loop_sum_inner and
psrr at the three corners and with benches/crossings.toml at the crossings and supply ends, both temperature ends):

=================================  ======================================  ======================================
Case                               Before, -40 / 125 C                     Now, -40 / 125 C
=================================  ======================================  ======================================
tt (27 C on its own)               102.4 / 81.0 us (104.9 us)              94.5 / 78.9 us (78.2 us)
slow_cold                          99.0 / 107.6 us                         95.8 / 104.1 us
fast_hot                           86.9 / 88.8 us                          80.9 / 81.1 us
ss, 1.98 V, high resistors         100.0 / 102.2 us, two rises at 125 C    98.3 / 98.8 us, one rise
tt, 1.62 V                         105.1 / 82.9 us                         100.9 / 80.3 us
sf, 1.62 V                         105.5 / 112.1 us                        100.5 / 85.8 us
ff, 1.62 V, high resistors         101.0 / 104.3 us                        97.7 / 100.2 us
=================================  ======================================  ======================================

Every other crossing and supply end meets 100 us, VREF rises once in every case, the 20 samples at tt take 76.3 to
97.7 us, and the restart bench gives 58 to 70 us after an interruption and 67 to 90 us after a dip. The summing
loop keeps 90.4 degrees at worst (sf, 1.62 V, -40 C), the inner loop 93.3 degrees (ss with low resistors,
125 C), and the supply rejection is 45.2 dB at fast_hot and 42.3 dB at worst (sf, 1.62 V, -40 C, 41.4 dB before). At tt, -40 C the
overshoot sits at 1.01 %, where VREF leaves the band on its way down at 94.5 us; under 1 % it settles near 77 us
(76.3 us with 0.98 % in the fourth attempt), so that figure moves by up to 18 us with small changes. Only slow_cold at 125 C misses the startup row now, and
three crossings or supply ends miss by 0.2 to 0.9 us (sf and tt at 1.62 V, -40 C, ff with high resistors at
125 C).

The diode and the five filter resistors come ahead of the network in the netlist, so every mismatch sample drew
other values. On the CI seed one sample at tt (sample 5) now misses the tc_prediction_mc row, 1.05 ppm/C against
1 ppm/C (make test on this circuit). The circuit before the mend with five inert resistors and one inert NMOS in
the new devices' places, so that the draws align, gives 1.09 ppm/C on the same sample and the same codes (scratch
trim run at tt), so the miss belongs to that die's uneven code steps (below), not to the mend, and it is listed.

Ladder wells
------------

The junctions of the ladders' isolated wells are kept out of the ladder cells, since the extraction gives the deep
n-well no device and LVS would not match them. The kit's pw2dn subcircuit also stalled the transient (the first 3 us
of power-up at tt took 2879 time points with it and 101 without). benches/wells.spi
holds them as a subcircuit (ladder_wells), which the benches' shared top levels instantiate on their hierarchical
nets. The areas and perimeters are measured from the drawn ladders: 357.67 um2 and 80.72 um for the
p-well on MB, 481.28 um2 and 92.16 um for the deep n-well's outline against the substrate.

A first scratch op at tt, 125 C with the kit's subcircuits moved VREF by 7 mV and showed 2.0 and 2.7 nA through
the p-well taps, with only 22 and 7 mV of reverse bias on the junctions. That current was not real. The kit's
combined card gives the junction a series resistance of 900e-12, about 3e-12 Ohm at this area, and ngspice then
loses the current at a live anode (a lone junction passed 0.11 nA at the cathode and nothing at the anode). With the
ngspice library's rs of 900 Ohm, or zero, the current balances. benches/wells.spi therefore holds the kit's two
cards with their corner parameters and that one value changed.

With the junctions, VREF at 125 C moves by -0.14 mV at the default codes at tt (-0.13 mV at fast_hot), and over
all codes by +0.17 mV (A2 code 0) to -0.59 mV (A2 code 31) at tt, and by -0.09 to -0.25 mV over the A3 codes
(trim, codes and draw benches at tt and fast_hot, with and without the junctions). The p-well's junction to the
deep n-well gives most of it, since its reverse bias is the ladder's own drop and follows the code. A third of
the p-well's area would bring the spread near 0.3 mV. With the kit's subcircuits the startup bench stopped on a time
step too small at 0.5 us. With the corrected cards it runs, and start-up at tt moves by 0.1 us, so every bench now
takes the junctions from the shared top levels (benches/fixture.spi and benches/probed.spi).

Level budget
------------

The level's largest terms after trim were, by hand, the NA string's tap ratio (7.7 mV), the summing amplifier's
offset (5.5 mV) and the copies' mismatch (3.1 mV), for a measured sigma of 12.1 mV over 20 samples. The R1 units
are now 5.6 by 77.44 um, four times the area, which halves the first term, and R0 is the same unit. The input pair
was left at its size, because its capacitance sets the doublet of the summing loop above. k was taken again from
the trim bench at tt (0.8909), which gives 0.9992 V at 27 C after trim.

We measured three terms one at a time with the trim bench at tt, each as a one-sigma error at its device. The
trimmed level moves by a code's step when the fit picks another code, so each figure carries about 0.6 mV of
rounding.

========================================================  =================  ====================
Term                                                      One-sigma error    Trimmed VREF(27 C)
========================================================  =================  ====================
Summing amplifier's pair, as a source in series at INP    0.244 mV           -5.3 mV
NA string's tap ratio                                     0.019 %            +3.1 mV
Copy of R2 in the Rg path                                 0.055 %            -2.1 mV
========================================================  =================  ====================

Counting the NB string and the copy of R3 like their partners, the sum of squares is 7.5 mV. The trim bench on
20 samples (seed 1, schematic, before the wells) gave a sigma of 7.74 mV after trim, from 0.9850 to 1.0134 V, and
6.67 mV before. The pair is
now the largest term. With the wells' junctions in every
bench and the drawn cells extracted, ``make level`` (seed 2, doc/records/level_seed2.txt) gives a trimmed sigma of
10.6 mV (0.9835 to 1.0181 V) against 8.2 mV before trim. We think the growth after trim comes from the same uneven code
steps that the prediction row shows (below): a mismatch between a ladder segment and its copy moves k with the
code, and the trim then lands on a level that the fit cannot see. With wider ladder units (scratch copy, same seed)
the trimmed level spread over 0.9897 to 1.0173 V. The CI run's seed gave 7.4 mV after trim, so the 7.5 mV aim was
met on one seed and missed on the other. With the wide ladder units built, ``make level`` gives 6.4 mV after trim
(0.9881 to 1.0098 V) against 5.3 mV before trim, and the sampled trim rows hold on seed 2 except the prediction
(3 of 20 over 1 ppm/C, worst 1.13 ppm/C).

After the summing amplifier's inner loop fix the samples are other dies. Its new devices come before the network
and the ladders in the netlist, and each sample's A2 fit at tt moved by up to 6 LSB while the nominal fit moved by
0.07 LSB. The CI run (seed 1) gives a trimmed sigma of 9.5 mV (0.9853 to 1.0203 V) against 7.4 mV before trim, and
``make level`` (seed 2) 7.9 mV (0.9844 to 1.0226 V) against 7.3 mV (sample standard deviations after trim). On seed 2 one sample at fast_hot has an
untrimmed TC of 42.6 ppm/C, and its fit lands 0.15 LSB beyond the A2 ladder's end (code 31, trimmed TC
1.68 ppm/C), while the CI seed kept 2.2 LSB there. That sample was listed. The A2 ladder was centred on the spread
at tt, and its centre over the skews (DR35 of the review) was not moved.

The start-up mend at the typical corner (above) added the OUT1 diode and five filter resistors ahead of the network
in the netlist, and the samples changed once more. ``make level`` (seed 2) now gives a trimmed VREF of 0.9940 to
1.0117 V (sigma 5.3 mV, 5.1 mV before trim), and the CI seed 0.9835 to 1.0118 V (sigma 7.1 mV, 5.1 mV before
trim). Every sampled trim row holds on seed 2, the A2 ladder with 3.3 LSB to
spare at fast_hot, except the prediction: two samples at tt are 1.33 and 1.15 ppm/C off against 1 ppm/C, and they
are listed.

Uneven code steps under mismatch
--------------------------------

The trim bench on 20 samples of seed 2 at tt found 6 samples whose trimmed TC missed the fit's prediction by more
than 1 ppm/C, the worst by 4.45 ppm/C (A2 code 19, A3 code 14, schematic, before the wells). With the wells and the
drawn cells extracted, 9 samples of seed 2 (worst 4.84 ppm/C, ``make level``) and 5 of seed 1 (worst 7.57 ppm/C, CI)
miss. Nominal runs miss by at most 0.9 ppm/C. A scan
of one sample's A3 codes showed uneven steps of the VREF slope over -40 to 125 C (-0.69, -0.40, -0.68, -1.27,
-0.66 and -0.38 mV from code 12 to 18) where the nominal die steps evenly by about -0.6 mV. Scratch copies of the
kit's device subcircuits with the mismatch term of one group set to zero, every other draw kept, located it. The
A3 ladder's resistor units alone give it, the main string most and the copy string the rest. Each code step moves
VREF once through the main segment and back through its copy, and only their difference of about 1 mV at -40 C is
the step. A 0.35 by 6.87 um unit has about 120 Ohm of sigma, so a carry over the 31 units is off by 0.7 kOhm, 9 %
of a step, and that sample had about 1.5 kOhm. The fit takes each ladder's values from the table and cannot see this.

The A2 ladder has a second cause that the nominal die shows too. At 125 C the junctions of the 24 um switches leak
into their well by an amount that depends on which switches are open, and the TC step of the MSB carry (15 to 16)
is near zero where its neighbours step by about 0.5 mV.

A scratch copy of the generator with the ladder units at 1.41 um (lengths for the same 7.8 and 28 kOhm steps) and
the A2 switches at 4 um, with their 0.335 kOhm of on-resistance taken into the first unit of each A2 segment and off
the R3 string, met the row on the same 20 samples (worst 0.42 ppm/C, schematic ladders). It moved the A2 codes about
four up, so the A2 ladder needed centring again (margin 1.37 LSB on those samples). The codes bench limits only the
largest step, so the flat A2 carry passed it.

Wide ladder units
-----------------

The ladder units are now 1.41 um wide, drawn with the kit's 1.41 um generator at a pitch of 1.89 um. A3 has 32.66 um
units and 55.24 um copies, and A2 has 137.74 um units and 230.36 um copies. The A2 step is 32 kOhm and R3 at the
middle code is 4.00 MOhm. We moved them because the drawn cells put the nominal A2 code four higher than the
schematic, and the samples' codes then ran up to 27. The nominal code at tt is now 16, and all 40 samples of seeds 1
and 2 stay at least 7.7 LSB from either end.

The A2 main switches are 8 um wide, and their 0.165 kOhm is taken into the first unit of each segment and off R3.
At 4 um the codes bench at slow_cold gave A2 carry steps of up to 6.1 ppm/C, against the 5 ppm/C of the
lsb_every_code row, because the switch's on-resistance rises at ss, -40 C. At 8 um the largest step is 4.7 ppm/C.
tc_prediction_mc then misses in 3 and 5 of 20 samples on seeds 2 and 1 (worst 1.44 and 1.48 ppm/C, where the 0.35 um
units gave 4.84 and 7.57), while the 4 um switches met it on seed 2 (0.84 ppm/C). The switch width trades the two
rows, and the 0.165 kOhm was scaled from the 4 um figure rather than measured, so tc_prediction_mc stayed on the
pending list with these figures (``signoff sim signoff/glov.toml trim --corner tt --seed 1`` and ``--seed 2``).
With the core's lower NBIAS current (supply rejection above), the CI run at commit bebacb9 had one sample of seed 1
over, at 1.06 ppm/C. On the dies that the samples draw since the inner loop fix (level budget, above), the CI seed
meets the row (0.84 ppm/C at worst) and seed 2 has one sample over (1.26 ppm/C, ``make level``), which is listed.
The wider units raise the capacitance from INN to the supply and the gate lines from 0.11 to 0.65 fF (coupling
bench, limit 2 fF).

The new R3 moved the fitted A3 codes as well, since w1 moves with it: A3 now lands on code 14 at tt, 10 at
slow_cold and 7 at ss with low resistors and 1.62 V, where it was near 16 before. Low on the ladder each code step
is larger, and that crossing's one-step TC was 5.04 ppm/C against the a3_lsb row's 5 ppm/C (``make crossings``). Since
the summing amplifier's inner loop fix (below) the fit lands on code 8 there, and the step is 3.33 ppm/C. A3 was
not centred again through R2_MID, so the crossing sits 7.5 LSB from the ladder's low end.

Crossings
---------

``make crossings`` runs every bench once at the crossings of the corners' skews: ss, ff, sf and fs at 1.62 V, and
ss with low and ff with high resistors, the sweeps over temperature once and the rest at -40 and 125 C. A first run
on the circuit before this round found fs at 1.62 V broken. The core amplifier's pair had 71 mV across it at 125 C,
the fit left both ladders and the trimmed TC was 38.9 ppm/C. With the pair restacked (start-up, above) the same
crossing trims to 3.2 ppm/C, the worst of the six, and every trim, code and draw row held at every crossing, while
start-up took up to 112.6 us and supply rejection at sf, -40 C was 39.2 dB.

The run before this one, on the circuit with the split Cc and the bias bypass hold, gave 41.4 dB of supply
rejection at its worst (sf, -40 C) and start-up of 89.8 to 112.1 us, with six of the twelve cases over 100 us.

The last run is on the circuit with the OUT1 clamp (start-up at the typical corner, above), and its end benches
also run at the supply ends of tt (1.62 and 1.98 V) and of ss with high resistors at 1.98 V. Supply rejection is
42.3 dB at its worst (sf, -40 C), line regulation 0.87 mV at worst (fs, -40 C), and the trimmed TC 0.59 to
3.02 ppm/C. Every draw and loop row holds, with 90.4 degrees at worst in the summing loop and 93.3 degrees in the
summing amplifier's own loop. Start-up takes 77.0 to 104.1 us with one rise in each of the eighteen cases, and
four miss 100 us: ss at 125 C (slow_cold's case), sf and tt at 1.62 V, -40 C, and ff with high resistors at
125 C. At ss with low resistors the fit now takes A3 code 7, where one step moves the trimmed TC by 5.04 ppm/C
against the a3_lsb row's 5 ppm/C (3.33 ppm/C in the run before), and that crossing is listed again.
doc/records/crossings.txt holds the tables of that run.

Real-number model
-----------------

The model (model/glov_model.sv) solves the same circuit as the transistors at each temperature: the diode law of each
group at the current that it carries, the core loop that holds TAPB at TAPA less the core amplifier's offset, both R1
strings with Rg's current into FOOT, and KCL at INN with the summing amplifier's offset and loss of gain. The model
bench (benches/model.py) takes its parameters from three block runs through the corner's header and cell netlists:
the PNP array with its legs off and each group's emitter current forced at 6 to 14 uA, the core with its strings,
the array and the summing amplifier closed by an ideal feedback of 1/23 at two set points and three supplies, and
the summing network with both ladders and their wells at all 64 codes, its ports held at the core run's voltages.

Two things were missed in the first cut. The ladder paths were fitted as a base plus one part a bit, which left
4.9 kOhm of residue in the A2 path at 125 C. The main switches' junctions sit a few tens of millivolts reverse-biased
in the ladder's well, so they act as conductances that shunt the segments, in a pattern that depends on every bit and
grows like a junction's saturation current. Each code now carries its own leak, and the residue is 25 Ohm. Then the
model read 0.23 mV low at 125 C. The deep n-wells of both ladders draw about 5 nA each from NE2 and N3 at 125 C,
which lowers V2 and V3 by about 12 uV and raises VREF. The network run measures that current at MA, and the model
takes it off the group currents. At tt the model then meets the transistors within 0.017 mV at every point and
0.20 ppm/C in TC at the trimmed codes, which it finds itself (17 and 18, the same as the trim bench). The three
corners give 0.016 to 0.034 mV and 0.12 to 0.22 ppm/C (``signoff sim signoff/glov.toml model --corner
tt,slow_cold,fast_hot``).
