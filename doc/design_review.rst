Design review
=============

The plan of buktick was reviewed before any circuit existed (R1 to R13), revised after the first
transistor cut and reviewed again (R14 to R18), and each later change of the architecture was read
by one reviewer who saw only the specification and the plan (R19 to R30). This document keeps
every finding in the project's terms, with its severity, the fix or the reason for none, and the
run that covers it. Figures name the run that produced them. The figures of R1 to R13 come from
the first cut, in the whole CI run of 23 December 2026; the circuit has changed since, and the
later sections give the figures of the present one.

Findings of the plan review, with the first cut
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covering run and figure
   * - R1
     - 5 mA at typical: charge-pump pulses step VG by Icp·Rz and give 27 to 40 mV of ripple at VOUT
     - fatal
     - the pump drives LF, the CLF side of Rz, so CLF integrates its pulses
     - dc at 1 mA, typical: 7.2 mV peak to peak; stepring at 5 mA, typical: 16.3 mV before the step, above the 10 mV budget (open as ripple_5ma)
   * - R2
     - divider-only load at typical: the loop crosses below its zeros and oscillates, so iq has no settled value
     - fatal
     - prescalers of 16 ahead of pd_csd, a 40 kOhm divider (about 30 uA) as the minimum load
     - iq at typical: 109.8 uA with a ring ratio of 0.036 after a 3 uA step at the divider-only load
   * - R3
     - after a wake a two-state detector flips between hold-high and hold-low and rings VOUT at 1 MHz
     - fatal
     - saturating three-state detector, two like edges step it one state, preset to hold-high
     - wake at every corner (EN at 3 us): no entry into hold-low, 1 release from hold-high (2 at slow_hot); load step at every corner that ran: no hold entered, 0 releases; after test mode (wake_test) 2 releases at typical and none at slow_cold, where the detector stays in hold-high (open as wake_release_slow); hold and release shown by the block bench tests/blocks/pd_csd_loop.sp at slow_cold and, with the new prescaler, at typical
   * - R4
     - power-down at fast_hot: VG at VIN against a precharged CLF drives 0.26 mA through Rz
     - fatal
     - no precharge while off, VG and LF both held at VIN when off
     - powerdown at fast_hot: 0.0207 uA; VOUT falls from 1.77 V to 0.096 V in 6 us
   * - R5
     - iq at typical reaches 153 uA with a PMOS-input gmz at 1 mS
     - fatal
     - Gz 0.6 mS on about 60 uA, Rz 4 kOhm, CLF 133 pF, Icp 5 uA
     - iq at typical: 109.8 uA against 150 uA; gmz alone 41 uA and 0.58 mS (tests/blocks/gmz_tb.sp)
   * - R6
     - 5 mA at slow_cold: the FB node's pole falls under the crossover and margin drops to 30 to 43 deg
     - serious
     - 40 kOhm divider with cap_cmim across both legs, C_top = C_bot + C_FB
     - stepring at 5 mA: ring ratio 0.017 at typical, 0.035 at slow_hot, 0.051 at fast_hot and no second extremum at slow_cold; pm_heavy_deg is not built yet
   * - R7
     - rhigh matching gives 14.6 mV at FB at 3 sigma for minimum-width legs
     - serious
     - legs of about 446 um2 each
     - accuracy at typical, 30 samples (CI run): the 11 samples that balance lie from -1.31% to +1.02%; the VCO pair's spread (2.58 MHz at fast_hot, make window) puts the balance points of 13 others from -6.09% to +7.02%, and 6 give no balance (2 within 4 checks, 4 with the rings in lock)
   * - R8
     - at 3 sigma the pump's range is smaller than what it must cancel, so q sits at its limit
     - serious
     - Icp 5 uA with a range of 4.5 uA, gmz offset held near 1 mV sigma
     - dc: duty of q 47.4% at typical and 47 to 54% at the other corners; accuracy at typical (CI run): 13 of 30 samples would need a duty outside 5 to 95%, so R8 holds for this first cut
   * - R9
     - testmode at fast_hot with W from typical spans only 2 sigma, so samples saturate
     - serious
     - W from a fast-corner mismatch run
     - make window: sigma of fr - ff 2.58 MHz over 20 fast_hot samples, W = 12
   * - R10
     - the testmode row had no samples and could not show a sign or scale error
     - serious
     - the row runs two mismatch samples at every corner
     - testmode, two samples at each corner (CI run): codes 78 and 13 against 77.5 and 12.6 expected at typical (0.54 and 0.38 LSB); errors from -0.93 LSB (slow_cold) to +1.43 LSB (slow_hot), with codes from 11 to 84; the nominal run without mismatch reads a code of 1 for equal frequencies, a one-count offset that is not explained yet
   * - R11
     - the test-mode deck is the critical path of CI
     - serious
     - the testmode deck holds only the test-mode path (the rest of the core is idle in test mode), benches shortened, minutes on the bench
     - the whole CI run of 23 December 2026 took 4660 s (78 min) on 8 cores, over the 30-minute aim and within the 2-hour limit; each bench's cost is in the table below; open as ci_time
   * - R12
     - wake at typical and slow_cold: release from hold-high waits 0 to N VCO cycles, VOUT runs 3.3% high
     - fatal
     - the leading prescaler is held while the detector holds, both preset half a count apart on release, LF precharged during the bias start
     - wake (EN at 3 us, CI run): 1.754 us to 2% with 4.6 mV of overshoot at typical, 3.068 us and 4.3 mV at slow_cold, each with 1 release from hold-high and no hold-low; after test mode (the wake deck as it stood before it was split, the same as benches/wake_test.sp but for its output file, signoff sim on 23 December 2026): 1.364 us, 7.7 mV and 2 releases at typical, 2.134 us, 9.4 mV and no release at slow_cold. The release comes late: at typical the detector holds until 3.5 us after EN while VOUT runs 1.1% high, and at slow_cold it enters hold-high again (open as wake_release_slow, with wake_us at slow_cold); with only the divider as load the wake lifts VOUT to VIN (iq), open
   * - R13
     - the zeros are a complex pair with damping 0.45, ring ratios 0.37 to 0.65
     - fatal
     - N = 16 and Icp = 5 uA
     - stepring at typical: 0.0022 at 0.1 mA, 0.017 at 5 mA; iq's ring ratio at the divider-only load 0.036


