Design review
=============

The plan was read against the specification before any circuit was drawn, and each fault below was worked by hand from
the kit's model parameters. A second reading of the plan added DR11 to DR14, and a later change of the core's ports DR15. DR16 to DR24
came from a review of the first circuit that ran its own benches beyond the three corners, and DR37 onwards from
later runs of the project's own benches. The status column says
what has been run so far. "Open" means that the covering run exists but the case is not closed at every corner yet, and the pending
list says why.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 30 22 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - DR1
     - R2 sized from the 27 C current draws 2.5 % of the group 2 current at -40 C, where the PTAT current is lowest.
     - high
     - I_P of 10 uA at 27 C, R2 of 2.5 MOhm and Rf of 18.4 MOhm, so the draw is about 1.5 % at -40 C.
     - ``draw`` bench, -40 to 125 C at every corner, row ``draw``.
     - met at every corner
   * - DR2
     - About 10 pF of input-pair capacitance behind 0.8 MOhm at INN puts a pole near 20 kHz inside the summing loop.
     - high
     - INP is TAPA (18 kOhm), and a lead capacitor Cf across Rf with Rf Cf above R_INN C_IN.
     - ``loop_sum`` with the real network at every corner, then ``startup`` at slow_cold.
     - margin met at every corner and crossing (90 degrees at worst); start-up open
   * - DR3
     - A flat error survives the TC trim. The core amplifier's offset, the summing amplifier's offset times a noise gain of 23 and resistor ratios leave the
       level spread near 9 mV, so 20 samples all pass only 89 % of the time.
     - high
     - Input pairs sized for sigma(Vos) of 0.25 mV, mirror legs for 0.15 %, ratios from one resistor unit. The R1
       strings and R0 needed 0.2 % units: with 1.8 % units the A3 fit left its ladder on 18 of 20 samples.
     - ``trim`` with 20 samples (``vref_trim_mc`` and the untrimmed sigma beside it).
     - met, 0.984 to 1.012 V over 20 samples of seed 1 and 0.994 to 1.012 V over seed 2
   * - DR4
     - A switched segment in R2 moves w1 by only beta of its step, so a code step moved the trimmed level by up to
       30 mV, and the first spans gave 5.2 ppm/C a step.
     - high
     - Each ladder has a compensating copy in the Rg path scaled by beta/(1 - beta), so k = beta (1 + Rf/Rg) never
       moves. Spans A3 0.8 and A2 1.5, steps about 3.5 ppm/C. The carries needed wide switches in a well on the
       ladder's lowest node (design notes).
     - ``codes`` bench (all 32 codes of each ladder, ``make ladder-codes``), and the fit test with a ladder that ends
       0.5 short of the coefficient.
     - fixed
   * - DR5
     - At ss, -40 C an nfet_01v8 switch with its source near 0.8 V has no overdrive, so the code is not applied.
     - high
     - nfet_01v8_lvt switches 24 um wide in the diode-end strings (0.25 kOhm at 0.84 V, ss, -40 C, against a step
       of 7.8 kOhm), nfet_01v8 in the compensating strings whose sources sit near VSS. Narrower switches failed at
       slow_cold (design notes).
     - ``codes`` and ``trim`` at slow_cold.
     - fixed
   * - DR6
     - Switch junction leakage at 125 C taken from INN moves VREF by I x Rf, about 16 ppm/C of box TC.
     - high
     - Switches sit at the diode ends of R2 and R3 and at the VSS end of the copies, never on INN, in an isolated
       p-well on the ladder's lowest node, so what leaks stays inside the ladder. Every MOS has ad, as, pd and ps.
     - ``trim`` and ``codes`` at fast_hot with junction areas. A scratch run at tt with the switch areas at zero
       showed 0.65 to 1.4 mV of VREF from leakage at 125 C while the well sat on the diode end (design notes).
     - fixed
   * - DR7
     - A start-up that releases on branch current lets go inside the dead band, where the core amplifier sees only its offset.
     - high
     - The start-up compares the two ends of R0 and holds on until the diodes carry current.
     - ``startup`` at both temperature ends of every corner, and the planted fault that cuts the start-up branch.
       The runs with the core amplifier's offset forced to three sigma were block runs of the core and are not kept.
     - one rise at every corner and at the crossings at 1.62 V; settling within 100 us open; the cut start-up fails main_corners
   * - DR8
     - A fit on V1 to V3 alone is blind to the summing amplifier's gain loss over temperature, the weights' TC and switch leakage.
     - medium
     - The trim bench fits on VREF itself, with basis curves measured by moving each ladder.
     - ``trim`` prints tc_pred_ppm beside the measured tc_ppm.
     - fixed
   * - DR9
     - 45 dB of DC rejection is 2.02 mV over 0.36 V, and the diode nodes' unequal impedances turn mirror ripple into
       VREF ripple at 10 kHz.
     - high
     - PG and PC are referenced to VDD (the core amplifier drives an NMOS transconductor into a diode-connected PMOS leg).
     - ``line`` at both temperature ends, ``psrr`` at every corner.
     - line met (0.87 mV at worst, fs at 1.62 V, -40 C); supply rejection met at every corner and
       crossing (42.3 dB at worst, sf at 1.62 V, -40 C)
   * - DR10
     - The hand numbers leave out the resistor TC and the PNP's VAR and TNF terms, so k and the ladder centres taken
       from them miss by several LSB.
     - medium
     - The ladders centred on the coefficients that the trim bench fits at tt. R1/R0 came from a simulated sweep for
       the first resistor units; for the wide units that replaced them it is 16 from a hand estimate, not yet swept.
     - ``branch`` bench (branch current over temperature, every corner, 77 ppm/C box at tt), ``trim`` at tt printing
       the margins.
     - ladder centres fixed; the R1/R0 sweep for the wide units is open
   * - DR11
     - A real die has no pins on V1, V2 and V3, so a fit that needs them cannot trim it.
     - high
     - The fit works from VREF alone, with each ladder moved by 8 codes to measure its basis curve. The trim bench uses
       the same path.
     - ``trim`` bench, fit tests of the VREF-only path.
     - fixed
   * - DR12
     - A start-up bench that takes its final value from its own transient passes a core that rests at a wrong level.
     - high
     - The final value comes from a DC solution of the started circuit, which must lie within 0.1 V of 1.000 V, else
       the bench settles against 1.000 V.
     - ``startup`` bench.
     - fixed
   * - DR13
     - 10 fF from VDD to INN, behind Rf at 10 kHz, takes the whole 40 dB of supply rejection.
     - high
     - No switch or driver touches INN, the switches sit at the diode ends, and both amplifiers' input pairs have
       their wells on their own sources. The drawn core gets a budget of 2 fF from VDD to INN over all codes.
     - ``psrr`` at every corner, at the default codes and with every switch closed (the worse is printed). The
       extracted core is not built yet, so the layout budget is on the pending list.
     - met: 0.65 fF between the drawn wires (row inn_coupling); supply rejection at the worst code pair met at
       every corner
   * - DR14
     - A step measured only at the trimmed codes passes a ladder whose large segment is wrong.
     - high
     - Every code of both ladders is simulated at every corner.
     - ``codes`` bench, row ``lsb_every_code`` (``make ladder-codes`` records one corner).
     - fixed
   * - DR15
     - A later change of the core's ports. A loop bench that breaks the core at PG misses the local loop through the core
       amplifier's output stage, so no margin can be read there.
     - medium
     - The core brings the core amplifier's output and the transconductor's gate out as two ports (A1O and GM), joined in the top
       level, and the loop bench breaks that wire.
     - ``loop_core`` at every corner.
     - fixed
   * - DR16
     - Resistor bodies carry about four times the capacitance that the kit's model gives them, and neither the model
       nor Magic's extraction gives the fringe. With it, start-up took 147 to 191 us and the summing loop's margin
       fell to 50.8 degrees at fast_hot.
     - high
     - The network generator writes Magic's perimeter figure for poly (55.27 aF/um an edge, half at each end) for every
       unit it writes, into ip/fringe.spice at the top level, since a drawn cell may hold no ideal capacitor. The
       hand-written strings carry it beside each unit. Rg's foot moved to a 7/16 tap of the NA string (41.9 to
       12.6 MOhm) and Cf to 22 um a side, which matches the lead to INN's pole.
     - ``startup`` and ``loop_sum`` at every corner and crossing, with the estimate in every run.
     - summing loop margin met at every corner and crossing (90 to 103 degrees); start-up open
   * - DR17
     - The core amplifier's pair has 71 mV across it at fs, 1.62 V, 125 C. VREF droops 4.6 mV from 80 to 125 C and
       the trimmed TC is 34 ppm/C.
     - high
     - The core amplifier's pair is two stacks of 2 x 55/20 a side on loads of 4 x 32/5, and its tail and
       second-stage load take a bias of their own (G2), so the pair keeps at least 0.21 V at fs, 1.62 V, 125 C.
     - ``trim``, ``codes``, ``startup`` and ``psrr`` at fs and sf at 1.62 V (``make crossings``).
     - met at every crossing: trimmed TC 3.0 ppm/C at worst, ss with low resistors (``make crossings``)
   * - DR18
     - At slow_cold, 125 C start-up overshoots to 1.28 V, collapses at 30 us and needs a second kick.
     - high
     - The core amplifier's load has its own bias with no loop through the core, a follower lifts the pair's tail
       during the kick, and the summing amplifier's output sinks and PMOS bias are fast enough that VREF no longer
       slams the rail and kicks the core a second time.
     - ``startup`` at both temperature ends of every corner and crossing, rows ``startup_once`` and ``startup_mc``
       (20 samples at tt), the aims ``startup_aim`` and ``startup_overshoot``.
     - one rise at every corner and at the crossings at 1.62 V; settling within 100 us open (Rf Cf of the network)
   * - DR19
     - The VREF-only fit treats the 1/R ladders as linear in code. A die at A2 code 3 got code 1, one at code 1 was
       refused, and a sample trimmed to A2 code 9 was predicted at 0.34 ppm/C and measured 6.36 ppm/C.
     - high
     - Each basis curve is divided by the coefficient step that the ladder table gives for the codes moved, the fit
       works in A2 and A3, and the codes are the table's nearest. A table with temperatures outside -55 to 150 C is
       refused.
     - Fit tests on a table with the real 1/R steps (dies at codes 1, 3 and 30, a margin that must be refused, a
       column in kelvin). Rows ``tc_prediction`` and ``tc_prediction_mc`` (measured against predicted TC, 1 ppm/C).
     - fit tests pass and tc_prediction is met at every corner; tc_prediction_mc open, one of 20 samples
       over on the CI seed (1.05 ppm/C) and two on seed 2 (1.33 and 1.15 ppm/C, ``make level``), listed
   * - DR20
     - The level spreads more after trim (sigma 12.1 mV, 11.5 mV on a second seed) than before (8.6 mV).
     - high
     - R1 and R0 units of 5.6 by 77.44 um, four times the area, and k centred again.
     - ``trim`` on 20 samples of two seeds (row ``vref_trim_mc`` and ``make level``), and the level budget in the
       design notes.
     - vref_trim_mc met; trimmed sigma 7.1 mV (seed 1) and 5.3 mV (seed 2, ``make level``) against the
       7.5 mV aim
   * - DR21
     - The ladders' spans were judged against mismatch at tt only, and one sample of a second seed needed A3 code 29.
     - medium
     - Rows for both spans with 20 samples at the skewed corners.
     - Rows ``a2_span_mc_corners`` and ``a3_span_mc_corners`` (20 samples at slow_cold and fast_hot), and
       ``lsb_every_code`` at every corner.
     - met: with 20 samples at slow_cold and fast_hot the fit keeps 1.4 LSB (A2) and 4.0 LSB (A3) from the
       ladders' ends on the CI seed and 3.3 and 5.2 LSB on seed 2 (``make level``); lsb_every_code is
       4.72 ppm/C at worst (slow_cold)
   * - DR22
     - The ladder wells' junctions, left out of the netlist, leak into INN at 125 C and move VREF by 0.2 to 1.0 mV.
     - medium
     - benches/wells.spi adds the junctions, with their drawn areas, to every DC sweep (trim, codes, draw), from
       the kit's cards with the ngspice library's series resistance, since the combined card's loses current.
     - ``trim`` and ``codes`` at fast_hot with the junctions.
     - met: at 125 C VREF moves by -0.14 mV at the default codes and by at most -0.59 mV (A2 code 31), and
       every row holds with the junctions
   * - DR23
     - Supply ripple enters inside the summing loop and rises 20 dB a decade from 300 Hz.
     - high
     - The ladders' switch drivers run from VGATE, a low-pass of VDD (20 pF), and the summing amplifier biases itself
       from NBF, a low-pass of NBIAS, each bypassed during power-up.
     - ``psrr`` at every corner and crossing at the default codes, with every switch closed and at the worst code,
       which one run over all 1024 code pairs at tt found (24 and 24, ``make psrr-codes``).
     - met at every corner (45.2 dB at fast_hot, worst code pair included) and crossing (42.3 dB at sf,
       1.62 V, -40 C)
   * - DR24
     - The top level was wired in four places, and ``make signoff`` stopped at the first configuration that failed.
     - medium
     - ip/glov.spice wires the top level once (``glov`` around ``glov_open``, whose port pairs are the benches' probe
       points), benches/fixture.spi and benches/probed.spi include it with the one supply feed of benches/feed.spi,
       and the trim sweeps include the fixture. The generator writes both ladders' lengths. ``make test`` runs every
       configuration in signoff/ and fails at the end if any failed.
     - CI with two configurations (glov and core).
     - fixed
   * - DR37
     - Cc on the folding node closes a loop around the output stage with 14 to 17 degrees, which loop_sum never breaks.
     - high
     - Cc split between FOLDP and OUT1 through 160 kOhm, output stage at 1.5 uA.
     - ``loop_sum_inner``, row ``pm_sum_inner``.
     - met, 93 degrees at worst
   * - DR38
     - The bias filter's bypass opened when PUP fell, before NBIAS settled, and start-up took up to 297 us.
     - high
     - A hold keeps the bypass 20 to 33 us after PUP.
     - ``startup`` and ``restart`` at every corner.
     - fixed
   * - DR39
     - Two documents claimed more than their runs: line regulation for any code, and one rise of VREF in every case.
     - low
     - Codes 16/16 named, and the cases run named.
     - ``line`` at codes 0/0, ``startup`` at ss, 1.98 V, 125 C.
     - fixed
   * - DR40
     - Cc's Miller part slowed OUT1 off the rail; start-up at tt took 104.9 us.
     - medium
     - OUT1 clamped to VREF, 3.6 pF on FOLDP, 20 MOhm bias filter.
     - ``startup`` at corners, crossings, supply ends.
     - met at tt; slow_cold, 125 C open
