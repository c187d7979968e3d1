GLOV line regulation from 1.62 to 1.98 V
.include fixture.spi
.include started.spi
vsrc vsrc 0 dc {vdd}

.control
set num_threads=1
save v(vref)
dc vsrc 1.62 1.98 0.02
meas dc vlow find v(vref) at=1.62
meas dc vhigh find v(vref) at=1.98
let dv_mv = abs(vhigh - vlow)*1000
if abs(vlow - 1) lt 0.1
  print dv_mv
else
  echo "reference not started at 1.62 V: VREF $&vlow V"
end
.endc
.end
