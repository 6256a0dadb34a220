* dc: settled output at 1 mA after a wake from EN

.param ten=200n toff=1 ttm=1 ttmoff=2 iload=1m
.csparam ten={ten}
.include "$ROOT/ip/spice/buktick.spice"
.include "$ROOT/benches/common.inc"

* load, resistive below 0.2 V so that it can start
bload vout 0 i = {iload}*min(1, max(v(vout), 0)/0.2)

.control
set xtrtol=7
save vout vin xdut.xcore.qr xdut.xcore.qf xdut.xcore.q
tran 2n 6u uic
let qr = v(xdut.xcore.qr)
let qf = v(xdut.xcore.qf)
let q = v(xdut.xcore.q)
set wr_singlescale
set wr_vecnames
wrdata dc.txt vin vout qr qf q
.endc

.end
