* GLOV Banba core amplifier, reference leg, bias and start-up
.subckt ptat_core VDD VSS TAPA TAPB NB NE2 PG PC NBIAS A1O GM
* Each resistor carries its body's fringe to the substrate (55.27 aF per um of edge, half at
* each end) beside it, since the kit's model gives only the area part.
* A1O (A1's output) and GM (the transconductor's gate) are the two ends of one
* wire, joined in the top level. Every loop of the core passes that wire once,
* so the loop bench breaks the core there.

* R0
xr0 NB NE2 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72 $ R1 string unit
cr0a NB VSS 2.295f
cr0b NE2 VSS 2.295f

* reference leg
xmr XR PG VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=16 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ copy of an M3 finger
xcr PG PC XR VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ copy of the M3 cascode
xmt PG GM SG VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, PG is 0.2 V at ss -40 C
xrg SG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3.69 $ degeneration halves the loop gain
crga SG VSS 0.2233f

* A1 tail and input pair
* The pair's n-well sits on TAIL. On VDD, its gate-to-well capacitance put VDD
* ripple on TAPA and TAPB, and A2 returned it at VREF times its noise gain.
xmat TAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 uA
xpa1 O1 TAPA TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpa2 O1 TAPA TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpa3 O1 TAPA TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpa4 O1 TAPA TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpb1 D1 TAPB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpb2 D1 TAPB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpb3 D1 TAPB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset
xpb4 D1 TAPB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=55 l=20 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ offset

* A1 load and second stage
* Each load is 2 by 2 units of 32 / 5, which is 64 / 10. Its area sets the
* offset, and its low VGS leaves the pair 0.15 V of drain voltage at ff 125 C
* with no body effect to lift TAIL.
xna1 O1 D1 LA1 VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xna2 LA1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xna3 O1 D1 LA2 VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xna4 LA2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xnb1 D1 D1 LB1 VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xnb2 LB1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xnb3 D1 D1 LB2 VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xnb4 LB2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ offset
xn2a A1O O1 N2A VSS sky130_fd_pr__nfet_01v8 w=160 l=5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ load density at 5 uA
xn2b N2A O1 VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ load density at 5 uA
xn2c A1O O1 N2C VSS sky130_fd_pr__nfet_01v8 w=160 l=5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ load density at 5 uA
xn2d N2C O1 VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ load density at 5 uA
xp2 A1O G2 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=16 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 5 uA
* The load of the second stage takes PG through a 10 kHz low-pass to VDD.
* Driven from PG directly, it closed a positive loop around the output stage
* and cost about 35 degrees of phase margin.
xrf1 PG RF VSS sky130_fd_pr__res_high_po w=0.35 l=1004 $ 1 MOhm
crf1a PG VSS 55.51f
crf1b RF VSS 55.51f
xrf2 RF G2 VSS sky130_fd_pr__res_high_po w=0.35 l=1004 $ 1 MOhm
crf2a RF VSS 55.51f
crf2b G2 VSS 55.51f
xcf VDD G2 VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 7 pF, inverted at every corner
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
xnpc PC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA

* NBIAS leg
xmnb XN PG VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 uA
xcnb NBIAS PC XN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode density
xnb NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ summing amplifier reference

* start-up
* The comparator watches the drop across R0, which stays at zero until the
* diodes conduct. Its NE2 side is 1.5 times wider, so S2 stays high through
* the dead band. S2 falls at a drop of 17 mV (ss -40 C) to 36 mV (ff 125 C),
* against 37 to 63 mV once the core runs.
xsa S2 NB ST VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.4 mV offset
xsb SD NE2 ST VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1.5 times xsa
xst ST NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
xsl1 S2 SD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vth for headroom, area for offset
xsl2 SD SD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vth for headroom, area for offset

* The pull-up holds S2 high while nothing is biased. Its gate sits on NBIAS,
* so it weakens to 0.1 uA or less once the core runs.
xsu1 S2 NBIAS SU1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, the w=0.42 bin fails at ss
xsu2 SU1 NBIAS SU2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak
xsu3 SU2 NBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak

* While S2 is high, PG and PC are pulled down and TAPA is lifted so that A1
* pushes the current up whatever its offset.
xk1 PG S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick
xk2 PC S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick
xk3 VDD S2 TAPA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ follower, off once S2 is low

* The G2 filter follows VDD at power-up and would hold the output stage off
* for tens of microseconds, so it is bypassed while S2 is high.
xk4 G2 S2 PG VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass switch

.ends ptat_core
