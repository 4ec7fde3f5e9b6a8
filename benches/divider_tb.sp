divider testbench: 2/3 count against BIT and the phase detector window, at 250 and 400 MHz CKV

* supplies, one a divider so each current can be read
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdda vdda 0 {vdd}

* bias for the quantizers that load CLKI
Iref 0 iref 10u
Xbias iref nb pb vdda 0 bias
Vint vint 0 0.95
Vref vref 0 0.95

* clock and enable
Vclk clk_src 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Ven en_src 0 PULSE(0 {vdd} 35n 100p 100p 1u 2u)
Ren en_src en 1k

* BIT pattern 0,1,1,0 from 0.3 ns after each clock edge, through the latch's output impedance
Vbit bit_src 0 PULSE(0 {vdd} 12.3n 100p 100p 19.9n 40n)
Vbitb bitb_src 0 PULSE({vdd} 0 12.3n 100p 100p 19.9n 40n)
Rbit bit_src bit 1k
Rbitb bitb_src bitb 1k

* CKV from the VCO buffer, 250 MHz phased so divider edges land mid-window
Vckv1 ckv1_src 0 PULSE(0 {vdd} 2.5n 50p 50p 1.95n 4n)
Rckv1 ckv1_src ckv1 50
X1 ckv1 bit bitb clk en up1 upb1 clki1 vdd1 0 divider
XQ1 vint vref clki1 en qbit1 qbitb1 qdout1 nb vdda vdd1 0 quantizer
Cup1 up1 0 5f
Cupb1 upb1 0 5f

* the same at 400 MHz, checked for its count alone
Vckv2 ckv2_src 0 PULSE(0 {vdd} 1.3n 50p 50p 1.2n 2.5n)
Rckv2 ckv2_src ckv2 50
X2 ckv2 bit bitb clk en up2 upb2 clki2 vdd2 0 divider
XQ2 vint vref clki2 en qbit2 qbitb2 qdout2 nb vdda vdd2 0 quantizer
Cup2 up2 0 5f
Cupb2 upb2 0 5f

.save v(clk) v(en) v(bit) v(x1.div) v(x2.div) v(up1) v(upb1) v(clki1) v(vdd1) i(vdd1)

.control
tran 50p 460n

meas tran vdd_level find v(vdd1) at=1n
let half = vdd_level/2

* CLK to CLKI delay
meas tran clk_cross when v(clk)=$&half rise=5
meas tran clki_cross when v(clki1)=$&half rise=5
let clki_delay_ns = (clki_cross - clk_cross)*1e9
print clki_delay_ns

* divider current after EN, 250 MHz CKV
meas tran idd_avg avg i(vdd1) from=60n to=460n
let divider_current_ua = -idd_avg*1e6
print divider_current_ua

* DIV rising edges of both dividers, up to the last one that must exist
let nmax = 200
let div1 = vector(nmax)*0
let div2 = vector(nmax)*0
let count1 = 0
let tmark = 0
while (tmark lt 446n) and (count1 lt nmax)
  let k = count1 + 1
  let tmark = -1
  meas tran tmark when v(x1.div)=$&half rise=$&k
  let div1[count1] = tmark
  let count1 = count1 + 1
end
let count2 = 0
let tmark = 0
while (tmark lt 451n) and (count2 lt nmax)
  let k = count2 + 1
  let tmark = -1
  meas tran tmark when v(x2.div)=$&half rise=$&k
  let div2[count2] = tmark
  let count2 = count2 + 1
end

* divider cycle count against the BIT sampled at its first edge
let failures = 0
let cycles = 0
let skipped = 0
let j = 0
while j lt count1 - 1
  let tstart = div1[j]
  let tbefore = tstart - 0.2n
  let tafter = tstart + 0.2n
  meas tran bit_before find v(bit) at=$&tbefore
  meas tran bit_after find v(bit) at=$&tafter
  let periods = (div1[j+1] - tstart)*250e6
  if (bit_before gt half) eq (bit_after gt half)
    let cycles = cycles + 1
    let expected = 2 + (bit_after gt half)
    if abs(periods - expected) gt 0.25
      let failures = failures + 1
    end
  else
    let skipped = skipped + 1
  end
  let j = j + 1
end

* UP high from each CLK edge to the next DIV edge, judged after the first DIV edge.
* Both UP edges lag by the gate delays, so the width is held to 0.3 ns and the
* delay from CLK to 1 ns.
let window_min_ns = 10
let up_delay_ns = 0
let width_error_ns = 0
let window_max_ns = 0
let periods_checked = 0
let k = 5
while k le 45
  let tclk = -1
  meas tran tclk when v(clk)=$&half rise=$&k
  let tnext = tclk + 10n
  let inside = 0
  let tdiv = 0
  let j = 0
  while j lt count1
    if (div1[j] gt tclk) and (div1[j] lt tnext)
      let inside = inside + 1
      let tdiv = div1[j]
    end
    let j = j + 1
  end
  if (tclk gt div1[0]) and (tclk lt 450n)
    let periods_checked = periods_checked + 1
    if inside ne 1
      let failures = failures + 1
    else
      let tfrom = tclk - 0.3n
      let tup_rise = -1
      let tup_fall = -1
      meas tran tup_rise when v(up1)=$&half rise=1 from=$&tfrom
      meas tran tup_fall when v(up1)=$&half fall=1 from=$&tfrom
      let window = (tdiv - tclk)*1e9
      if window lt window_min_ns
        let window_min_ns = window
      end
      if window gt window_max_ns
        let window_max_ns = window
      end
      let width_error = abs((tup_fall - tup_rise) - (tdiv - tclk))
      let delay = tup_rise - tclk
      if delay gt up_delay_ns*1n
        let up_delay_ns = delay*1e9
      end
      if width_error gt width_error_ns*1n
        let width_error_ns = width_error*1e9
      end
      if (delay gt 1n) or (delay lt 0) or (width_error gt 0.3n) or (tup_fall lt tup_rise)
        let failures = failures + 1
      end
    end
  end
  let k = k + 1
end
print failures cycles skipped periods_checked window_min_ns window_max_ns up_delay_ns width_error_ns

* 400 MHz count
let failures_400 = 0
let cycles_400 = 0
let skipped_400 = 0
let j = 0
while j lt count2 - 1
  let tstart = div2[j]
  let tbefore = tstart - 0.2n
  let tafter = tstart + 0.2n
  meas tran bit_before find v(bit) at=$&tbefore
  meas tran bit_after find v(bit) at=$&tafter
  let periods = (div2[j+1] - tstart)*400e6
  if (bit_before gt half) eq (bit_after gt half)
    let cycles_400 = cycles_400 + 1
    let expected = 2 + (bit_after gt half)
    if abs(periods - expected) gt 0.25
      let failures_400 = failures_400 + 1
    end
  else
    let skipped_400 = skipped_400 + 1
  end
  let j = j + 1
end
print failures_400 cycles_400 skipped_400
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
