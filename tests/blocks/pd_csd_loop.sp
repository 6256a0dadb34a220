* pd_csd with both prescalers: start, linear duty, cycle slips

* ring frequency; 100 MHz is the fast end of the VCO range
.param fck=100e6

* clock plan in cycles of fck, vco_r steps against a fixed vco_f
.param tck={1/fck} tpre={16*tck} trun={40*tck} theta=0.1 nup=30 ndn=40
.param fup={fck*1.02} fdn={fck*0.98}
.param t1={trun+6*tpre} t2={t1+200*tck} t3={t2+6*tpre} t4={t3+nup*tpre} tend={t4+ndn*tpre}

* segment starts snapped to the previous segment's edges, so the phase is continuous
.param sa={theta*tck}
.param sb={sa+ceil((t1-sa)*fck)*tck}
.param sc={sb+ceil((t2-sb)*fup)/fup}
.param sd={sc+ceil((t3-sc)*fck)*tck}
.param se={sd+ceil((t4-sd)*fup)/fup}

* supplies, one per block
vdrv vdrv 0 {vdd}
vpr vpr 0 {vdd}
vpf vpf 0 {vdd}
vpd vpd 0 {vdd}

* plan values for the measurements
vmt1 mt1 0 {t1}
vmt2 mt2 0 {t2}
vmt3 mt3 0 {t3}
vmt4 mt4 0 {t4}
vmrun mrun 0 {trun}
vmtp mtp 0 {tpre}
vmend mend 0 {tend}

* vco_r
vra ra 0 pulse(0 {vdd} {sa} 0.1n 0.1n {tck/2-0.1n} {tck})
vrb rb 0 pulse(0 {vdd} {sb} 0.1n 0.1n {0.5/fup-0.1n} {1/fup})
vrc rc 0 pulse(0 {vdd} {sc} 0.1n 0.1n {tck/2-0.1n} {tck})
vrd rd 0 pulse(0 {vdd} {sd} 0.1n 0.1n {0.5/fup-0.1n} {1/fup})
vre re 0 pulse(0 {vdd} {se} 0.1n 0.1n {0.5/fdn-0.1n} {1/fdn})
bckr ckrs 0 v = time < {sb} ? v(ra) : time < {sc} ? v(rb) : time < {sd} ? v(rc) : time < {se} ? v(rd) : v(re)
rckr ckrs ckri 1k
xckr vdrv 0 ckri CKR hv_inv

* vco_f
vfa fa 0 pulse(0 {vdd} 0 0.1n 0.1n {tck/2-0.1n} {tck})
rckf fa ckfi 1k
xckf vdrv 0 ckfi CKF hv_inv

* run from the mode logic
vrun runs 0 pwl(0 0 {trun} 0 {trun+1n} {vdd})
rrun runs RUN 1k

xpre_r vpr 0 CKR PRE 0 HOLDR QR TCR prescale
xpre_f vpf 0 CKF PRE vpf HOLDF QF TCF prescale
xpd vpd 0 RUN QR TCR QF TCF Q QB HOLDR HOLDF PRE pd_csd

* charge pump gates
cq Q 0 10f
cqb QB 0 10f

.tran 1n {tend} uic

.control
set num_threads=1
save Q QB QR QF CKR CKF PRE RUN xpd.high xpd.low vpd mt1 mt2 mt3 mt4 mrun mtp mend
run
let vdd = v(vpd)[0]
let th = vdd/2
let t1 = v(mt1)[0]
let t2 = v(mt2)[0]
let t3 = v(mt3)[0]
let t4 = v(mt4)[0]
let trun = v(mrun)[0]
let tp = v(mtp)[0]
let tend = v(mend)[0]
let npass = 0
let nfail = 0

* start: hold-high while run is low, one release, then linear at 50 %
let ta = trun + 1n
meas tran hs find v(xpd.high) at=$&ta
let start_high = hs/vdd
let ta = trun + 2n
let n = 0
let k = 1
while k <= 6
  let tx = -1
  meas tran tx when v(PRE)=$&th rise=$&k from=$&ta to=$&t1
  if tx < 0
    break
  end
  let n = n + 1
  let k = k + 1
end
let start_releases = n
let ta = trun + 2*tp
let tb = trun + 6*tp
meas tran qa avg v(Q) from=$&ta to=$&tb
let duty_start = qa/vdd
meas tran hm max v(xpd.high) from=$&ta to=$&t1
meas tran lm max v(xpd.low) from=$&ta to=$&t1
let start_linear = (hm lt th) and (lm lt th)
echo "start_high = $&start_high"
echo "start_releases = $&start_releases"
echo "duty_start = $&duty_start"
echo "start_linear = $&start_linear"
if (start_high > 0.5) & (start_releases = 1) & (abs(duty_start - 0.5) < 0.03) & (start_linear = 1)
  let npass = npass + 1
  echo "pass start"
