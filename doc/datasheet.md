# buktick datasheet

buktick regulates VOUT to 1.2 V from VIN of 1.5 to 1.8 V for loads of 0 to 5 mA, with no external
capacitor. The output carries 200 pF of on-chip capacitance (cload). The error amplifier is
time-based: gm_vco turns the error at FB into a difference between the control currents of two
matched ring VCOs, so the phase between their prescaled edges is the integral of the error. An SR
latch turns that phase into the duty of q, and a 10 uA charge pump integrates q onto the loop
filter node LF, which reaches the pass gate VG through Rz. gmz, a class-AB transconductor from FB
to VG, is the proportional path and places the loop zero with Rz and CLF.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VIN | supply | 1.5 to 1.8 V | input and every analog block |
| VSS | supply | 0 V | ground |
| VOUT | output | VIN | 1.2 V, 0 to 5 mA |
| VREF | input | analog | 0.6 V reference, taken through its source impedance; each wake draws up to about 20 uA, decaying in some 0.3 us, to charge the soft start |
| EN | input | VDIG | enable, active high. Low pulses of 90 ns are ignored at every corner (wake). The filter takes about 140 ns at fast_hot (lshift_up schematic) and longer at the slower corners, so a restart needs a longer low pulse there |
| TM | input | VDIG | test mode, active high, honoured while EN is high |
| CLK | input | VDIG | 1 MHz bench clock for the test mode |
| VDIG | supply | 1.08 to 1.32 V | test-mode logic and the output stage of lshift_dn |
| SDO, SDV | output | VDIG | test-mode code, MSB first, valid while SDV is high |

## Operating modes

| mode | EN | TM | what runs | VOUT |
|---|---|---|---|---|
| off | 0 | x | no analog block; VG and LF held at VIN, divider open, VOUT discharged through 10 kOhm. tm_logic stays powered from VDIG and held in reset. Its leakage is not included in the power-down figure and has not been simulated | 0 |
| wake | 0 to 1 | 0 | bias starts while the pass replica precharges LF; prescalers preset and the detector in hold-high; at bias-good (RUN) the discharge ends and gmz's reference ramps from VSS to VREF | rises to 1.2 V |
| regulate | 1 | 0 | every analog block; tm_logic held in reset | 1.2 V |
| test | 1 | 1 | bias, gm_vco with both inputs at VREF, the VCOs, the edge count, lshift_dn and tm_logic; pass, pump and divider off | discharged |

Leaving test mode runs the same wake sequence. In test mode tm_logic counts both edges of each
ring's edge-count output over W = 42 cycles of CLK, derived from the fast_hot spread of the VCO
pair (make window), and halts the rings only after every synchronised window enable has fallen.

VDIG must be within its range before or while VIN rises. With VIN up and VDIG absent, EN is not
seen and the regulator can start with EN low.

## Blocks

| block | design |
|---|---|
| bias | beta multiplier on hv MOS and rppd, start-up latch, bias-good delay |
| gm_vco | PMOS pair (80/2 um) on a tail from NB, mirrors of 14 um length into each ring, PMOS cascodes to the rings; input tie to VREF in test mode through two gates with a grounded middle node |
| vco | five current-starved stages supplied by the control current, 2 x 2 um cap_cmim on each tap, a level shifter of two adjacent taps with 6 fF on each output, and a clock buffer; a start hold keeps P1 low until the ring supply rises |
| edgecount | hv XOR tree of the five taps, enabled only in test mode |
| prescale | divide by 2 in one single-phase toggle stage, held at its terminal count while the detector holds, preset half a count apart |
| pd_csd | SR latch on edge pulses and a saturating three-state cycle-slip detector, released also by gmz's output-sign flags (122 devices) |
| cp | 10 uA up and down sources whose gates come from local diodes, switched by q and gated by RUN |
| gmz | PMOS-input transconductor with a proportional class-AB output, 1.19 mS on 59 uA, and flags for the sign of its output current |
| softstart | NMOS switch, 20 kOhm of rhigh and 4 pF of cap_cmim from VREF to gmz's reference VRS, held at VSS until RUN |
| loopfilter | Rz of rppd (2 kOhm), CLF of cap_cmim (133 pF) to VIN, LF pull-up when off, pass replica with a switched sink on LF during the precharge |
| pass | sg13_hv_pmos in 50 fingers, VG pull-up when off |
| divider | two rhigh legs of about 20 kOhm (446 um2 each), NMOS series switch, cap_cmim across both legs, VOUT discharge while RUN is low |
| mode | arm, run, precharge and ring-enable controls from ENH, TM, bias-good and HALT |
| lshift_up, lshift_dn | level shifters between VDIG and VIN; lshift_up filters EN |
| cload | 200 pF of cap_cmim |

## Results

Figures of the schematic with estimated wire loads, from the sign-off simulations of 24 December
2026 (`signoff sim` of each bench of signoff/buktick.toml); the core is not drawn yet, and the
model is not built. Minimum and maximum are over the four corners of the specification.

| parameter | min | typical | max | bench |
|---|---|---|---|---|
| VOUT error at 1 mA, settled readings | -0.238 % | -0.158 % | | dc (typical, slow_hot; slow_cold and fast_hot did not settle within the run) |
| wake-up to 2 %, 1 mA | 0.826 us | 1.134 us | 1.702 us | wake |
| VOUT peak in the wake, 1 mA | 1.2015 V | 1.2115 V | | wake |
| VOUT peak in the wake, divider only | | 1.232 V | | iq |
| undershoot, 0.1 to 3 mA in 100 ns, four corners | 88 mV | 90 mV | 135 mV | loadstep |
| load regulation, 0.1 to 5 mA at VIN 1.5 V | -11.3 mV | | 4.2 mV | loadreg |
| ripple at 0.1 and 5 mA | 2.7 mV | | 9.0 mV | stepring |
| ring ratio after a 10 % step | 0 | 0.318 (0.1 mA) | 0.318 | stepring |
| quiescent current, divider only | | 116.6 uA | | iq |
| power-down current from VIN, EN low, fast_hot | | | 0.0096 uA | powerdown |
| bias start | 0.114 us | | 0.151 us | biasstart |
| VCO f0 | 9.2 MHz | 13.2 MHz | 18.4 MHz | make vco-spread |
| VCO pair spread, sigma of fr - ff | 0.388 % | 0.406 % | 0.408 % | make vco-spread |

The ring ratio of 0.318 at typical and 0.1 mA, the settling of the slow corners and the accuracy
over mismatch are open; signoff/pending gives the reasons. At slow transistors with bcs passives,
VIN 1.8 V and 85 C, a crossing of the specification's ranges, the 0.1 to 3 mA undershoot misses
the 150 mV row.

