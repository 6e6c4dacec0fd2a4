# NMOS output cascodes leave saturation at full scale

The modulator testbench now prints the least margin over saturation of the transconductor's output stack over its measured window (drain-source voltage over the PSP model's vdss, both sides). Its first full-scale runs, with +40 mV and -40 mV across the shunt and the shunt's low end at 20 mV, were made on the schematic of commit d485b2a with `make modulator-full-scale` and `make modulator-full-scale-ff`. Every run finished and tracked its input. The least margins were all on the NMOS cascodes (xmnp, xmnn).

| Corner, supply | Shunt | Top sources (mV) | PMOS cascodes (mV) | NMOS cascodes (mV) | NMOS cascodes below saturation |
|---|---|---|---|---|---|
| tt, 1.2 V | -40 mV | 32.2 | 119.8 | -47.8 | 2.3% of the window |
| tt, 1.2 V | +40 mV | 32.2 | 120.6 | -48.4 | 3.5% of the window |
| ff_hot, 1.14 V | -40 mV | 46.5 | 11.1 | -103.3 | 34% of the window |
| ff_hot, 1.14 V | +40 mV | 46.5 | 6.9 | -117.1 | 36% of the window |

The fraction below saturation was read from the saved margins of each run. The cascode on OUTP is lowest in PH2 and the one on OUTN in PH1, and both reach their least just before DU, at the end of each integration half. At tt that is a dip of a few tens of nanoseconds. At ff_hot and 1.14 V the cascode stays below saturation for most of the second half of each integration, and at the same instants the PMOS cascode of the other side, whose output is then high, comes within 7 mV of saturation, so the output window at full swing is too narrow at that corner. The common_mode testbench reads 145 to 202 mV on the NMOS cascodes at the three corners and at 1.14 V, because it holds both outputs at VCM and so never sees the hold swing (0.245 to 0.268 V differential in these runs).

The gain error at ff_hot and 1.14 V was -10.20% at -40 mV and -4.40% at +40 mV, against -0.56% and -0.45% at tt. The pair's own loss of saturation with INP at -20 mV (design note on the input pair at ff_hot) accounts for part of the asymmetry. How much the cascodes add has not been separated.

This was not mended here. The output stack and the loop capacitors are being changed, and the figures above are the reference for that change.