else
  let nfail = nfail + 1
  echo "fail start"
end

* prescaler delays, from each clock edge to the divided edge
let tx = -1
meas tran tqr when v(QR)=$&th rise=1 from=$&ta
let tx = tqr - 1.5/16*tp
meas tran tckr when v(CKR)=$&th rise=LAST from=$&tx to=$&tqr
meas tran tqf when v(QF)=$&th rise=1 from=$&ta
let tx = tqf - 1.5/16*tp
meas tran tckf when v(CKF)=$&th rise=LAST from=$&tx to=$&tqf
let delay_r = tqr - tckr
let delay_f = tqf - tckf
let delay_mismatch = delay_r - delay_f
echo "delay_r = $&delay_r"
echo "delay_f = $&delay_f"
echo "delay_mismatch = $&delay_mismatch"

* phase offset: vco_r 4 cycles ahead, duty from the latch against the edge times
let ta = t2 + tp
let tb = t2 + 5*tp
meas tran qa avg v(Q) from=$&ta to=$&tb
let duty_offset = qa/vdd
meas tran tqr2 when v(QR)=$&th rise=1 from=$&ta
meas tran tqf2 when v(QF)=$&th rise=1 from=$&tqr2
let duty_edges = (tqf2 - tqr2)/tp
echo "duty_offset = $&duty_offset"
echo "duty_edges = $&duty_edges"
if (abs(duty_offset - duty_edges) < 0.02) & (abs(duty_offset - 0.75) < 0.05)
  let npass = npass + 1
  echo "pass offset"
else
  let nfail = nfail + 1
  echo "fail offset"
end

* vco_r 2 % fast: hold-high, q never falls
let thold = -1
meas tran thold when v(xpd.high)=$&th rise=1 from=$&t3 to=$&t4
let n = 0
if thold > 0
  let k = 1
  while k <= 20
    let tx = -1
    meas tran tx when v(Q)=$&th fall=$&k from=$&thold to=$&t4
    if tx < 0
      break
    end
    let n = n + 1
    let k = k + 1
  end
end
let hold_high_entry = thold - t3
let hold_high_q_falls = n
let hold_high_periods = (t4 - thold)/tp
echo "hold_high_entry = $&hold_high_entry"
echo "hold_high_periods = $&hold_high_periods"
echo "hold_high_q_falls = $&hold_high_q_falls"
if (thold > 0) & (hold_high_q_falls = 0) & (hold_high_periods > 4)
  let npass = npass + 1
  echo "pass hold_high"
else
  let nfail = nfail + 1
  echo "fail hold_high"
end

* vco_r 2 % slow: one release, linear, then hold-low with q low
let n = 0
let k = 1
while k <= 6
  let tx = -1
  meas tran tx when v(PRE)=$&th rise=$&k from=$&t4 to=$&tend
  if tx < 0
    break
  end
  let n = n + 1
  let k = k + 1
end
let reversal_releases = n
let trel = -1
meas tran trel when v(PRE)=$&th rise=1 from=$&t4 to=$&tend
let tlow = -1
meas tran tlow when v(xpd.low)=$&th rise=1 from=$&t4 to=$&tend
let linear_periods = (tlow - trel)/tp
let ta = trel + 10n
meas tran hm max v(xpd.high) from=$&ta to=$&tend
let n = 0
if tlow > 0
  let k = 1
  while k <= 20
    let tx = -1
    meas tran tx when v(Q)=$&th rise=$&k from=$&tlow to=$&tend
    if tx < 0
      break
    end
    let n = n + 1
    let k = k + 1
  end
end
let hold_low_q_rises = n
let hold_low_periods = (tend - tlow)/tp
echo "reversal_releases = $&reversal_releases"
echo "linear_periods = $&linear_periods"
echo "hold_low_periods = $&hold_low_periods"
echo "hold_low_q_rises = $&hold_low_q_rises"
if (reversal_releases = 1) & (tlow > trel) & (trel > 0) & (linear_periods > 2) & (hm < th) & (hold_low_q_rises = 0)
  let npass = npass + 1
  echo "pass hold_low"
else
  let nfail = nfail + 1
  echo "fail hold_low"
end

echo "passed = $&npass"
echo "failed = $&nfail"
rusage totiter
.endc
.end
