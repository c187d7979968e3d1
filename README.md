# GLOV

GLOV is a 1.000 V curvature-corrected bandgap reference for SKY130 power-management chips. It extracts the silicon
bandgap voltage V_GO: three diode-connected pnp_05v5 groups in a 4x4 common-centroid array (2:12:2 units) give V1,
V2 and V3, and the summing amplifier forms

    VREF = k (V1 + A2 (V3 - V1) + A3 (V1 - V2))

where V1 - V2 is PTAT and V3 - V1 holds the T ln T term. Two 5-bit ladders set A2 and A3, and the trim fit picks
their codes from VREF over temperature. Once the codes cancel both terms, VREF is k V_GO, so the TC trim sets the
level too. The supply is 1.62 to 1.98 V, the range -40 to 125 C and the load 10 pF.

```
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
```

The core amplifier holds TAPA equal to TAPB, so the diodes carry V_T ln 6 / R0 and the R1 strings add V_BE / R1.
With R1/R0 = 16 the branch current is nearly flat over temperature. M3 copies half of it into group 3. The summing
amplifier takes TAPA (0.625 V1) as its non-inverting input, so it adds no draw on the diodes. Rg returns to FOOT
rather than VSS, which shortens it about three times and with it the slowest mode of the network. The ladders'
switch drivers run from a filtered copy of VDD, and the summing amplifier biases itself from a filtered copy of NBIAS,
so that supply ripple stays out of the summing loop. Both filters are bypassed during power-up, the summing
amplifier's until its bias has settled, 20 to 33 us after the core leaves its power-up state. A diode keeps the
summing amplifier's first-stage output within a VGS of VREF, so that when the pair's tail drags INN up at the end
of the supply ramp the amplifier does not run to the rail and comes back as soon as INN falls below INP.

| Block | File | Ports |
|---|---|---|
| PTAT core | ip/ptat_core.spice | VDD VSS TAPA TAPB NB NE2 PG PC NBIAS A1O GM PUP PUPB |
| ZTC generator | ip/ztc_gen.spice | VSS NA NB TAPA TAPB FOOT |
| PNP array (drawn) | ip/pnp_array.spice | VDD VSS PG PC NA NB NE2 N3 |
| Summing amplifier | ip/sum_amp.spice | VDD VSS NBIAS INP INN VREF PLATE PUP PUPB |
| Summing network (generated, drawn) | ip/sum_net.spice | VSS INN VREF X2 G2 X3 G3 FOOT |
| A2 and A3 ladders (generated, drawn) | ip/trim_ladder_a2.spice, ip/trim_ladder_a3.spice | VDD VSS B0 .. B4 MA MB GA |
| Top level | ip/glov.spice | VDD VSS VREF A2_0 .. A2_4 A3_0 .. A3_4 |

A1O and GM of the core are joined in the top level and are the core loop's probe point. VREF and PLATE (the
output plate of the summing amplifier's compensation capacitor) are joined there too, and the loop_sum_inner
bench breaks the amplifier's own loop through that capacitor at PLATE. PUP and PUPB carry the core's power-up
state to the summing amplifier. scripts/gen_network.py writes the summing network, both ladders, their code table
(ip/ladders.toml) and the resistor fringe estimate (ip/fringe.spice). scripts/draw_core.py draws the PNP array
with its mirror legs, the summing network and both
ladders from the kit's device layouts (`make gds`, into build/gds). doc/core_layout.png shows the drawn core.

## Results

The figures come from the run that CI makes (`signoff run signoff/glov.toml` inside `make test`, on a clean clone at
commit 8fd54ab), whose full table is left in build/signoff/glov/spec/table.md. The drawn cells (PNP array, summing
network and both ladders) are extracted, with the resistor fringe estimate and the ladder wells' junctions beside
them, and the core, the R1 strings and the summing amplifier are simulated from their netlists with junction areas
and estimated wire loads. signoff labels such a row "schematic", since the whole circuit is not drawn. The corners
are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and fast_hot (ff, 1.98 V, 125 C,
low resistors and capacitors). Rows with 20 samples draw fixed-seed mismatch at tt unless they say otherwise. The
datasheet (doc/datasheet.rst) holds every row with its condition and range, the trim procedure and the main curves.

