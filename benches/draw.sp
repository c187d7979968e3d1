GLOV summing network draw from the diodes over temperature
.include probed.spi
.include started.spi
vsrc vsrc 0 dc {vdd}

.control
set num_threads=1
save v(vref) i(vsense_ne2) i(vsense_x3) i(vsense_n3)
save @q.xarray.xq_r2c3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] @q.xarray.xq_r3c2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
dc temp -40 125 5

* Group 2 from the R0 current, group 3 from its two units
let diode2 = i(vsense_ne2) - i(vsense_x3)
let diode3 = @q.xarray.xq_r2c3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie] + @q.xarray.xq_r3c2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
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
