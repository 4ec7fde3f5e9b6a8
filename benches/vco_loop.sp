vco replica loop: phase margin at VBP, and the ring stage's gain at balance

.include $ROOT/benches/vco_fixture.spice

* The loop is broken by Blackman's impedance relation at VBP, so every load
* gate and the amplifier's output stay on the node as they are. The AC
* impedance of VBP is taken with the loop closed, then with the replica's
* output held at AC ground by Chold, which stops the amplifier's input
* without moving the operating point, and T = Zopen/Zclosed - 1. A break that
* lifts VBP off the load gates would leave out the node's dominant pole.
Iinj 0 xdut.vbp dc 0 ac 0
Chold xdut.vrep vdda 1e-18

* The stage gain uses the same relation at stage 1's outputs, with stage 3's
* outputs held, so the three stages give T = A^3 at low frequency.
Iring1 0 xdut.o1p dc 0 ac 0
Iring2 xdut.o1n 0 dc 0 ac 0
Chp xdut.o3p vdda 1e-18
Chn xdut.o3n vdda 1e-18

.control
* EN low
op
let level = 0 * v(vdda)
alter ven dc = $&level
alter iinj ac = 1
alter chold = 1e-18
ac dec 40 1k 10g
let zclosed = v(xdut.vbp)
set closed = $curplot
alter chold = 1
ac dec 40 1k 10g
let loop = v(xdut.vbp) / {$closed}.zclosed - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_low when loop_db = 0 fall = 1
meas ac phase_low find loop_deg at = ugf_low
meas ac gain_low_db find loop_db at = 1k
let margin_low = 180 + phase_low
set margin_low = "$&margin_low"
set ugf_low = "$&ugf_low"
echo "replica loop, EN low: dc gain $&gain_low_db dB, unity gain at $&ugf_low Hz, margin $&margin_low deg"
alter iinj ac = 0
alter chold = 1e-18

* EN high, ring at its balanced point
op
let level = 1 * v(vdda)
alter ven dc = $&level
alter iinj ac = 1
alter chold = 1e-18
ac dec 40 1k 10g
let zclosed = v(xdut.vbp)
set closed = $curplot
alter chold = 1
ac dec 40 1k 10g
let loop = v(xdut.vbp) / {$closed}.zclosed - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_high when loop_db = 0 fall = 1
meas ac phase_high find loop_deg at = ugf_high
meas ac gain_high_db find loop_db at = 1k
let margin_high = 180 + phase_high
set margin_high = "$&margin_high"
set ugf_high = "$&ugf_high"
echo "replica loop, EN high, ring at its balanced point: dc gain $&gain_high_db dB, unity gain at $&ugf_high Hz, margin $&margin_high deg"
alter iinj ac = 0
alter chold = 1e-18

let phase_margin_deg = min($margin_low, $margin_high)
let unity_gain_mhz = min($ugf_low, $ugf_high) / 1e6
print phase_margin_deg unity_gain_mhz

* stage gain at the balanced point, EN still high
alter iring1 ac = 1
alter iring2 ac = 1
ac lin 1 1k 1k
let zclosed = v(xdut.o1p) - v(xdut.o1n)
set closed = $curplot
alter chp = 1
alter chn = 1
ac lin 1 1k 1k
let ring = real((v(xdut.o1p) - v(xdut.o1n)) / {$closed}.zclosed - 1)
let stage_gain = ring ^ (1/3)
print stage_gain
.endc

.end
