GLOV capacitance into INN from the supply and the ladders' gate lines, over every code
.include ../ip/glov.spice

.param code=0
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* Held nodes
* Levels of the whole extracted circuit at tt, 27 C, settled 300 us after power-up. Each
* ladder has rails of its own, so that the runs can drive one ladder at a time.
vvss VSS 0 dc 0
vinn INN 0 dc 0.452
vvref VREF 0 dc 1.001
vfoot FOOT 0 dc 0.317
vne2 NE2_LADDER 0 dc 0.676
vn3 N3_LADDER 0 dc 0.722
vsupply2 vdd2 0 dc {vdd} ac 1
vsupply3 vdd3 0 dc {vdd} ac 0
vground2 vss2 0 dc 0 ac 1
vground3 vss3 0 dc 0 ac 0

* Code pins
* At 100 MHz both rails of a ladder are driven together. The drivers run from VGATE, which
* the 20 pF filter holds to the ladder's VSS above 1 kHz, so a gate line follows the drive
* only when VSS moves with VDD. At 10 kHz only VDD is driven, as a supply ripple is.
ba2_0 A2_0 0 v=v(vss2)+{bit0}*(v(vdd2)-v(vss2))
ba2_1 A2_1 0 v=v(vss2)+{bit1}*(v(vdd2)-v(vss2))
ba2_2 A2_2 0 v=v(vss2)+{bit2}*(v(vdd2)-v(vss2))
ba2_3 A2_3 0 v=v(vss2)+{bit3}*(v(vdd2)-v(vss2))
ba2_4 A2_4 0 v=v(vss2)+{bit4}*(v(vdd2)-v(vss2))
ba3_0 A3_0 0 v=v(vss3)+{bit0}*(v(vdd3)-v(vss3))
ba3_1 A3_1 0 v=v(vss3)+{bit1}*(v(vdd3)-v(vss3))
ba3_2 A3_2 0 v=v(vss3)+{bit2}*(v(vdd3)-v(vss3))
ba3_3 A3_3 0 v=v(vss3)+{bit3}*(v(vdd3)-v(vss3))
ba3_4 A3_4 0 v=v(vss3)+{bit4}*(v(vdd3)-v(vss3))

* Drawn cells as in glov_open
xnet VSS INN VREF X2 G2 X3 G3 FOOT sum_net
xlad3 vdd3 vss3 A3_0 A3_1 A3_2 A3_3 A3_4 NE2_LADDER X3 G3 trim_ladder_a3
xlad2 vdd2 vss2 A2_0 A2_1 A2_2 A2_3 A2_4 N3_LADDER X2 G2 trim_ladder_a2
.include ../ip/fringe.spice

* C = Im(I)/(2 pi f) of the current that INN's source takes. The frequency sits above the
* corners of the ladder nodes, so a path through the ladder resistors into R2 or R3 shows up
* as a conductance and only the capacitance between the wires counts. The same figure at
* 10 kHz, where those paths count too, is printed beside it.
.control
set num_threads=1
let worst_a2 = 0
let worst_a3 = 0
let worst_a2_10k = 0
let worst_a3_10k = 0
let count = 0
let index = 0
while index lt 32
  alterparam code = $&index
  reset
  alter @vsupply2[acmag] = 1
  alter @vground2[acmag] = 1
  alter @vsupply3[acmag] = 0
  alter @vground3[acmag] = 0
  ac lin 1 1e8 1e8
  let c_now = abs(imag(i(vinn)))/(2*pi*1e8)
  if c_now gt worst_a2
    let worst_a2 = c_now
  end
  alter @vground2[acmag] = 0
  ac lin 1 1e4 1e4
  let c_now = abs(imag(i(vinn)))/(2*pi*1e4)
  if c_now gt worst_a2_10k
    let worst_a2_10k = c_now
  end
  alter @vsupply2[acmag] = 0
  alter @vground2[acmag] = 0
  alter @vsupply3[acmag] = 1
  alter @vground3[acmag] = 1
  ac lin 1 1e8 1e8
  let c_now = abs(imag(i(vinn)))/(2*pi*1e8)
  if c_now gt worst_a3
    let worst_a3 = c_now
  end
  alter @vground3[acmag] = 0
  ac lin 1 1e4 1e4
  let c_now = abs(imag(i(vinn)))/(2*pi*1e4)
  if c_now gt worst_a3_10k
    let worst_a3_10k = c_now
  end
  let count = count + 1
  let index = index + 1
end

* Both ladders at their worst codes at once
let c_inn_ff = 1e15*(worst_a2 + worst_a3)
let c_inn_10k_ff = 1e15*(worst_a2_10k + worst_a3_10k)
let c_a2_ff = 1e15*worst_a2
let c_a3_ff = 1e15*worst_a3
if count eq 32
  print c_a2_ff c_a3_ff c_inn_10k_ff
  print c_inn_ff
else
  echo "not every code was run"
end
.endc
.end
