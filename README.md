# buktick

buktick is a 1.2 V, 5 mA low-dropout regulator without an output capacitor, for the analog supply
of an image-sensor readout chip on IHP SG13G2. Its error amplifier works in time: a
transconductor steers the currents of two matched ring VCOs, and their phase difference integrates
the error. The integral path closes through divide-by-2 prescalers, a set-reset phase detector
with a three-state cycle-slip detector and a 10 uA charge pump into the loop filter. gmz, a
class-AB transconductor from the output to the pass gate, is the fast proportional path and places
the loop zero with Rz and CLF. Every analog device is an sg13_hv MOS running from VIN (1.5 to
1.8 V). A test mode counts the two VCOs against each other in a window of the 1 MHz bench clock
and shifts the difference out as a signed 8-bit code, from SystemVerilog logic on the 1.2 V
digital supply.

```
 VREF ─┬─────────────────────────────────────┐
       │ test mode: both inputs to VREF      │
 FB ───┴─► gm_vco ──iR──► vco_r ──┬─► prescale ─┐ set   ┌──────────► lshift_dn ─┐
   ▲            └──iF──► vco_f ──┼┬► prescale ─┤ reset │  ┌───────► lshift_dn ─┤ VDIG
   │                              │└───────────┼───────┼──┘                     ▼
   │                              └────────────┼───────┘                   tm_logic ─► SDO, SDV
   │                                        pd_csd ─q─► cp ──► LF ──Rz──► VG ◄── gmz ◄── FB, VRS
   │                                          ▲           (CLF to VIN)    │        ▲
   │                                          └── output-sign flags ──────┼────────┘
   │                                                                      ▼     softstart ◄── VREF
   │                                                             pass (PMOS) ──► VOUT ─┬─ cload 200 pF
   └──────────────────── divider (rhigh, ratio 0.5, cap-compensated) ◄─────────────────┘
 bias (beta multiplier, start-up, bias-good) feeds every block; EN and TM arrive through lshift_up,
 and mode turns them and bias-good into the arm, run, precharge and ring-enable controls
```

## Results

Figures of the transistor circuit (schematic with estimated wire loads; the core is not drawn
yet) from the sign-off simulations of 24 December 2026: `signoff sim` of each bench of
signoff/buktick.toml at the corners that its row names, with Gear's method, reltol 1e-4 and KLU.
The typical corner is tt, VIN 1.65 V, 27 C; the others are in signoff/buktick.limits.toml.
signoff/pending lists every open row with its reason; only SIGNOFF PASS from `signoff run` is
signed off.

| row | limit | figure | bench | state |
|---|---|---|---|---|
| vout_typical_pct | within 1 % | -0.158 % (accepted, fr - ff worth 0.006 %) | dc | met |
| vout_pct | within 1.5 % | -0.158 % typical, -0.238 % slow_hot; slow_cold and fast_hot not settled within the run (0.103 % and 0.221 %) | dc | pending |
| wake_us | at most 3 us | 1.134 us typical, 1.702 us slow_cold, 1.286 us slow_hot, 0.826 us fast_hot | wake | met |
| undershoot_mv | at most 150 mV | 90 mV typical, 88 mV slow_cold, 101 mV slow_hot, 135 mV fast_hot, at the four corners; the crossing of slow transistors with bcs passives, VIN 1.8 V and 85 C misses the row (signoff/pending, crossings) | loadstep | met at the four corners |
| undershoot_stretch_mv | at most 100 mV | 135 mV at fast_hot, 101 mV at slow_hot | loadstep | stretch, not met |
| load_drop_mv | within 30 mV | -11.3 to +4.2 mV over the four corners | loadreg at VIN 1.5 V | met |
| accuracy_pct | within 3 % | 28 of 30 samples accepted, -0.620 % to +0.219 %; samples 7 and 29 not settled within the run (whole CI run of 24 December 2026) | accuracy | pending |
| iq_ua | at most 150 uA | 116.6 uA (gmz 61.8, core 12.3, gm_vco 9.6, bias 3.9 uA, the rest through the pass device to the divider) | iq | met |
| iq_stretch_ua | at most 50 uA | 116.6 uA | iq | stretch, not met |
| powerdown_ua | at most 1 uA | 0.0096 uA from VIN with EN low, at fast_hot | powerdown | met |
| testmode_code_lsb | within 2 LSB | not run: a test-mode run takes hours | testmode | pending |
| step_ring_ratio | at most 0.3 | 0.318 at typical and 0.1 mA (on the wake's tail); 0 to 0.125 in the other seven runs | stepring | pending |
| bias_start_us | at most 1 us | 0.114 to 0.151 us at -20 and 85 C at every corner | biasstart | met |
| pm_light_deg, pm_heavy_deg, model_wake_pct, logic and flow rows | | not built | | pending |

Own rows of the project, on the same runs: VOUT's peak at power-up with EN low stays below 0.32 mV
for 100 ns and 100 us VIN ramps (powerup); the wake peaks at 1.2015 to 1.2115 V at 1 mA and at
1.232 V with only the divider as load (iq); an EN low pulse of 90 ns restarts nothing (wake); the
ripple at 0.1 and 5 mA is 2.7 to 9.0 mV (stepring); gmz's soft-start reference is within
0.22 mV of VREF 1.5 us after RUN at every corner (softstart); the detector's hold and release rows
(pd_csd_block, pd_csd_flag) hold at every corner. The VCO pair's spread is 0.39 to 0.41% of f0 at
every corner, with f0 from 9.2 to 18.4 MHz (make vco-spread, doc/runs/vco_spread.txt).

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), xschem, ngspice with
XSPICE and d_cosim, Icarus Verilog, Tcl, gnuplot and `signoff`, the project's sign-off tool. Two
commands do all the set-up on a fresh machine:

    make -j3 regulator # the regulator at the typical corner: dc, wake-up and load step, with plots in build/plots
    .ci/run            # every test, then signoff run on every configuration in signoff/

`.ci/run` installs the Debian packages that it uses when they are missing and then runs
`make check`, which builds the netlists from the schematics and the logic from its source, runs
the project's own tests and then `signoff run` on signoff/buktick.toml and signoff/core.toml. The
last line of each run is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending with its reason, which CI prints.

| target | what it does |
|---|---|
| `make netlists` | leaf netlists from ip/xschem into build/xschem |
| `make rtl` | build/rtl/tm_logic.vvp for d_cosim |
| `make tests` | the reset test of tm_logic and the tests of the benches' post-processing, of the spread table and of the window derivation |
| `make wake-test` | the wake after EN and after test mode at typical and slow_cold, with the detector's releases |
| `make vco-spread` | the VCO pair's spread over 20 mismatch samples at each corner, into doc/runs/vco_spread.txt |
| `make window` | the window W from the fast_hot samples of make vco-spread |
| `make crossings` | each block's shortest bench at the crossings of the plan, into doc/runs/crossings.txt |
| `make signoff` | `signoff run` on every configuration |

## Layout of the repository

| folder | holds |
|---|---|
| ip/xschem | leaf schematics and symbols |
| ip/spice | core and buktick, the levels above the leaves, and the d_cosim wrapper of tm_logic |
| ip/rtl | tm_logic |
| benches | one ngspice deck for each bench, the shared stimulus and the post-processing |
| model | the derivation of the test-mode window and its samples |
| signoff | the configuration, the copy of the locked limits and the pending list |
| tests | block testbenches, the crossings configuration, cases, faults and the tests of the measurement code |
| doc | datasheet, design review, failures and the tables of make targets (doc/runs) |
