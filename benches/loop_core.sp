GLOV core loop phase margin, probed between the core amplifier and the transconductor
.include probed.spi
.include started.spi
vsrc vsrc 0 dc {vdd}

.control
set num_threads=1
save v(a1o) i(vbreak_core) v(vref)
op
let started = abs(v(vref) - 1) lt 0.1

* Voltage, then current injection
alter vbreak_core acmag = 1
alter ibreak_core acmag = 0
ac dec 20 1m 100meg
let ivolt = i(vbreak_core)
let vvolt = v(a1o)
alter vbreak_core acmag = 0
alter ibreak_core acmag = 1
ac dec 20 1m 100meg
let icur = i(vbreak_core)
let vcur = v(a1o)

* Return ratio by the two-injection method
let loop = -1/(1 - 1/(2*(ac1.ivolt*vcur - ac1.vvolt*icur) + ac1.vvolt + icur))
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac fcross when gain=1 fall=LAST
meas ac phase_cross find phase when gain=1 fall=LAST
* Phase counted from the nearest multiple of 360 at 1 mHz, where negative feedback is real and positive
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
