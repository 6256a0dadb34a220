* balance: the vco pair's frequency difference against VOUT, with the gmz and pump currents

* The regulator settles where the integral path holds fr = ff, so VOUT is the point at which the
* divider, gm_vco and the two rings balance. gmz and the pump set only the duty of q there.

* supply ramp, then enable as the mode logic gives it
vin vin 0 pwl(0 0 100n {vdd})
venh enh 0 pwl(0 0 200n 0 201n {vdd})
venhb enhb 0 pwl(0 0 100n {vdd} 200n {vdd} 201n 0)
varm arm 0 pwl(0 0 200n 0 201n {vdd})
varmb armb 0 pwl(0 0 100n {vdd} 200n {vdd} 201n 0)
vtmh tmh 0 0
vtmhb tmhb 0 pwl(0 0 100n {vdd})
vrefsrc vrefs 0 0.6
rref vrefs vref 10k

* VOUT held at vout_a, then at vout_b
vout vout 0 pwl(0 {vout_a} {t_step} {vout_a} {t_step+20n} {vout_b})

xbias vin 0 enh enhb arm nb pb bgood bias
xdiv vout fb 0 arm divider
xgmv vin 0 pb fb vref tmh tmhb ir if gm_vco
xvco_r vin 0 enh ir ckr vco
xvco_f vin 0 enh if ckf vco

* each ring drives its prescaler's clock buffer (benches/prescale_clock.inc, which accuracy.tcl
* includes)
xpr vin 0 ckr prescale_clock
xpf vin 0 ckf prescale_clock

* gmz into the settled gate voltage
xgmz vin 0 pb fb vref arm vg gmz
vvg vg 0 {vg_op}

* pump into the settled filter voltage, up with q low, then down with q high
xcp vin 0 nb pb arm armb q qb lf cp
vq q 0 pwl(0 0 {t_step} 0 {t_step+1n} {vdd})
vqb qb 0 pwl(0 {vdd} {t_step} {vdd} {t_step+1n} 0)
vlf lf 0 {lf_op}

* route estimates, as in core and buktick
xcw1 ckr 0 cparasitic C=10f
xcw2 ckf 0 cparasitic C=10f
xcw3 ir 0 cparasitic C=5f
xcw4 if 0 cparasitic C=5f
xcw5 fb 0 cparasitic C=20f
xcw6 nb 0 cparasitic C=50f
xcw7 pb 0 cparasitic C=50f

.control
save ckr ckf vvg#branch vlf#branch
tran 2n $&t_end uic
let iz = i(vvg)
let icp = i(vlf)
set wr_singlescale
set wr_vecnames
wrdata balance.txt ckr ckf iz icp
.endc

.end
