GLOV summing network draw from the diodes over temperature
.include probed.spi
.include started.spi
vsrc vsrc 0 dc {vdd}

.control
set num_threads=1
save v(vref) i(vsense_nb) i(vsense_ne2) i(vsense_x3) i(vsense_n3)
dc temp -40 125 5

* Group 2 takes R0's current less the A3 ladder's draw. Group 3 takes the M3 leg less the
* A2 ladder's draw. M3 is read as half of the M2 leg at NB, since the drawn array keeps no
* device names; the legs' ratio error is a few tenths of a percent of the share.
let diode2 = i(vsense_ne2) - i(vsense_x3)
let diode3 = i(vsense_nb)/2 - i(vsense_n3)
let share2 = 100*abs(i(vsense_x3))/diode2
let share3 = 100*abs(i(vsense_n3))/diode3
let worst2 = vecmax(share2)
let worst3 = vecmax(share3)
let draw_pct = worst2
if worst3 gt worst2
  let draw_pct = worst3
end
print worst2 worst3
if vecmax(abs(v(vref) - 1)) lt 0.1 and vecmin(diode2) gt 0 and vecmin(diode3) gt 0
  print draw_pct
else
  echo "reference not started over the whole sweep, no draw printed"
end
.endc
.end
