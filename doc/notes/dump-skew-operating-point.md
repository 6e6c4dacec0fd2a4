# Dump skew testbench started from an unsettled front end

The operating point of the front end with its logic failed at tt, and ngspice fell back to a transient operating point. At ss_cold even that failed, and the run stopped before its first step. At tt the run went on, but the output common mode of the transconductor was still moving from 0.41 V to 0.50 V across the measured halves, and the overlap loss with the old logic read -3.4% over the same halves in which a settled front end read -2.6%.

The testbench now sets rshunt to 10 Gohm, as the noise and stability testbenches do. The operating point then converges by stepping at tt and ff_hot and by the transient operating point at ss_cold, and a 6 us run at tt showed the common-mode control node settled at 0.505 V from the first sample at 0.5 us. The settling at ss_cold was not checked in the same way.

Every run still reached its operating point through the transient fallback (gmin and source stepping failed at tt), which leaves the front end in its all-clocks-low state. The testbench now skips the stepping, which only cost time, runs a cycle and a half before the measured halves, and stops the run unless every storage node repeats from 0.45 us to 1.45 us (the same instant of two cycles) within 0.1 mV for VFB1, VCM, the transconductor bias lines and the reference's mirror gate, and within 1 mV for the common-mode control node, the output common mode and the common mode of each pair of hold capacitors, with the dump latch at a rail. At tt the check fails. In a trial run of two cycles before the measured halves, the output common mode and both hold common modes still moved about 60 mV a cycle in the second cycle, VCM 2.3 mV and the common-mode control node 1.5 mV, while VFB1, the bias lines and the mirror gate repeated within 0.17 mV. The common-mode loop controls only 2 uA of each 10 uA top source, so it slews the 30 pF hold capacitors from the operating point's level by about 60 mV a cycle. Starting both paths closed through the operating point did not change this (58 mV in the second cycle). The dump_skew figures of earlier runs were therefore taken while the front end's common mode was still slewing.

The testbench now runs a single transient with the decision alternating every cycle and the input alternating with it, +20 mV in the D-high cycles and -20 mV in the D-low cycles, which undo each other's step, so the state repeats every two cycles from the start. A 13.5 us probe at tt and a 21.5 us probe at ss_cold showed how long the common modes take: at ss_cold the common mode of path B stood at 0.392, 0.438, 0.459, 0.466, 0.468 and 0.4685 V at the same instant of cycles 3 to 13, so twelve cycles leave it within 1 mV. Every storage node is compared at 11.45 us and 13.45 us, and the run stops if one moved by more than the limits above. In the D-high cycles 14, 16, 18 and 20 the DU pin is aligned, 1 ns early, 1 ns late and aligned again (three pulse sources selected in time), and the aligned charge at the early and late cycles is interpolated between the two aligned cycles.

Two other forms were tried first. Three runs, one for each skew, each with ten settle cycles, settled at tt and ff_hot (+0.0066% and +0.0047%) but not at ss_cold, and with fourteen cycles they would have cost 50 us of simulation per corner against 21 us now. A single run with the input held at +20 mV and D alternating let the state drift by 0.8 of a DAC step every two cycles, and the charge of a path moved by 2.8% to 5.2% over the four measured cycles, since it changes by about 1.5% for a DAC step of the state, which left an interpolation error of 0.1% at ff_hot.

In the present testbench every storage node repeated within 0.46 mV (the common mode of path B at ss_cold), the aligned charge moved 0.014% to 0.047% over the measured cycles, and the skew moved a path's charge by +0.0060% at tt, +0.0083% at ss_cold and +0.0043% at ff_hot (runs of this tree, about 10 minutes each with six runs on the machine).

The run at ss_cold of the first of those forms stopped with a timestep too small at 2.51 us, the rise of DB, with the node vref named. This is the stop at latch edges that the modulator testbench meets (design note on runs that stop at strobe edges), so the testbench now carries the same forced time points, with the DU windows widened by 1 ns either way for the skew.

At ss devices with wcs passives and a supply of 1.26 V (at -40 C and at -30 C) or 1.2 V (at -40 C), the transient operating point fails as well, and the run stops with "timestep too small" before its first step. Gmin and source stepping fail at every ss crossing that was run (ss_bcs too), so the testbench rests on the transient operating point there. Resistors of the reference core warn of voltages past their vmax while the stepping diverges, which is the divergence of the OSDI models described in the note on the modulator's timestep at strobe edges. The modulator testbench, which starts with uic, runs at the same crossing with the demodulator, hold and logic working, so the blocks are not at fault. This is not fixed yet. The testbench needs a start that does not depend on the operating point, for example a supply ramp ahead of the measured halves.
