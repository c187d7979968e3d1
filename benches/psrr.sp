GLOV supply rejection at 10 kHz, at the default codes, with every ladder switch closed and at the worst codes
.include fixture.spi
.include started.spi
vsrc vsrc 0 dc {vdd} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref)
op
let vstarted = v(vref)
ac dec 20 100 1meg
meas ac gain_default find vdb(vref) at=10k
wrdata psrr_default.dat vdb(vref)

* Codes 0 and 0 close every switch of both ladders
alterparam a2code = 0
alterparam a3code = 0
reset
op
let vclosed = v(vref)
ac dec 20 100 1meg
meas ac gain_closed find vdb(vref) at=10k

* Worst pair of a run over every pair at tt (doc/records/psrr_codes_tt.txt)
alterparam a2code = 24
alterparam a3code = 24
reset
op
let vworst = v(vref)
ac dec 20 100 1meg
meas ac gain_worst find vdb(vref) at=10k

let psrr10k_db = -ac1.gain_default
if ac2.gain_closed gt ac1.gain_default
  let psrr10k_db = -ac2.gain_closed
end
if ac3.gain_worst gt -psrr10k_db
  let psrr10k_db = -ac3.gain_worst
end
if abs(op1.vstarted - 1) lt 0.1 and abs(op2.vclosed - 1) lt 0.1 and abs(op3.vworst - 1) lt 0.1
  print psrr10k_db
else
  setplot op1
  echo "reference not started: VREF $&vstarted V at the default codes"
  setplot op2
  echo "VREF $&vclosed V with every switch closed"
  setplot op3
  echo "VREF $&vworst V at codes 24 and 24"
end
.endc
.end
