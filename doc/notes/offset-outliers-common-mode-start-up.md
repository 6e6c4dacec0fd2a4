# Offset outliers at ss_cold came from common-mode start-up

The 30-sample offset run with the 16 us testbench read |mean| + 3 sigma of 101.6 uV at ss_cold. Samples 11, 14 and 23 read 127, 60 and 80 uV there, while the other 27 stayed within 26 uV and the same three read at most 13 uV at tt and ff_hot. These are not static offsets. The offset testbench at ss_cold, run to 24 us with the state read once per 4 us period at zero input, gave the slopes in the table below, referred to the input.

| Sample | 4 to 8 us | 8 to 12 us | 12 to 16 us | 16 to 20 us |
|---|---|---|---|---|
| 11 | 291 uV | -0.3 uV | -11.4 uV | -11.4 uV |
| 14 | 124 uV | 6.0 uV | 2.8 uV | 2.5 uV |
| 23 | 166 uV | 8.0 uV | 3.5 uV | 3.1 uV |

The cause is the output common mode of the transconductor, which is still rising from power-up during the first measured period. The switched-capacitor common-mode loop settles with a time constant of about 2 us at ss_cold. In sample 11 the output common mode in the dump window was 306 mV at 4 us, 351 mV at 8 us and 356 mV at 12 us, and the folding nodes rose by 17 mV over the same time. The mismatch of the current sources in the transconductor core turns that change of drain voltage into a differential current, which integrates on the hold capacitors like an offset. The 12 us testbench, which takes its slope from 4 to 8 us alone, read 292 uV for sample 11. With the mismatch of the transconductor core switched off, sample 11 read -19 uV. Switching off only the top sources with their cascodes gave 81 uV, and only the bottom sources with the NMOS cascodes and FB1 units gave 68 uV, so both halves take part. Switching off every demodulator, common-mode feedback and sampling switch left it at 128 uV, which rules out the switches.

Note that mm_ok=0 cannot be used as it is to switch mismatch off per device. The kit's agauss with a zero scale draws no number, so every later device in the netlist gets another device's draw. These runs used a copy of the kit's MOS mismatch file in which the draw is always made and then scaled by mm_ok. With every mm_ok at 1, that copy reproduced the kit's result exactly.

Doubling the switched capacitors of the common-mode feedback to 50 fF cut the excess of the first period from about 300 uV to about 25 uV, but sample 11 then settled at -33 uV instead of -11 uV. That change was not adopted, since it makes the static offset worse.

The testbench now leaves out the first two periods. It takes the zero-input slope from 8 to 12 us and applies the +1 mV step at 12 us, so a run is 16 us long again. With it, samples 11, 14 and 23 read -14.6, -5.4 and -12.3 uV at tt and -4.0, 2.5 and 3.1 uV at ff_hot. With the 16 us testbench they had read -13.3, -4.2 and -11.3 uV at tt and -4.1, 2.5 and 3.1 uV at ff_hot, so one period was already enough at those corners.

The 30-sample run at ss_cold with this testbench read |mean| + 3 sigma of 43.5 uV (mean -11.5 uV, sigma 10.7 uV), with every sample between -28.0 and 16.6 uV and samples 11, 14 and 23 at -6.1, 10.6 and 16.6 uV. At tt the 30-sample run read 36.0 uV against 36.9 uV with the 16 us testbench. No circuit was changed.

The same runs showed that the testbench's interpolated output (ngspice's interp option) held wrong values at some instants, up to 83 V on a hold node in a 32 us run, although the error at the three sampled instants was small (127.37 uV against 126.95 uV from accepted points for sample 11). The testbench now reads the three states with measurements at 8, 12 and 16 us on the accepted points. The CI run with both changes read |mean| + 3 sigma of 36.0, 39.7 and 40.0 uV at tt, ss_cold and ff_hot.

The testbench reaches its operating point only through ngspice's transient fallback, so it now compares every storage node over the period before its window and stops without a figure if one has moved: VFB1 and the bias lines by 0.1 mV, VCM, the output common mode and its control node by 1 mV, and the common mode of each pair of hold capacitors by 2 mV. With the window at 8 us the nominal run at ss_cold failed this check, with the output common mode moving 39 mV and VCM 5.3 mV from 4 us to 8 us. The window now starts at 16 us and a run is 28 us long. At ss_cold the nominal run then moved at most 0.18 mV, and in the 30-sample run the largest moves were 0.44 mV for the output common mode and 0.51 mV for a pair of hold capacitors. That run read |mean| + 3 sigma of 18.0 uV (sigma 5.3 uV, samples from -17.4 to +3.8 uV) in about 171 s a sample with six runs on the machine, against 16.4 uV with the window at 8 us in the CI run of b721c71.
