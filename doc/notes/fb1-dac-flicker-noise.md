# Low-frequency noise of the FB1 DAC

The FB1 units are steered by D xor PH2 and demodulated with the signal, so their low-frequency noise is not chopped. It reaches the signal band multiplied by the bit density, so it matters most at full scale. The figure used here is the input-referred density at 1 kHz and a bit density of 0.8:

dac_noise_nv = 0.8 x V_DAC x (noise density of the FB1 current at 1 kHz) / (its DC value), with V_DAC = 50 mV.

It is an estimate from .noise. The second part of the noise testbench runs a copy of the bias block and the reference with both units tied to one node held at 0.25 V, as inside the RZ window, and prints dac_noise_nv and the DC current it divides by (dac_current_ua). A run that finds no operating point or no density prints no figure.

## Cause

With 2 um by 2 um units and diode, the first run of this part read 57.8 nV/rtHz at tt, once the units alone had been enlarged. The units were not the main source. The .noise contributions at tt were the reference amplifier's 1 um by 2 um PMOS loads (28 nV each), the PMOS mirror xmpm and the pass device xmpp (26 and 24 nV), the 2 um by 4 um input pair (13 nV each) and the FB1 diode (9 nV). The pass device's noise reaches the FB1 current in full, because the loop holds the pass device's current and moves the mirror gate to do it.

Note that the units and the diode cannot go into weak inversion for flicker alone. In the PSP model, a wide unit gains gm/I as fast as it gains area, so at a W/L of 4 the relative noise falls mostly with length. Their thermal noise and the gate-current noise of the large devices are a large part of what remains.

## Fix

The units, their diode and the reference's mirror and amplifier were enlarged as below. The design first stayed out of the circuits, because its 140 pF on VFB1 and the larger mirror gates slowed the reference's start-up to 9 to 12 us and every modulator and trim run would have needed twice the settling (see the note on the modulator testbench and the FB1 gate). It went in once the reference had a start-up kick.

| Device | Before | After | Reason |
|---|---|---|---|
| FB1 units xmfa, xmfb | 2 um / 2 um | 140 um / 35 um, 4 fingers | vdss 0.156 V at ff_hot, 5.2 nV each at tt |
| FB1 diode | one unit | two units, xmnfa and xmnfb | its noise reaches both units together |
| diode cascode xmnfc | 8 um / 1 um | 16 um / 1 um | twice the current at the same density |
| shifter xmnl and sink xmns | none | 1 um / 8 um, 35 um / 35 um | keep the cascode saturated with a low unit gate |
| mirror xmpm | 13.6 um / 8 um | 46.2 um / 32 um, 8 fingers | 0.85 of I_REF per unit, times 2, times 9/8 |
| pass device xmpp | 16 um / 8 um | 24 um / 32 um | lower gm/I and more area |
| xmpr | 4 um / 8 um | 6 um / 32 um | one xmpp finger |
| amplifier input pair | 2 um / 4 um | 10 um / 10 um | flicker voltage against the 0.5 V reference |
| amplifier loads | 1 um / 2 um | 4 um / 12 um | lower gm and more area |

The units now sit at VFB1 = 0.12 V (ff_hot) to 0.23 V (ss_cold), below the folding-node level. A cascode replica whose drain is VFB1 would leave triode there, as in the earlier note on the replica cascode. The cascode drain fbx is therefore held one NMOS diode drop (xmnl, 0.4 to 0.5 V) above VFB1, and that current returns to ground through xmns, an eighth of the diode pair tied as a plain diode. The diode pair keeps its drains at the replica level of about 0.275 V, and only xmns sees the wrong drain voltage, which reaches the FB1 current in the ratio 1 to 9. At tt a unit at 0.25 V carries 4.13 uA against 4.16 uA in each diode. The gate capacitance of the units holds VFB1, so the 1 pF capacitor on it was removed. The local loop through xmnl is a passive one-port and needs no compensation.

The mirror ratio is set by the width of xmpm alone. To change the unit current, scale its width.

## Results

All figures are from the schematic, with `make bench BENCH=... CORNER=...` while the design was made, before the start-up kick unless a row says otherwise.

| Figure | Testbench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dac_noise_nv (nV/rtHz), with the kick | noise | 18.1 | 18.0 | 18.1 |
| noise_total_nv (nV/rtHz), with the kick | noise | 41.9 | 39.5 | 44.9 |
| FB1 current, both units (uA) | noise | 8.27 | 7.57 | 9.11 |
| reference_pm_deg, worst of codes 0, 32, 63 (deg) | stability | 67.3 | 63.6 (64.6 with the kick) | 69.1 |
| settle_us after a 1 us ramp, without the kick (us) | startup | 8.95 | 12.3 | 6.2 |
| vref_buffer_pm_deg (deg) | stability | 82.5 | 83.3 | 81.6 |
| unit_margin_low_mv (mV) | common_mode | | | 116 |

The noise contributions at tt, as densities at the input:

| Device | nV/rtHz |
|---|---|
| pass device xmpp | 9.1 |
| mirror xmpm | 7.1 |
| each FB1 unit | 5.2 |
| each diode unit | 4.6 |
| each amplifier load | 4.0 to 4.3 |
| each amplifier input | 4.1 |
| xmng, xmns | 2.4 |
| Total | 18.1 |

The common_mode testbench reads the unit margin with the present transconductor, whose folding nodes sit near 0.27 V at ff_hot. With the unit's vdss of 0.156 V at ff_hot, a drain at 0.20 V less the 5 mV switch drop leaves 39 mV. The mirror carries 5.2 uA more than before at tt, so the macro's supply current rises by that much.

The larger gate area on the mirror gate lowered the reference loop's unity-gain frequency from about 0.9 MHz to about 0.2 MHz, and the margin went from 72 to 75 degrees to 64 to 69 degrees, with the larger amplifier devices adding poles of their own. The mirror gates now set most of the dominant pole, so the compensation capacitor adds only about 9 degrees (55.8 degrees without it at ss_cold).

The offset testbench first read about +20 uV more with these units at tt, and 34 to 56 uV at ss_cold. That was the hold capacitors' leak read at the state that start-up left behind, not the units (see the note on the offset testbench's state leak). With the leak removed the testbench reads -2.3 uV at tt with no mismatch, against -2.2 uV with the 2 um units, and its stand-in diode is now two units, as in the reference. In the first runs of this design, with 16 cycles of settling on the modulator testbench of that time, the modulator at tt read a gain error of +1.40% at +20 mV and +2.07% at -20 mV (was -1.22% and -1.46%) and drew 126.4 uA. With the start-up kick, 8 cycles and a low end of 10 mV, the CI run of b721c71 read -0.56% and -0.76% and 127.0 uA.
