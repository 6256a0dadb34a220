* pd_csd with both prescalers: start, linear duty, cycle slips

* clock plan, vco_r steps against a fixed vco_f
.param tck={1/fck} tpre={16*tck} trun=1u theta=0.1
.param fadv={fck*1.02} fup={fck*1.02} fdn={fck*0.98}
.param t1={trun+8*tpre} t2={t1+200*tck} t3={t2+8*tpre} t4={t3+tup} tend={t4+tdn}

* segment starts snapped to the previous segment's edges, so the phase is continuous
.param sa={theta*tck}
.param sb={sa+ceil((t1-sa)*fck)*tck}
.param sc={sb+ceil((t2-sb)*fadv)/fadv}
.param sd={sc+ceil((t3-sc)*fck)*tck}
.param se={sd+ceil((t4-sd)*fup)/fup}

* supplies, one per block for the current figures
vdrv vdrv 0 {vdd}
vpr vpr 0 {vdd}
vpf vpf 0 {vdd}
vpd vpd 0 {vdd}

* vco_r
vra ra 0 pulse(0 {vdd} {sa} 0.1n 0.1n {tck/2-0.1n} {tck})
vrb rb 0 pulse(0 {vdd} {sb} 0.1n 0.1n {0.5/fadv-0.1n} {1/fadv})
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

.tran 20p {tend} uic

.control
set num_threads=1
save Q QR QF CKR CKF PRE HOLDR HOLDF RUN xpd.high xpd.low xpd.relr xpd.relf xpd.latch xpd.setb xpd.resetb
run
rusage
.endc
.end
