* GLOV summing amplifier, folded cascode and class-A output stage
.subckt sum_amp VDD VSS NBIAS INP INN VREF PLATE PUP PUPB
* VREF and PLATE (Cc's output plate) are the two ends of one wire, joined in the top level,
* so that the inner loop bench can break the loop that Cc closes around the output stage.
* Each resistor carries its body's fringe to the substrate (55.27 aF per um of edge, half at
* each end) beside it, since the kit's model gives only the area part.

* bias filter
* NBIAS carries the core's small error in tracking VDD, and every current of this amplifier
* follows it. The 0.8 kHz low-pass below takes about 22 dB of that off at 10 kHz. Its 200 us
* time constant is shorted while the core is in its power-up state and for 20 to 33 us
* after it (bypass hold below), so that NBF has reached NBIAS when the filter takes over.
xrnf1 NBIAS NF1 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crnf1a NBIAS VSS 110.6f
crnf1b NF1 VSS 110.6f
xrnf2 NF1 NF2 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crnf2a NF1 VSS 110.6f
crnf2b NF2 VSS 110.6f
xrnf3 NF2 NF3 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crnf3a NF2 VSS 110.6f
crnf3b NF3 VSS 110.6f
xrnf4 NF3 NF4 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crnf4a NF3 VSS 110.6f
crnf4b NF4 VSS 110.6f
xrnf5 NF4 NF5 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crnf5a NF4 VSS 110.6f
crnf5b NF5 VSS 110.6f
xrnf6 NF5 NF6 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crnf6a NF5 VSS 110.6f
crnf6b NF6 VSS 110.6f
xrnf7 NF6 NF7 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crnf7a NF6 VSS 110.6f
crnf7b NF7 VSS 110.6f
xrnf8 NF7 NF8 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crnf8a NF7 VSS 110.6f
crnf8b NF8 VSS 110.6f
xrnf9 NF8 NF9 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crnf9a NF8 VSS 110.6f
crnf9b NF9 VSS 110.6f
xrnf10 NF9 NBF VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crnf10a NF9 VSS 110.6f
crnf10b NBF VSS 110.6f
xcnf NBF VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, bottom plate on VSS
xsnf NBIAS BYP NBF VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass, 10 pF in 4 us

* bypass hold
* PUP charges HOLD to VDD, and HOLD then falls through 12 MOhm on 1.6 pF. The core's current
* and with it NBIAS settle 5 to 17 us after PUP falls, and up to 20 us after a dip to 1.1 V,
* where the mirrors come back overdriven. Every loss of the core's current arms the hold again.
xhr HOLD PUPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges 1.6 pF in under 1 us
xrh1 HOLD HR1 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crh1a HOLD VSS 110.6f
crh1b HR1 VSS 110.6f
xrh2 HR1 HR2 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crh2a HR1 VSS 110.6f
crh2b HR2 VSS 110.6f
xrh3 HR2 HR3 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crh3a HR2 VSS 110.6f
crh3b HR3 VSS 110.6f
xrh4 HR3 HR4 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crh4a HR3 VSS 110.6f
crh4b HR4 VSS 110.6f
xrh5 HR4 HR5 VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crh5a HR4 VSS 110.6f
crh5b HR5 VSS 110.6f
xrh6 HR5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
crh6a HR5 VSS 110.6f
xch HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, 20 to 33 us with 12 MOhm
xh1p HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crossbar current
xh1n HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crossbar current
xh2p BYP HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static
xh2n BYP HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static

* cascode bias
* This leg is biased straight from NBF so that every bias comes up without a loop.
xnb0a PB0 NBF NB0M VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, stacked for output resistance
xnb0b NB0M NBF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, stacked for output resistance
xpb0 PB0 PB0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS unit, 2 uA
xpcba NCAS PB0 PCBM VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA
xpcbb PCBM PB0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA
xncb NCAS NCAS NCASR VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode density
xrcb NCASR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=360 $ fold nodes near 0.3 V
crcba NCASR VSS 19.92f

* PMOS reference
* The NMOS mirror is cascoded because its output conductance moves PBIAS with VDD,
* and every PMOS current source follows PBIAS.
xnba NMIR NBF NBM VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, stacked for output resistance
xnbb NBM NBF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, stacked for output resistance
xnbc PCAS NCAS NMIR VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, keeps NMIR above 0.28 V
xrpc PBIAS PCAS VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 0.2 V across the PMOS sources
crpca PBIAS VSS 5.546f
crpcb PCAS VSS 5.546f
xpb PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS unit, 2 uA

