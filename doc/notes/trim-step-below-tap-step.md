# Trim step smaller than the R_REF step

The reference's taps move I_REF by 0.495% per code at tt, but the trim runs move the gain at +20 mV by less. The first release read 0.39% per code from code 32 to 34 and 0.43% from 32 to 40, and the CI run of b721c71, with the present 140 um by 35 um FB1 units, read 0.447% from 32 to 40. The first trim procedure assumed 0.5% per code, chose code 34 from -1.22% at code 32 and left -0.45%, just inside the trimmed limit.

## Cause

The fb1_code testbench (`make bench BENCH=fb1_code CORNER=tt`) holds the reference with its bias block and the two FB1 units alone, with the unit drains at 0.25 V as the front end's common-mode loop holds the folding nodes, and steps the code from 24 to 32 to 40. Its figures a code, relative to code 32:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_REF (iref_step_pct) | 0.495% | 0.495% | 0.494% |
| FB1 diode (diode_step_pct) | 0.498% | 0.499% | 0.493% |
| FB1 unit (unit_step_pct) | 0.467% | 0.462% | 0.466% |
| replica drain level (replica_step_mv) | -1.21 mV | -1.21 mV | -1.21 mV |
| unit current for 100 mV of drain (unit_drain_pct_per_100mv) | 2.74% | 3.21% | 2.41% |

The diode follows I_REF. The units do not quite follow the diode, because the diode's drain is held at I_REF/4 times R_F, which falls with I_REF by 1.2 mV a code, while the units' drains stay where the front end holds them. At 0.25 V the long units still move 2.4% to 3.2% for 100 mV of drain, so they lose 0.03% a code against the diode, which is 6% of the step. In the first release's offset testbench (tt, mismatch sample 1, with the 2 um units of that tree) the front end's FB1 charge followed the unit current to 97%, which accounts for most of the rest (0.467% times 0.97 is 0.453%). That factor has not been measured again with the present units.

The effect is a fixed fraction of the step at every corner, not a nonlinearity that the trim has to chase, so the replica level was left as it is. Making it independent of the code would take a separate current for R_F, whose temperature coefficient would then move the drift. The model takes the unit's step from this testbench and the front end's share from its own block run.

## Fix

The trim measures the step on the part. Its first stage adds a run at +20 mV and code 40 beside the two runs at code 32, and the code is interpolated from the two plus points. The CI run of b721c71 chose code 33 and read a residual of +0.19%.
