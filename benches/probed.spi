* GLOV wired block by block, as in the top level, with probes between blocks
* Zero-volt sources sit where a loop is broken or a current is read. Each one
* carries a current injection of zero, which a loop bench turns on.

rsupply vsrc vdd 1

* Banba core, probed on the wire from A1's output to the transconductor's gate
xcore vdd 0 tapa tapb nb ne2 pg pc nbias a1o gm ptat_core
vbreak_core a1o gm dc 0 ac 0
ibreak_core 0 a1o dc 0 ac 0
xztc 0 na nb tapa tapb ztc_gen
xarray vdd 0 pg pc na nb_array ne2_array n3 pnp_array
vsense_nb nb_array nb dc 0
vsense_ne2 ne2 ne2_array dc 0

* Summing stage, probed at VREF
xamp vdd 0 nbias tapa inn vref_amp sum_amp
vbreak_vref vref_amp vref dc 0 ac 0
ibreak_vref 0 vref_amp dc 0 ac 0
xnet 0 inn vref x2 g2 x3 g3 sum_net

* Ladders at the default codes 16 and 16, network currents read at the diode ends
vsense_n3 n3 n3_ladder dc 0
vsense_x3 ne2_array ne2_ladder dc 0
xlad3 vdd 0 a3_0 a3_1 a3_2 a3_3 a3_4 ne2_ladder x3 g3 trim_ladder lunit=6.87 lcomp=12.10
xlad2 vdd 0 a2_0 a2_1 a2_2 a2_3 a2_4 n3_ladder x2 g2 trim_ladder lunit=27.17 lcomp=45.94
rc2_0 a2_0 0 10k
rc2_1 a2_1 0 10k
rc2_2 a2_2 0 10k
rc2_3 a2_3 0 10k
rc2_4 a2_4 vdd 10k
rc3_0 a3_0 0 10k
rc3_1 a3_1 0 10k
rc3_2 a3_2 0 10k
rc3_3 a3_3 0 10k
rc3_4 a3_4 vdd 10k

* Estimated wire loads, as in the top level
cw_inn inn 0 60f
cw_tapa tapa 0 40f
cw_tapb tapb 0 20f
cw_ne2 ne2 0 40f
cw_n3 n3 0 40f
cw_na na 0 30f
cw_nb nb 0 30f
cw_pg pg 0 50f
cw_vref vref 0 50f

cload vref 0 10p
