# Startup testbench passed a circuit that sat still in a wrong state

The startup testbench took the settling time against each current's own final value and clamped it at zero, and it held no final current to its design value. A bias or reference that never started, and so never moved, would have read 0 us and passed. A run with the bias core held dead (a deliberate test patch on a copy that ties the mirror gate pg to VDD through 100 ohm, startup testbench at tt with the 1 us ramp) read 39.8 us and failed only because other nodes still drifted.

The testbench now prints the final state and rows of the project's own hold it, at both ramps of the start-up row. The same dead-core run now fails on six of them as well:

| Figure | Design value and range | Normal run (tt, 1 us ramp) | Dead core |
|---|---|---|---|
| icore_ua, the xmp2 branch | 1 uA, 0.6 to 1.6 uA | 1.008 | 0.0006 |
| line_error_pct, five 2 uA lines against twice the core | within 10% | 1.36 | 103.6 |
| iref_ua at code 32 | 4.85 uA, 3.9 to 5.8 uA | 4.834 | 0.0024 |
| unit_ratio, FB1 unit over I_REF | 0.85, 0.825 to 0.875 | 0.853 | 16.3 |
| startup_kick_na, start-up device | at most 100 nA | 0.039 | 5569 |
| startup_sense_ua, sense leaker | at most 0.1 uA | 0.028 | 0.001 |
| fb2_v, FB2 level | 0.5 V, 0.49 to 0.51 V | 0.5022 | 0.2826 |

The core current is PTAT over a resistor, so its range spans 0.70 uA at ss_cold and 1.35 uA at ff_hot, and I_REF follows the rppd corners (4.45 uA at ss_cold, 5.29 uA at ff_hot), all from startup testbench runs with the 1 us ramp.

## Longer steps in the 1 ms ramp

To shorten CI, the 1 ms ramp was run with a step limit of a thousandth of the ramp and a time point forced every 20 ns after it, which took 57 s instead of 268 s at tt. In the CI run of e215a25 the run at ss_cold stopped at 0.68 ms with a timestep too small on the node vref, inside the ramp, so the bias_startup row and every row above had no figure there. The testbench is back at the 20 ns step limit through the whole run. The startup testbench at tt, ss_cold and ff_hot with both ramps then met every row (settle_us at most 4.71 us, unit ratio 0.849 to 0.859, line error at most 1.65%), with `signoff sim signoff/essora.toml startup --corner tt,ss_cold,ff_hot`.
