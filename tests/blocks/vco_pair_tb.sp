* vco pair: free-running frequency and relative gain from FB through gm_vco

.param dfb=10m
.csparam vhalf={vdd/2}
.csparam dfb={dfb}
vin vin 0 pwl(0 0 100n {vdd})
venh enh 0 pwl(0 0 200n 0 201n {vdd})
venhb enhb 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vtmh tmh 0 0
vtmhb tmhb 0 pwl(0 0 100n {vdd})
vref vrefs 0 0.6
rref vrefs vref 10k
vfb fb 0 pwl(0 0.6 3u 0.6 3.01u {0.6-dfb})

xbias vin 0 enh enhb enh nb pb bgood bias
xgm vin 0 pb fb vref tmh tmhb ir if gm_vco
xvr vin 0 enh ir ckr vco
xvf vin 0 enh if ckf vco

* next stages: a prescaler input and a disabled lshift_dn on each ring
vdig vdig 0 {vdig}
xdr vin 0 vdig ckr 0 dr lshift_dn
xdf vin 0 vdig ckf 0 df lshift_dn
xpr vin 0 ckr vin 0 0 qr tcr prescale
xpf vin 0 ckf vin vin 0 qf tcf prescale

.control
set num_threads=1
save ckr ckf vin#branch
tran 0.1n 5u uic

* 30 cycles of each ring before and after FB steps down
foreach name r1 r2 f1 f2 s1 s2 g1 g2 idd
  let $name = -1
end
meas tran r1 when v(ckr)=vhalf rise=1 td=1.8u
meas tran r2 when v(ckr)=vhalf rise=31 td=1.8u
meas tran f1 when v(ckf)=vhalf rise=1 td=1.8u
meas tran f2 when v(ckf)=vhalf rise=31 td=1.8u
meas tran s1 when v(ckr)=vhalf rise=1 td=3.4u
meas tran s2 when v(ckr)=vhalf rise=31 td=3.4u
meas tran g1 when v(ckf)=vhalf rise=1 td=3.4u
meas tran g2 when v(ckf)=vhalf rise=31 td=3.4u
meas tran idd avg i(vin) from=1.8u to=2.8u
if r1 < 0 or r2 < 0 or f1 < 0 or f2 < 0 or s1 < 0 or s2 < 0 or g1 < 0 or g2 < 0 or idd = -1
  echo "error: a vco measure did not run"
else
  let fr = 30/(r2 - r1)
  let ff = 30/(f2 - f1)
  let fr_step = 30/(s2 - s1)
  let ff_step = 30/(g2 - g1)
  let f0_mhz = (fr + ff)/2e6
  let mismatch_pct = (fr - ff)/(fr + ff)*200
  let kv_mhz_per_v = ((fr_step - ff_step) - (fr - ff))/dfb/1e6
  let kv_rel = kv_mhz_per_v/f0_mhz
  let supply_ua = -idd*1e6
  echo "f0_mhz = $&f0_mhz"
  echo "mismatch_pct = $&mismatch_pct"
  echo "kv_mhz_per_v = $&kv_mhz_per_v"
  echo "kv_rel = $&kv_rel"
  echo "supply_ua = $&supply_ua"
end
.endc

.end
