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

RESULTS_TABLE

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), xschem, ngspice with
XSPICE and d_cosim, Icarus Verilog, Tcl, gnuplot and `signoff`, the project's sign-off tool. Two
commands do all the set-up on a fresh machine:

    make regulator     # the regulator at the typical corner: dc, wake-up and load step, with plots in build/plots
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
