* window: vco frequencies with both gm_vco inputs at VREF, one mismatch sample a run

.csparam vhalf={vdd/2}
vin vin 0 pwl(0 0 100n {vdd})
venh enh 0 pwl(0 0 200n 0 201n {vdd})
venhb enhb 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vtmh tmh 0 pwl(0 0 100n {vdd})
vtmhb tmhb 0 0
vref vrefs 0 0.6
rref vrefs vref 10k

xbias vin 0 enh enhb enh nb pb bgood bias
xgm vin 0 pb fb vref tmh tmhb ir if gm_vco
xvr vin 0 enh ir ckr vco
xvf vin 0 enh if ckf vco

* the divider is open in test mode, so FB only carries its wire
cfb fb 0 20f

* next stages: an enabled lshift_dn and a held prescaler on each ring
vdig vdig 0 {vdig}
xdr vin 0 vdig ckr vin dr lshift_dn
xdf vin 0 vdig ckf vin df lshift_dn
cdr dr 0 5f
cdf df 0 5f
xpr vin 0 ckr vin 0 0 qr tcr prescale
xpf vin 0 ckf vin vin 0 qf tcf prescale

.control
set num_threads=1
save ckr ckf
tran 0.2n 3u uic

* 50 cycles of each ring after the bias has settled
let r1 = -1
let r2 = -1
let f1 = -1
let f2 = -1
meas tran r1 when v(ckr)=vhalf rise=1 td=1.2u
meas tran r2 when v(ckr)=vhalf rise=51 td=1.2u
meas tran f1 when v(ckf)=vhalf rise=1 td=1.2u
meas tran f2 when v(ckf)=vhalf rise=51 td=1.2u
if r1 < 0 or r2 < 0 or f1 < 0 or f2 < 0
  echo "error: a vco measure did not run"
else
  let fr_hz = 50/(r2 - r1)
  let ff_hz = 50/(f2 - f1)
  echo "fr_hz = $&fr_hz"
  echo "ff_hz = $&ff_hz"
end
.endc

.end
