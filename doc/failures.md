# Design failures

Each entry gives the failing case, its cause and the fix.

## VCO ran at 127 MHz on its first cut
The first ring ran at 127 MHz at typical, outside the 25 to 100 MHz range over corners, because
its starve devices passed too much current for the stage load. They were narrowed (bottom NMOS
w=2.6u, top PMOS w=10.6u, both l=2u), which gives 56 MHz at typical.

## gmz boost made the proportional loop oscillate
gmz first carried an on/off class-AB boost that switched 240 uA onto VG once the error at FB passed
about 15 mV. Inside the loop, with LF held by the wake precharge, it formed a relaxation oscillator:
VG swung between 0.2 and 1.56 V and VOUT between 1.07 and 1.56 V at typical. A switched current
that large has no proportional region, so the loop only ever saw full sink or full source. The boost
was removed; the linear transconductor alone settles the same loop with no overshoot. The
undershoot row is left without its large-signal help until a proportional class-AB stage is built.

## gmz mirror poles near the crossover
The first gmz mirrors were long devices (l = 3 to 8 um, up to 600 um2 of gate on one node) chosen
for matching. Their poles sat near 15 MHz, and the proportional loop rang at about 5 MHz with
little damping. The mirrors were shortened to l = 1 um, which moved the poles far above the
crossover and left a damped step. The systematic offset stayed at 0.16 mV.

## Loop-filter precharge could not hold LF
The wake precharge first reached LF through a transmission gate from the replica's drain. With LF
near 0.85 V both halves of the gate had under 0.1 V of overdrive, so the gate dropped 58 mV at
9 uA and could not carry the current through Rz while gmz pulled VG. The replica now sits on LF
itself (gate and drain at LF) and is switched at its source, and the 250 uA sink reaches LF through
an NMOS switch whose source is near ground. LF now moves 90 mV when 115 uA flows through Rz.

## VCO output buffer floated when disabled
With EN low, the starved stage that feeds the output buffer had both starve devices off, so its
output floated near mid-rail and the next inverter drew 2.8 uA at fast_hot, above the 1 uA
power-down limit on its own. An NMOS now holds the buffer input low while the ring is disabled,
and the core draws 1.4 nA in power-down.

## Power-down bench read past the end of its run
The power-down bench measured VOUT at the very end of its transient, which ngspice can place just
before that time, so the measure failed as out of interval. The run now ends 0.1 us after the last
measured point.

## Bias start-up latch came up started on a fast VIN ramp
When VIN rose with ENH already high, the start latch of the beta multiplier powered up in its
"started" state, and the bias stayed at zero current at typical on a 1 us ramp and at slow_cold on
both ramps. The latch is preset only while ENH is low. The inverter that sets the latch was made
weaker than its keeper, so the latch powers up in the "not started" state, and the bias starts on
1 us and 100 us ramps at -20 and 85 C at every process corner.
