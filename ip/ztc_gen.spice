* GLOV R1 strings
.subckt ztc_gen VSS NA NB TAPA TAPB FOOT
* Each resistor carries its body's fringe to the substrate (55.27 aF per um of edge, half at
* each end) beside it, since the kit's model gives only the area part.

* Every segment is the R0 unit, so R1 / R0 = 16 holds over temperature and
* process. Each unit is 5.6 by 77.44 um, for 0.1 % matching, since the tap
* ratio is the largest term of the trimmed level. At this width the head,
* which has no TC, is under 2 % of the unit. The taps sit 10 units above VSS
* (beta = 0.625).

* string from NA, tapped at 10 / 16 and at 7 / 16 for the foot of Rg
xra01 NA SA1 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra01a NA VSS 4.59f
cra01b SA1 VSS 4.59f
xra02 SA1 SA2 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra02a SA1 VSS 4.59f
cra02b SA2 VSS 4.59f
xra03 SA2 SA3 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra03a SA2 VSS 4.59f
cra03b SA3 VSS 4.59f
xra04 SA3 SA4 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra04a SA3 VSS 4.59f
cra04b SA4 VSS 4.59f
xra05 SA4 SA5 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra05a SA4 VSS 4.59f
cra05b SA5 VSS 4.59f
xra06 SA5 TAPA VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra06a SA5 VSS 4.59f
cra06b TAPA VSS 4.59f
xra07 TAPA SA7 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra07a TAPA VSS 4.59f
cra07b SA7 VSS 4.59f
xra08 SA7 SA8 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra08a SA7 VSS 4.59f
cra08b SA8 VSS 4.59f
xra09 SA8 FOOT VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra09a SA8 VSS 4.59f
cra09b FOOT VSS 4.59f
xra10 FOOT SA10 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra10a FOOT VSS 4.59f
cra10b SA10 VSS 4.59f
xra11 SA10 SA11 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra11a SA10 VSS 4.59f
cra11b SA11 VSS 4.59f
xra12 SA11 SA12 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra12a SA11 VSS 4.59f
cra12b SA12 VSS 4.59f
xra13 SA12 SA13 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra13a SA12 VSS 4.59f
cra13b SA13 VSS 4.59f
xra14 SA13 SA14 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra14a SA13 VSS 4.59f
cra14b SA14 VSS 4.59f
xra15 SA14 SA15 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra15a SA14 VSS 4.59f
cra15b SA15 VSS 4.59f
xra16 SA15 VSS VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
cra16a SA15 VSS 4.59f

* string from NB, tapped at 10 / 16
xrb01 NB SB1 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb01a NB VSS 4.59f
crb01b SB1 VSS 4.59f
xrb02 SB1 SB2 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb02a SB1 VSS 4.59f
crb02b SB2 VSS 4.59f
xrb03 SB2 SB3 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb03a SB2 VSS 4.59f
crb03b SB3 VSS 4.59f
xrb04 SB3 SB4 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb04a SB3 VSS 4.59f
crb04b SB4 VSS 4.59f
xrb05 SB4 SB5 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb05a SB4 VSS 4.59f
crb05b SB5 VSS 4.59f
xrb06 SB5 TAPB VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb06a SB5 VSS 4.59f
crb06b TAPB VSS 4.59f
xrb07 TAPB SB7 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb07a TAPB VSS 4.59f
crb07b SB7 VSS 4.59f
xrb08 SB7 SB8 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb08a SB7 VSS 4.59f
crb08b SB8 VSS 4.59f
xrb09 SB8 SB9 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb09a SB8 VSS 4.59f
crb09b SB9 VSS 4.59f
xrb10 SB9 SB10 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb10a SB9 VSS 4.59f
crb10b SB10 VSS 4.59f
xrb11 SB10 SB11 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb11a SB10 VSS 4.59f
crb11b SB11 VSS 4.59f
xrb12 SB11 SB12 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb12a SB11 VSS 4.59f
crb12b SB12 VSS 4.59f
xrb13 SB12 SB13 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb13a SB12 VSS 4.59f
crb13b SB13 VSS 4.59f
xrb14 SB13 SB14 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb14a SB13 VSS 4.59f
crb14b SB14 VSS 4.59f
xrb15 SB14 SB15 VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb15a SB14 VSS 4.59f
crb15b SB15 VSS 4.59f
xrb16 SB15 VSS VSS sky130_fd_pr__res_high_po w=5.6 l=77.44
crb16a SB15 VSS 4.59f

.ends ztc_gen