Findings of the review of the third revision
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - covering run and figure
   * - R14
     - test mode: the stop that ends the window halted both rings, so no synchronised enable could fall and SDV never rose
     - fatal
     - tm_logic raises HALT only in the shift, after all four synchronised enables have fallen; lshift_up carries it to the rings' enable
     - RTL only: the Icarus reset test (make rtl-reset) reads 0 unknown outputs; no transistor test-mode run reached the shift (the testmode bench is out of CI, Design failures), and the self-checking logic bench that checks SDV is not built
   * - R15
     - one synchroniser per ring makes both edge counters of a ring open and close on one edge, an error of up to 2 counts
     - fatal
     - four counters, one for each edge of each edge-count output, each with its own two-stage synchroniser clocked by the edge that it counts
     - RTL only, as R14
   * - R16
     - accuracy samples started with q at 50% need about 6 us to settle
     - fatal
     - settle searches the balance of the VCO pair at two held VOUT levels, sets LF for the load there and lets the rings' own drift set the duty that carries gmz's current, then releases both holds and reads the last microsecond; a reading counts only when fr - ff there is worth under 0.1% of VOUT
     - dc (signoff sim of 24 December 2026): accepted at typical (-0.158%, fr - ff worth 0.006% of VOUT) and slow_hot (-0.238%), refused at slow_cold (0.103%) and fast_hot (0.221%, q in hold-low when the duty was read), listed; accuracy (whole CI run of 24 December 2026): 28 of 30 samples accepted, from -0.620% to +0.219%, listed
   * - R17
     - relative gain under 3 per volt and N = 1 give too little damping and no half-count preset
     - serious
     - N = 2, f0 near 14 MHz, relative gain between 3 and 4 per volt at FB
     - N = 2; f0 9.2 to 18.4 MHz (make vco-spread); the slope of fr - ff in each dc run gives 3.76 per volt at FB at typical, 3.40 at slow_cold, 3.05 at slow_hot and 3.77 at fast_hot; VOUT ripple at 1 mA 3.5 to 6.3 mV (dc)
   * - R18
     - CI over its time
     - serious
     - benches start from VIN already up; the test-mode bench is out of CI
     - the closing note of the CI run gives each bench's CPU time; the VCO pair's spread, the crossings and the test-mode runs are make targets

