GLOV branch current over temperature
.include probed.spi
.include started.spi
vsrc vsrc 0 dc {vdd}

.control
set num_threads=1
save v(vref) i(vsense_nb)
dc temp -40 125 5

* M2 leg, which the R1/R0 ratio makes flat
let branch_ua = 1e6*i(vsense_nb)
meas dc ib_cold find branch_ua at=-40
meas dc ib_room find branch_ua at=25
meas dc ib_hot find branch_ua at=125
let branch_tc_ppm = 1e6*(vecmax(branch_ua) - vecmin(branch_ua))/(ib_room*165)
if vecmax(abs(v(vref) - 1)) lt 0.1
  print ib_cold ib_room ib_hot branch_tc_ppm
else
  echo "reference not started over the whole sweep, no branch current printed"
end
.endc
.end
