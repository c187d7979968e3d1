* GLOV Banba core amplifier, reference leg, bias and start-up
.subckt ptat_core VDD VSS TAPA TAPB NB NE2 PG PC NBIAS A1O GM PUP PUPB
* Each resistor carries its body's fringe to the substrate (55.27 aF per um of edge, half at
* each end) beside it, since the kit's model gives only the area part.
* A1O (A1's output) and GM (the transconductor's gate) are the two ends of one
* wire, joined in the top level. Every loop of the core passes that wire once,
* so the loop bench breaks the core there.

* R0
xr0 NB NE2 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44 $ R1 string unit
cr0a NB VSS 4.59f
cr0b NE2 VSS 4.59f

* reference leg
xmr XR PG VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=16 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ copy of an M3 finger
xcr PG PC XR VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ copy of the M3 cascode
xmt PG GM SG VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, PG is 0.2 V at ss -40 C
xrg SG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3.69 $ degeneration halves the loop gain
crga SG VSS 0.2233f

* Core amplifier tail and input pair
* The pair's n-well sits on TAIL. On VDD, its gate-to-well capacitance put VDD
* ripple on TAPA and TAPB, and A2 returned it at VREF times its noise gain.
* Each side is two stacks of two 55 / 20 units, which is 110 / 40. The low
* W/L raises VSG and with it TAIL, so the pair keeps 0.21 V of drain voltage
* at fs, 1.62 V, 125 C, where four units in parallel left it 71 mV.
xmat TAIL G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 to 1.6 uA, twice xp2l
xpa1 O1 TAPA PA1 TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpa2 PA1 TAPA TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpa3 O1 TAPA PA2 TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpa4 PA2 TAPA TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpb1 D1 TAPB PB1 TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpb2 PB1 TAPB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpb3 D1 TAPB PB2 TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpb4 PB2 TAPB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset

* Core amplifier load and second stage
* Each load is four 32 / 5 units in parallel. Its area sets the offset, and
* the wide W/L keeps its VGS low, since the pair has no body effect to lift TAIL.
xna1 O1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xna2 O1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xna3 O1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xna4 O1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xnb1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xnb2 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xnb3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xnb4 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xn2a A1O O1 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ five times the load, at its density
xn2b A1O O1 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ five times the load, at its density
xn2c A1O O1 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ five times the load, at its density
xn2d A1O O1 VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ five times the load, at its density
xp2 A1O G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=16 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 to 4 uA, five times xp2l

* load and tail bias
* The second stage's load and the tail take G2, a diode of their own fed through
* 1 MOhm to PG. Its current is the difference of two VSG over the resistor, so it
* follows VDD and the core's current only weakly. Taken from PG, the load closed a
* positive loop around the output stage, and the filter that tamed that loop
* held the core amplifier's offset for 100 us.
xp2l G2 G2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low Vth for current at ss -40 C
xrl G2 PG VSS sky130_fd_pr__res_high_po w=0.35 l=1004 $ 1 MOhm, 0.5 to 0.8 uA
crla G2 VSS 55.51f
crlb PG VSS 55.51f

* compensation
xrz A1O OZ VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ zero nulling
crza A1O VSS 2.23f
crzb OZ VSS 2.23f
xcc OZ O1 sky130_fd_pr__cap_mim_m3_1 w=77 l=77 $ 12 pF

* cascode bias
xrb1 VDD RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ sets VDS of the M legs
crb1a VDD VSS 5.546f
crb1b RB1 VSS 5.546f
xrb2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ sets VDS of the M legs
crb2a RB1 VSS 5.546f
crb2b RB2 VSS 5.546f
xrb3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ sets VDS of the M legs
crb3a RB2 VSS 5.546f
crb3b RB3 VSS 5.546f
xrb4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ sets VDS of the M legs
crb4a RB3 VSS 5.546f
crb4b RB4 VSS 5.546f
xrb5 RB4 RB VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ sets VDS of the M legs
crb5a RB4 VSS 5.546f
crb5b RB VSS 5.546f
xcb PC PC RB VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode density at 1 uA
xnpc PC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.09 l=4 ad=0.316 as=0.316 pd=2.76 ps=2.76 $ 1 uA

* NBIAS leg
* The summing amplifier's currents are copies of this one. At 2 uA its tail cascode
* left saturation at sf, 1.62 V, -40 C, and the tail current then followed VDD.
xmnb XN PG VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=16 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 1.8 uA
xcnb NBIAS PC XN VDD sky130_fd_pr__pfet_01v8_lvt w=5.5 l=2 ad=1.6 as=1.6 pd=11.58 ps=11.58 $ cascode density
xnb NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ summing amplifier reference

* start-up
* The comparator watches the drop across R0, which stays at zero until the
* diodes conduct. Its NE2 side is 1.5 times wider, so S2 stays high through
* the dead band. S2 falls at a drop of 17 mV (ss -40 C) to 36 mV (ff 125 C),
* against 37 to 63 mV once the core runs.
xsa S2 NB ST VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.4 mV offset
xsb SD NE2 ST VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1.5 times xsa
xst ST NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=4 ad=0.632 as=0.632 pd=4.94 ps=4.94 $ 2 uA
xsl1 S2 SD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vth for headroom, area for offset
xsl2 SD SD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vth for headroom, area for offset

* The pull-up holds S2 high while nothing is biased. Its gate sits on NBIAS,
* so it weakens to 0.1 uA or less once the core runs.
xsu1 S2 NBIAS SU1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, low Vth so S2 rises early at ss -40 C
xsu2 SU1 NBIAS SU2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, the w=0.42 bin fails at ss
xsu3 SU2 NBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak

* NBIAS lift
* While S2 is high, a follower lifts NBIAS so that the summing amplifier is biased
* when the core's current reaches the diodes rather than some microseconds later.
* A stronger follower biases it during the ramp, and VREF then kicks up to nearly
* half its value before the core runs.
xk7 VDD S2 NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off once S2 is low

* While S2 is high, PG and PC are pulled down and TAPA is lifted so that the core amplifier
* pushes the current up whatever its offset. TAIL is lifted too, since the
* pair's gate capacitance on TAIL would hold the pair off for microseconds.
xk1 PG S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick
xk2 PC S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick
xk3 VDD S2 TAPA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ follower, off once S2 is low
xk6 VDD S2 TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ follower, off once S2 is low

* power-up state
* PUP is high while the comparator holds its kick, so every start-up aid of the other
* blocks follows the core's own state and is armed again whenever the core loses its current.
xpub PUPB S2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xnub PUPB S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xpup PUP PUPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xnup PUP PUPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static

.ends ptat_core
