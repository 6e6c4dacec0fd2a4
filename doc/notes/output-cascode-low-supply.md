# PMOS output cascodes squeezed at ff_hot and 1.14 V

The common_mode testbench with every signal-path device's margin, run at ff_hot with the supply at 1.14 V, read only 4.6 mV over saturation on the PMOS output cascodes (xmkp, xmkn, 20 um by 0.5 um), while the top sources had 78 mV. At ss_cold the split was the other way round, 43 mV on the top sources and 228 mV on the cascodes. The cascode bias diode xmcpdiode sets how the 0.57 V between VDD and the output common mode is shared, and no single diode size gave both corners 30 mV: widening it to 0.6 um moved 36 mV to the cascodes at ff_hot but took 22 mV from the top sources at ss_cold.

The cascodes were doubled to 40 um (weak inversion, lower vdss), which added 14 mV of total room at ff_hot, and the diode was widened to 0.66 um by 5 um to share it. The testbench now reads the least margin with INP at +170 mV as 48.2 / 32.4 / 52.2 mV at tt / ss_cold / ff_hot, and 46.2 and 36.7 mV at tt and ff_hot with a 1.14 V supply. The window for the diode is narrow (0.64 um gave 31 mV at ff_hot, 0.68 um gave 29 mV at ss_cold), because the top sources keep 0.3 V of overdrive for their noise.
