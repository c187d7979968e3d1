* GLOV junctions of the ladders' isolated wells, for DC benches
* The ladders leave these junctions out, since the kit's pw2dn model stalls the transient. A DC
* bench instantiates ladder_wells on the hierarchical nets of its own top level. Each ladder's
* p-well sits on MB and its deep n-well on MA. The areas are estimates for one strip of five
* 24 um switches with its tap ring (p-well 10 by 30 um) inside a deep n-well 3 um larger on each side.
.subckt ladder_wells VSS A2_MA A2_MB A3_MA A3_MB

* Well taps
* Each junction is reached through a zero-volt source. Tied straight to MB, the well junction
* led the operating point search to a state with VREF at the rail at tt and fast_hot.
va2tap A2_MB A2_WELL dc 0
va3tap A3_MB A3_WELL dc 0

* A2 ladder
xa2well A2_WELL A2_MA sky130_fd_pr__model__parasitic__diode_pw2dn area=300 perim=80
xa2deep VSS A2_MA sky130_fd_pr__model__parasitic__diode_ps2dn area=576 perim=104

* A3 ladder
xa3well A3_WELL A3_MA sky130_fd_pr__model__parasitic__diode_pw2dn area=300 perim=80
xa3deep VSS A3_MA sky130_fd_pr__model__parasitic__diode_ps2dn area=576 perim=104

.ends ladder_wells
