vco start-up from enable at code 16

* supplies and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vhalf half 0 {vdd/2}
I1 0 iref 10u
Xbias iref nb pb vdda 0 bias

* v2i stand-in at zero input
Viv ivsupply 0 {vdd}
Iiv ivsupply iv 50u

* enable and code 16
Ven ensource 0 pulse(0 {vdd} 5n 100p 100p 1 2)
Ren ensource en 50
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

Xdut iv trim0 trim1 trim2 trim3 trim4 en ckv nb vdda vddd 0 vco

* CKV load
* Two minimum-length inverters stand in for the divider's CKV pin, which has
* about the same gate area, until the divider is wired in by the top level.
XLN1 load1 ckv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 load1 ckv vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2 load2 ckv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 load2 ckv vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(en) v(ckv) v(half) i(vdda) i(vddd)
.tran 50p 60n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata vco_start.dat v(en) v(ckv)

* rising CKV edges
let level = v(half)[0]
let wave = v(ckv)
let points = length(time)
let edges = vector(200) * 0
let count = 0
let index = 1
while index < points
  let previous = index - 1
  if (wave[previous] < level) & (wave[index] >= level) & (count < 200)
    let fraction = (level - wave[previous]) / (wave[index] - wave[previous])
    let edges[count] = time[previous] + fraction * (time[index] - time[previous])
    let count = count + 1
  end
  let index = index + 1
end

* settled after the last period more than 5% off the final one
meas tran enable_time when v(en)=$&level rise=1
if count >= 4
  let final = edges[count - 1] - edges[count - 2]
  let settled = 1
  let index = 1
  while index < count
    let period = edges[index] - edges[index - 1]
    if abs(period - final) > 0.05 * final
      let settled = index
    end
    let index = index + 1
  end
  let startup_ns = (edges[settled] - enable_time) * 1e9
  let frequency_mhz = 1e-6 / final
  let supply_ua = -1e6 * mean(i(vdda)) - 1e6 * mean(i(vddd))
  print startup_ns frequency_mhz supply_ua
else
  echo "vco_start: fewer than four CKV edges, no start-up figure"
end
rusage time
.endc

.end
