# Dump skew testbench started from an unsettled front end

The operating point of the front end with its logic failed at tt, and ngspice fell back to a transient operating point. At ss_cold even that failed, and the run stopped before its first step. At tt the run went on, but the output common mode of the transconductor was still moving from 0.41 V to 0.50 V across the measured halves, and the overlap loss with the old logic read -3.4% over the same halves in which a settled front end read -2.6%.

The testbench now sets rshunt to 10 Gohm, as the noise and stability testbenches do. The operating point then converges by stepping at tt and ff_hot and by the transient operating point at ss_cold, and a 6 us run at tt showed the common-mode control node settled at 0.505 V from the first sample at 0.5 us. The settling at ss_cold was not checked in the same way.

At ss devices with wcs passives and a supply of 1.26 V (at -40 C and at -30 C) or 1.2 V (at -40 C), the transient operating point fails as well, and the run stops with "timestep too small" before its first step. Gmin and source stepping fail at every ss crossing that was run (ss_bcs too), so the testbench rests on the transient operating point there. Resistors of the reference core warn of voltages past their vmax while the stepping diverges, which is the divergence of the OSDI models described in the note on the modulator's timestep at strobe edges. The modulator testbench, which starts with uic, runs at the same crossing with the demodulator, hold and logic working, so the blocks are not at fault. This is not fixed yet. The testbench needs a start that does not depend on the operating point, for example a supply ramp ahead of the measured halves.
