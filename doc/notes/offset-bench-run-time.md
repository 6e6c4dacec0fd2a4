# Offset bench took 4.3 minutes a run

The offset row runs 30 mismatch samples at each of three corners, but one run of the offset bench took about 4.3 minutes at tt, which is over six hours of one core for the row. Most of the time went into the reference block, whose tap mux has 126 switches that are evaluated at every time step although they never switch.

The reference loop is not part of the front end that the offset row judges, and its error scales the FB1 charge of both units alike, which moves the gain and not the offset. The bench now biases the FB1 units from a bench diode carrying 4.13 uA, and one run takes about 2 minutes.

The row still took about 28 minutes of the 8-core CI run, ahead of the trim, so the testbench was shortened again. The state is now sampled once per 4 us period of the FB1 pattern, where it repeats exactly (at 2 us it alternates by about 1 mV), and the +1 mV calibration is a step of the input source in the same run rather than a second run after a reset. The first period is left out while the state settles from power-up. A run is 16 us long and takes about 70 s at tt, and sample 1 at tt read 11.4 uV against 10.5 uV from the longer testbench.

The row was still the longest part of the CI run before the trim could start, so a 12 us testbench was tried that took the zero-input slope over the second period alone. On mismatch sample 1 at tt it read -6.18 uV against -6.52 uV, with a read-back of 50.58 uV, in 76 s against 113 s. At ss_cold, however, the output common mode of the transconductor is still rising from power-up in the second period, and sample 11 read 292 uV (see the note on the offset outliers at ss_cold). The testbench therefore runs 16 us again and takes the zero-input slope from 8 to 12 us. Easing reltol from 1e-5 to 1e-4 halved the time but read -447 uV on sample 1 at tt, so the tight tolerance stays.

With the stand-ins replaced by the macro's own reference, logic and OTA, a 20 us run took 38 minutes at tt on one core, or 15 minutes with the relative tolerance eased to 1e-4, which read the same offset there. The window also had to move to 12 us, so the row no longer fits CI. The profile and the attempts to shorten it are in the note on the offset testbench built from the macro's own blocks.
