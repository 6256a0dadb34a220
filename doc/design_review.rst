Design review
=============

The plan of buktick was reviewed before any circuit existed, and a second reading of the revised
plan found four more cases. This table keeps every finding in the project's terms, with the case
that fails, its severity, the fix or the reason for none, and the run that covers it. Figures name
the run that produced them; a figure written as "not run" has no run behind it yet.

Findings of the plan review
---------------------------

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
     - The series switch is removed and Rz joins VG to LF directly. During wake LF is held by a diode-connected pass replica (13 of the pass device's 50 fingers) switched at its source, with a 250 uA sink on LF, so it also carries the current through Rz. LF alone moves 90 mV when 115 uA flows through Rz (loopfilter with VG forced to 0.3 V, typical). The proportional loop with LF released, divider-only load, slow_cold, settles to 1.198 V with VG and LF moving together and no ringing (gmz, loopfilter, pass, divider and cload with bias, scratch run). The same run shows 180 mV of overshoot at the end of the precharge with no load, because the replica holds LF at the 1 mA gate voltage; that part stays open and is listed.
   * - 2
     - with EN low or in test mode nothing pulls VOUT down, so pass leakage charges it toward VIN
     - fixed
     - An hv NMOS in series with 10 kOhm of rppd discharges VOUT whenever the loop is not armed (off and test). The powerdown bench starts VOUT at 1.2 V; the VIN ramp of the bench lifts it to 1.77 V, and it falls to 0.096 V by 6 us at fast_hot, with 0.0207 uA from VIN (CI run of 23 December 2026).
   * - 3
     - in hold-high the leading prescaler is stopped, two trailing edges step the detector down, and the pump loses full output while the error persists
     - fixed
     - pd_csd holds the leading prescaler only at its terminal count, restarts it at the next trailing edge, and releases the hold only when a trailing edge arrives before that terminal count. The block bench tests/blocks/pd_csd_loop.sp with vco_r 2% fast shows no falling edge of q through 16.5 prescaled periods of hold-high, and one release at the reversal (slow_cold). At typical the same bench let q fall 15 times in hold-high with the clock-buffered prescaler (5.9 ns from clock to output); with the prescaler of single-phase toggle stages (3.2 ns) it passes all four checks at typical.
   * - 4
     - the accuracy bench reads VOUT before the slow loop has settled, so it understates the mismatch error and the duty of q
     - fixed
     - The post-processing of dc measures fr - ff from the drift of the prescaled phase over the reading window and refuses the reading, with no figure, unless it is under 0.1% of VOUT. tests/post/run.tcl checks that a 0.5% frequency error is refused with its sign. dc at typical read 0.0018% and was accepted. Closed-loop mismatch samples were still moving after 6 us, so the accuracy bench finds the VOUT at which the VCO pair balances and accepts it only when fr - ff there is worth under 0.1% of VOUT, and it fails a sample whose balance needs a duty of q outside 5 to 95% (tests/balance/run.tcl).

Runs behind the figures
-----------------------

The transistor figures above come from the whole CI run of 23 December 2026 (`.ci/run` in a clean
clone with an empty HOME, 8 cores), whose `signoff run` ran every row at every corner it names,
with Gear's method, reltol = 2e-4, the KLU solver and a 2 ns maximum step; figures of block benches,
of the window run and of the wake after test mode name their own runs. The wake bench waits until
3 us for EN, after the VOUT bump of the supply ramp has discharged; the iq run shows that with
only the divider as load the same wake drives VOUT to VIN, which stays open. The load step shows
that without a class-AB output gmz cannot pull VG down fast enough: VOUT falls to about 0.12 V and
recovers in about 1.5 us. The loadreg reading at 5 mA is taken over the last microsecond of an
11 us run, and VOUT was still rising there by 0.55 mV/us at typical and 1.8 mV/us at slow_cold; the
figures meet the row by more than 19 mV, so the run was not lengthened. Two runs stopped with
"timestep too small", loadstep and stepring at 0.1 mA, both at slow_cold (Design failures,
Simulator tolerance). The loop gain and the model were not run, as they are not built.

Headroom at slow_cold
---------------------

The plan leaves 30 mV of headroom for the input pairs at slow_cold, so both transconductors ran
there once. gm_vco with the VCO pair (vcopair, tests/blocks/vco_pair_tb.sp) runs at 32.3 MHz with
a relative gain of 1.39 per volt and 16.2 uA (55.2 MHz, 1.99 per volt and 29.6 uA at typical).
gmz (gmz_block, tests/blocks/gmz_tb.sp) gives 0.647 mS on 39.5 uA with a systematic offset of
1.67 mV (0.585 mS, 41.2 uA and 0.16 mV at typical); the offset grew when its mirrors were
shortened for speed and is open.

Cost of one run of each bench
-----------------------------

From the whole CI run of 23 December 2026, eight runs sharing eight cores: the minutes of each
run summed over its runs, and its longest run. The CI run took 4660 s in all, 4644 s of them in
`signoff run`, and 566 CPU-minutes of simulation.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated time
     - runs
     - minutes, all runs
     - longest run
   * - dc
     - 6 us
     - 4
     - 55
     - 19.0 (fast_hot)
   * - accuracy (balance of the VCO pair; divider, gm_vco, the rings with their prescalers' clock buffers, gmz and the pump)
     - 2 us, then 1.2 us for each check
     - 30
     - 33
     - 2.0
   * - wake
     - 7 us, 3 us of it with EN low
     - 4
     - 38
     - 12.5 (fast_hot)
   * - loadstep
     - 6 us
     - 4
     - 52
     - 16.3 (fast_hot)
   * - loadreg
     - 11 us
     - 4
     - 85
     - 27.6 (fast_hot)
   * - stepring
     - 7 us
     - 8
     - 95
     - 16.2 (fast_hot, 0.1 mA)
   * - iq
     - 10 us
     - 1
     - 23
     - 23.1
   * - testmode (test-mode path only)
     - 30 us
     - 8
     - 185
     - 30.5 (fast_hot)
   * - powerdown (fast_hot)
     - 6.1 us
     - 1
     - 0.5
     - 0.5
   * - biasstart (bias alone, two temperatures)
     - 6 us
     - 8
     - 0.6
     - 0.1

A full-circuit microsecond costs about 2 to 3 CPU-minutes and the test-mode path about 1; the slow
corners run faster than typical and fast_hot slower, as the rings run slower or faster. A profile
of a run shows about 80% of the time in the kit's PSP model (its evaluation and the exponentials and
powers it calls), so the cost follows the number of transistors times the Newton iterations. The
VCO pair with bias and gm_vco alone took 29 s for 2 us; adding the two prescalers, pd_csd and the
pump (then 562 of the 789 transistors) added only a third more time points but made each iteration
six times as long, 243 s in all. Looser tolerances did not help (Design failures, Simulator
tolerance).

Four changes brought the whole CI within its time. The prescaler is a ripple counter of
single-phase toggle stages with 65 transistors in place of 136, which leaves 647 in the whole
circuit. The accuracy samples run the balance bench in place of closed-loop runs that had not
settled after 6 us. The wake row's run ends 4 us after EN, and the wake after test mode is its own
deck (make wake-test). The test-mode and balance decks load each ring with its prescaler's clock
buffer in place of a held 24-transistor flip-flop, and the test-mode run ends at 30 us, once the
last bit is read. A whole CI run before the last change took 6810 s (SIGNOFF FAIL, on the planted
start-up fault alone, Design failures); the run above, with it, 4660 s.
