* comparator threshold measure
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

* Bisect with one strobe a run. Loop vectors live in the const plot because
* every tran opens a new one.
echo "comparator_offset: threshold search"
let limit = 10m
let lo = -limit
let hi = limit
let n = 0
while n < 10
  let mid = (lo + hi)/2
  alterparam od = $&mid
  reset
  tran 0.05n 190n 0 0.05n
  meas tran vdecide find v(out) at=185n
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
end

* A search that never left one end found no threshold, so it prints no figure.
if (hi < limit) & (lo > -limit)
  let offset_mv = 1e3*(lo + hi)/2
  echo "offset_mv = $&offset_mv"
else
  echo "comparator_offset: no threshold within 10 mV"
end
.endc
