# buktick

buktick is a 1.2 V, 5 mA low-dropout regulator without an output capacitor, for the analog supply
of an image-sensor readout chip on IHP SG13G2. Its error amplifier works in time: a
transconductor steers the currents of two matched ring VCOs, and their phase difference integrates
the error. The integral path closes through divide-by-16 prescalers, a set-reset phase detector
with a three-state cycle-slip detector and a charge pump into the loop filter on the pass gate. A
transconductor from the output to the pass gate is the fast proportional path and places the loop
zero. Every analog device is an sg13_hv MOS running from VIN (1.5 to 1.8 V). A test mode counts
the two VCOs against each other in a window of the 1 MHz bench clock and shifts the difference out
as a signed 8-bit code, from SystemVerilog logic on the 1.2 V digital supply.

```
 VREF ─┬──────────────────────────────────┐
       │ test mode: both inputs to VREF   │
 FB ───┴─► gm_vco ──iR──► vco_r ──┬─► prescale ─┐ set   ┌──────────► lshift_dn ─┐
   ▲            └──iF──► vco_f ──┼┬► prescale ─┤ reset │  ┌───────► lshift_dn ─┤ VDIG
   │                              │└───────────┼───────┼──┘                     ▼
   │                              └────────────┼───────┘                   tm_logic ─► SDO, SDV
   │                                        pd_csd ─q─► cp ──► LF ──Rz──► VG ◄── gmz ◄── FB, VREF
   │                                                       (CLF to VSS)   │
   │                                                                      ▼
   │                                                             pass (PMOS) ──► VOUT ─┬─ cload 200 pF
   └──────────────────── divider (rhigh, ratio 0.5, cap-compensated) ◄─────────────────┘
 bias (beta multiplier, start-up, bias-good) feeds every block; EN and TM arrive through lshift_up,
 and mode turns them and bias-good into the arm, run and precharge controls
```

## Results

Figures of the first-cut transistor circuit (schematic with estimated wire loads) from the whole
CI run of 23 December 2026 (`.ci/run` in a clean clone with an empty HOME, 8 cores; its
`signoff run` wrote each figure below), with the project's simulator settings (Gear, reltol 2e-4,
KLU). The typical corner is tt, VIN 1.65 V, 27 C; the others are in signoff/buktick.limits.toml.
The model, the loop gain and the flow are not built; signoff/pending lists every open row with its
reason. The verdict of that run is SIGNOFF OPEN: every failing item is on the pending list. It
took 4660 s on 8 cores, 566 CPU-minutes of simulation (doc/design_review.rst gives each bench's
cost).

| row | limit | figure | run | state |
|---|---|---|---|---|
| vout_typical_pct | within 1 % | -0.247 % (settled to 0.010 %, duty of q 47 %) | dc | met |
| vout_pct | within 1.5 % | -0.247 % typical, -0.158 % slow_cold, -0.086 % slow_hot, -0.237 % fast_hot | dc | met |
| wake_us | at most 3 us | 1.754 us typical, 3.068 us slow_cold, 1.886 us slow_hot, 0.848 us fast_hot | wake, EN at 3 us | pending |
| undershoot_mv | at most 150 mV | 1084 mV typical, 1100 mV slow_hot, 973 mV fast_hot; slow_cold stopped ("timestep too small") | loadstep | pending |
| load_drop_mv | within 30 mV | -10.5 mV typical, -5.7 mV slow_cold, +5.5 mV slow_hot, -0.4 mV fast_hot | loadreg at VIN 1.5 V | met |
| accuracy_pct | within 3 % | 11 of 30 samples balance, from -1.31 % to +1.02 %; 13 would saturate the pump (balance points -6.09 % to +7.02 %), 6 give no balance | accuracy (balance of the VCO pair, 30 samples at typical) | pending |
| iq_ua | at most 150 uA | 109.8 uA | iq | met |
| iq_stretch_ua | at most 50 uA | 109.8 uA | iq | stretch, not met |
| powerdown_ua | at most 1 uA | 0.0207 uA at fast_hot | powerdown | met |
| testmode_code_lsb | within 2 LSB | 0.54 and 0.38 LSB (codes 78 and 13); from -0.93 to +1.43 LSB over all corners | testmode, two samples at each corner | met |
| step_ring_ratio | at most 0.3 | typical 0.0022 (0.1 mA) and 0.017 (5 mA); at most 0.133 (fast_hot, 0.1 mA); slow_cold at 0.1 mA stopped ("timestep too small") | stepring | pending |
| bias_start_us | at most 1 us | 0.114 to 0.151 us at -20 and 85 C at every corner | biasstart | met |
| pm_light_deg, pm_heavy_deg | at least 45 deg | not built | | pending |
| model_wake_pct | within 15 % | not built | | pending |
| logic and flow rows | | not built | | pending |

Other figures at typical from the same run: ripple at VOUT 7.2 mV at 1 mA (dc) and 16.3 mV at
5 mA (stepring); ring ratio 0.036 at the divider-only load (iq); one release of the cycle-slip
detector from hold-high and no hold-low in the wake, and no hold in the load step. The detector
releases late, 3.5 us after EN with VOUT 1.1 % high (Design failures), and with only the divider
as load the wake lifts VOUT to VIN; both stay open. The plots are doc/plots/wake.png and
doc/plots/loadstep.png, drawn by benches/plot.tcl from the typical wake and loadstep runs of
that CI run.

![wake](doc/plots/wake.png)

![load step](doc/plots/loadstep.png)

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), xschem, ngspice with
XSPICE and d_cosim, Icarus Verilog, Tcl, gnuplot and `signoff`, the project's sign-off tool. Two
commands do all the set-up on a fresh machine:

    make -j3 regulator # the regulator at the typical corner: dc, wake-up and load step, with plots in build/plots
    .ci/run            # every test, then signoff run on signoff/buktick.toml

`.ci/run` installs the Debian packages that it uses when they are missing and then runs
`make check`, which builds the netlists from the schematics and the logic from its source, runs
the project's own tests and then `signoff run signoff/buktick.toml`. The last line of that run is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending with its reason, which CI prints.

| target | what it does |
|---|---|
| `make netlists` | leaf netlists from ip/xschem into build/xschem |
| `make rtl` | build/rtl/tm_logic.vvp for d_cosim |
| `make tests` | the reset test of tm_logic and the tests of the benches' post-processing and of the window derivation |
| `make wake-test` | the wake after EN and after test mode at typical and slow_cold, with the detector's releases |
| `make window` | the fast_hot mismatch run of the VCO pair and the window W derived from it |
| `make signoff` | `signoff run` on every row |

## Layout of the repository

| folder | holds |
|---|---|
| ip/xschem | leaf schematics and symbols |
| ip/spice | core and buktick, the levels above the leaves, and the d_cosim wrapper of tm_logic |
| ip/rtl | tm_logic |
| benches | one ngspice deck for each bench, the shared stimulus and the post-processing |
| model | the derivation of the test-mode window |
| signoff | the configuration, the copy of the locked limits and the pending list |
| tests | block testbenches, cases, faults and the tests of the measurement code |
| doc | datasheet, design review, failures and plots |
