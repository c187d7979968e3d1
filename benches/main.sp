GLOV power-up of the whole circuit with the default codes
.include fixture.spi
vsrc vsrc 0 pwl(0 0 10u {vdd})

.control
set num_threads=1
save v(vref)
tran 0.2u 300u
meas tran vref_v avg v(vref) from=280u to=300u
.endc
.end
