GLOV summing amplifier's inner loop through Cc, probed at Cc's output plate
.include probed.spi
.include started.spi
vsrc vsrc 0 dc {vdd}

.control
set num_threads=1
save v(vref_amp) i(vbreak_plate) v(vref)
op
let started = abs(v(vref) - 1) lt 0.1

* Summing loop open for AC, shut at DC
alterparam inn_open = 1
reset

* Voltage, then current injection
alter vbreak_plate acmag = 1
alter ibreak_plate acmag = 0
ac dec 20 1 1g
let ivolt = i(vbreak_plate)
let vvolt = v(vref_amp)
alter vbreak_plate acmag = 0
alter ibreak_plate acmag = 1
ac dec 20 1 1g
let icur = i(vbreak_plate)
let vcur = v(vref_amp)

* Return ratio by the two-injection method
let loop = -1/(1 - 1/(2*(ac1.ivolt*vcur - ac1.vvolt*icur) + ac1.vvolt + icur))
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac fcross when gain=1 fall=LAST
meas ac phase_cross find phase when gain=1 fall=LAST
* Turns counted from the phase at 1 Hz, which lies within 180 degrees of negative feedback, since
* Cc couples the loop only for AC
let phase_dc = phase[0]
let turns = floor((phase_dc + 180)/360)
let pm_deg = 180 + phase_cross - 360*turns
print phase_dc
if op1.started
  print pm_deg
else
  echo "reference not started, no margin printed"
end
.endc
.end
