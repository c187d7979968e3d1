Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures name the run that gave
them. A block run is a scratch deck of one block at one corner, kept out of the repository. A bench run is
``signoff sim signoff/glov.toml BENCH --corner CORNER`` on the whole circuit, schematic.

Summing amplifier in triode at ff, 125 C
----------------------------------------

The first A2 was a plain two-stage Miller amplifier with an NMOS mirror load. In block runs at ff, 125 C a device
of its first stage left saturation, and the gain fell below the 90 dB of the budget. A2 is now a folded cascode first stage with a class-A output stage,
compensated from the folding node to VREF (7.2 pF). It is still a two-stage Miller amplifier with a PMOS input pair.
Block runs gave 116 to 119 dB of gain and 83 to 90 degrees of phase margin with the real network and 10 pF.

Switch leakage into the ladders at 125 C
----------------------------------------

With the diode-end switches of each ladder in the common p-substrate, their drain junctions leaked into the ladder
nodes at 125 C and VREF rose by 3.5 mV near the hot end in the temperature sweep at tt. The switches now sit in an
isolated p-well tied to the diode end (MA) of their ladder, so their junctions carry almost no bias.

The kit's model of the well's own junction to its deep n-well (``diode_pw2dn``) stalls the transient: the first
3 us of power-up at tt took 2879 time points with it and 101 without. The junction is left out of the ladder netlist,
since by the kit's saturation current it leaks under 1 nA into MA at 125 C, 0.01 % of that diode's current.

R1/R0 ratio and the branch TC
-----------------------------

The hand fit set R1/R0 to 16.3 for a zero-TC branch. It left out the head resistance of the short R1 units and the
PNP's VAR and TNF terms. Block sweeps of the core over -40 to 125 C put the flattest branch current at R1/R0 = 15
for 0.35 um wide units. Those units were later widened for matching (see the R1 strings below), and the ratio
became 16. The branch bench at tt gives 19.70, 19.94 and 19.79 uA at -40, 25 and 125 C.

res_xhigh_po in the core
------------------------

The G2 filter in the core first used two 1 MOhm ``res_xhigh_po`` resistors to save area. The line bench at 125 C then
found a false operating point near 1e179 V. Both are now ``res_high_po`` (l = 1004 um each).

Positive loop through the A1 output stage
-----------------------------------------

A1's second-stage load first took its gate from PG directly. That closed a positive loop around the output stage
and cost about 35 degrees of the core loop's margin in block runs. The load's gate now sees PG through a 10 kHz
low-pass (2 MOhm and a 7 pF MOS capacitor to VDD). A switch bypasses the filter while the start-up is active, since
the filter would otherwise hold the output stage off for tens of microseconds.

Core loop probe
---------------

The first core loop bench broke the loop at PG, between the core and the mirror legs. The local loop through A1's
output stage does not pass that point, and the return ratio there had a DC gain of only 51 and a phase that rose
through 200 degrees near 5 kHz, so no margin could be read from it (bench run ``loop_core`` at tt gave 413 degrees).
The core now brings A1's output (A1O) and the transconductor's gate (GM) out as two ports, joined in the top level,
and the bench breaks that wire, which every loop of the core passes once. Bench run ``loop_core`` at tt then gave
64.4 degrees.

Ladder centres
--------------

The ladders were first centred on the hand fit (A3 = 8.23, k = 0.907). The trim bench at tt fitted A3 = 7.97 and
picked A3 code 25 of 31, with VREF(27 C) 2.5 mV low after trim. R2 at the middle code is now 2.544 MOhm and k is
0.9093, from that fit. With the new R1 strings the trim bench at tt picked codes 13 and 17.

Coarse steps at the ladders' carries
------------------------------------

The ladders have one shunt switch a bit (nfet_01v8_lvt, 6 um), closed when the bit is low. The codes bench at tt
found the A2 step from code 15 to 16 at 9.0 ppm/C and from 23 to 24 at 8.0 ppm/C, against about 3.1 for their
neighbours, so the row on the largest step between adjacent codes is not met. Two causes add up at a carry. The
number of closed switches changes by more than one, so the step carries extra on-resistance with its own TC. And at
125 C the junctions of the ladder nodes above MA leak: a scratch copy with the switches' junction areas at zero moved
VREF at 125 C by 0.65 to 1.4 mV against the real one, depending on how many segments were in.

