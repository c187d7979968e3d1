GLOV restart after a supply interruption and after a dip
.include fixture.spi
.include started.spi

* Supply event at 20 us: 1 us fall to vlow, held, then back to vdd over t_rise
.param t_event=20u vlow=0 t_hold=20u t_rise=10u
vsrc vsrc 0 dc {vdd} pwl(0 {vdd} {t_event} {vdd} {t_event + 1u} {vlow} {t_event + 1u + t_hold} {vlow}
+ {t_event + 1u + t_hold + t_rise} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd)

* Final value from the started DC solution
op
let vfinal = v(vref)

* Interruption: 20 us off, 10 us ramp back
tran 0.1u 300u
wrdata restart_interrupt.dat v(vref) v(vdd)
let t_back = 41u
let settled = abs(v(vref) - op1.vfinal) lt 0.01*op1.vfinal
let early = time lt 20u
let upset = vecmax(early*(1 - settled))
let outside = (1 - settled)*(time gt t_back)
let t_interrupt_us = (vecmax(time*outside) - t_back)*1e6

* Dip: 50 us at 1.1 V, 1 us back
alterparam vlow = 1.1
alterparam t_hold = 50u
alterparam t_rise = 1u
reset
tran 0.1u 330u
wrdata restart_dip.dat v(vref) v(vdd)
let t_back = 71u
let settled = abs(v(vref) - op1.vfinal) lt 0.01*op1.vfinal
let early = time lt 20u
let upset = tran1.upset + vecmax(early*(1 - settled))
let outside = (1 - settled)*(time gt t_back)
let t_dip_us = (vecmax(time*outside) - t_back)*1e6
let t_interrupt_us = tran1.t_interrupt_us

* Both times count from the start of the supply's return
if abs(op1.vfinal - 1) lt 0.1 and upset eq 0
  print t_interrupt_us t_dip_us
else
  echo "not the started reference before the event: VREF $&op1.vfinal V"
end
.endc
.end
