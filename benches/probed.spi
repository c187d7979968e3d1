* GLOV top level on the bench feed, with probes at the split points
* Zero-volt sources read the currents or break a loop. Each loop break carries a current
* injection of zero, which a loop bench turns on.
.include ../ip/glov.spice
.include feed.spi

xglov vdd 0 vref_amp vref plate inn_amp inn a1o gm nb_array nb ne2_array ne2 ne2_ladder n3 n3_ladder
+ a2_0 a2_1 a2_2 a2_3 a2_4 a3_0 a3_1 a3_2 a3_3 a3_4 glov_open

* Ladder wells' junctions
.include wells.spi
xwells 0 n3_ladder xglov.x2 ne2_ladder xglov.x3 ladder_wells

* Loop breaks
vbreak_core a1o gm dc 0 ac 0
ibreak_core 0 a1o dc 0 ac 0
vbreak_vref vref_amp vref dc 0 ac 0
ibreak_vref 0 vref_amp dc 0 ac 0
vbreak_plate vref_amp plate dc 0 ac 0
ibreak_plate 0 vref_amp dc 0 ac 0

* Summing loop opened for AC at the pair's INN gates
* With inn_open = 1 the gates sit behind 1 MH and on 1 F, so the loop stays shut at DC.
* At 0 both elements vanish and INN is one wire.
.param inn_open=0
linn inn inn_amp {inn_open*1e6}
cinn inn_amp 0 {inn_open*1}

* Branch and network currents
vsense_nb nb_array nb dc 0
vsense_ne2 ne2 ne2_array dc 0
vsense_x3 ne2_array ne2_ladder dc 0
vsense_n3 n3 n3_ladder dc 0
