* GLOV top level
.subckt glov VDD VSS VREF A2_0 A2_1 A2_2 A2_3 A2_4 A3_0 A3_1 A3_2 A3_3 A3_4
xopen VDD VSS VREF VREF VREF INN INN A1O A1O NB NB NE2 NE2 NE2 N3 N3
+ A2_0 A2_1 A2_2 A2_3 A2_4 A3_0 A3_1 A3_2 A3_3 A3_4 glov_open
.ends glov

* The wiring, with each probe point of the benches as a pair of ports that glov joins:
* the summing amplifier's output, VREF and Cc's output plate, the pair's INN gates and the
* network's INN, the core amplifier's output and the transconductor's gate, and the array's
* side of NB, NE2 and N3 against the rest.
.subckt glov_open VDD VSS VREF_AMP VREF PLATE INN_AMP INN A1O GM NB_ARRAY NB NE2_ARRAY NE2 NE2_LADDER N3 N3_LADDER
+ A2_0 A2_1 A2_2 A2_3 A2_4 A3_0 A3_1 A3_2 A3_3 A3_4

* Banba core
xcore VDD VSS TAPA TAPB NB NE2 PG PC NBIAS A1O GM PUP PUPB ptat_core
xztc VSS NA NB TAPA TAPB FOOT ztc_gen
xarray VDD VSS PG PC NA NB_ARRAY NE2_ARRAY N3 pnp_array

* Summing stage
xamp VDD VSS NBIAS TAPA INN_AMP VREF_AMP PLATE PUP PUPB sum_amp
xnet VSS INN VREF X2 G2 X3 G3 FOOT sum_net

* Trim ladders
* A3 sits in the R2 path from NE2 and A2 in the R3 path from N3, switches at the diode end.
xlad3 VDD VSS A3_0 A3_1 A3_2 A3_3 A3_4 NE2_LADDER X3 G3 trim_ladder_a3
xlad2 VDD VSS A2_0 A2_1 A2_2 A2_3 A2_4 N3_LADDER X2 G2 trim_ladder_a2

* Resistor fringe of the generated cells
.include fringe.spice

* Estimated wire loads
* Metal runs between the array, the resistor field and the amplifiers, at about 0.1 fF/um.
cw_inn INN VSS 60f
cw_tapa TAPA VSS 40f
cw_tapb TAPB VSS 20f
cw_ne2 NE2 VSS 40f
cw_n3 N3 VSS 40f
cw_na NA VSS 30f
cw_nb NB VSS 30f
cw_pg PG VSS 50f
cw_vref VREF VSS 50f
.ends glov_open
