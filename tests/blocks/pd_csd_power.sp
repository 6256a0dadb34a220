* supply current of the prescaler pair and pd_csd at 50 MHz, in linear

.param fvco=50e6 tvco={1/fvco} tpre={16*tvco} trun={40*tvco} theta=0.1
.param ta={trun+3*tpre} tb={ta+8*tpre}

vdrv vdrv 0 {vdd}
vpr vpr 0 {vdd}
vpf vpf 0 {vdd}
vpd vpd 0 {vdd}
vmta mta 0 {ta}
vmtb mtb 0 {tb}

vra ra 0 pulse(0 {vdd} {theta*tvco} 0.1n 0.1n {tvco/2-0.1n} {tvco})
rckr ra ckri 1k
xckr vdrv 0 ckri CKR hv_inv
vfa fa 0 pulse(0 {vdd} 0 0.1n 0.1n {tvco/2-0.1n} {tvco})
rckf fa ckfi 1k
xckf vdrv 0 ckfi CKF hv_inv

vrun runs 0 pwl(0 0 {trun} 0 {trun+1n} {vdd})
rrun runs RUN 1k

xpre_r vpr 0 CKR PRE 0 HOLDR QR TCR prescale
xpre_f vpf 0 CKF PRE vpf HOLDF QF TCF prescale
xpd vpd 0 RUN QR TCR QF TCF Q QB HOLDR HOLDF PRE pd_csd

cq Q 0 10f
cqb QB 0 10f

.tran 1n {tb} uic

.control
set num_threads=1
save Q vpd mta mtb vpr#branch vpf#branch vpd#branch xpd.setb xpd.resetb
run
let vdd = v(vpd)[0]
let ta = v(mta)[0]
let tb = v(mtb)[0]
meas tran ir avg vpr#branch from=$&ta to=$&tb
meas tran if avg vpf#branch from=$&ta to=$&tb
meas tran id avg vpd#branch from=$&ta to=$&tb
meas tran qa avg v(Q) from=$&ta to=$&tb
let current_prescale_r = -ir*1e6
let current_prescale_f = -if*1e6
let current_pd_csd = -id*1e6
let duty = qa/vdd
let th = vdd/2
meas tran set_pulse trig v(xpd.setb) val=$&th fall=1 from=$&ta targ v(xpd.setb) val=$&th rise=1 from=$&ta
meas tran reset_pulse trig v(xpd.resetb) val=$&th fall=1 from=$&ta targ v(xpd.resetb) val=$&th rise=1 from=$&ta
echo "set_pulse = $&set_pulse"
echo "reset_pulse = $&reset_pulse"
echo "current_prescale_r = $&current_prescale_r"
echo "current_prescale_f = $&current_prescale_f"
echo "current_pd_csd = $&current_pd_csd"
echo "duty = $&duty"
let npass = 0
let nfail = 0
if (current_prescale_r < 6) & (current_prescale_f < 6) & (current_pd_csd < 6)
  let npass = npass + 1
  echo "pass current"
else
  let nfail = nfail + 1
  echo "fail current"
end
echo "passed = $&npass"
echo "failed = $&nfail"
.endc
.end
