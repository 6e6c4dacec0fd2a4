# OTA offset reaching the input through the first integrator's leak

The offset row reads 14.1, 18.0 and 52.6 uV at tt, ss_cold and ff_hot on the offset testbench, which holds the second integrator's virtual grounds with an ideal source, so the OTA has no offset there. On the whole macro the OTA's offset does reach the input, and its mismatch alone takes the row past its 60 uV at ff_hot.

## Runs

Two sets of development runs on the schematic, made outside CI at code 32, 0 V input common mode and zero shunt voltage, measured the path. Their decks are not committed, and they were not repeated for this note.

The first ran the whole macro as the top level wires it, with the loop closed, VREF at 0.5 V through 10 kohm, the phases through 200 ohm with 1 ns edges, the shunt leads through 10 ohm with 1 pF each, and BS into a standard inverter and 10 fF. A DC source of +5 mV and then -5 mV was placed in series with the OTA's positive input. The second ran the OTA core alone with its bias in unity DC feedback, its output common mode held at VCM, over 30 mismatch samples.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| input offset per volt of OTA offset, whole macro | 0.0138 | 0.0114 | 0.0190 |
| OTA input offset, sigma of 30 samples (mV) | 1.39 | 1.43 | 1.38 |
| OTA share of the input offset, 3 sigma (uV) | 58 | 49 | 79 |
| front end's own share, offset testbench (uV) | 14.1 | 18.0 | 52.6 |

At ff_hot the whole macro read +72 uV with +5 mV and -118 uV with -5 mV. Independent sources add in power, so the OTA's share alone is a lower bound for the row's 3 sigma. At ff_hot it is past the limit before the front end's share is added, and at tt and ss_cold no margin is left.

## Cause

For its charge to balance, the second integrator needs a DC level on the hold capacitors that cancels the OTA's offset. The first integrator leaks in proportion to its state, through C_S sampling the hold capacitors and through the transconductor's output conductance, about 0.9% a cycle at tt and 1.5% at ff_hot. The leak turns that level into input-referred charge. The offset testbench cannot see this path, and the offset_macro development testbench, which contains the OTA, has not been run with mismatch.

## Fix

Not mended. The share falls with the OTA's offset and with the first integrator's leak, so a larger OTA input pair, an OTA whose offset is sampled out, or a smaller C_S against C_H would each lower it. None of them has been tried. The README's results table gives the offset row as not met, and signoff/pending lists the ideal virtual grounds under bench-stand-ins with this path.
