* GLOV R1 strings
.subckt ztc_gen VSS NA NB TAPA TAPB
* Each resistor carries its body's fringe to the substrate (55.27 aF per um of edge, half at
* each end) beside it, since the kit's model gives only the area part.

* Every segment is the R0 unit, so R1 / R0 = 16 holds over temperature and
* process. Each unit is 2.8 um wide, for 0.2 % matching. At this width the
* head, which has no TC, is only 3 % of the unit, so the unit's TC rises and
* a hand estimate puts the flattest branch current near R1 / R0 = 16.3. The
* taps sit 10 units above VSS (beta = 0.625).

* string from NA, tapped at 10 / 16
xra01 NA SA1 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra01a NA VSS 2.295f
cra01b SA1 VSS 2.295f
xra02 SA1 SA2 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra02a SA1 VSS 2.295f
cra02b SA2 VSS 2.295f
xra03 SA2 SA3 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra03a SA2 VSS 2.295f
cra03b SA3 VSS 2.295f
xra04 SA3 SA4 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra04a SA3 VSS 2.295f
cra04b SA4 VSS 2.295f
xra05 SA4 SA5 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra05a SA4 VSS 2.295f
cra05b SA5 VSS 2.295f
xra06 SA5 TAPA VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra06a SA5 VSS 2.295f
cra06b TAPA VSS 2.295f
xra07 TAPA SA7 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra07a TAPA VSS 2.295f
cra07b SA7 VSS 2.295f
xra08 SA7 SA8 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra08a SA7 VSS 2.295f
cra08b SA8 VSS 2.295f
xra09 SA8 SA9 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra09a SA8 VSS 2.295f
cra09b SA9 VSS 2.295f
xra10 SA9 SA10 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra10a SA9 VSS 2.295f
cra10b SA10 VSS 2.295f
xra11 SA10 SA11 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra11a SA10 VSS 2.295f
cra11b SA11 VSS 2.295f
xra12 SA11 SA12 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra12a SA11 VSS 2.295f
cra12b SA12 VSS 2.295f
xra13 SA12 SA13 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra13a SA12 VSS 2.295f
cra13b SA13 VSS 2.295f
xra14 SA13 SA14 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra14a SA13 VSS 2.295f
cra14b SA14 VSS 2.295f
xra15 SA14 SA15 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra15a SA14 VSS 2.295f
cra15b SA15 VSS 2.295f
xra16 SA15 VSS VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
cra16a SA15 VSS 2.295f

* string from NB, tapped at 10 / 16
xrb01 NB SB1 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb01a NB VSS 2.295f
crb01b SB1 VSS 2.295f
xrb02 SB1 SB2 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb02a SB1 VSS 2.295f
crb02b SB2 VSS 2.295f
xrb03 SB2 SB3 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb03a SB2 VSS 2.295f
crb03b SB3 VSS 2.295f
xrb04 SB3 SB4 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb04a SB3 VSS 2.295f
crb04b SB4 VSS 2.295f
xrb05 SB4 SB5 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb05a SB4 VSS 2.295f
crb05b SB5 VSS 2.295f
xrb06 SB5 TAPB VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb06a SB5 VSS 2.295f
crb06b TAPB VSS 2.295f
xrb07 TAPB SB7 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb07a TAPB VSS 2.295f
crb07b SB7 VSS 2.295f
xrb08 SB7 SB8 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb08a SB7 VSS 2.295f
crb08b SB8 VSS 2.295f
xrb09 SB8 SB9 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb09a SB8 VSS 2.295f
crb09b SB9 VSS 2.295f
xrb10 SB9 SB10 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb10a SB9 VSS 2.295f
crb10b SB10 VSS 2.295f
xrb11 SB10 SB11 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb11a SB10 VSS 2.295f
crb11b SB11 VSS 2.295f
xrb12 SB11 SB12 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb12a SB11 VSS 2.295f
crb12b SB12 VSS 2.295f
xrb13 SB12 SB13 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb13a SB12 VSS 2.295f
crb13b SB13 VSS 2.295f
xrb14 SB13 SB14 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb14a SB13 VSS 2.295f
crb14b SB14 VSS 2.295f
xrb15 SB14 SB15 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb15a SB14 VSS 2.295f
crb15b SB15 VSS 2.295f
xrb16 SB15 VSS VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
crb16a SB15 VSS 2.295f

.ends ztc_gen
