* comparator threshold after zeroing
.control
set num_threads=1
save v(out) v(vdd)

* drop the decision pattern and read the supply
alterparam main=0
reset
op
let vmid = v(vdd)/2
set vmid = $&vmid
setplot const

* Bisect with the first strobe after zeroing, one run each. Loop vectors live in
* the const plot because every tran opens a new one.
echo "comparator_zero: threshold search"
let limit = 1m
let lo = -limit
let hi = limit
let n = 0
while n < 9
  let mid = (lo + hi)/2
  alterparam od = $&mid
  reset
  tran 0.2n 690n 0 0.2n
  meas tran vdecide find v(out) at=685n
  set vdecide = $&vdecide
  set tranplot = $curplot
  setplot const
  destroy $tranplot
  if $vdecide > $vmid
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
  let mid_mv = 1e3*mid
  echo "comparator_zero: step $&n of 9 at $&mid_mv mV"
end

* A search that never left one end found no threshold, so it prints no figure.
if (hi < limit) & (lo > -limit)
  let offset_mv = 1e3*(lo + hi)/2
  echo "offset_mv = $&offset_mv"
else
  echo "comparator_zero: no threshold within 1 mV"
end
.endc
