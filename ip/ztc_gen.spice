* GLOV R1 strings
.subckt ztc_gen VSS NA NB TAPA TAPB

* Every segment is the R0 unit, so R1 / R0 = 15 holds over temperature and
* process. The unit head has no TC, which puts the flattest branch current
* at R1 / R0 = 15 in the temperature sweeps. The remaining 60 ppm/C box is
* the curvature of V_BE.

* string from NA, tapped at 9 / 15
xra01 NA SA1 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra02 SA1 SA2 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra03 SA2 SA3 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra04 SA3 SA4 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra05 SA4 SA5 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra06 SA5 TAPA VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra07 TAPA SA7 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra08 SA7 SA8 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra09 SA8 SA9 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra10 SA9 SA10 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra11 SA10 SA11 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra12 SA11 SA12 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra13 SA12 SA13 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra14 SA13 SA14 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xra15 SA14 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3.69

* string from NB, tapped at 9 / 15
xrb01 NB SB1 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb02 SB1 SB2 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb03 SB2 SB3 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb04 SB3 SB4 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb05 SB4 SB5 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb06 SB5 TAPB VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb07 TAPB SB7 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb08 SB7 SB8 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb09 SB8 SB9 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb10 SB9 SB10 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb11 SB10 SB11 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb12 SB11 SB12 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb13 SB12 SB13 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb14 SB13 SB14 VSS sky130_fd_pr__res_high_po w=0.35 l=3.69
xrb15 SB14 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3.69

.ends ztc_gen
