* iq: VIN current with the divider as the only load, then a small step for the ring ratio

.param ten=200n toff=1 ttm=1 ttmoff=2 tstep=7u
.csparam ten={ten}
.include "$ROOT/ip/spice/buktick.spice"
.include "$ROOT/benches/common.inc"
.csparam tstep={tstep}

* 3 uA step, a tenth of the divider current
bload vout 0 i = v(iprog)*min(1, max(v(vout), 0)/0.2)
vprog iprog 0 pwl(0 0 {tstep} 0 {tstep+100n} 3u)

.control
set xtrtol=7
save vout vin vin#branch
tran 2n 10u uic
linearize vout vin vin#branch
let iin = -vin#branch
let step_at = time*0 + tstep
let tsmooth = time*0 + 300n
set wr_singlescale
set wr_vecnames
wrdata iq.txt vin vout iin step_at tsmooth
.endc

.end