Findings of the review of the output-sign flags
-----------------------------------------------

A hold of the cycle-slip detector ended only when a trailing prescaled edge came before the
leading prescaler's terminal count, so after a wake the detector held q high until VOUT ran 1.1%
above its target, and at slow_cold it entered hold-high again. gmz now reports the sign of its
output current (SRCB low while it sources more than about 2.8 uA, SNKB while it sinks as much), and
pd_csd also releases hold-high on SRCB and hold-low on SNKB. One reviewer with the specification
and the plan read the change.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 52

   * - id
     - failing case
     - severity
     - state and run
   * - R19
     - a release by flag restarts q at any point of a window of about 50%, so the residual error decays with the slow mode
     - serious
     - open; the wake rows meet their limits (wake at every corner below), and the error after a release is not measured separately
   * - R20
     - the flag branches add to the quiescent current, which the plan had not budgeted
     - serious
     - measured: about 0.7 uA; iq at typical reads 116.6 uA against 150 uA
   * - R21
     - the flags' trip point moves with the copy transistors' drain voltages, at VG of 0.2 V (5 mA) and at the divider-only load
     - minor
     - pd_csd_flag releases hold-high and hold-low within 2 prescaled periods at every corner (rows detector_flag_release_high and _low); the trip point at 5 mA was not measured
   * - R22
     - the flags reach pd_csd asynchronously to the prescaled edges
     - minor
     - accepted: a release waits for the next edge in either case
   * - R23
     - the flag copies load gmz's internal poles
     - minor
     - the load step meets its row (undershoot below)

Findings of the review of the soft start
----------------------------------------

