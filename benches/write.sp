bitcell write margin and standby leakage
.param vdd=1.2
.param low_bl=0 low_blb=0
.csparam supply={vdd}

xcell bl blb wl vdd vss bitcell
vvdd vdd 0 {vdd}
vvss vss 0 0

* write 1, stand by, try bl at low_bl, write 0, try blb at low_blb
vwl wl 0 pwl(0 {vdd} 1n {vdd} 1.1n 0
+ 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0
+ 43n 0 43.1n {vdd} 44n {vdd} 44.1n 0
+ 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)
vbl bl 0 pwl(0 {vdd} 21n {vdd} 21.1n {low_bl} 42.5n {low_bl} 42.6n 0 44.5n 0 44.6n {vdd})
vblb blb 0 pwl(0 0 1.2n 0 1.3n {vdd} 44.5n {vdd} 44.6n {low_blb} 65.5n {low_blb} 65.6n {vdd})

.control
let low = 0
let high = supply
let lowb = 0
let highb = supply
let margin = 0
let marginb = 0
let leakage = 0
let step = 0

* bisection on both sides at once, the first run at 0 V
while step lt 14
  let level = (low + high) / 2
  let levelb = (lowb + highb) / 2
  if step = 0
    let level = 0
    let levelb = 0
  end
  alterparam low_bl = $&level
  alterparam low_blb = $&levelb
  reset
  tran 5p 66n

  let held = vecmax((time gt 41.5n) * (time lt 42n) * (v(xcell.q) - v(xcell.qb)))
  let heldb = vecmax((time gt 64.5n) * (time lt 65n) * (v(xcell.qb) - v(xcell.q)))
  if held lt supply / 2
    let low = level
    let margin = level
  else
    let high = level
  end
  if heldb lt supply / 2
    let lowb = levelb
    let marginb = levelb
  else
    let highb = levelb
  end

  * standby current of the cell and both bitlines, time-averaged on a uniform grid
  if step = 0
    linearize i(vvdd) i(vbl) i(vblb)
    let window = (time gt 11n) * (time lt 21n)
    let leakage = -1e9 * mean(window * (i(vvdd) + i(vbl) + i(vblb))) / mean(window)
  end
  let step = step + 1
end

let margin = 1000 * margin
let marginb = 1000 * marginb
let worst = margin
if marginb lt margin
  let worst = marginb
end
echo "margin_bl_mv = $&margin"
echo "margin_blb_mv = $&marginb"
echo "margin_mv = $&worst"
echo "leakage_na = $&leakage"
.endc
.end
