* GLOV junctions of the ladders' isolated wells
* Each ladder's p-well sits on MB and its deep n-well on MA. Areas and perimeters in um are
* measured from the drawn ladder cells. The p-well is the area inside the n-well ring, and the
* substrate junction takes the tub's outline, ring included.
.subckt ladder_wells VSS A2_MA A2_MB A3_MA A3_MB

* A2 ladder
da2well A2_MB A2_MA pw2dn_dc area=147.43 pj=48.72
da2deep VSS A2_MA ps2dn_dc area=225.28 pj=60.16

* A3 ladder
da3well A3_MB A3_MA pw2dn_dc area=357.67 pj=80.72
da3deep VSS A3_MA ps2dn_dc area=481.28 pj=92.16

* Junction models
* The kit's pw2dn and ps2dn cards from its combined library, corner parameters included, with
* the series resistance of its ngspice library (rs = 900). With the combined library's rs of
* 900e-12, ngspice loses the junction's current at a live anode, and the p-well tap at 125 C
* read 2.0 nA for a diode that passed 0.11 nA.
.model pw2dn_dc d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357
+ php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=900 ik={2.08e-009/1e-12} ikr=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110
.model ps2dn_dc d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348 cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024
+ php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 rs=900 ik={2.08e-009/1e-12} ikr=0
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=1.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110

.ends ladder_wells