The wake overshot to 1.39 V at 1 mA (Design failures), so gmz now compares FB with its own
reference VRS, which the block softstart holds at VSS until RUN and then charges to VREF through
an NMOS switch and 20 kOhm into 4 pF. gm_vco still uses VREF, and its test-mode tie to VREF became
two gates in series with a grounded middle node. One reviewer read the change against the
specification and the plan; it saw the first sizing, 60 kOhm into 2.5 pF with a 2 um switch.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 52

   * - id
     - failing case
     - severity
     - state and run
   * - R24
     - gm_vco sees VREF while FB follows VRS, so the detector holds q high through the ramp and the pump winds LF down; at slow_cold the reviewer estimated VOUT 2.5 to 3% high after the crossing and 2% only after 4.5 us
     - serious
     - not seen: the flag releases hold-high as soon as gmz sources; wake at slow_cold 1.702 us to 2% with a peak of 1.2075 V and one release (wake)
   * - R25
     - the NMOS switch passes 0.6 V with only 0.9 V of gate drive at slow_cold and leaves a slow tail
     - serious
     - fixed: 20 um switch; own row softstart_settle_mv, VRS within 0.22 mV of VREF 1.5 us after RUN at slow_cold (softstart bench, every corner)
   * - R26
     - the wake budget keeps 0.1 us for the VOUT ramp, while the ramp needs about ln(50) time constants; the model has no soft start
     - serious
     - the plan's budget is the plan's; the wake rows are met at every corner (below); the model is not built yet and must carry VRS
   * - R27
     - every wake draws charge from VREF: up to 8.6 uA and about 110 mV at the pin with 10 kOhm
     - minor for the rows, serious for integration
     - with the final sizes the dip is 124 to 190 mV for about 0.3 us (softstart bench); the datasheet states it
   * - R28
     - in a load step gmz's input devices couple the tail into VRS
     - minor
     - seen: with 60 kOhm into 1.5 pF the loop rang (stepring ratio 1.39 at 0.1 mA, typical); 4 pF makes VRS as stiff as VREF above 1 MHz, and the load step now reads 90 mV at typical, 88 mV at slow_cold, 101 mV at slow_hot and 135 mV at fast_hot (loadstep), against 150 mV mV
   * - R29
     - benches that start from a set operating point must set VRS as well
     - minor
     - every bench starts with the wake from EN; settle reads its balance from 1 us after RUN
   * - R30
     - the series tie needs break-before-make at TM edges, or VREF is briefly shorted to VSS
     - minor
     - open: TMH and TMHB overlap by one inverter delay; the glitch falls inside test-mode entry and exit, when the loop does not regulate

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 52

   * - case
     - failing case
     - state
     - what was done and the run that shows it
   * - 1
     - at slow_cold with the divider as the only load, a series switch between Rz and VG conducts neither through its NMOS nor its PMOS, and the loop loses its zero
     - fixed
     - The series switch is removed: Rz joins VG to LF, and LF is precharged by a switched pass replica with a sink on LF. The loop at the divider-only load is judged by the own row light_ring_ratio (iq, a 3 uA step after the wake): 0.314 at typical against 0.3, because VOUT still drifts after the wake when the step comes; the row stays open and listed
   * - 2
     - with EN low or in test mode nothing pulls VOUT down, so pass leakage charges it toward VIN
     - fixed
     - An hv NMOS with 10 kOhm of rppd discharges VOUT while RUN is low. The powerdown bench starts VOUT (and the internal node of cload) at 1.2 V and fails unless VOUT is below 0.1 V after 6 us: at fast_hot VOUT falls from 1.14 V to 0.3 uV, with 0.0096 uA from VIN (powerdown)
   * - 3
     - in hold-high the leading prescaler is stopped and two trailing edges step the detector down while the error persists
     - fixed
     - The leading prescaler is held only at its terminal count and restarts at the next trailing edge; the hold ends only when a trailing edge comes before that count, or on gmz's flag. The rows detector_falls_in_hold, detector_rises_in_hold, detector_wrong_holds and detector_release_periods run tests/blocks/pd_csd_loop.sp in CI: no fall of q in hold-high, no rise in hold-low and no wrong hold at any corner, and a release 1.80 to 2.79 prescaled periods after the reversal
   * - 4
     - the accuracy bench read VOUT before the slow loop had settled
     - fixed
     - settle (R16) accepts a reading only when fr - ff over the last microsecond is worth under 0.1% of VOUT at the run's own slope, and the own row accuracy_accepted prints the share of the 30 samples accepted; tests/post/run.tcl checks a refused and an accepted case: 28 of the 30 accuracy samples accepted in the whole CI run of 24 December 2026, from -0.620% to +0.219%; accuracy_pct and accuracy_accepted stay listed for the other two

Cases of the reading of the documents
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 52

   * - case
     - failing case
     - state
     - what was done
   * - 1
     - the datasheet overstated the EN filter and named neither the power-down supply nor a power-up order; two failing crossings were unlisted
     - listed
     - documents corrected; the VDIG-absent start and the slow, bcs-passive undershoot are pending under crossings

Crossings
---------

The make target crossings runs each block's shortest bench (biasstart, gmz_block, cp_block,
prescale_block, pd_csd_flag, vcospread) at fast_hot at VIN 1.5 V, fast and cold at 1.8 V, sf, fs,
slow with bcs passives and fast with wcs passives, and the power-up with VDIG at 0 V, through
tests/crossings/crossings.toml. It has not been run on the present circuit yet, and the 100 us VIN
ramp with EN high has no bench yet; both stay on the pending list.

Headroom and the VCO pair
-------------------------

make vco-spread (doc/runs/vco_spread.txt, 20 mismatch samples at each corner, both inputs of
gm_vco at VREF) gives f0 of 9.2 MHz at slow_cold, 13.2 MHz at typical and slow_hot and 18.4 MHz
at fast_hot, and a spread of fr - ff between 0.388% and 0.408% of f0 at every corner, against
0.6%. The test-mode window from the fast_hot samples is W = 42 cycles. The pulling between the
rings (vco_pull) and the relative gain of the block bench (vcopair) did not finish within the
bench's time; the relative gain is read instead from the slope of fr - ff against VOUT in each
settle run, 3.05 to 3.77 per volt at FB over the four corners.
