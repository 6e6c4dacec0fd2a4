# Offset testbench read the hold capacitors' leak as offset

With the 140 um by 35 um FB1 units of the low-noise DAC design in place, the offset testbench read +20.7 uV at tt with no mismatch, against -6 to -9 uV with the 2 um by 2 um units, and four mismatch samples at ss_cold read 34 to 56 uV, which put the row at 71.5 uV. Variants of the units and of the bench's FB1 diode read anything from 3.4 to 20.7 uV at tt, and the figure followed the state of the first integrator at the start of the measured window (the sum of the hold capacitors' voltages at 8 us) at about -4 uV per mV of state, not the units.

The hold capacitors leak into the integrator's sampling capacitors in proportion to their state, about 3.9% of the state in every 4 us period of the FB1 pattern at tt. A slope read at a state of -5 mV therefore looked like an offset of about 20 uV, and the larger units only changed the state that start-up left behind.

The testbench now runs a second zero-input period after the +1 mV calibration, at a state about 8 mV away from the first. The two slopes give the leak per period and the slope at a state of zero, and the calibration slope is corrected the same way. A run whose two zero-input states lie within 1 mV of each other fails. With the correction the same variants read -2.2 to -2.6 uV at tt with no mismatch, the 2 um units included. The run is 20 us instead of 16 us.

The leak correction stays in the testbench. With the 2 um units it read -2.2 uV at tt with no mismatch, and with the 140 um by 35 um units now in the circuits -2.3 uV.
