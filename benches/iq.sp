GLOV supply current after start-up
.include fixture.spi
vsrc vsrc 0 pwl(0 0 10u {vdd})

.control
set num_threads=1
save i(vsrc) v(vref)
tran 0.2u 300u
meas tran vref_end avg v(vref) from=280u to=300u
meas tran isupply avg i(vsrc) from=280u to=300u
let idd_ua = -isupply*1e6
if abs(vref_end - 1) lt 0.1
  print idd_ua
else
  echo "reference not started: VREF $&vref_end V, no supply current printed"
end
.endc
.end
