* wake_test: EN step at 1 mA, 1 us of test mode 4 us later, then the wake after test mode
*
* The locked wake row needs only the first wake (benches/wake.sp); this run shows the second one,
* with the detector's release, at the corners that the design review names.

* EN waits for the VOUT discharge after the VIN ramp, so that the wake starts from 0 V

.param ten=3u toff=1 ttm=7u ttmoff=8u iload=1m
.csparam ten={ten}
.include "$ROOT/ip/spice/buktick.spice"
.include "$ROOT/benches/common.inc"
.csparam ttm={ttm}
.csparam ttmoff={ttmoff}

* load, resistive below 0.2 V so that it can start
bload vout 0 i = {iload}*min(1, max(v(vout), 0)/0.2)

.control
set xtrtol=7
save vout vin xdut.bgood xdut.xcore.q xdut.xcore.xpd.high xdut.xcore.xpd.low
tran 2n 11u uic
linearize vout vin xdut.bgood xdut.xcore.q xdut.xcore.xpd.high xdut.xcore.xpd.low
let high = v(xdut.xcore.xpd.high)
let low = v(xdut.xcore.xpd.low)
let bgood = v(xdut.bgood)
let q = v(xdut.xcore.q)
let en_at = time*0 + ten
let tm_at = time*0 + ttm
let tmoff_at = time*0 + ttmoff
set wr_singlescale
set wr_vecnames
wrdata wake_test.txt vin vout bgood q high low en_at tm_at tmoff_at
.endc

.end
