* trim search at zero input: successive approximation from code 16, then the
* nearer of the result and the code above it, 7 trials of 42 ns

.control
let target = 250e6
let trimcode = 0
let trimbit = 16
let trials = 0
let best = 0
let bestf = 0

dowhile trimbit >= 1
  let trial = trimcode + trimbit
  alterparam code = $&trial
  reset
  tran 50p 42n
  let above = v(ckv) - v(half)
  meas tran vco_period trig above val=0 rise=1 td=16n targ above val=0 rise=3 td=16n
  let trialf = 2 / vco_period
  echo "search: code $&trial f $&trialf"
  if trialf <= target
    let trimcode = trial
  end
  let trimbit = trimbit / 2
  destroy all
end

* neighbours: keep the one nearer the target
let last = trimcode + 1
if last > 31
  let last = 31
end
let trial = trimcode
dowhile trial <= last
  alterparam code = $&trial
  reset
  tran 50p 42n
  let above = v(ckv) - v(half)
  meas tran vco_period trig above val=0 rise=1 td=16n targ above val=0 rise=3 td=16n
  let trialf = 2 / vco_period
  echo "search: code $&trial f $&trialf"
  if bestf = 0
    let best = trial
    let bestf = trialf
  else
    if abs(trialf - target) < abs(bestf - target)
      let best = trial
      let bestf = trialf
    end
  end
  let trial = trial + 1
  destroy all
end

echo "code = $&best" > search.txt
echo "centre_hz = $&bestf" >> search.txt
alterparam code = $&best
.endc
