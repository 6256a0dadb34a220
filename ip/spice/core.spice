* core: the vco pair, prescalers, phase detector and charge pump

.subckt core VIN VSS IR IF ENH RUN RUNB NB PB LF CKR CKF

* rings
xvco_r VIN VSS ENH IR CKR vco
xvco_f VIN VSS ENH IF CKF vco

* prescalers, preset half a count apart
xpre_r VIN VSS CKR PRE VSS HOLDR QR TCR prescale
xpre_f VIN VSS CKF PRE VIN HOLDF QF TCF prescale

* detector and pump
xpd VIN VSS RUN QR TCR QF TCF Q QB HOLDR HOLDF PRE pd_csd
xcp VIN VSS NB PB RUN RUNB Q QB LF cp

* route estimates
xcw1 CKR VSS cparasitic C=10f
xcw2 CKF VSS cparasitic C=10f
xcw3 QR VSS cparasitic C=5f
xcw4 QF VSS cparasitic C=5f
xcw5 IR VSS cparasitic C=5f
xcw6 IF VSS cparasitic C=5f

.ends
