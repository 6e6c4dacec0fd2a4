# Modulator testbench measured before the FB1 gate had settled

With the low-noise FB1 design (see the note on the FB1 DAC's low-frequency noise), the 140 um by 35 um units and their two-unit diode put about 140 pF on VFB1, and the reference's larger mirror and pass device put about 24 pF on its mirror gate GP. The modulator testbench and the trim runs start from zero supply state and measure from 9 us, after 8 cycles of settling.

## Cause

A trace of VFB1 in the modulator testbench showed it still 26 mV below its final level at 9 us at tt and -40 C (the cold trim run), which leaves the FB1 units far below their current, and 85 mV below at ss_cold. The startup testbench, with the unit current added to its settling check, showed where the time went at tt. The compensation capacitor holds GP at VDD through the supply ramp, and the amplifier's 2 uA tail took until 4 us to bring GP down to the PMOS threshold, and until 10 us to I_REF. The units then followed through VFB1, charged by the 9 uA of xmpm alone, and reached 1% of their current at about 11 us.

A first fix gave the modulator testbench and the trim 16 cycles of settling, 40 cycles a run instead of 32. In the CI run on a clean clone that followed, on this machine, the modulator runs passed their 20 minute time-out and the trim its 40 minute one, so the low-noise DAC was taken out again until the reference started faster.

## Fix

The reference now has a start-up kick (subcircuit reference_kick) with two parts, each switched by a current comparator that sits at a rail once the reference has settled:

- an 8 uA sink on GP, which turns on while a 1/8 copy of I_REF is below 0.29 uA from the IREF_N line (about half of I_REF) and, with 0.16 uA of hysteresis, turns off near 70% of it;
- a 6 uA source from a short copy of the mirror into VFB1, on while a replica of the units (a tenth of one's width, at their 35 um length) carries less than a long copy of the mirror, about a third of its final current.

Three details came from the runs. A version whose comparator sat near the final current oscillated, and one that ended the VFB1 kick at 70% with 13 uA left the units 53% high, because only xmns discharges an overshoot of VFB1. A review of the first kick showed the GP kick chattering during a 1 ms supply ramp (46 to 253 times between 0.3 and 0.8 V) and both kicks ending late: a 32 um copy's channel charge lagged the falling GP. The GP copy is now 12 um long and has hysteresis. The VFB1 replica keeps the units' length, because a shorter replica carried 2 to 20 times less current than its W/L says over the corners, so its lag stays and the kick ends near the final current. The units then overshoot by under 3%.

With the kick, the startup testbench settles within 1% at 3.2, 4.7 and 3.4 us after a 1 us ramp at tt, ss_cold and ff_hot, now with the unit current included, and every current is within 0.02% by 7 us (runs made while designing). Each kick turns on once during a 1 ms ramp. The modulator and trim runs keep 8 cycles of settling. The kick leaves the final currents as they were (4.123 uA a unit at tt with and without it), and the compensation capacitor's planted fault still fails the reference loop's row (55.8 degrees at ss_cold).
