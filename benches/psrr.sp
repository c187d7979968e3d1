GLOV supply rejection at 10 kHz
.include fixture.spi
.include started.spi
vsrc vsrc 0 dc {vdd} ac 1

.control
set num_threads=1
save v(vref)
op
let vstarted = v(vref)
ac dec 20 100 1meg
meas ac gain10k find vdb(vref) at=10k
let psrr10k_db = -gain10k
if abs(op1.vstarted - 1) lt 0.1
  print psrr10k_db
else
  setplot op1
  echo "reference not started: VREF $&vstarted V"
end
.endc
.end
