GLOV 1.000 V curvature-corrected bandgap reference
==================================================

GLOV is a 1.000 V reference for SKY130 power-management chips. It extracts the silicon bandgap voltage V_GO
from three diode-connected pnp_05v5 groups and cancels both the linear and the T ln T term of the diode voltage
with two 5-bit trim ladders. One TC trim at test sets the curvature, the slope and with them the level, so the
part needs no separate level trim. It runs from 1.62 to 1.98 V over -40 to 125 C and drives 10 pF.

Every figure on this page names its run. "CI run" is the sign-off run that CI makes on this version
(``signoff run signoff/glov.toml`` inside ``make test``). Its drawn cells (the PNP array with its mirror legs, the
summing network and both ladders) are extracted, with the resistor fringe estimate and the ladder wells'
junctions beside them, and the core, the R1 strings and the summing amplifier are simulated from their netlists
with junction areas and estimated wire loads. signoff calls such a row "schematic", since the whole circuit is
not drawn.

Operation
---------

.. code-block:: text

    VDD ─┬──────────────────────┬──────────────────────────────────┬──────────────────────
         │ PG, PC               │ PG, PC                           │ NBIAS
     ptat_core               pnp_array                          sum_amp
     core amplifier, R0,     M1 ─ NA = V1 ─ group 1 (2 units)    INP ◄── TAPA
     start-up, cascode and   M2 ─ NB ─ R0 ─ NE2 = V2 ─ group 2   INN ◄── sum_net ◄── NE2, N3, FOOT
     summing amplifier bias  M3 ─ N3 = V3 ─ group 3 (2 units)     │        R2, R3, Rg, Rf, Cf
         ▲ TAPA ▲ TAPB                                            │        trim_ladder_a3 (in R2)
         │      │                                                 │        trim_ladder_a2 (in R3)
     ztc_gen: R1 strings from NA and NB to VSS, tapped at 0.625,  │
              and FOOT at 7/16 of the NA string for Rg            VREF ── 10 pF

A Banba core holds TAPA equal to TAPB, so groups 1 and 2 (2 and 12 units) carry a PTAT current and
V1 - V2 = V_T ln 6. The mirror branches carry a nearly flat sum, and M3 copies half of it into group 3, so
V3 - V1 holds the T ln T term. The summing amplifier forms

.. code-block:: text

    VREF = k (V1 + A2 (V3 - V1) + A3 (V1 - V2)) = w1 V1 - w2 V2 - w3 V3

with resistor weights, and the A2 and A3 ladders set the two coefficients. When the codes cancel both terms, VREF
is k V_GO. The ladders sit in the R3 and R2 paths, and each has a compensating copy in the Rg path so that a code
step moves no other weight.

Pins
----

============  =========  ==================================================================================
Pin           Type       Function
============  =========  ==================================================================================
VDD           supply     1.62 to 1.98 V
VSS           ground     substrate and reference ground
VREF          output     1.000 V reference, 10 pF load, no DC load beyond the chip's gate inputs
A2_4 .. A2_0  input      A2 code, A2_4 the most significant bit, static CMOS level (VDD or VSS)
A3_4 .. A3_0  input      A3 code, A3_4 the most significant bit, static CMOS level (VDD or VSS)
============  =========  ==================================================================================

The code pins draw only leakage. The benches drive them through 10 kOhm, a high pin from VDD itself (ripple
included) and a low one from ground. The untrimmed part runs at codes 16 and 16.

Operating conditions
--------------------

==========================  =====================  ===============================================
Condition                   Range                  Note
==========================  =====================  ===============================================
Supply VDD                  1.62 to 1.98 V         10 us ramp or slower from 0 V
Temperature                 -40 to 125 C           junction
Load on VREF                10 pF                  capacitive
Trim codes                  0 to 31 each           static after power-up
==========================  =====================  ===============================================

