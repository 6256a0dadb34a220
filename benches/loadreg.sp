* loadreg: settled output at 0.1 then 5 mA

.param ten=200n toff=1 ttm=1 ttmoff=2 tstep=5u
.csparam ten={ten}
.include "$ROOT/ip/spice/buktick.spice"
.include "$ROOT/benches/common.inc"
.csparam tstep={tstep}

* load, resistive below 0.2 V so that it can start
bload vout 0 i = v(iprog)*min(1, max(v(vout), 0)/0.2)
vprog iprog 0 pwl(0 0.1m {tstep} 0.1m {tstep+100n} 5m)

.control
set xtrtol=7
save vout vin
tran 2n 11u uic
linearize vout vin
let step_at = time*0 + tstep
set wr_singlescale
set wr_vecnames
wrdata loadreg.txt vin vout step_at
.endc

.end