* PBIAS boost
* PBIAS carries about 60 pF of gate, mostly the fold sources. With 2 uA alone to bring it down,
* the amplifier was biased some 15 us after the core. A replica at a quarter of xpb is compared with a sink at an
* eighth, and while the replica carries less, the boost sinks 16 uA more from PBIAS. The boost
* turns itself off once the PMOS sources carry their current (12 to 19 us into the startup bench).
xbr BREP PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 uA, a quarter of xpb
xbs BREP NBF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA
xbip BON BREP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xbin BON BREP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xbsw PBIAS BON BSINK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
xbsk BSINK NBF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 uA

* tail, 4 uA
* The tail is cascoded because its ripple reaches INN through the pair's gate capacitance.
xpt1 TAILD PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS unit
xpt2 TAILD PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS unit
xpct1 TAIL PCAS TAILD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ headroom at ss -40 C, 1.62 V
xpct2 TAIL PCAS TAILD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ headroom at ss -40 C, 1.62 V

* input pair
* The n-well of the pair is tied to TAIL.
xpn1 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ offset
xpn2 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ offset
xpn3 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ offset
xpn4 FOLDN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ offset
xpp1 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ offset
xpp2 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ offset
xpp3 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ offset
xpp4 FOLDP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ offset

* folded branch sources, 1 uA each
xpfna MIRG PBIAS PFNM VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ offset
xpfnb PFNM PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ offset
xpfpa OUT1 PBIAS PFPM VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ offset
xpfpb PFPM PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ offset

* folding cascodes
xncn MIRG NCAS FOLDN VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 1 uA
xncp OUT1 NCAS FOLDP VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 1 uA

* fold sinks, 3 uA each
* Each sink is one 20 / 40 stack. A low W/L keeps its gm, and so its share of the
* offset, below that of the pair.
xnsna FOLDN MIRG NSNM VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ offset
xnsnb NSNM MIRG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ offset
xnspa FOLDP MIRG NSPM VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ offset
xnspb NSPM MIRG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ offset

* output stage, 1.5 uA
* One sink stack keeps the fold sinks' W/L, so OUT1 balances at MIRG. At the end of the supply
* ramp the core's kick lifts TAPA ahead of INN, and the 1.5 uA source limits how far VREF runs
* up before INN catches up, to under half its final value. With 6 uA it reached 0.6 V, which
* counts as a second rise.
xno1a VREF OUT1 NO1M VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink density, no systematic offset
xno1b NO1M OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sink density, no systematic offset
xpo1 OUTD PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ three quarters of xpb
xpco1 VREF PCAS OUTD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ supply rejection

* OUT1 clamp
* Near the end of the supply ramp the pair's tail drags INN above INP, and the amplifier pulls
* VREF to ground. OUT1 then ran to the rail, and with Cc's Miller part on it took 10 to 15 us
* to come back once INN fell below INP, so VREF waited for the core's power-up state to end.
* The diode keeps OUT1 within a VGS of VREF. Running, OUT1 sits 0.2 to 0.35 V under VREF and
* the diode is off.
xclo OUT1 OUT1 VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, weak: no second rise at 1.62 V, 125 C, little leakage

* compensation
* Cc is split between OUT1 and the folding node. The Miller part, through Rz, closes the
* output stage's own loop as one integrator, crossing over near gm_o/CL. On the folding node
* alone, the cascode's 20 uS against 7.2 pF put a pole near 0.5 MHz into that loop and left it
* 14 to 17 degrees. The part on FOLDP gives fast large-signal recovery and keeps the folding
* nodes' supply ripple from reaching VREF. Both bottom plates sit on the output side.
xrz OUT1 CZ VSS sky130_fd_pr__res_high_po w=0.35 l=160 $ 160 kOhm, above 1/gm_o (110 kOhm at tt), zero in the left half-plane
crza OUT1 VSS 8.86f
crzb CZ VSS 8.86f
xcc CZ PLATE sky130_fd_pr__cap_mim_m3_1 w=42.4 l=42.4 $ 3.6 pF, inner loop crossover 0.3 to 0.5 MHz
xca FOLDP PLATE sky130_fd_pr__cap_mim_m3_1 w=42.4 l=42.4 $ 3.6 pF, summing loop speed at high resistors
.ends sum_amp