The sign-off corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and
fast_hot (ff, 1.98 V, 125 C, low resistors and capacitors). Rows over temperature sweep -40 to 125 C at each
corner, rows with samples draw 20 fixed-seed mismatch samples, and rows "at" both temperature ends run at -40 and
125 C on each corner's process and supply.

Electrical characteristics
--------------------------

All offsets on this page are quoted before TC trim. The level itself is never trimmed: the TC trim moves it, and
the spread of VREF at 27 C after trim is what that leaves. The table holds every row of the sign-off
configuration with its condition, the least, typical (tt) and greatest value over the corners and samples, its
limit, the netlist that signoff names for it, and its status, from the CI run. The rows model_vref, model_tc,
model_vref_corners, model_tc_corners, tc_trim_mc_model and model_lsb_every_code are the real-number model's
figures, with its parameters taken from block runs on the same netlists and, for the first four, compared with the
whole circuit. signoff names the netlists of the blocks for them too.

.. include:: characteristics.rst

The main figures of the CI run are these. VREF after power-up with the default codes is 1.0004 to 1.0019 V over the
corners, and the trimmed box TC is 0.80 to 1.63 ppm/C. Before trim, VREF at 27 C spreads with a sigma of 5.1 mV
over 20 samples at tt, and after trim it lies from 0.9835 to 1.0118 V. Line regulation at the default codes (16/16)
is 0.65 mV at worst. Codes far from 16 give a larger change, since the ladder switches' on-resistance follows VDD,
most at cold: at codes 0/0 it is 1.60 mV at slow_cold, -40 C (a scratch copy of the line bench with both codes at
0). Supply rejection at 10 kHz is at least 45.2 dB, and the supply current 82.6 uA at tt. The summing loop keeps
90.9 degrees of phase margin, and the summing amplifier's own loop through its compensation capacitor 93.9 degrees.
Start-up takes 78.2 us at tt, 27 C and 78.9 to 104.1 us at the corners' temperature ends, so the specification's
100 us is missed at slow_cold, 125 C, and 20 samples at tt give 76.3 to 97.7 us. At tt, -40 C VREF overshoots by
1.01 % and settles at 94.5 us, so that figure sits on the edge of the band (a variant of the design notes with
0.98 % settled at 76.3 us). ``make crossings``, which
adds the supply ends of tt (1.62 and 1.98 V) and of ss with high resistors at 1.98 V to the six crossings, gives
77.0 to 104.1 us, and start-up misses 100 us there at sf and tt at 1.62 V, -40 C (100.5 and 100.9 us) and at ff
with high resistors, 1.62 V, 125 C (100.2 us). VREF rises through half its final value once at the three corners,
at every crossing and supply end and in the 20 samples, each at both temperature ends. The output noise at 1 kHz
is 2.85 to 3.50 uV/rtHz.

The rows that miss are on the project's pending list with their reasons: start-up at slow_cold, 125 C, the
start-up fault that cannot be judged while that row misses, and the prediction of the trimmed TC on one of the 20
samples at tt (1.05 ppm/C against 1 ppm/C).

Trim procedure
--------------

The trim needs VREF only, since the top cell has no pins on V1, V2 or V3. It takes three temperature sweeps of
one die at the final supply. We use the same path in the trim bench, so the example below is the tt corner of
the CI run.

1. Power the die at its supply with the codes at 16 and 16 (A2_4 and A3_4 high, every other code pin low).
2. At each temperature, with the die settled there, measure VREF at codes 16/16, at 24/16 (A2 moved by 8) and at
   16/24 (A3 moved by 8). Cover at least 100 C with five points or more. We sweep -40 to 125 C in steps of 5 C.
   Fewer points give a coarser fit, although on the tt die below 12 points every 15 C give the same codes as 34.
3. Write the sweep as a CSV table with a header line and the columns temp_c, vref, vref_a2 and vref_a3, in C and
   V. Lines that start with # are comments. For example (first lines of the tt table):

   .. code-block:: text

       temp_c,vref,vref_a2,vref_a3
       -40,1.00083847,1.00175217,0.994138784
       -35,1.00081699,1.00165219,0.993977096

