# Front-end headroom

The transconductor must stay linear while the shunt's high end (INP) moves from -20 mV to +170 mV and the supply sits at 1.14 V. This page stacks the devices from VDD down at the two ends of that range and shows where each candidate front end runs out of room. You can reproduce the single-device figures with `python3 scripts/device_points.py`, which biases each device alone at its design current and 1.14 V at the three corners. The in-circuit figures come from the common_mode testbench (`make bench BENCH=common_mode CORNER=...`), which prints each device's drain-source voltage over its saturation voltage (the PSP model's vdss).

## Device figures

Single devices at their design current (scripts/device_points.py, run on this tree):

| Device | Current | Vsg or Vgs, ss_cold / tt / ff_hot (V) | vdss, ss_cold / tt / ff_hot (V) |
|---|---|---|---|
| pair 576/0.5, wells on VDD | 30 uA | 0.510 / 0.431 / 0.349 | 0.085 / 0.108 / 0.129 |
| pair 576/0.5, wells on the sources | 30 uA | 0.412 / 0.317 / 0.216 | 0.084 / 0.108 / 0.128 |
| pair 14/1, wells on the sources | 30 uA | 0.623 / 0.570 / 0.502 | 0.182 / 0.213 / 0.235 |
| follower 96/1, well on the source | 16 uA | 0.460 / 0.379 / 0.291 | 0.096 / 0.119 / 0.139 |
| tail 30/4 | 30 uA | 0.754 / 0.720 / 0.672 | 0.236 / 0.276 / 0.305 |
| bottom source 37/4 | 37 uA | 0.426 / 0.365 / 0.306 | 0.141 / 0.173 / 0.203 |
| FB1 unit 2/2 | 4.2 uA | 0.441 / 0.381 / 0.323 | 0.142 / 0.175 / 0.205 |

Every Vsg of sg13_lv_pmos spreads by about 0.19 V from ss_cold to ff_hot in weak inversion, and by about 0.12 V in moderate inversion. Note that the kit's PMOS model has a width bin near 20 um per finger, above which the threshold is about 0.25 V higher, so every PMOS here is drawn in fingers of 10 um or less.

## Stack at 1.14 V

Each device needs its vdss plus 30 mV. From VDD down the stack is the tail (and its cascode, if any), the pair source X = V(INP) + the level shift + Vsg of the pair, the pair, and the folding node, which must sit above both the bottom source and an FB1 unit with its steering switch (about 5 mV).

The folding node therefore needs at least 0.24 V at ff_hot (the unit's 0.205 V, its switch and 30 mV) and 0.18 V at ss_cold, with today's bottom sources and units. Wider devices lower this only slowly, because vdss in weak inversion does not fall below about 4 UT (0.12 V at 85 C). The figures above are for the 2/2 units of this budget's first run. The FB1 units in the circuits are now 140/35 in four fingers, with vdss 0.156 V at ff_hot (design note on the FB1 DAC's low-frequency noise), so the bottom source's 0.203 V sets the floor, and it moves by less than 5 mV.

### INP at -20 mV, ff, 85 C, 1.14 V

| Front end | X (V) | needed for the pair (V) | result |
|---|---|---|---|
| pair 576/0.5 with wells on VDD (built) | 0.33 | 0.24 + 0.13 + 0.03 = 0.40 | 70 mV short (common_mode bench at ff_hot: pair margin -56 mV) |
| same pair, wells on the sources | 0.20 | 0.40 | 200 mV short |
| pair 14/1 in moderate inversion, wells on the sources | 0.48 | 0.24 + 0.235 + 0.03 = 0.51 | 25 mV short |
| follower 96/1 and pair 576/0.5, wells on the sources | 0.49 | 0.40 | 90 mV over |

### INP at +170 mV, ss, -40 C, 1.14 V

| Front end | X (V) | room above X (V) | needed by the tails (V) | result |
|---|---|---|---|---|
| pair 576/0.5 with wells on VDD (built) | 0.68 | 0.46 | 0.27 (tail alone) | fits, no room for a cascode |
| pair 14/1, wells on the sources | 0.79 | 0.35 | about 0.26 (tail at 0.2 V overdrive and a weak-inversion cascode) | fits |
| follower 96/1 and pair 576/0.5, wells on the sources | 1.04 | 0.10 | 0.12 (one weak-inversion tail), 0.26 (cascoded) | does not fit, even uncascoded |

The level shift that the follower buys at ff_hot is lost twice at ss_cold, because the follower and the pair each add their own 0.19 V of spread. Followers and cascoded tails do not fit together at 1.14 V, and followers alone leave no room for any tail at ss_cold with INP at +170 mV.

## What linearity needs

Gm must move by less than about 1.1% per volt of common mode for HD2 below -85 dB at -6 dBFS. Every term that changes with the pair source X enters: the slope factor of a pair whose wells sit on VDD (about 4% per volt), the output conductance of uncascoded tails (about 7% per volt with 4 um tails at 30 uA), and the pair's own gm when its drain-source voltage is within about 150 mV of vdss. The attempts recorded in the design note on the linear front end show each of these terms on transistors.

A stack that fits on headroom alone does exist. A 10/1 pair with wells on the sources, cascoded tails, 74/4 bottom sources (vdss 0.172 V at ff_hot) and the 140/35 FB1 units keeps 35 mV over saturation at ff_hot with INP at -20 mV and leaves 0.31 V for the tails at ss_cold. Its 2/gm of about 10 kohm equals R_DEG, which halves Gm's share of the linear resistor and raises the noise of every current source referred to the input, and the wider bottom sources add 29% to their own gm. The limit of the front end at 1.14 V is therefore noise and linearity together, not headroom alone.
