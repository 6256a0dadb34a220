* testmode: code from the logic against the vco frequency difference, both inputs at VREF

.param ten=200n toff=1 ttm=1u ttmoff=1
.csparam vhalf={vdd/2}
.include "$ROOT/ip/spice/buktick.spice"
.include "$ROOT/benches/common.inc"

.control
set xtrtol=7
save vin xdut.ckr xdut.ckf sdo sdv
tran 2n 36u uic

* vco frequencies over 300 cycles inside the window
let half = vhalf
let tr1 = -1
let tr2 = -1
let tf1 = -1
let tf2 = -1
meas tran tr1 when v(xdut.ckr)=$&half rise=1 td=4u
meas tran tr2 when v(xdut.ckr)=$&half rise=301 td=4u
meas tran tf1 when v(xdut.ckf)=$&half rise=1 td=4u
meas tran tf2 when v(xdut.ckf)=$&half rise=301 td=4u
if tr1 < 0 or tr2 < 0 or tf1 < 0 or tf2 < 0
  echo "error: a vco frequency measure did not run"
else
  let fr = 300/(tr2 - tr1)
  let ff = 300/(tf2 - tf1)
  let fr_mhz = fr/1e6
  let ff_mhz = ff/1e6
  echo "fr_mhz = $&fr_mhz"
  echo "ff_mhz = $&ff_mhz"
  set fr_value = $&fr
  set ff_value = $&ff
  linearize sdo sdv
  let fr_hz = time*0 + $fr_value
  let ff_hz = time*0 + $ff_value
  set wr_singlescale
  set wr_vecnames
  wrdata testmode.txt sdo sdv fr_hz ff_hz
end
.endc

.end
