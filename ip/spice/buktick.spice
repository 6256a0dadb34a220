* buktick: 1.2 V, 5 mA capacitor-free time-based LDO

.include "$ROOT/ip/spice/core.spice"
.include "$ROOT/ip/spice/tm_logic_cosim.spice"

.subckt buktick VIN VSS VOUT VREF EN TM CLK VDIG SDO SDV

* modes
xls VIN VSS VDIG EN TM ENH ENHB TMH TMHB lshift_up
xmode VIN VSS ENH TMHB BGOOD ARM ARMB RUN RUNB PRE PREB mode
xbias VIN VSS ENH ENHB ARM NB PB BGOOD bias

* time-based error amplifier and integral path
xgmv VIN VSS PB FB VREF TMH TMHB IR IF gm_vco
xcore VIN VSS IR IF ENH RUN RUNB NB PB LF CKR CKF core

* proportional path and output
xgmz VIN VSS PB FB VREF ARM VG gmz
xlf VIN VSS VG LF ARM PRE PREB PB loopfilter
xpass VIN VSS VG VOUT ARM ARMB pass
xdiv VOUT FB VSS ARM divider
xcl VOUT VSS cload

* test mode
xdn_r VIN VSS VDIG CKR TMH VRD lshift_dn
xdn_f VIN VSS VDIG CKF TMH VFD lshift_dn
xtm VDIG VSS CLK EN TM VRD VFD SDO SDV tm_logic

* route estimates
xcw1 VG VSS cparasitic C=50f
xcw2 FB VSS cparasitic C=20f
xcw3 NB VSS cparasitic C=50f
xcw4 PB VSS cparasitic C=50f

.ends
