# Input noise over its limit with fast devices and high-resistance passives

The noise testbench reads 45.4 nV/rtHz of input noise at ff devices, 1.26 V and 85 C with the resistors, capacitors and HBT at wcs, against the limit of 45 and the 41.0 of ff_hot, where the passives are at bcs. Added in power to the FB1 DAC noise (19.3 nV/rtHz) it reads 49.4 nV/rtHz against the same limit. At ff devices, 1.14 V and 85 C with bcs passives the input noise is 41.9 and the sum 45.6 nV/rtHz, against 44.9 at ff_hot.

Two causes add up. The degeneration of the transconductor is four rppd units (R_DEG of about 10 kohm), and Gm follows 1/R_DEG. The common_mode testbench reads Gm = 58.9 uS with wcs passives against 69.2 uS at ff_hot, so every device behind the pair refers 15% more noise to the input, and the degeneration's own thermal noise rises with R_DEG. At typical devices the same step from bcs to wcs moves the input noise from 35.5 to 40.0 nV/rtHz. The worse end is the 0 V common mode in both cases (45.4 against 44.0 nV/rtHz at 0.15 V), where the input pair is out of saturation at fast and hot corners, so its Gm and the noise gain of the stages behind it suffer more at 1.14 V. That part is the open headroom fault of the input pair (note on the input pair at ff_hot).

No fix was made. Lowering R_DEG raises Gm and the loop's coefficients with it, and moves the FB1 DAC and the trim, and the headroom at 0 V common mode waits for the transconductor's redesign. The runs are listed in the crossed-corner table.
