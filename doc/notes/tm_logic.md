# tm_logic and lshift_dn

## Design

tm_logic is held in reset while EN and TM are not both high. Once released, the reset is
synchronised to CLK, the VCOs are given 4 cycles to settle, and the window enable is then high for
exactly W = 42 cycles of CLK. The inputs vco_r and vco_f are the rings' edge-count outputs through
lshift_dn, which toggle ten times a ring period. Four counters count both edges of each input, one
counter for each edge. Each receives the enable through two flip-flops clocked by the edge that it
counts, so every counter sees the same latency and errs by less than one edge. The synchronised
enables are returned to the CLK domain through two more flip-flops each, and the counts are read
only after all four have fallen. HALT then rises and stops the rings. Each ring's count N is the
sum of its rising and falling counts, and the difference N_r - N_f is saturated to -128..127 and
shifted out on SDO, MSB first, for 8 cycles while SDV is high. The counters are 14 bits wide and
hold at full scale. The cycle timer is 8 bits, so W can be at most 255.

| port | direction | domain | function |
|---|---|---|---|
| clk | in | VDIG | bench clock, 1 MHz |
| en, tm | in | VDIG | test mode while both are high |
| vco_r, vco_f | in | VDIG | level-shifted VCO edges |
| sdo | out | VDIG | code, MSB first |
| sdv | out | VDIG | high while sdo is valid |
| halt | out | VDIG | high from the shift on, stops the rings |

lshift_dn (ports VIN VSS VDIG A ENA Y) is a NAND of A and ENA built from sg13_hv devices on VDIG,
followed by sg13g2_buf_1. Y is therefore the inverted VCO edge, and it rests at VDIG with the NAND's
pull-down stack cut off while ENA is low. A always drives the same two gates, so its load does not
depend on ENA. The VIN pin is not connected inside the cell.

## Co-simulation

ip/spice/tm_logic_cosim.spice defines the subcircuit tm_logic (VDIG VSS CLK EN TM VR VF SDO SDV
HALT). One adc_bridge vector with both thresholds at vdig/2 feeds d_cosim, which runs
build/rtl/tm_logic.vvp in Icarus (simulation="ivlng"), and one dac_bridge vector drives SDO, SDV
and HALT to vdig through 1 kOhm. The vvp path is written as $ROOT/build/rtl/tm_logic.vvp. signoff
replaces $ROOT by the project root in every deck and included file, and plain ngspice does not, so
a run outside signoff needs a copy with the path filled in. `make rtl` builds the vvp, and
`make rtl-reset` runs the reset test.

## Results

| figure | value | deck, corner |
|---|---|---|
| reset test, unknown outputs | 0 | tests/rtl/tm_logic_reset_tb.sv, Icarus 13 |
| code at fr = 100.0 MHz, ff = 100.3 MHz | -12 | scratch bench, fast_hot |
| (fr - ff) W 1 us from the shifter outputs | -11.40 | same run |
| SDV high time | 8.0 us | same run |
| lshift_dn at 100 MHz, Y high time | 4.58 ns | lshift_dn alone, slow_cold |
| lshift_dn delay, A falling to Y rising | 0.65 ns (0.22 ns at fast_hot) | lshift_dn alone, slow_cold |
| lshift_dn VDIG current, enabled | 3.1 uA (3.6 uA at fast_hot) | lshift_dn alone, slow_cold |
| lshift_dn Y while disabled | static at VDIG | lshift_dn alone, both corners |

The code, count and SDV rows were taken with an earlier version of the logic, which counted only
the rising edges of each input, over W = 38 cycles from a first estimate of sigma_df. The present
logic has not been run on that bench. The fast_hot bench of 64 us took 9.5 minutes on one thread.
`make window` takes the 20 fast_hot mismatch samples of make vco-spread with both inputs at VREF
(model/window_samples.txt) and gives sigma_df = 75.2 kHz, 0.41% of f0, so W = 42 at ten counts a
ring period.

## Failures met

- The first reset test counted every check as unknown. Icarus 13 evaluates `$isunknown` on a
  concatenation as true inside an `if`, so the test uses a reduction xor compared with `1'bx`.
- With EN and TM declared as 0, the flip-flops missed the reset at time 0 and the outputs were
  unknown. The test now starts them unknown and drives them low at 1 ns, which gives a real edge.
  In d_cosim the inputs are written after the simulation starts, so the same edge occurs there.
- ngspice lowercases the sim_args string, so `$ROOT` unexpanded became `$root`, and a root with
  capital letters fails to open. The project root must contain no capital letters.
- The first fast_hot bench stopped at 34.5 us with "timestep too small" on the VDIG source. The
  CLK and VR pulse sources placed breakpoints a rounding error apart (100 periods of 10 ns against
  1 us). The VR source was given a 0.3 ns delay.
- Adjacent band thresholds on the adc_bridge would pass an unknown state on each edge, which Icarus
  treats as a rising edge. Both thresholds are set to exactly vdig/2.