Two other ladders were tried on the whole circuit and dropped:

1. Switch widths halving from the LSB up (8 to 0.5 um), so that each on-resistance scales with its segment. The
   largest step fell to 4.7 ppm/C at tt and 4.9 ppm/C at fast_hot, but at slow_cold, -40 C the narrow switches have
   so little overdrive that their on-resistance doubles for 50 mV on their source. The step from 15 to 16 rose to
   51 ppm/C and bent the untrimmed curve so far that the fit left the A2 ladder.
2. A series and a bypass switch in each bit (4 um each), so that five switches are closed at every code. Steps at
   -40 C came out clean, but the larger junction area raised the leakage steps at 125 C (10.8 ppm/C at tt), and the
   five switches' on-resistance follows VDD, so the line regulation at tt, -40 C rose from 1.39 to 2.87 mV.

The junction leakage is the part still open. Its share that reaches INN grows with the resistance between the node
and the diode, and the reverse bias of each junction changes with the code as long as it is under about four thermal
voltages.

Mismatch of the R1 strings
--------------------------

The first R1 strings and R0 were built from 0.35 by 3.69 um units (1.8 % sigma each). With 20 mismatch samples at tt
the untrimmed VREF at 27 C spread from 0.925 to 1.080 V, and 18 of the 20 fits asked for an A3 code beyond the
ladder, by up to 59 codes. The tap ratios of the two strings set NA - NB, an error of a few mV against the 46 mV
across R0, so the PTAT current and with it V1 move by percent, and V1 has a weight of about 13 in VREF. The units are
now 2.8 by 38.72 um (0.2 % each). At this width the head resistance, which has no TC, is only 3 % of a unit, so the
flattest branch current moved from R1/R0 = 15 to 16. The taps sit 10 units up (beta = 0.625).

Supply rejection at 10 kHz
--------------------------

The psrr bench at tt gives 17.8 dB against the specification's 40 dB, and the row stays on the pending list.
The ripple enters through A1's input pair. Its n-well sits on VDD, and the gate-to-well capacitance of the
4 x 55/20 devices on each side puts about -44 dB of VDD on TAPA and TAPB. A2 takes TAPA as its non-inverting input
and returns it at VREF times its noise gain of 23. Three attempts were made in scratch copies at tt:

1. The pair's well tied to TAIL. VREF ripple fell to -36.8 dB (36.8 dB of rejection), but the pair lost its body
   effect and with it the headroom above its NMOS load. At tt, 125 C the pair's drains sat 43 mV below TAIL and A1
   had 4.6 mV of systematic offset, so VREF moved by 17 mV.
2. As 1, with the A1 load and second stage in nfet_01v8_lvt. The offset at ff, 125 C, 1.62 V was still 1.8 mV.
3. As 1, with the pair in pfet_01v8. Its VSG of 1.09 V at -40 C pushed the tail source into triode at 1.62 V.

With attempt 1 in place, most of the rest came from NBIAS, which follows PG's small error in tracking VDD. Holding
NBIAS still in a scratch run gave 49.6 dB. The next step is to rework A1's first stage for headroom with its wells on
TAIL, and to filter or cascode A2's bias.

Start-up at slow_cold, 125 C
----------------------------

The startup bench at slow_cold, 125 C gives 116 us against the specification's 100 us; every other corner and
temperature end settles in time. A transient with the inner nodes saved shows the sequence. The core starts near
15 us, but its current overshoots when the start-up releases (PG falls to 0.22 V), because the A1 load's gate follows
PG only through its 10 kHz filter. The core then falls back with A1 out of regulation, the comparator kicks it a
second time near 30 us, and it settles near 45 us. A2 follows TAPA through all of this, so VREF swings from rail to
rail, and the filter's slow mode leaves a 2 % overshoot on VREF that decays until about 115 us. A filter of half the
resistance gave 107 us in a scratch run. The fix belongs in the core's start-up and in the A1 load's bias, and is
not made yet.