| Figure | Bench | Worst, where | Limit | Status |
|---|---|---|---|---|
| VREF after power-up, default codes | main | 1.0019 V, slow_cold | 0.970 to 1.030 V | met |
| Box TC after trim, -40 to 125 C | trim | 1.63 ppm/C, tt | 20 ppm/C | met |
| Box TC after trim at tt | trim | 1.63 ppm/C | 8 ppm/C | met |
| VREF at 27 C after trim, 20 samples | trim | 0.9835 V, sample 3 | 0.970 to 1.030 V | met |
| Spread of VREF at 27 C before trim, 20 samples | trim | sigma 5.1 mV | reported | |
| TC step of one A2 code at the trimmed codes | trim | 3.14 ppm/C, slow_cold | 5 ppm/C | met |
| TC step of one A3 code at the trimmed codes | trim | 3.70 ppm/C, tt | 5 ppm/C | met |
| Largest TC step between adjacent codes | codes | 4.72 ppm/C, slow_cold | 5 ppm/C | met |
| Fitted A2 from the ladder's nearer end | trim | 10.3 LSB, fast_hot | 1 LSB | met |
| Fitted A3 from the ladder's nearer end | trim | 9.9 LSB, slow_cold | 1 LSB | met |
| Both spans, 20 samples at slow_cold and fast_hot | trim | A2 1.4 LSB, fast_hot; A3 4.0 LSB, slow_cold | 1 LSB | met |
| Predicted against measured trimmed TC | trim | 0.44 ppm/C, slow_cold | 1 ppm/C | met |
| The same, 20 samples | trim | 1.05 ppm/C, sample 5 | 1 ppm/C | open |
| Line regulation, 1.62 to 1.98 V, codes 16/16 | line | 0.65 mV, slow_cold, -40 C | 2 mV | met |
| Supply rejection at 10 kHz, worst of three code cases | psrr | 45.2 dB, fast_hot | 40 dB | met |
| Start-up after a 10 us ramp, to 1 % | startup | 104.1 us, slow_cold, 125 C | 100 us | open |
| The same at tt, 27 C | startup | 78.2 us | 100 us | met |
| Start-up, 20 samples at both ends | startup | 97.7 us, -40 C | 100 us | met |
| Rises of VREF through half its value | startup | 1 | 1 | met |
| Phase margin, core loop | loop_core | 67.0 deg, fast_hot | 50 deg | met |
| Phase margin, summing loop | loop_sum | 90.9 deg, slow_cold | 50 deg | met |
| Phase margin, summing amplifier's loop through Cc | loop_sum_inner | 93.9 deg, fast_hot | 50 deg | met |
| Supply current | iq | 82.6 uA, tt | 120 uA | met |
| Largest draw on a diode, -40 to 125 C | draw | 1.42 %, slow_cold | 2 % | met |
| Capacitance from INN to VDD and the gate lines, drawn wires | coupling | 0.65 fF, slow_cold | 2 fF | met |
| Model against transistors, VREF at every point, trimmed codes | model | 0.037 mV, tt (0.060 mV over the corners) | 1 mV | met |
| Model against transistors, box TC, trimmed codes | model | 0.23 ppm/C, tt (0.26 ppm/C over the corners) | 3 ppm/C | met |
| Trimmed TC from the model, 20 samples | model | 3.18 ppm/C, sample 16 | 25 ppm/C | met |
| Largest TC step between adjacent codes in the model | model_steps | 4.62 ppm/C, slow_cold | 5 ppm/C | met |
| Output noise at 1 kHz | noise | 3.50 uV/rtHz, fast_hot | reported | |

The draw row of the drawn core alone (`signoff run signoff/core.toml`) is 1.42 % at slow_cold, with DRC clean, LVS
matched and both planted layout faults caught (SIGNOFF PASS core). The planted ladder segment of the wrong weight
moves the model's largest code step to 11.9 ppm/C and is caught. `make crossings` on this circuit
(doc/records/crossings.txt) gives 42.3 dB of supply rejection at its worst crossing (sf, 1.62 V, -40 C) and 93.3
degrees in the summing amplifier's own loop. There, and at the supply ends of tt and ss that it adds, start-up
misses 100 us in four of eighteen cases (slow_cold's 104.1 us, and 100.2 to 100.9 us at sf and tt at 1.62 V,
-40 C and at ff with high resistors, 125 C, listed with the startup row), and at ss with low resistors one A3 code
step moves the trimmed TC by 5.04 ppm/C, which is listed too. signoff/pending lists each open item with its reason,
doc/design_notes.rst says what failed on the way and why, and doc/design_review.rst holds the review of the plan and
of the first circuit.

## Real-number model

model/glov_model.sv gives VREF(T, VDD, A2 code, A3 code) from the circuit's own equations, with its parameters in a
glov_params package that the model bench (benches/model.py, with the glovmodel package) writes from three block
runs at the corner: the PNP array with forced emitter currents, the core with its strings and the summing
amplifier, and the summing network with both ladders at every code. The bench compiles the model in Icarus
(`iverilog -g2012`), trims it with the product's own fit and compares it with the whole circuit at those codes.
model/glov_params_tt.sv is the package of the tt corner of the CI run (`make model-params`), so that the model can
be used on its own:

    iverilog -g2012 -o glov.vvp model/glov_params_tt.sv model/glov_model.sv your_testbench.sv

## Use

On a machine with ngspice, Icarus Verilog, Python 3.11 with numpy, KLayout's Python module under $PYTHON_EXE and the
SKY130 kit under PDK_ROOT, build the generated netlists and the drawn core, trim the typical corner and print VREF over
temperature at the default and the trimmed codes:

    make trim

Run the tests, as CI does (the trim-fit tests, then `signoff run` on every configuration in signoff/, then the
pending list):

    make test

`.ci/run` installs what these need (Icarus Verilog among them) and calls `make test`. The records in doc/records
come from `make crossings`, `make level`, `make psrr-codes` and `make ladder-codes`. The datasheet's plots and its
table of characteristics come from a run's records by `make plots characteristics RUNS=<run folder>`, which needs
matplotlib and is not part of CI.

The project needs `signoff`, the sign-off command installed on the machine. It judges every figure against the
specification. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is
on the pending list (signoff/pending), which CI prints.

## Trim on a real die

The top cell has no pins on V1, V2 or V3, so the trim fit works from VREF alone. At each temperature, VREF is measured
at the default codes (16 and 16), with the A2 code moved by 8 and with the A3 code moved by 8. The differences give
the two basis curves, which the fit divides by the coefficient step that the ladder table gives for each move. It
solves for A2 and A3 and takes the nearest code of each from the table:

    python3 -m glovtrim fit table.csv --ladders ip/ladders.toml --step 8

The table has the columns temp_c, vref, vref_a2 and vref_a3. The fit refuses a table with a missing, repeated or
unreadable temperature, a temperature outside -55 to 150 C (a column in kelvin, for example), fewer than five
points, a span under 100 C, or a coefficient beyond either end of a ladder. The trim bench uses the same path. A
table of V1, V2 and V3 (columns v1, v2, v3) is also accepted, for block runs.
