* testmode: code from the logic against the vco frequency difference, both inputs at VREF
*
* The test mode runs the bias, gm_vco, the two rings, lshift_dn and tm_logic; the charge pump and
* the pass device are off and the divider is open. This deck holds that path with the blocks
* around it as in ip/spice/buktick.spice and ip/spice/core.spice, less the prescalers, pd_csd and
* cp: with RUN low, pd_csd holds both prescalers in preset, so a ring sees only its prescaler's
* clock buffer, an hv_inv and a second inverter, which this deck keeps at the prescaler's sizes;
* the held toggle stages behind them are left out. The logic of the loop is left out because,
* idle, it would still cost as much simulation time as the rest.

.param ten=200n toff=1 ttm=0.5u ttmoff=1
.csparam vhalf={vdd/2}
.include "$ROOT/ip/spice/tm_logic_cosim.spice"
.include "$ROOT/benches/sources.inc"
.include "$ROOT/benches/prescale_clock.inc"

.subckt tm_path VIN VSS VOUT VREF EN TM CLK VDIG SDO SDV

xls VIN VSS VDIG EN TM ENH ENHB TMH TMHB lshift_up
xmode VIN VSS ENH TMHB BGOOD ARM ARMB RUN RUNB PRE PREB mode
xbias VIN VSS ENH ENHB ARM NB PB BGOOD bias

xgmv VIN VSS PB FB VREF TMH TMHB IR IF gm_vco
xvco_r VIN VSS ENH IR CKR vco
xvco_f VIN VSS ENH IF CKF vco

* each ring's load: its prescaler's clock buffer
xpr VIN VSS CKR prescale_clock
xpf VIN VSS CKF prescale_clock

xgmz VIN VSS PB FB VREF ARM VG gmz
xlf VIN VSS VG LF ARM PRE PREB PB loopfilter
xpass VIN VSS VG VOUT ARM ARMB pass
xdiv VOUT FB VSS ARM divider
xcl VOUT VSS cload

xdn_r VIN VSS VDIG CKR TMH VRD lshift_dn
xdn_f VIN VSS VDIG CKF TMH VFD lshift_dn
xtm VDIG VSS CLK EN TM VRD VFD SDO SDV tm_logic

* route estimates, as in core and buktick
xcw1 CKR VSS cparasitic C=10f
xcw2 CKF VSS cparasitic C=10f
xcw5 IR VSS cparasitic C=5f
xcw6 IF VSS cparasitic C=5f
xcw7 VG VSS cparasitic C=50f
xcw8 FB VSS cparasitic C=20f
xcw9 NB VSS cparasitic C=50f
xcw10 PB VSS cparasitic C=50f

.ends

xdut vin 0 vout vref en tm clk vdig sdo sdv tm_path

.control
set xtrtol=7
save vin xdut.ckr xdut.ckf sdo sdv
tran 2n 30u uic

* vco frequencies over 300 cycles inside the window
let half = vhalf
let tr1 = -1
let tr2 = -1
let tf1 = -1
let tf2 = -1
meas tran tr1 when v(xdut.ckr)=$&half rise=1 td=8u
meas tran tr2 when v(xdut.ckr)=$&half rise=301 td=8u
meas tran tf1 when v(xdut.ckf)=$&half rise=1 td=8u
meas tran tf2 when v(xdut.ckf)=$&half rise=301 td=8u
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
