# Modulator testbench measured before the FB1 gate had settled

With the low-noise FB1 design (see the note on the FB1 DAC's low-frequency noise), the 140 um by 35 um units and their two-unit diode put about 140 pF on VFB1, and the reference's larger mirror gates slow its start-up. The startup testbench reads 9.0, 12.3 and 6.2 us to 1% of I_REF at tt, ss_cold and ff_hot, where it read under 6 us before. The modulator testbench and the trim runs start from zero supply state and measured from 9 us, after 8 cycles of settling.

A trace of VFB1 in the modulator testbench showed it still 26 mV below its final level at 9 us at tt and -40 C (the cold trim run), which leaves the FB1 units far below their current, and 85 mV below at ss_cold. VFB1 came within 0.1 mV of its final level by 12 us at tt and -40 C and by 14 us at ss_cold.

With that design the modulator testbench and the trim had to settle for 16 cycles before the 24 measured cycles, 40 cycles a run instead of 32. In the CI run on a clean clone that followed, on this machine, the modulator runs passed their 20 minute time-out and the trim its 40 minute one, so the low-noise DAC was taken out again and the runs are back to 8 cycles of settling. The modulator's time-out is now 40 minutes and the trim's 80, because the offset, modulator and trim runs took about twice as long on this machine as in the CI run of the first release.
