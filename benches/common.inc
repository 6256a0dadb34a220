* the whole regulator with the bench's supplies and inputs
.include "$ROOT/benches/sources.inc"

xdut vin 0 vout vref en tm clk vdig sdo sdv buktick
