GLOV start-up after a 10 us supply ramp
.include fixture.spi
.include started.spi
vsrc vsrc 0 dc {vdd} pwl(0 0 10u {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd)

* Final value from the started DC solution
op
let vfinal = v(vref)
if abs(vfinal - 1) gt 0.1
  echo "started DC solution not found: VREF $&vfinal V"
  let vfinal = 1
end

* Last time outside 1 % of it
tran 0.1u 400u
wrdata startup.dat v(vref) v(vdd)
let outside = abs(v(vref) - op1.vfinal) gt 0.01*op1.vfinal
let late = time*outside
let t_settle_us = vecmax(late)*1e6

* Overshoot above the final value, and how often VREF rises through half of it
let overshoot_pct = 100*(vecmax(v(vref)) - op1.vfinal)/op1.vfinal
if overshoot_pct lt 0
  let overshoot_pct = 0
end
let above = v(vref) gt 0.5*op1.vfinal
let steps = length(above)
let rises = 0
let index = 1
while index lt steps
  if above[index] gt above[index - 1]
    let rises = rises + 1
  end
  let index = index + 1
end
print t_settle_us overshoot_pct rises
.endc
.end
