# Modulator testbench measured before the FB1 gate had settled

The 140 um by 35 um FB1 units and their two-unit diode put about 140 pF on VFB1, and the reference's larger mirror gates slow its start-up. The startup testbench reads 9.0, 12.3 and 6.2 us to 1% of I_REF at tt, ss_cold and ff_hot, where it read under 6 us before. The modulator testbench and the trim runs start from zero supply state and measured from 9 us, after 8 cycles of settling.

A trace of VFB1 in the modulator testbench showed it still 26 mV below its final level at 9 us at tt and -40 C (the cold trim run), which leaves the FB1 units far below their current, and 85 mV below at ss_cold. VFB1 came within 0.1 mV of its final level by 12 us at tt and -40 C and by 14 us at ss_cold.

The modulator testbench and the trim now settle for 16 cycles before the 24 measured cycles, so each run is 40 cycles instead of 32. The loop model's scatter estimate uses the same counts.
