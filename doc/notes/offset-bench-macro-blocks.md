# Offset testbench built from the macro's own blocks

The offset testbench feeds the FB1 gate from an ideal 8.26 uA source into a copy of the reference's diode, drives the switches from ideal complementary sources and holds the second integrator's virtual grounds with an ideal source. The development testbench offset_macro (benches/offset_macro.sp) replaces all three. It contains the bias, the reference at code 32 with its trim pins tied through 200 ohm, the transconductor, demodulator, hold capacitors, the second integrator with its OTA and the logic, wired as in the top level. The logic is driven on its clock pins with the phase timing of the modulator testbench, and VREF comes from 0.5 V through 50 ohm with 100 nF, as there. The comparator is instantiated as the load of the integrator outputs, clocked by the logic, with its decision left open. The bench drives the comparator's output node (the logic's D input) through 200 ohm with D = 1, 0, 0, 1, changing 1 ns after the strobe rises, so the FB1 steering and FD come out of the logic.

## Start

An operating point of the whole testbench could not be found. Gmin and source stepping both failed, and the transient operating point stopped with a timestep too small. With the dump latch given an initial state, and again with a .nodeset on every node from the state of an 8 us run, the operating point ended in NaN at tt. The testbench therefore starts from zero with uic, as the modulator testbench does, with VREF charged.

Before the window the testbench compares the common modes of the transconductor output, the hold capacitors, the OTA output and the virtual grounds, and VFB1, one pattern period apart. It also checks the states of the dump latch and the BS flip-flop, and that the open second integrator stays within 0.3 V of zero through the window. A run that fails any check stops with an error and prints no figure. The limits are 1 mV for the transconductor (about 6.5 uV of offset for each millivolt, from the note on the offset outliers at ss_cold), 2 mV for the hold capacitors, 10 mV for the second integrator and 0.1 mV for VFB1.

At tt the start from zero left the transconductor's output common mode 103 mV low at 4 us. It came within 0.5 mV of its final value by 8 us, but the virtual grounds still moved 8 mV in the period from 8 to 12 us. The window therefore now starts at 12 us, and a run is 24 us long.

## Read-back

With the window at 8 us (a 20 us run, before the checks were added), the testbench read -2.43 uV at tt with no mismatch and 47.60 uV with 50 uV added at the input (vos_test), a read-back of 50.03 uV. The bench with the ideal stand-ins had read -2.3 uV at tt with no mismatch. With the relative tolerance eased from 1e-5 to 1e-4 the same two runs read -2.41 and 47.64 uV, a read-back of 50.05 uV, so the testbench now runs at 1e-4 with the charge tolerance kept at 1e-16. This differs from the earlier testbench, where 1e-4 read -447 uV, and so far it rests on these two runs at tt alone.

## Run time

One run of 20 us took 38.2 minutes at tt on one core at a relative tolerance of 1e-5 (36.8 minutes with the 50 uV input), against about 160 s for the testbench with the stand-ins. At 1e-4 the same runs took 15.3 minutes. A profile of the first 2 us at 1e-5 gave 2715 circuit equations, 10042 accepted and 2924 rejected time points and 38609 iterations in 222 s, of which 196 s went into loading the device models. The cost is in the number of devices and in the time points that the fast edges of the logic and the comparator force.

These runs were made with ngspice on the decks that `signoff sim signoff/essora.toml offset --corner tt --samples 0` wrote on that commit, because the sign-off tool stops a run after 30 minutes.

## Runs of the final testbench

The final testbench, run as the offset bench on commit f84dca1 (`signoff sim signoff/essora.toml offset --corner tt --samples 0`; 24 us, window at 12 us, tolerance 1e-4), passed every check and read -2.45 uV in 22.5 minutes. The transconductor's common mode moved 0.46 mV and the virtual grounds 7.9 mV in the period before the window. The same run at ss_cold failed its check in 23.7 minutes, because the transconductor's output common mode still rose 13.5 mV and the hold capacitors' 12.3 mV from 8 to 12 us. With the settling time constant of about 2 us found before at ss_cold, a window at 20 us is needed there, which makes a 32 us run, likely beyond the sign-off tool's 30-minute limit. Neither this nor the mismatch runs have been made yet.

## Where it stands

The offset row still runs on the testbench with the stand-ins, because with this one its 90 runs would take about 34 hours of one core (30 samples at three corners, 22.5 minutes each at tt and more at ss_cold), against the 16 core-hours that CI's hard limit of two hours allows on 8 cores. Three attempts to shorten the run are recorded above: the relative tolerance eased from 1e-5 to 1e-4 (38 to 15 minutes for 20 us), a start from an operating point with the dump latch set, and a start from a .nodeset taken from an 8 us run (both ended in NaN). At tt with no mismatch it read -2.45 uV, against -2.3 uV from the testbench with the stand-ins, so the stand-ins do not move the nominal offset. The OTA's mismatch offset reaches the input through the first integrator's leak, and with it the offset row fails at ff_hot. Run it with `make bench BENCH=offset_macro CORNER=tt`; at ss_cold it needs `--at settle=20u`, which has not been run.
