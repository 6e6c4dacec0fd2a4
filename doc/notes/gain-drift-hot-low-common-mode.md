# Gain drift at 85 C with the shunt's low end at 10 mV

With the shunt's low end at 10 mV, as the product and the modulator testbench drive it, the trim bench at tt (`signoff sim signoff/essora.toml trim --corner tt` on the schematic of 3b57579) held code 33 and read a drift of +0.64% at -40 C and -2.68% at 85 C at +20 mV, and +1.01% and -3.56% at -20 mV, past the specification's 2%. With the low end at 50 mV and +20 mV alone the trim bench had read -1.73% at 85 C (CI run of e215a25). The gain at 85 C therefore depends on the input common mode, which it hardly does at 27 C.

## Cause

The gm_drift testbench (`make bench BENCH=gm_drift`) holds the transconductor with its bias and reference at the trim's input points, INN at 10 mV and INP at +30 mV or -10 mV, in both chopper states. It prints Gm, the FB1 unit current and every signal-path device's margin over saturation. The modulator's gain follows Gm over the unit current, and the ratio of that figure to its 27 C value tracks the trim bench (-2.64% and -3.83% at 85 C against -2.68% and -3.56%, +0.89% and +1.04% at -40 C against +0.64% and +1.01%). Runs at tt on the schematic of 049e4ec, with `--at temp=-40,27,85`:

| Figure | -40 C | 27 C | 85 C |
|---|---|---|---|
| pair source with INP at -10 mV (V) | 0.466 | 0.435 | 0.403 |
| folding nodes (V) | 0.288 to 0.296 | 0.280 to 0.289 | 0.284 to 0.293 |
| vcn (V) | 0.602 | 0.549 | 0.514 |
| pair vdss (V) | 0.085 | 0.109 | 0.129 |
| least pair margin (mV) | 84.7 | 37.3 | -19.6 |
| least bottom-source margin (mV) | 155.4 | 105.4 | 68.3 |
| tail and bottom-source current (uA) | 23.7, 28.6 | 30.5, 36.9 | 36.5, 44.2 |
| Gm at 0, 0.02 and 0.15 V common mode (uS) | 69.71, 69.77, 69.89 | 68.38, 68.53, 68.79 | 65.42, 66.37, 67.63 |
| FB1 unit current (uA) | 4.196 | 4.158 | 4.137 |
| Gm over unit current against 27 C, +20 mV and -20 mV (%) | +0.89, +1.04 | 0 | -2.64, -3.83 |

The tails and bottom sources follow the constant-gm core as intended (PTAT), and the vcn stack holds the folding nodes within 10 mV of 0.29 V from -40 C to 85 C, which is what it was designed to do. But the pair's source falls by 0.5 mV/K and its vdss rises by 0.35 mV/K, so with INP near ground the pair leaves saturation at 85 C. Gm then falls with the common mode (3.4% from 0 V to 0.15 V at 85 C, against 0.6% at 27 C), and the -20 mV point, at 0 V of common mode, loses most. Even with the pair saturated (0.15 V), Gm falls 1.7% from 27 C to 85 C, from the slope factor of the pair whose wells sit on VDD, and the FB1 units give back about 0.5%.

The room is small at 85 C. The bottom sources need the folding nodes 0.216 V above ground to saturate, and the pair with INP at -10 mV needs them below 0.274 V, so a flat folding-node level of 0.29 V can serve both only at lower temperatures. Note that the FB1 units' drains are the folding nodes, while the reference's diode drain is held at 0.277 V, so the folding-node level also moves the unit current by about 2.7% per 100 mV.

## Fix tried

