# Linear front end over the common-mode range: four attempts

In the product's drive the shunt's low end (INN) is fixed and INP carries the signal, so the transconductor's common mode moves by half the signal. The built transconductor then reads HD2 of -65.0 dB at tt with INN at 10 mV (linearity testbench, -6 dBFS on INP), because its Gm rises with the common mode. Four redesigns were tried on this tree with the common_mode testbench (`make bench BENCH=common_mode CORNER=...`), each at the corners' own supply. Their netlists are described here and were not committed.

| Attempt | Change | gm_cm_shift_pct tt / ss_cold / ff_hot | Least device margin | Input noise, tt |
|---|---|---|---|---|
| built | pair 576/0.5 with wells on VDD, 30 uA tails 30/4 | +0.60 / +0.19 / +8.38 | pair -56 mV at ff_hot | 37.4 nV/rtHz |
| 1 | pair 14/1 in moderate inversion with wells on the sources, tails 60/4 at 0.2 V overdrive with 60/0.5 cascodes, folding nodes lowered to 0.22 V | +1.34 (tt) | 44 mV at tt | not run |
| 2 | PMOS followers 96/1 at 16 uA with wells on their sources, pair 576/1 with wells on the sources, cascoded tails as in 1 | +0.87 / +18.4 / +0.54 | tail cascode -142 mV at ss_cold | not run |
| 3 | followers 192/1 at 8 uA, pair 576/1 with wells on the sources, uncascoded 60/16 tails (15 uA) | +0.25 / +1.69 / +0.57 | tail -18 mV at ss_cold, bottom source 13 mV at ff_hot | 41.5 nV/rtHz |
| 4 | as 1, with the NMOS cascode gates on the midpoint of R_DEG so that the folding nodes follow the pair sources | +2.66 / +1.46 / +17.5 | pair -110 mV at ff_hot | not run |

## Causes

Attempt 1 keeps the pair's source high enough without a level shift, but a pair in moderate inversion has 2/gm of about 8 kohm against R_DEG of 10 kohm, so any change of its gm reaches Gm almost halfway. An operating-point run at tt showed the source differential following the input by 0.5551 at 0 V and 0.5602 at 0.15 V of common mode, while the pair's own gm moved by only 0.7%, so the pair's drain-source dependence is larger than its gm alone shows.

Attempt 2 removes most of the pair's share. At tt the follower gain moved by +0.17% and the pair's source following by +0.13% from 0 V to 0.15 V, and the rest came from the tail cascode leaving saturation at the high end. At ss_cold the follower and the pair together lift the pair source to 1.02 V with INP at +170 mV, which leaves 0.12 V for the cascoded tails.

Attempt 4 holds the pair's drain-source voltage against the common mode instead. The folding nodes followed the pair sources by only 0.7, because the cascodes' own Vgs rises with their source, and the cascode Vgs of 0.2 to 0.35 V left the pair in triode at ff_hot. Gm also fell to 38 to 50 uS, which would cost more noise than the noise row has left.

Attempt 3 drops the tail cascode for long tails, which met the common-mode limit at tt (+0.25%) but not at ss_cold, where the tails leave saturation, and it raised the input noise by 4 nV/rtHz through the followers.

## Fix

No attempt met every corner, and every attempt with a moderate-inversion pair lowered Gm by a quarter or more, which the noise row cannot afford, so the built transconductor was kept and the new rows stay open in signoff/pending with the built figures. The stack budget in the front-end headroom document shows why: at 1.14 V a level shift that lifts the pair enough at ff_hot costs twice its corner spread at ss_cold. A level shift whose value is held across corners by a replica loop, rather than one that rides on a device's Vsg, is the direction left to try.
