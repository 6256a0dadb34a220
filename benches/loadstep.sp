* loadstep: 0.1 to 3 mA in 100 ns

.param ten=200n toff=1 ttm=1 ttmoff=2 tstep=4u
.csparam ten={ten}
.include "$ROOT/ip/spice/buktick.spice"
.include "$ROOT/benches/common.inc"
.csparam tstep={tstep}

* load, resistive below 0.2 V so that it can start
bload vout 0 i = v(iprog)*min(1, max(v(vout), 0)/0.2)
vprog iprog 0 pwl(0 0.1m {tstep} 0.1m {tstep+100n} 3m)

.control
set xtrtol=7
save vout vin xdut.xcore.xpd.high xdut.xcore.xpd.low
tran 2n 6u uic
linearize vout vin xdut.xcore.xpd.high xdut.xcore.xpd.low
let high = v(xdut.xcore.xpd.high)
let low = v(xdut.xcore.xpd.low)
let step_at = time*0 + tstep
set wr_singlescale
set wr_vecnames
wrdata loadstep.txt vin vout high low step_at
.endc

.end
