* GLOV R1 strings
.subckt ztc_gen VSS NA NB TAPA TAPB

* Every segment is the R0 unit, so R1 / R0 = 16 holds over temperature and
* process. Each unit is 2.8 um wide, for 0.2 % matching. At this width the
* head, which has no TC, is only 3 % of the unit, so the unit's TC rises and
* a hand estimate puts the flattest branch current near R1 / R0 = 16.3. The
* taps sit 10 units above VSS (beta = 0.625).

* string from NA, tapped at 10 / 16
xra01 NA SA1 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra02 SA1 SA2 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra03 SA2 SA3 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra04 SA3 SA4 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra05 SA4 SA5 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra06 SA5 TAPA VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra07 TAPA SA7 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra08 SA7 SA8 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra09 SA8 SA9 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra10 SA9 SA10 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra11 SA10 SA11 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra12 SA11 SA12 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra13 SA12 SA13 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra14 SA13 SA14 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra15 SA14 SA15 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xra16 SA15 VSS VSS sky130_fd_pr__res_high_po w=2.8 l=38.72

* string from NB, tapped at 10 / 16
xrb01 NB SB1 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb02 SB1 SB2 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb03 SB2 SB3 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb04 SB3 SB4 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb05 SB4 SB5 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb06 SB5 TAPB VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb07 TAPB SB7 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb08 SB7 SB8 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb09 SB8 SB9 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb10 SB9 SB10 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb11 SB10 SB11 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb12 SB11 SB12 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb13 SB12 SB13 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb14 SB13 SB14 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb15 SB14 SB15 VSS sky130_fd_pr__res_high_po w=2.8 l=38.72
xrb16 SB15 VSS VSS sky130_fd_pr__res_high_po w=2.8 l=38.72

.ends ztc_gen