The vcn stack was changed in a scratch copy of the transconductor to two NMOS diodes of 1.8 um by 0.5 um in series (near the NMOS cascodes' density, weak inversion), fed by the same 0.5 uA. vcn is then about twice a cascode Vgs, and the folding nodes fall by 0.58 mV/K (0.327, 0.289 and 0.255 V at -40 C, 27 C and 85 C). At 85 C that keeps the pair in saturation, and at 27 C it leaves the folding nodes, the unit current and the pair margin where they were. Wider diodes put the folding nodes lower, and above 1.8 um the drift at 85 C grows again because the bottom sources lose their margin (-1.96% at 2.0 um, -3.26% at 2.4 um). Narrower diodes put them higher, and below 1.6 um the pair's margin at 27 C falls under 30 mV (17 mV at 1.4 um), which raises the common-mode shift at tt. Widths of 0.8 to 2.4 um and nine stacks of a narrow, long diode over a wide one were run on the gm_drift testbench. All runs below are on the schematic, with the 1.8 um stack against the circuit of 049e4ec.

| Figure (testbench) | Corner | Built | Two-diode stack |
|---|---|---|---|
| Gm over unit current at 85 C against 27 C, +20 mV and -20 mV (gm_drift) | tt | -2.64%, -3.83% | -1.44%, -1.62% |
| the same at -40 C (gm_drift) | tt | +0.89%, +1.04% | +0.01%, +0.09% |
| gm_cm_shift_pct (common_mode) | tt / ss_cold / ff_hot | +0.60 / +0.19 / +8.44 | +0.61 / +0.53 / +0.99 |
| gm_cm_shift_pct, tt at -40 C and 85 C (common_mode) | tt | +0.26, +3.38 | +0.47, +1.05 |
| gm_cm_shift_pct at 1.14 V (common_mode) | tt / ff_hot | +0.69 / +12.47 | +0.71 / +1.37 |
| gm_supply_shift_pct (common_mode) | tt / ss_cold / ff_hot | -0.25 / -0.25 / -0.62 | -0.25 / -0.26 / -0.51 |
| margin_low_mv, INP at -20 mV (common_mode) | tt / ss_cold / ff_hot | 24.6 / 32.4 / -56.0 | 24.1 / 30.6 / -16.1 |
| margin_high_mv, INP at +170 mV (common_mode) | tt / ss_cold / ff_hot | 48.2 / 32.4 / 52.2 | 48.2 / 32.4 / -16.4 |
| both margins at 1.14 V (common_mode) | ff_hot | -65.8, 36.7 | -18.3, -18.6 |
| both margins at 85 C (common_mode) | tt | -31.7, 62.2 | 4.6, 25.6 |
| vn_nv (noise) | tt / ss_cold / ff_hot | 37.79 / 35.15 / 41.05 | 37.79 / 35.43 / 39.17 |
| noise_total_nv (noise) | tt / ss_cold / ff_hot | 41.90 / 39.48 / 44.86 | 41.91 / 39.74 / 43.15 |
| vn_nv and noise_total_nv at 85 C (noise) | tt | 42.05, 46.15 | 41.37, 45.53 |
| front_cmfb_pm_deg (stability) | tt / ss_cold / ff_hot | 93.0 / 91.8 / 89.0 | 92.2 / 92.2 / 85.0 |
| hd2_low_db (linearity) | tt / ss_cold / ff_hot | -65.0 / -75.2 / -41.2 | -64.8 / -66.6 / -60.6 |
| hd2_high_db (linearity) | tt / ss_cold / ff_hot | -91.8 / -98.5 / -71.6 | -91.6 / -88.6 / -89.7 |
| hd3_low_db (linearity) | tt / ss_cold / ff_hot | -77.1 / -78.3 / -59.0 | -77.1 / -76.7 / -75.6 |
| hd2_high_db at 1.14 V (linearity) | ff_hot | -68.5 | -85.5 |

The stack brings the drift at 85 C inside the specification's 2% on the block testbench, and it makes the front end far more linear at ff_hot, because the pair keeps its saturation there too. But the folding nodes follow the process as well as the temperature: one Vth of the stack is not cancelled by the cascode, so at ff_hot they sit at 0.206 to 0.225 V and the bottom sources leave saturation by 16 mV. device_margin_high and device_margin_high_supply, which the built circuit meets, would then fail at ff_hot, and the common-mode shift at ss_cold rises from 0.19% to 0.53%. The stack was therefore not committed, and the transconductor is unchanged.

## Proposed fix

At ff_hot no folding-node level serves both devices, because the bottom sources need 0.252 V for 30 mV of margin, and the pair with INP at -20 mV needs 0.203 V or less (common_mode testbench at ff_hot, pair source 0.363 V and vdss about 0.13 V), as the front-end headroom document found. A level that falls with temperature but not with the process would give the drift fix without the ff_hot cost. The stacks tried here show that an NMOS-only stack cannot do that, because each diode that gives the level a negative temperature coefficient also carries one Vth of process shift, and the stacks with a strong-inversion diode, whose process shift is smaller, have a positive coefficient. The proposal is the two-diode stack together with more room for the bottom sources at ff_hot, which the change to the output stack can give if it lowers the bottom sources' current (the top-source current adds to it) or their saturation voltage. Wider bottom sources alone would not fit, because noise_total_nv at ff_hot is 44.86 against its 45. The trim bench has not been run with the stack.
