* GLOV top level on the bench feed
.include ../ip/glov.spice
.include feed.spi

xglov vdd 0 vref a2_0 a2_1 a2_2 a2_3 a2_4 a3_0 a3_1 a3_2 a3_3 a3_4 glov

* Ladder wells' junctions
.include wells.spi
xwells 0 xglov.n3 xglov.xopen.x2 xglov.ne2 xglov.xopen.x3 ladder_wells
