* stepring: a 10% load step at iload

.param ten=200n toff=1 ttm=1 ttmoff=2 tstep=4u iload=5m
.csparam ten={ten}
.include "$ROOT/ip/spice/buktick.spice"
.include "$ROOT/benches/common.inc"
.csparam tstep={tstep}

* load, resistive below 0.2 V so that it can start
bload vout 0 i = v(iprog)*min(1, max(v(vout), 0)/0.2)
vprog iprog 0 pwl(0 {iload} {tstep} {iload} {tstep+100n} {1.1*iload})

.control
set xtrtol=7
save vout vin
tran 2n 7u uic
linearize vout vin
let step_at = time*0 + tstep
* one prescaled period at typical, to take the pump ripple out of the extrema
let tsmooth = time*0 + 300n
set wr_singlescale
set wr_vecnames
wrdata stepring.txt vin vout step_at tsmooth
.endc

.end
