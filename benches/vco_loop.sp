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

.save v(ckv) v(half)

* the decks' own search at zero input, then codes 0 and 31
.include $ROOT/benches/trim_search.spice

.control
set searched = "$&best"
echo "searched code $searched"
set least_margin = 1000
set least_gain = 1000
set least_ugf = 1e12

* AC analyses keep the nodes that they read
save v(xdut.vbp) v(xdut.o1p) v(xdut.o1n)
let vsupply = @vdda[dc]
set supply = "$&vsupply"

* codes change through the trim sources, since a reset re-reads the whole netlist
foreach code $searched 0 31
  let value = $code
  let level = $supply * (value - 2 * floor(value / 2))
  alter vtrim0 dc = $&level
  let level = $supply * (floor(value / 2) - 2 * floor(value / 4))
  alter vtrim1 dc = $&level
  let level = $supply * (floor(value / 4) - 2 * floor(value / 8))
  alter vtrim2 dc = $&level
  let level = $supply * (floor(value / 8) - 2 * floor(value / 16))
  alter vtrim3 dc = $&level
  let level = $supply * (floor(value / 16) - 2 * floor(value / 32))
  alter vtrim4 dc = $&level
  alter iinj ac = 0
  alter iring1 ac = 0
  alter iring2 ac = 0
  alter chold = 1e-18
  alter chp = 1e-18
  alter chn = 1e-18

  * EN low
  alter ven dc = 0
  alter iinj ac = 1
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
  echo "replica loop, code $code, EN low: dc gain $&gain_low_db dB, unity gain at $&ugf_low Hz, margin $&margin_low deg"
  alter iinj ac = 0
  alter chold = 1e-18

  * EN high, ring at its balanced point
  alter ven dc = $supply
  alter iinj ac = 1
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
  echo "replica loop, code $code, EN high, ring at its balanced point: dc gain $&gain_high_db dB, unity gain at $&ugf_high Hz, margin $&margin_high deg"
  alter iinj ac = 0
  alter chold = 1e-18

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
  let gain = ring ^ (1/3)
  let margin = min($margin_low, $margin_high)
  let ugf = min($ugf_low, $ugf_high)
  echo "phase_margin_deg_code$code = $&margin"
  echo "stage_gain_code$code = $&gain"

  * least over the codes
  let least = min(margin, $least_margin)
  set least_margin = "$&least"
  let least = min(gain, $least_gain)
  set least_gain = "$&least"
  let least = min(ugf, $least_ugf)
  set least_ugf = "$&least"
  destroy all
end

let phase_margin_deg = $least_margin
let stage_gain = $least_gain
let unity_gain_mhz = $least_ugf / 1e6
print phase_margin_deg stage_gain unity_gain_mhz
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
