* GLOV bench feed: supply through 1 Ohm, code pins through 10 kOhm, 10 pF load
* A bench sets the codes with alterparam and reset. A high code pin follows VDD, ripple
* included, as a pin strapped to the supply does, and a low one sits at ground.
.param a2code=16 a3code=16

rsupply vsrc vdd 1

* Code pins
.param a2b0={floor(a2code/1)-2*floor(a2code/2)} a2b1={floor(a2code/2)-2*floor(a2code/4)}
.param a2b2={floor(a2code/4)-2*floor(a2code/8)} a2b3={floor(a2code/8)-2*floor(a2code/16)}
.param a2b4={floor(a2code/16)-2*floor(a2code/32)}
.param a3b0={floor(a3code/1)-2*floor(a3code/2)} a3b1={floor(a3code/2)-2*floor(a3code/4)}
.param a3b2={floor(a3code/4)-2*floor(a3code/8)} a3b3={floor(a3code/8)-2*floor(a3code/16)}
.param a3b4={floor(a3code/16)-2*floor(a3code/32)}
bpa2_0 pa2_0 0 v={a2b0}*v(vdd)
bpa2_1 pa2_1 0 v={a2b1}*v(vdd)
bpa2_2 pa2_2 0 v={a2b2}*v(vdd)
bpa2_3 pa2_3 0 v={a2b3}*v(vdd)
bpa2_4 pa2_4 0 v={a2b4}*v(vdd)
bpa3_0 pa3_0 0 v={a3b0}*v(vdd)
bpa3_1 pa3_1 0 v={a3b1}*v(vdd)
bpa3_2 pa3_2 0 v={a3b2}*v(vdd)
bpa3_3 pa3_3 0 v={a3b3}*v(vdd)
bpa3_4 pa3_4 0 v={a3b4}*v(vdd)
ra2_0 pa2_0 a2_0 10k
ra2_1 pa2_1 a2_1 10k
ra2_2 pa2_2 a2_2 10k
ra2_3 pa2_3 a2_3 10k
ra2_4 pa2_4 a2_4 10k
ra3_0 pa3_0 a3_0 10k
ra3_1 pa3_1 a3_1 10k
ra3_2 pa3_2 a3_2 10k
ra3_3 pa3_3 a3_3 10k
ra3_4 pa3_4 a3_4 10k

cload vref 0 10p
