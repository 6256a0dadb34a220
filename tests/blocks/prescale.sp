* prescale: divide ratio, half-count preset, hold at the terminal count

* ring frequency; 100 MHz is the fast end of the VCO range
.param fck=100e6

.param tck={1/fck} tpre={3.3*tck} thold={40.3*tck} trel={80.2*tck} tend={100*tck}

vdrv vdrv 0 {vdd}
vp0 vp0 0 {vdd}
vp1 vp1 0 {vdd}

vmt0 mt0 0 {tpre}
vmt1 mt1 0 {thold}
vmt2 mt2 0 {trel}
vmtc mtc 0 {tck}

vck cks 0 pulse(0 {vdd} 0 0.1n 0.1n {tck/2-0.1n} {tck})
rck cks cki 1k
xck vdrv 0 cki CK hv_inv

vpre pres 0 pwl(0 {vdd} {tpre} {vdd} {tpre+1n} 0)
rpre pres PRE 1k
vhold holds 0 pwl(0 0 {thold} 0 {thold+1n} {vdd} {trel} {vdd} {trel+1n} 0)
rhold holds HOLD 1k

x0 vp0 0 CK PRE 0 HOLD Q0 TC0 prescale
x1 vp1 0 CK PRE vp1 0 Q1 TC1 prescale

* pd_csd inputs
xl0 vdrv 0 Q0 l0 hv_inv
xl1 vdrv 0 Q1 l1 hv_inv
cl0 Q0 0 4f
cl1 Q1 0 4f

.tran 1n {tend} uic

.control
set num_threads=1
save Q0 Q1 TC0 TC1 CK PRE HOLD vp0 mt0 mt1 mt2 mtc
run
let vdd = v(vp0)[0]
let th = vdd/2
let tpre = v(mt0)[0]
let thold = v(mt1)[0]
let trel = v(mt2)[0]
let tck = v(mtc)[0]
let npass = 0
let nfail = 0

* preset levels, then half a count apart
let ta = tpre - 0.2*tck
meas tran q0p find v(Q0) at=$&ta
meas tran q1p find v(Q1) at=$&ta
meas tran t0a when v(Q0)=$&th rise=1 from=$&tpre
meas tran t0b when v(Q0)=$&th rise=2 from=$&tpre
meas tran t1a when v(Q1)=$&th rise=1 from=$&tpre
let preset_q_half_low = q0p/vdd
let preset_q_half_high = q1p/vdd
let divide_ratio = (t0b - t0a)/tck
let half_offset = (t0a - t1a)/tck
echo "preset_q_half_low = $&preset_q_half_low"
echo "preset_q_half_high = $&preset_q_half_high"
echo "divide_ratio = $&divide_ratio"
echo "half_offset = $&half_offset"
if (preset_q_half_low > 0.9) & (preset_q_half_high < 0.1) & (abs(divide_ratio - 16) < 0.01) & (abs(half_offset - 8) < 0.01)
  let npass = npass + 1
  echo "pass divide"
else
  let nfail = nfail + 1
  echo "fail divide"
end

* clock to output delay, both settings
let tx = t0a - 1.5*tck
meas tran tck0 when v(CK)=$&th rise=LAST from=$&tx to=$&t0a
let tx = t1a - 1.5*tck
meas tran tck1 when v(CK)=$&th rise=LAST from=$&tx to=$&t1a
let delay_half_low = t0a - tck0
let delay_half_high = t1a - tck1
echo "delay_half_low = $&delay_half_low"
echo "delay_half_high = $&delay_half_high"

* hold: stops at the terminal count, restarts on the first edge after release
let ta = thold + 1.5*tck
let n = 0
let k = 1
while k <= 5
  let tx = -1
  meas tran tx when v(Q0)=$&th rise=$&k from=$&ta to=$&trel
  if tx < 0
    break
  end
  let n = n + 1
  let k = k + 1
end
let hold_q_rises = n
let ta = trel - 0.2*tck
meas tran tcl find v(TC0) at=$&ta
let hold_tc = tcl/vdd
meas tran trs when v(Q0)=$&th rise=1 from=$&trel
let restart_delay = (trs - trel)/tck
echo "hold_q_rises = $&hold_q_rises"
echo "hold_tc = $&hold_tc"
echo "restart_delay = $&restart_delay"
if (hold_q_rises = 0) & (hold_tc > 0.9) & (restart_delay < 1.2)
  let npass = npass + 1
  echo "pass hold"
else
  let nfail = nfail + 1
  echo "fail hold"
end

echo "passed = $&npass"
echo "failed = $&nfail"
.endc
.end
