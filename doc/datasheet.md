# buktick datasheet

buktick regulates VOUT to 1.2 V from VIN of 1.5 to 1.8 V for loads of 0 to 5 mA, with no external
capacitor. The output carries 200 pF of on-chip capacitance (cload). The error amplifier is
time-based: gm_vco turns the error at FB into a difference between the control currents of two
matched ring VCOs, so the phase between their prescaled edges is the integral of the error. An SR
latch turns that phase into the duty of q, and a 5 uA charge pump integrates q onto the loop
filter node LF, which reaches the pass gate VG through Rz. gmz, a transconductor from FB to VG,
is the proportional path and places the loop zero with Rz and CLF.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VIN | supply | 1.5 to 1.8 V | input and every analog block |
| VSS | supply | 0 V | ground |
| VOUT | output | VIN | 1.2 V, 0 to 5 mA |
| VREF | input | analog | 0.6 V reference, taken through its source impedance |
| EN | input | VDIG | enable, active high |
| TM | input | VDIG | test mode, active high, honoured while EN is high |
| CLK | input | VDIG | 1 MHz bench clock for the test mode |
| VDIG | supply | 1.08 to 1.32 V | test-mode logic and the output stage of lshift_dn |
| SDO, SDV | output | VDIG | test-mode code, MSB first, valid while SDV is high |

## Operating modes

| mode | EN | TM | what runs | VOUT |
|---|---|---|---|---|
| off | 0 | x | nothing; VG and LF held at VIN, divider open, VOUT discharged through 10 kOhm | 0 |
| wake | 0 to 1 | 0 | bias starts; gmz drives VG while LF is held by the pass replica; prescalers preset and the detector in hold-high | rises to 1.2 V |
| regulate | 1 | 0 | every analog block; tm_logic held in reset | 1.2 V |
| test | 1 | 1 | bias, gm_vco with both inputs at VREF, the VCOs, lshift_dn and tm_logic; pass, pump and divider off | discharged |

The loop closes when bias-good rises, about 0.4 us after EN at typical. Leaving test mode runs
the same wake sequence. Bias-good falls while test mode is on and rises again after it.

## Blocks

| block | first cut |
|---|---|
| bias | beta multiplier on hv MOS and rppd, start-up latch, bias-good delay |
| gm_vco | PMOS pair (8/8 um) on a 3 uA tail, fixed share of 3.5 uA into each VCO, input mux to VREF in test mode |
| vco | five current-starved stages with a starved first buffer and two restoring inverters; 55 MHz and 110 MHz/V at typical |
| prescale | divide by 16 in a ripple counter of four single-phase dynamic toggle stages behind a two-inverter clock buffer (65 devices), preset half a count apart, hold at terminal count |
| pd_csd | SR latch on edge pulses and a saturating three-state cycle-slip detector |
| cp | 5 uA up and down sources switched by q and gated by run |
| gmz | PMOS pair (240/1 um) on an 11 uA tail, mirrors of 5 and 10 to VG; 0.58 mS, 41 uA |
| loopfilter | Rz of rppd (4 kOhm), CLF of cap_cmim (133 pF), LF pull-up when off, pass replica (13 of 50 fingers) with a 250 uA sink on LF during wake |
| pass | sg13_hv_pmos 500/0.4 um in 50 fingers, VG pull-up when off, VOUT discharge when off |
| divider | two rhigh legs of about 20 kOhm (446 um2 each), NMOS series switch, cap_cmim across both legs |
| mode | arm, run and precharge controls from ENH, TM and bias-good |
| lshift_up, lshift_dn | level shifters between VDIG and VIN |
| cload | 200 pF of cap_cmim |

## Results

The figures of every row at every corner, with the run behind each, are in the results table of
the README and in the design review; they come from the whole CI run of 23 December 2026. The
loop closes and regulates: VOUT settles at 1.19703 V at 1 mA and typical (-0.247 %, dc) and within
0.25 % at every corner, the supply current with only the divider as load is 109.8 uA (iq), the
settled drop from 0.1 to 5 mA at VIN 1.5 V stays within 10.5 mV (loadreg), and small load steps at
0.1 and 5 mA ring with ratios of 0.0022 and 0.017 at typical (stepring). The test mode's code
agrees with the measured VCO frequency difference times the window within 1.43 LSB in two
mismatch samples at each corner (testmode). Open: the large load step of 0.1 to 3 mA, because gmz
has no class-AB output yet; the wake at slow_cold (3.07 us); the untrimmed accuracy over mismatch,
set by the VCO pair's spread; and the late release of the cycle-slip detector after a wake.

| block | figure at typical | run |
|---|---|---|
| bias | 1.01 uA unit current, 3.9 uA, start in 0.13 us | biasstart |
| vco pair | f0 55.2 MHz, 110 MHz/V at FB (relative gain 1.99 per volt), 29.6 uA with bias and gm_vco | tests/blocks/vco_pair_tb.sp in plain ngspice with the kit headers, before the vcopair bench entry existed |
| vco pair, slow_cold | f0 32.3 MHz, relative gain 1.39 per volt | tests/blocks/vco_pair_tb.sp in plain ngspice with the kit headers, before the vcopair bench entry existed |
| gmz | 0.585 mS, 41 uA, systematic offset 0.16 mV, output conductance 4 uS; 21 uA of sink 30 ns after a 40 mV step | gmz_block (tests/blocks/gmz_tb.sp) |
| gmz, slow_cold | 0.647 mS, 39.5 uA, systematic offset 1.67 mV | gmz_block |
| prescale, pd_csd | 2.17, 2.18 and 0.86 uA at 50 MHz; set and reset pulses of 2.7 ns | pd_csd_power (tests/blocks/pd_csd_power.sp) |

![wake](plots/wake.png)

![load step](plots/loadstep.png)