4. Run the fit with the ladder table of this version:

   .. code-block:: text

       python3 -m glovtrim fit table.csv --ladders ip/ladders.toml --step 8

   It prints the codes, the fitted coefficients, each coefficient's distance from the nearer end of its ladder,
   and the untrimmed and predicted trimmed TC:

   .. code-block:: text

       a2_code = 16
       a3_code = 14
       a2 = -5.14247
       a3 = 8.34533
       a2_margin_lsb = 14.9932
       a3_margin_lsb = 14.3765
       tc_untrimmed_ppm = 5.69137
       tc_pred_ppm = 1.76638

   The trim bench then measures 1.55 ppm/C at those codes, with VREF at 27 C moved from 1.00048 to 1.00283 V.

   The fit refuses a table with a missing, repeated or unreadable temperature, a temperature outside -55 to
   150 C (a column in kelvin, for example), fewer than five points, a span under 100 C, or a coefficient beyond
   either end of a ladder. It then prints the reason and exits with status 1, and the die is rejected.
5. Write the codes into the die's code pins (fuses or straps), A2_4 .. A2_0 with a2_code in binary and A3_4 ..
   A3_0 with a3_code.
6. Where a check is wanted, measure VREF at the written codes at two temperatures. The TC that they give must lie
   near tc_pred_ppm. Over the 20 samples of the trim bench in the CI run, the predicted and the measured trimmed TC
   differ by at most 0.84 ppm/C, and the corners by at most 0.44 ppm/C.

Real-number model
-----------------

model/glov_model.sv gives VREF(T, VDD, A2 code, A3 code) as real numbers for a chip's mixed-signal simulation. It
solves the circuit's own equations: each group's diode law at the current that it carries after the network's
draw, the core loop, both R1 strings and KCL at INN with the summing amplifier's offset and loss of gain. The
parameters sit in a package named glov_params, which the model bench writes for one corner and one mismatch draw.
model/glov_params_tt.sv is the one of the tt corner of the CI run.

.. code-block:: text

    iverilog -g2012 -o glov.vvp model/glov_params_tt.sv model/glov_model.sv your_testbench.sv

==========  ======  ============================================================
Port        Type    Function
==========  ======  ============================================================
temp_c      real    junction temperature in C
vdd         real    supply in V
a2_code     [4:0]   A2 code
a3_code     [4:0]   A3 code
vref        real    output in V
v1, v2, v3  real    diode voltages of groups 1, 2 and 3 in V
converged   logic   high when the loop's solution settled
==========  ======  ============================================================

At the trimmed codes, which the model bench finds with the product's own fit on the model's curves, the model
meets the transistors within 0.036 mV at every temperature point and 0.21 ppm/C in box TC at tt, and within 0.022
to 0.060 mV and 0.03 to 0.26 ppm/C over the three corners (CI run). Over the 20 mismatch samples at tt, each with
its own block parameters and codes, the model's trimmed TC is 0.24 to 2.76 ppm/C. The largest TC step between
adjacent codes in the model is 4.62 ppm/C (slow_cold), against 4.72 ppm/C from the transistors.

Curves
------

The curves come from the CI run's records, made by ``make plots RUNS=<run folder>`` (scripts/plots.py, which needs
matplotlib).

.. figure:: plots/vref_trim.png

   VREF over temperature at the default codes and at the trimmed codes, at the three corners.

.. figure:: plots/model_tc_mc.png

   Trimmed VREF from the model over 20 mismatch samples at tt, and their box TC.

.. figure:: plots/psrr.png

   Supply rejection over frequency at the default codes. The row holds the worst of three code cases.

.. figure:: plots/startup.png

   Start-up after a 10 us supply ramp in the slowest case, slow_cold at 125 C.

.. figure:: plots/noise.png

   Output noise density at the default codes.

.. figure:: core_layout.png

   The drawn core: the PNP array with its mirror legs, the summing network and both ladders.
