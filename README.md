# GLOV

GLOV is a 1.000 V curvature-corrected bandgap reference for SKY130 power-management chips. It extracts the silicon
bandgap voltage V_GO: three diode-connected pnp_05v5 groups in a 4x4 common-centroid array (2:12:2 units) give V1,
V2 and V3, and the summing amplifier forms

    VREF = k (V1 + A2 (V3 - V1) + A3 (V1 - V2))

where V1 - V2 is PTAT and V3 - V1 holds the T ln T term. Two 5-bit ladders set A2 and A3, and the trim fit picks
their codes by least squares over temperature. Once the codes cancel both terms, VREF is k V_GO, so the TC trim sets
the level too. The supply is 1.62 to 1.98 V, the range -40 to 125 C and the load 10 pF.

```
 VDD ─┬─────────────────────┬──────────────────────────────────┬──────────────
      │ PG, PC               │ PG, PC                           │ NBIAS
  ptat_core               pnp_array                          sum_amp (A2)
  A1, R0, start-up,       M1 ─ NA = V1 ─ group 1 (2 units)    INP ◄── TAPA
  cascode and A2 bias     M2 ─ NB ─ R0 ─ NE2 = V2 ─ group 2   INN ◄── sum_net ◄── NE2, N3
      ▲ TAPA ▲ TAPB       M3 ─ N3 = V3 ─ group 3 (2 units)     │        R2, R3, Rg, Rf, Cf
      │      │                                                 │        trim_ladder A3 (in R2)
  ztc_gen: R1 strings from NA and NB to VSS, tapped at 0.625   │        trim_ladder A2 (in R3)
                                                               VREF ── 10 pF
```

A1 holds TAPA equal to TAPB, so the diodes carry V_T ln 6 / R0 and the R1 strings add V_BE / R1. With R1/R0 = 16
the branch current is flat to first order (19.70, 19.94 and 19.79 uA at -40, 25 and 125 C in the branch bench at
tt). M3 copies half of it into group 3. A2 takes TAPA (0.625 V1) as its non-inverting input, so it adds no draw on
the diodes.

| Block | File | Ports |
|---|---|---|
| PTAT core | ip/ptat_core.spice | VDD VSS TAPA TAPB NB NE2 PG PC NBIAS A1O GM |
| ZTC generator | ip/ztc_gen.spice | VSS NA NB TAPA TAPB |
| PNP array | ip/pnp_array.spice | VDD VSS PG PC NA NB NE2 N3 |
| Summing amplifier | ip/sum_amp.spice | VDD VSS NBIAS INP INN VREF |
| Summing network | ip/sum_net.spice (generated) | VSS INN VREF X2 G2 X3 G3 |
| Trim ladder | ip/trim_ladder.spice (generated) | VDD VSS B0 .. B4 MA MB GA |
| Top level | ip/glov.spice | VDD VSS VREF A2_0 .. A2_4 A3_0 .. A3_4 |

A1O and GM of the core are joined in the top level. They are the core loop's probe point. scripts/gen_network.py
writes the summing network, the ladder and the ladders' code table (ip/ladders.toml).

## Results

Every figure is from the schematic of the whole circuit, with the kit's models, junction areas and estimated wire
loads. They come from one run of `signoff run signoff/glov.toml` (the run that CI makes), which leaves its full table
in build/signoff/glov/spec/table.md. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high resistors
and capacitors) and fast_hot (ff, 1.98 V, 125 C, low resistors and capacitors); rows marked "20 samples" draw 20
fixed-seed mismatch samples at tt.

| Figure | Bench | Worst over the corners | Limit |
|---|---|---|---|
| VREF after power-up, default codes | main | 1.0032 V at tt, 1.0032 to 1.0043 V over the corners | 0.970 to 1.030 V |
| Box TC after trim, -40 to 125 C | trim | 2.70 ppm/C (tt), 0.83 at best | 20 ppm/C |
| VREF at 27 C after trim, 20 samples | trim | 0.9794 to 1.0291 V | 0.970 to 1.030 V |
| Spread of VREF at 27 C before trim, 20 samples | trim | sigma 8.6 mV | reported |
| TC step of one code at the trimmed codes | trim | A2 2.92, A3 3.64 ppm/C | 5 ppm/C |
| Largest TC step between adjacent codes | codes | 4.63 ppm/C (slow_cold) | 5 ppm/C |
| Fitted coefficient from the ladder ends | trim | A2 12.6, A3 13.5 LSB; 20 samples 7.0 and 7.2 LSB | 1 LSB |
| Line regulation, 1.62 to 1.98 V | line | 0.36 mV (slow_cold, -40 C) | 2 mV |
| Supply rejection at 10 kHz | psrr | 29.7 dB (fast_hot), not met | 40 dB |
| Start-up after a 10 us ramp, to 1 % | startup | 111 us (slow_cold, 125 C), not met; 55 to 98 us elsewhere | 100 us |
| Phase margin, core loop | loop_core | 59.2 deg (fast_hot) | 50 deg |
| Phase margin, summing loop | loop_sum | 75.9 deg (fast_hot) | 50 deg |
| Supply current, tt | iq | 88.9 uA | 120 uA |
| Largest draw on a diode, -40 to 125 C | draw | 1.46 % (slow_cold) | 2 % |
| Output noise at 1 kHz | noise | 3.09 uV/rtHz at tt, 2.81 to 3.43 over the corners | reported |

Supply rejection and start-up at slow_cold, 125 C are not met yet, and the drawn core, the real-number model and
the datasheet are not built yet. signoff/pending lists each of them with its reason, doc/design_notes.rst says what
failed on the way and why, and doc/design_review.rst holds the review of the plan. The codes bench's record of every
code at tt is in doc/records/ladder_codes_tt.txt (`make ladder-codes`).

## Use

On a fresh machine with ngspice, Python 3.11 and the SKY130 kit under PDK_ROOT, trim the typical corner and print
VREF over temperature at the default and the trimmed codes, the codes and the TC:

    make trim

Run the tests, as CI does (the trim-fit tests, then `signoff run` on every configuration in signoff/, then the
pending list):

    make test

`.ci/run` installs what these need and calls `make test`.

The project needs `signoff`, the sign-off command installed on the machine. It judges every figure against the
specification. Only a last line of SIGNOFF PASS means signed off; SIGNOFF OPEN means that everything that failed is on
the pending list.

## Trim on a real die

The top cell has no pins on V1, V2 or V3, so the trim fit works from VREF alone. At each temperature, VREF is measured
at the default codes (16 and 16), with the A2 code moved by 8 and with the A3 code moved by 8. The differences give
the two basis curves, and the fit returns the codes and the predicted TC:

    python3 -m glovtrim fit table.csv --ladders ip/ladders.toml --step 8

The table has the columns temp_c, vref, vref_a2 and vref_a3. The fit refuses a table with a missing, repeated or
unreadable temperature, fewer than five points, a span under 100 C, or a coefficient outside a ladder's span. The trim bench uses the
same path. A table of V1, V2 and V3 (columns v1, v2, v3) is also accepted, for block runs.
