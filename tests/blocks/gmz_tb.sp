* gmz: transconductance, quiescent current, large-signal sink and source, off current

* supplies and bias, one ideal unit current into each diode
vin vin 0 {vdd}
vsup vin vdut 0
inb 0 nb 1u
xnb nb nb 0 0 sg13_hv_nmos w=1u l=2u ng=1
ipb pb 0 1u
xpb pb pb vin vin sg13_hv_pmos w=2u l=2u ng=1

* arm, high unless altered
varm armp 0 {vdd}
rarm armp arm 1k

* inputs, fb is a dc level plus a step
vfbdc fbs 0 0.6
vstep fb fbs pulse(0 -40m 100n 1n 1n 1 2)
vref vr 0 0.6
rref vr vref 10k

xdut vdut 0 pb fb vref arm vgo gmz

* load, pass device with vout held, rz and clf
vsense vgo vg 0
vout vout 0 1.2
xpass vout vg vin vin sg13_hv_pmos w=500u l=0.4u ng=50
rz vg lf 4k
clf lf 0 133p

* vg hold, closed for the operating point and released at 10 ns
vhold hs 0 0.8
shold hs vg ctl 0 swhold
vctl ctl 0 pwl(0 1 10n 1 11n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* replica pass device at vsd 0.3 V for the 5 mA gate voltage
vrs rs 0 {vdd}
vrg rg 0 0.5
vrd rd 0 {vdd-0.3}
xrep rd rg rs rs sg13_hv_pmos w=500u l=0.4u ng=50

.control
set num_threads=1

* results cross plots as shell variables, and a measure that fails leaves -1

* gate voltage for 5 mA, and the light-load start a little below vin
let vg5m = -1
dc vrg 0.1 1.2 0.001
let irep = -i(vrs)
meas dc vg5m when irep=5m
let vgsink = v(vin)[0] - 0.7
let vinv = v(vin)[0]
set vgsrc = "$&vg5m"
set vgsink = "$&vgsink"
set vinv = "$&vinv"

* gz at the zero-current point for a held vg
alter vhold dc = 0.7
let fb0 = -1
let gz0 = -1
dc vfbdc 0.57 0.63 0.0002
let iout = i(vsense)
let gz = deriv(iout)
meas dc fb0 when iout=0
meas dc gz0 find gz when iout=0
set gzc = "$&gz0"

* walk down and up from vg 0.7 V while gz stays within 20 % of the centre
set vglo = 0.7
set inside = 1
foreach vset 0.65 0.6 0.55 0.5 0.45 0.4 0.35 0.3 0.25 0.2 0.15
  if $inside > 0
    alter vhold dc = $vset
    let fb0 = -1
    let gz0 = -1
    dc vfbdc 0.57 0.63 0.0002
    let iout = i(vsense)
    let gz = deriv(iout)
    meas dc fb0 when iout=0
    meas dc gz0 find gz when iout=0
    if gz0 > 0.8*$gzc and gz0 < 1.2*$gzc
      set vglo = $vset
    else
      set inside = 0
    end
  end
end
set vghi = 0.7
set inside = 1
foreach vset 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7
  if $inside > 0 and $vset < $vinv - 0.05
    alter vhold dc = $vset
    let fb0 = -1
    let gz0 = -1
    dc vfbdc 0.57 0.63 0.0002
    let iout = i(vsense)
    let gz = deriv(iout)
    meas dc fb0 when iout=0
    meas dc gz0 find gz when iout=0
    if gz0 > 0.8*$gzc and gz0 < 1.2*$gzc
      set vghi = $vset
    else
      set inside = 0
    end
  end
end

* output conductance from the zero-current fb at vg 0.3 and 1.1 V
let fb0 = -1
alter vhold dc = 0.3
dc vfbdc 0.57 0.63 0.0002
let iout = i(vsense)
meas dc fb0 when iout=0
set fblo = "$&fb0"
let fb0 = -1
alter vhold dc = 1.1
dc vfbdc 0.57 0.63 0.0002
let iout = i(vsense)
meas dc fb0 when iout=0
set fbhi = "$&fb0"

* small-signal figures at vg 0.8 V
alter vhold dc = 0.8
let fb0 = -1
let gz0 = -1
let iq0 = -1
dc vfbdc 0.57 0.63 0.0002
let iout = i(vsense)
let gz = deriv(iout)
let idd = i(vsup)
meas dc fb0 when iout=0
meas dc gz0 find gz when iout=0
meas dc iq0 find idd when iout=0
if fb0 < 0 or gz0 < 0 or iq0 < 0 or $gzc < 0 or $fblo < 0 or $fbhi < 0
  echo "error: a dc measure did not run"
else
  let gz_ms = gz0*1e3
  let iq_ua = iq0*1e6
  let offset_mv = (fb0 - 0.6)*1e3
  let gz_centre_ms = $gzc*1e3
  echo "gz_ms = $&gz_ms"
  echo "iq_ua = $&iq_ua"
  echo "offset_mv = $&offset_mv"
  echo "gz_centre_ms = $&gz_centre_ms"
  echo "gz_range_v = $vglo to $vghi"
  let go_us = gz0*($fbhi - $fblo)/0.8*1e6
  echo "go_us = $&go_us"
end

* large-signal sink, light-load start and fb 40 mV down
alter vhold dc = $vgsink
let fb0 = -1
dc vfbdc 0.57 0.63 0.0002
let iout = i(vsense)
meas dc fb0 when iout=0
set fbz = "$&fb0"
alter vfbdc dc = $fbz
alter @vstep[pulse] = [ 0 -40m 100n 1n 1n 1 2 ]
tran 0.1n 300n
let isink = -i(vsense)
let i30 = -1
let ipk = -1
meas tran i30 find isink at=130.5n
meas tran ipk max isink from=100n to=300n
if $fbz < 0 or i30 < -0.5
  echo "error: a sink measure did not run"
else
  let sink_ua_30ns = i30*1e6
  let sink_peak_ua = ipk*1e6
  echo "sink_start_vg = $vgsink"
  echo "sink_ua_30ns = $&sink_ua_30ns"
  echo "sink_peak_ua = $&sink_peak_ua"
end

* large-signal source, 5 mA start and fb 40 mV up
alter vhold dc = $vgsrc
let fb0 = -1
dc vfbdc 0.57 0.63 0.0002
let iout = i(vsense)
meas dc fb0 when iout=0
set fbz = "$&fb0"
alter vfbdc dc = $fbz
alter @vstep[pulse] = [ 0 40m 100n 1n 1n 1 2 ]
tran 0.1n 300n
let isrc = i(vsense)
let i30 = -1
let ipk = -1
meas tran i30 find isrc at=130.5n
meas tran ipk max isrc from=100n to=300n
if $fbz < 0 or $vgsrc < 0 or i30 < -0.5
  echo "error: a source measure did not run"
else
  let source_ua_30ns = i30*1e6
  let source_peak_ua = ipk*1e6
  echo "source_start_vg = $vgsrc"
  echo "source_ua_30ns = $&source_ua_30ns"
  echo "source_peak_ua = $&source_peak_ua"
end

* off, arm low and vg held at vin
alter varm dc = 0
alter vhold dc = $vinv
alter @vstep[pulse] = [ 0 0 100n 1n 1n 1 2 ]
op
let ioff = i(vsup)
let ileak = -i(vsense)
let ioff_na = ioff*1e9
let ileak_na = ileak*1e9
echo "ioff_na = $&ioff_na"
echo "vg_leak_na = $&ileak_na"
.endc

.end
