* powerdown: VIN current with EN low, VOUT starting at 1.2 V

.param ten=1 toff=2 ttm=1 ttmoff=2
.include "$ROOT/ip/spice/buktick.spice"
.include "$ROOT/benches/common.inc"

.ic v(vout)=1.2

.control
set xtrtol=7
save vout vin vin#branch
tran 2n 6.1u uic
let iin = -vin#branch

* a failed measure keeps its old value, so each starts below any real result
let ipd = -1
let vout_start = -1
let vout_end = -1
meas tran ipd avg iin from=5u to=6u
meas tran vout_start find v(vout) at=0.2u
meas tran vout_end find v(vout) at=6u
if ipd < 0 or vout_start < 0 or vout_end < 0
  echo "error: a power-down measure did not run"
else
  let ipd_ua = ipd*1e6
  echo "ipd_ua = $&ipd_ua"
  echo "vout_start_v = $&vout_start"
  echo "vout_end_v = $&vout_end"
end
.endc

.end
