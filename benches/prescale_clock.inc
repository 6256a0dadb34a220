* the clock input of a prescaler held in preset: its two-inverter clock buffer, sized as in
* ip/xschem/prescale.sch; the held toggle stages behind it load only the buffer's output
.subckt prescale_clock VIN VSS CK
xin VIN VSS CK ckb hv_inv
xmp cki ckb VIN VIN sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
xmn cki ckb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends
