* GLOV with the default codes, its supply feed and its load
.include ../ip/glov.spice

rsupply vsrc vdd 1
xglov vdd 0 vref a2_0 a2_1 a2_2 a2_3 a2_4 a3_0 a3_1 a3_2 a3_3 a3_4 glov

* Default codes 16 and 16. The high bits hang from VDD through a source that a bench can
* set to -VDD (closed = 1) for code 0, which closes every ladder switch.
.param closed=0
rc2_0 a2_0 0 10k
rc2_1 a2_1 0 10k
rc2_2 a2_2 0 10k
rc2_3 a2_3 0 10k
rc2_4 a2_4 b2_4 10k
vb2_4 b2_4 vdd dc {-vdd*closed}
rc3_0 a3_0 0 10k
rc3_1 a3_1 0 10k
rc3_2 a3_2 0 10k
rc3_3 a3_3 0 10k
rc3_4 a3_4 b3_4 10k
vb3_4 b3_4 vdd dc {-vdd*closed}

cload vref 0 10p
