* trim search at zero input: successive approximation from code 16, then the
* nearer of the result and the code above it

.control
* Vectors made while a trial's plot is current vanish with it, so every vector
* that the search keeps is made here, before the first analysis.
let target = 250e6
let supply = @vdda[dc]
let measured = vector(32) * 0
let trimcode = 0
let trimbit = 16
let step = 0
let steps = 7
let trial = 0
let trialf = 0
let known = 0
let level = 0
let stop = 0
let best = 0
let bestf = 0

* five approximation steps, then the result and the code above it
dowhile step < steps
  if step < 5
    let trial = trimcode + trimbit
  else
    let trial = trimcode + step - 5
  end

  * A code already tried is not run again. The sources are changed with
  * alter, since alterparam needs a reset that parses the netlist again.
  let known = measured[trial]
  if known = 0
    let level = supply * (floor(trial / 1) - 2 * floor(trial / 2))
    alter vtrim0 dc = $&level
    let level = supply * (floor(trial / 2) - 2 * floor(trial / 4))
    alter vtrim1 dc = $&level
    let level = supply * (floor(trial / 4) - 2 * floor(trial / 8))
    alter vtrim2 dc = $&level
    let level = supply * (floor(trial / 8) - 2 * floor(trial / 16))
    alter vtrim3 dc = $&level
    let level = supply * (floor(trial / 16) - 2 * floor(trial / 32))
    alter vtrim4 dc = $&level

    * two periods from the first rise after 16 ns; the stop allows 3.3
    * periods at a floor 10% under the slowest curve met so far (ss, 1.62 V,
    * 85 C, resistors and capacitors high)
    let stop = 16e-9 + 3.3 / (60e6 + 4.5e6 * trial)
    tran 50p $&stop
    let above = v(ckv) - v(half)
    meas tran vco_period trig above val=0 rise=1 td=16n targ above val=0 rise=3 td=16n
    let measured[trial] = 2 / vco_period
    destroy all
  end
  let trialf = measured[trial]
  echo "search: code $&trial f $&trialf"

  if step < 5
    if trialf <= target
      let trimcode = trial
    end
    let trimbit = trimbit / 2
    if step = 4
      if trimcode = 31
        let steps = 6
      end
    end
  else
    if bestf = 0
      let best = trial
      let bestf = trialf
    else
      if abs(trialf - target) < abs(bestf - target)
        let best = trial
        let bestf = trialf
      end
    end
  end
  let step = step + 1
end
echo "search: chosen code $&best f $&bestf"

* the chosen code stays set for the analyses that follow
let level = supply * (floor(best / 1) - 2 * floor(best / 2))
alter vtrim0 dc = $&level
let level = supply * (floor(best / 2) - 2 * floor(best / 4))
alter vtrim1 dc = $&level
let level = supply * (floor(best / 4) - 2 * floor(best / 8))
alter vtrim2 dc = $&level
let level = supply * (floor(best / 8) - 2 * floor(best / 16))
alter vtrim3 dc = $&level
let level = supply * (floor(best / 16) - 2 * floor(best / 32))
alter vtrim4 dc = $&level

echo "code = $&best" > search.txt
echo "centre_hz = $&bestf" >> search.txt
.endc
