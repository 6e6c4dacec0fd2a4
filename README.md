# Essora

Essora is a current-sense delta-sigma modulator hard macro on IHP SG13G2 (sg13_lv devices, 1.14 to 1.26 V, -40 to 85 C) for the fuel gauge of a battery power-management chip. It takes the voltage of a low-side shunt, up to +-40 mV at an input common mode of 0 to 0.15 V, and gives a one-bit second-order bitstream at 1 MHz. A sinc3 decimator by 64 will give 19-bit words at 15.625 kHz. The ideal bitstream mean is V_IN/V_DAC with V_DAC = 50 mV at VREF = 0.5 V, and a 6-bit trim from pins sets the gain.

The modulator is a down-converting feedback delta-sigma. The input is chopped at the clock, a degenerated PMOS transconductor turns it into current, and a two-path passive demodulator puts that current on two cap_cmim hold capacitors, which together are the first integrator. The first feedback DAC (FB1) is a slice of the transconductor's folded-cascode bottom sources, so in-band signal current cancels at the transconductor's output and every offset and flicker source ahead of the demodulator is chopped away. The technique follows the down-converting delta-sigma receivers of K. Yamamoto and A. Chan Carusone (Reconfigurable receivers for next-generation wireless applications).

## Block diagram

```
 shunt - wiring - INP/INN -> chopper -> PMOS pair, split tails, R_DEG -> folded cascode -+- DA -> C_HA -+  EQ joins A to B
                              (PH1 straight,                           bottom sources  +- DB -> C_HB -+  (same orientation)
                               PH2 crossed)                            incl. FB1 units +- DU dump     +-> SC integrator -> StrongARM -> latch -> D flip-flop -> BS
                                                                            ^                              (FB2, SC CMFB)            |
 VREF -> reference loop, R_REF with 6-bit tap -> FB1 mirror ---------------+<---- steering logic (D xor PH2, RZ) <------------------+
      +-> follower -> FB2 level (C_R of the SC integrator)              interlocked switch drivers, dump latch (DA, DB, DU)
 constant-gm core with start-up -> tail, cascode and OTA bias lines, VCM
```

## Results

All figures are on the schematic, because no layout is drawn yet. They come from the CI run of commit e215a25 on a clean clone (`.ci/run`, 8 cores, 66.5 minutes), which ended in SIGNOFF FAIL on one run: the startup testbench's 1 ms ramp at ss_cold stopped with a timestep too small. That testbench was mended in the next commit, and the startup figures below come from its run at the three corners after the mend (`signoff sim signoff/essora.toml startup --corner tt,ss_cold,ff_hot`). The whole CI has not been run on that commit. The two trim rows come from one run of the trim procedure with the shunt's low end at 10 mV and both signs held (`signoff sim signoff/essora.toml trim --corner tt` on commit 3b57579, whose circuits are those of e215a25). signoff/pending lists every row that is not met and why.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Input noise at 1 kHz, .noise estimate, worst of 0 V and 0.15 V common mode (nV/rtHz) | at most 45 | 37.8 | 35.1 | 41.0 | met |
| Offset at 0 V common mode, \|mean\| + 3 sigma of 30 samples, testbench with stand-ins (uV) | at most 60 | 14.1 | 18.0 | 52.6 | not met: fails at ff_hot once the OTA's own mismatch is included, which this testbench's ideal virtual grounds leave out |
| Untrimmed gain error at +20 mV (%) | within 15 | -0.56 | -0.94 | -4.97 | met |
| Tracking at +20 mV and -20 mV, tt (%) | within 15 | -0.56 and -0.76 | | | met |
| Trimmed gain residual, worse of +20 mV and -20 mV, tt, shunt low end at 10 mV (%) | within 0.5 | -0.36 (code 33; +0.03 at +20 mV) | | | met |
| Gain drift, -40 C and 85 C with the 27 C code, +20 mV and -20 mV, low end at 10 mV (%) | within 2 | +0.64 and -2.68 at +20 mV, +1.01 and -3.56 at -20 mV | | | not met |
| Supply current at +20 mV, tt (uA) | at most 180 | 127.0 | | | met |
| Phase margin, second integrator, differential (deg) | at least 60 | 80.9 | 79.1 | 77.8 | met |
| Phase margin, second integrator, common mode (deg) | at least 60 | 81.6 | 84.5 | 81.6 | met |
| Phase margin, transconductor common mode (deg) | at least 60 | 93.0 | 91.8 | 89.0 | met |
| Phase margin, reference loop, worst of codes 0, 32, 63 (deg) | at least 60 | 67.9 | 64.3 | 69.7 | met |
| Phase margin, FB2 follower (deg), project row | at least 60 | 82.5 | 83.3 | 81.6 | met |
| Bias, reference and FB1 unit settling after a 1 us ramp (us) | at most 20 | 3.18 | 4.71 | 3.40 | met |
| Final state after start-up at both ramps: core current (uA), worst bias line against twice the core (%), unit over I_REF, project rows | 0.6 to 1.6, within 10, 0.825 to 0.875 | 1.01, +1.36, 0.853 | 0.70, +1.18, 0.849 | 1.35, +1.65, 0.859 | met |
| FB1 DAC noise at full scale, 1 kHz, .noise estimate (nV/rtHz), project row | at most 20 | 18.1 | 18.0 | 18.1 | met |
| Input noise and FB1 DAC noise at full scale (nV/rtHz), project row | at most 45 | 41.9 | 39.5 | 44.9 | met |
| Gm shift from 0 to 0.15 V common mode (%), project row | within 0.25 | +0.60 | +0.19 | +8.44 | not met |
| Gm shift for 60 mV of supply (%), project row | within 0.25 | -0.251 | -0.246 | -0.618 | not met at tt and ff_hot |
| Least device margin, INP at -20 mV (mV), project row | at least 30 | 24.6 | 32.4 | -56.0 | not met at tt and ff_hot |
| Least device margin, INP at +170 mV (mV), project row | at least 30 | 48.2 | 32.4 | 52.2 | met |
| Both margins at 1.14 V, INP at -20 mV and +170 mV (mV), project rows | at least 30 | 18.9, 46.2 | 32.4, 32.4 | -65.8, 36.7 | INP at -20 mV not met at tt and ff_hot |
| HD2, INN at 10 mV and at 140 mV (dB), project rows | at most -85 | -65.0, -91.8 | -75.2, -98.5 | -41.2, -71.6 | not met but at tt and ss_cold with INN at 140 mV |
| HD2 at 1.14 V, INN at 10 mV and 140 mV (dB), project rows | at most -85 | -63.3, -89.4 | -75.2, -98.5 | -37.3, -68.5 | not met but at tt and ss_cold with INN at 140 mV |
| HD3, INN at 10 mV and at 140 mV (dB), project rows | at most -85 | -77.1, -82.3 | -78.3, -79.4 | -59.0, -82.1 | not met |
| Path charge change with DU 1 ns early or late, settled front end (%), project row | within 0.1 | +0.0060 | +0.0083 | +0.0043 | met |
| VREF pin drop from a 1 Mohm source (mV), project row | at most 0.1 | 0.012 | 0.004 | 0.062 | met |
| SNDR, model (dB) | at least 76 | | | | model not built |
| Model against transistors (%) | within 1 | | | | model not built |

The trim and drift runs put the shunt's low end at 10 mV, as the product and the modulator testbench do, and hold the code at -20 mV as well as at +20 mV. The untrimmed gain error was -0.66% there, the offset 20.0 uV and the step 0.447% a code. The drift at 85 C misses the 2% limit at both signs, most at -20 mV, where the common mode is 0 V, because the input pair leaves saturation when hot with INP near ground (design note on the gain drift at 85 C), and gain_drift stands in signoff/pending. The CI run of e215a25, with the low end at 50 mV and +20 mV alone, had read a residual of +0.19% and a drift of +0.72% and -1.73%. The offset figures are lower than the first release's (36.0, 39.7 and 40.0 uV), because the offset testbench now removes the hold capacitors' leak, which had made the start-up state read as offset (design note on the offset testbench's state leak). Its window now starts at 16 us, after the front end has settled in every sample, which moved ss_cold from 16.4 to 18.0 uV. The large FB1 units raised the offset at ff_hot from 42.5 to 52.6 uV and the VREF drop at ff_hot from 0.020 to 0.062 mV, both against the CI run of 88f6026, and the sum of the input and DAC noise at ff_hot is 44.9 nV/rtHz against its 45, so these three rows have little margin left.

### Full scale

`make modulator-full-scale` and `make modulator-full-scale-ff` run the modulator testbench at +40 mV and -40 mV across the shunt with its low end at 20 mV, so that -40 mV puts INP at -20 mV. The runs below were made on the schematic of commit d485b2a, before the change of the output stack and the loop capacitors. Every run finished and tracked its input, but the NMOS output cascodes left saturation in all four, for 2 to 4% of the window at tt and about a third of it at ff_hot with 1.14 V (design note on the NMOS output cascodes at full scale).

| Corner, supply | Shunt | Gain error (%) | Hold swing (V) | OTA swing (V) | Least stack margin (mV) | Supply current (uA) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | -40 mV | -0.56 | 0.249 | 0.239 | -47.8, NMOS cascodes | 127.0 |
| tt, 1.2 V, 27 C | +40 mV | -0.45 | 0.249 | 0.253 | -48.4, NMOS cascodes | 127.0 |
| ff_hot, 1.14 V, 85 C | -40 mV | -10.20 | 0.245 | 0.211 | -103.3, NMOS cascodes | 164.7 |
| ff_hot, 1.14 V, 85 C | +40 mV | -4.40 | 0.268 | 0.251 | -117.1, NMOS cascodes | 164.7 |

The least margins of the other groups were 32.2 mV (top sources) and 119.8 mV (PMOS cascodes) at tt, and 46.5 mV and 6.9 mV at ff_hot with 1.14 V.

## Quick start

On a machine with the tools below, from a clone of this repository:

| Command | What it does |
|---|---|
| `make modulator` | runs the whole modulator on transistors at the typical corner, at +20 mV and -20 mV, and prints the balanced mean, the gain error, the supply current, the peak swings and the least output-stack margin; it fails when a run stops or the loop does not track |
| `make test` | installs the Python packages and runs the unit tests and the loop model's bounds |
| `make modulator-full-scale` | runs the whole modulator at typical at +40 mV and -40 mV across the shunt with the shunt's low end at 20 mV, so that INP sits at -20 mV at -40 mV, and prints the gain error, the peak swings and the least output-stack margin |
| `make modulator-full-scale-ff` | the same at ff_hot with a 1.14 V supply, where the front end has the least headroom |

`.ci/run` runs `make test`, then `signoff run` on every configuration in signoff/, and prints signoff/pending. `make bench BENCH=noise CORNER=ss_cold` runs one bench at one corner, `make trim` runs the trim procedure, `make crossed` runs each block's shortest bench at the crossed corners (about 70 runs, three at a time, a few hours on this machine), and `make signoff` runs the whole sign-off.

`make modulator` runs the modulator testbench under the bench name modulator_typical, which no row reads. Under its own name the bench also feeds the model_agreement row, which has no figure until the model is built, so `signoff sim` would exit with an error even when the modulator works.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at the typical, slow and fast corners, with fixed-seed mismatch runs where matching matters, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every simulation, with the kit's PSP, R3_CMC and MIM models through OSDI |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and standard cells |
| Python 3 with NumPy and pytest | the trim procedure, the bench scripts, the loop model and the tests |

## Design

Every block is a hand-written SPICE subcircuit in circuits/, with the reason for each size beside the device. The top level, circuits/essora.spice, wires them as the block diagram shows. All resistors are rppd and all capacitors cap_cmim, every transistor carries its junction areas, and estimated wire loads sit on the drive lines and on inner nodes that float in one phase.

| Block | File | Content | Key figures (tt, schematic) |
|---|---|---|---|
| Transconductor | gm.spice | NMOS input chopper, PMOS pair (576 um / 0.5 um) in weak inversion with wells on VDD, split 30 uA tails, R_DEG of four shared rppd units (10.2 kohm) in two halves, NMOS folded cascode with 37 uA bottom sources and one FB1 unit per side, 10 uA top sources under 40 um / 0.5 um PMOS cascodes, switched-capacitor common-mode loop | Gm 68.3 uS, 83.6 uA (common_mode bench) |
| FB1 units | gm.spice | two NMOS units of 140 um / 35 um in four fingers without cascode (subcircuit gm_fb1), steered by NMOS switches | 4.12 uA each at code 32 (startup bench) |
| Demodulator | demod.spice | transmission-gate paths A (straight) and B (crossed) with 0.3 um NMOS halves, dump switch and equaliser | 2.6 kohm a path at ss_cold |
| Hold capacitors | hold.spice | two 15 pF halves per path with bottom plates on opposite nodes | C_H = 30 pF per path |
| Second integrator | integrator.spice, ota.spice | double-sampled, bottom-plate sampling (its own subcircuit, which the offset bench also uses as the hold capacitors' load), C_S = 50 fF, C_I = 150 fF, C_R = 10 fF charged from the reference's FB2 buffer; NMOS-input folded-cascode OTA with a four-capacitor switched-capacitor CMFB | |
| Comparator | comparator.spice | StrongARM, skewed buffers and a NAND latch | |
| Bias | bias.spice | PMOS beta multiplier, K = 8, R_B of 27 shared units, start-up that turns off, 2 uA lines to each block, VCM from a 785 kohm divider | 11.2 uA |
| Reference | reference.spice | one-stage OTA, PMOS pass device into R_REF, 64 taps in 0.5% steps read by a six-level tree mux, FB1 mirror of 0.85 into a diode of two units whose drains a level-shifted cascode holds at the folding-node level, a start-up kick on the mirror gate and on VFB1, and a five-transistor follower with 1 pF that copies VREF for the FB2 capacitors, so that the VREF pin drives only gates and 1 pF of its own | I_REF 4.85 uA at code 32 (stability bench), follower 0.9 uA |
| Logic | logic.spice | kit standard cells: switch drivers with complements, interlocked so that the dump and the paths never overlap, a latch that holds the dump from DU until DA or DB rises, FB1 steering (D xor PH2 inside RZ), the flip-flop on BS | 0.24 to 0.43 ns between switch lines |

Figures that name a bench are from the CI run of b721c71. The others (FB1 unit current, path resistance, bias current, follower current and switch-line gaps) are from the block testbench runs made while each block was designed, on the schematic, and are not rerun in CI.

The transconductance came out at 68.3 uS (common_mode bench), not the plan's 81 uS, because the pair's wells are on VDD for headroom, which makes the degeneration act as about 1.2 R_DEG. The FB1 mirror was set to 0.85 of I_REF to match, so that V_DAC stays 50 mV. The macro draws 121.5 uA at tt (modulator bench) against the plan's budget of 141 uA, because the OTA took 12 uA of its 25 uA and the comparator 0.1 uA of its 2 uA. The loop model (`python3 -m model.loop`) set C_H to 30 pF rather than the plan's 25 pF, with C_I = 150 fF and C_R = 10 fF, for a stable input up to 0.99 V_DAC, 0.300 V of hold swing and 0.26 V of OTA swing at 0.8 V_DAC.

### Front end in the product's drive

The shunt's low end is the fixed pin (INN) and its high end (INP) carries the signal, so the input common mode moves by half the signal. The linearity testbench drives a -6 dBFS sine on INP with INN fixed at 10 mV and at 140 mV, the common_mode testbench prints every signal-path device's margin over saturation with INP at -20 mV and at +170 mV, the noise testbench reads both ends of the common-mode range, the offset testbench runs at 0 V (the worst common mode in four-sample runs at each corner), and the modulator testbench and the trim procedure put the shunt's low end at 10 mV, so that -20 mV brings the common mode to 0 V.

In this drive the transconductor is not linear enough. Its Gm rises with the common mode, mostly through the body effect of a pair whose wells sit on VDD, and at ff_hot a pin at -20 mV pushes the pair out of saturation. HD2 and HD3, the device margin with INP at -20 mV and the Gm shift over the common-mode range miss their rows, and signoff/pending gives each figure. The stack budget in the Front-end headroom document (doc/) shows that at 1.14 V a pair whose wells sit on their sources needs a level shift at ff_hot that leaves no room for its tails at ss_cold, and the design note on the linear front end records four redesigns that were simulated and not adopted.

The FB1 DAC is not chopped, so its low-frequency noise reaches the band multiplied by the bit density. The noise testbench estimates it at the input at full scale (bit mean 0.8) and adds it in power to the input noise. The units and their two-unit diode are 140 um by 35 um, and the reference's pass device, mirror and amplifier are long devices, so the DAC adds about 18 nV/rtHz (noise bench, CI run of b721c71). The 2 um units they replaced gave 135 to 162 nV/rtHz (CI run of 88f6026). The design note on the FB1 DAC's low-frequency noise gives each device's share.

The large units put about 140 pF on VFB1 and the long mirror about 24 pF on the mirror gate (estimates from the gate areas), which slowed the reference's start-up to 9 to 12 us (startup testbench runs on the schematic made while designing, before the kick). A start-up kick pulls the mirror gate down while I_REF is below about half its value, and once on until it reaches about 70%. A second part charges VFB1 while a replica of the units carries less than a third of its final current, and because the replica's long channel lags the rising gate, it ends near the final current. Each part is switched by a current comparator that sits at a rail once the reference has settled, so in operation the kick draws only its comparators' bias of about 0.4 uA (estimated from single-device runs of the comparators' devices), and the DAC noise reads the same with it (18.1 nV/rtHz at tt, noise bench runs before and after the kick and the CI run of b721c71). The startup testbench requires the unit current to settle within 1% as well (design note on the modulator testbench and the FB1 gate), and rows of the project's own hold the final state at both ramps: the core current, the five bias lines, I_REF, the FB1 unit current over I_REF, the start-up device and its sense leaker, and the FB2 level, so that a bias or reference that settles in a wrong state fails even though nothing moves (design note on the startup testbench's final state).

### Testbenches and their stand-ins

The offset and dump_skew testbenches reach their operating point only through ngspice's transient fallback, so they compare every storage node (VFB1, the bias lines, VCM, the common modes of the transconductor output and of each pair of hold capacitors, and the dump latch where the logic is present) over the period before their measured window, and stop without a figure if one has moved. The offset testbench therefore leaves four pattern periods out (16 us) and the dump_skew testbench fourteen cycles, because the transconductor's common-mode loop, which controls only a fifth of each top source, takes about 2 us a time constant to slew the hold capacitors at ss_cold.

The offset row still runs on a testbench that feeds the FB1 gate from an ideal current into a copy of the reference's diode, drives the switches from ideal complementary sources and holds the second integrator's virtual grounds with an ideal source. The development testbench offset_macro replaces all three with the macro's reference, logic, OTA and comparator, and reads -2.45 uV at tt with no mismatch against -2.3 uV, but a run takes 22.5 minutes, so the row's 90 runs would need about 34 core-hours (design note on the offset testbench built from the macro's own blocks). The OTA's mismatch offset reaches the input through the first integrator's leak, and with it the offset row fails at ff_hot. That and the other testbenches' stand-ins stay listed in signoff/pending.

### Crossed corners

The locked corners move process, supply, temperature and passives together. `make crossed` runs each block's shortest testbench, and the modulator at +20 mV, at six crossings outside CI: ff devices at 1.14 V and 85 C, ss devices at 1.26 V and -40 C, tt devices with wcs and with bcs passives, ff devices with wcs passives and ss devices with bcs passives. The crossed-corner table in doc/ gives every figure. Every block works at every crossing, and the least phase margin is 64.3 deg (reference loop, ss devices with bcs passives). The modulator's untrimmed gain at +20 mV stays within -6.8%, and at -20 mV, where the common mode reaches 0 V, it falls further at fast, hot corners. The input noise reads 45.4 nV/rtHz with ff devices, 85 C and wcs passives, just over its 45, because the high-resistance degeneration lowers Gm to 58.9 uS, and with the FB1 DAC it reads 49.4 there. The dump_skew testbench finds no operating point with ss devices at 1.26 V and -40 C, where the modulator testbench, which starts from zero, runs. Both stay listed in signoff/pending, with the transconductor's linearity rows, which miss at the crossings as at the locked corners. The table's dump_skew figures come from the testbench before it was made to settle.

### Timing

The bench supplies VREF = 0.5 V (the pin drives gates and 1 pF only) and the clock phases through 200 ohm with 1 ns edges (T = 1000 ns): PH1 5 to 495 ns, PH2 505 to 995 ns, PH1E and PH2E falling 10 ns earlier, DA 10 to 490 ns, DB 510 to 990 ns, DU 490 to 510 ns and 990 to 1010 ns, RZ 50 to 450 ns and 550 to 950 ns, LAT 998 to 1028 ns. BS is valid from the rise of PH2.

The dump starts when DU rises, but only once both path switches are off, and it lasts until DA or DB rises, whatever DU does in between. The paths close only after the dump is off. Skew between the DA, DB and DU pins therefore never shorts a held capacitor, and each integration starts on a path edge. With DU 1 ns early or late the charge of a path moves by less than 0.01% once the front end has settled (dump_skew bench).

### Trim

`make trim` trims a part at the typical corner in two stages of parallel runs of the modulator testbench. The first stage measures the balanced mean at +20 mV and -20 mV at code 32, which gives the untrimmed gain and offset, and at +20 mV at code 40, which gives the gain step per code as measured on the part. The code that puts the mean at +20 mV on its ideal value is then chosen by linear interpolation. The second stage runs that code at +20 mV and -20 mV at 27 C, -40 C and 85 C, six runs in parallel. The trimmed residual is the worse of the two signs' gain error at 27 C, and the gain drift is the worst change of the mean from 27 C over both temperatures and both signs, each against the run of its own sign. The procedure prints each part as well. Every run puts the shunt's low end at 10 mV, as the modulator testbench does, so that -20 mV brings the common mode to 0 V, where the gain falls most when hot. The R_REF taps move I_REF by 0.495% per code, but the FB1 units move by 0.467% (fb1_code development bench at tt, `make bench BENCH=fb1_code`), because the diode's drain level follows I_REF while the folding nodes stay where the front end holds them, and the gain moves by about 0.45% per code at tt (trim bench in the CI run of b721c71). The step is therefore measured rather than assumed (design note on the trim step).

### Simulation time

About 600 PSP transistors switch at 16 edges in every cycle. The modulator testbench forces time points 100 ps apart through every edge that flips a latch (LAT, the rise of PH2 and each edge of DU), because the kit's OSDI models have no voltage limiting and a step of 100 to 200 ps into a regeneration can stop a run with a timestep too small (see the design note on runs that stop at strobe edges). With Gear integration at reltol 1e-3 and KLU, a cycle then costs about 14 s of one core with the other cores busy.

The modulator testbench runs 8 cycles of start-up and 24 measured cycles, 32 in all. Its figure is the balanced mean: the first integrator's state (the sum of the two hold capacitors' differential voltages) is read at every cycle boundary, and its step in each cycle is fitted as a - k d against the decision d fed back in that cycle, so that a/k is the mean that a long run, or averaged decimated words, would give. The loop model (`python3 -m model.loop`) puts its rms error over 24 cycles at 0.014% of the long-run mean, where one sinc3 word over the same bits scatters 2.6%. On the 60-cycle transistor runs made while this tree was built (their decks are not committed), windows of 24 cycles agree within about 0.2%. The testbench also prints the sinc3 word for comparison, and the least margin over saturation (drain-source voltage over the PSP model's vdss) of the transconductor's top sources, PMOS cascodes and NMOS cascodes over the measured window, both sides together (top_margin_mv, pcascode_margin_mv, ncascode_margin_mv and their least, stack_margin_mv). It saves only those devices' nodes and vdss for this, and its full-scale runs took about 11.5 minutes of one core with them.

With every window in place, about 1,640 cycles of whole-modulator runs at the three corners and at -35 to +35 mV ran without a stop in the first release, but an edge without a window can still stop a run, and a stopped run fails its row.

The CI run of e215a25 took 66.5 minutes on 8 cores of this machine, past the 30 minute aim: 62 minutes for the spec check and 4 for the fault check. signoff dispatches runs in the order of the specification's rows, and no setting of the project's changes that order, so the 90 offset runs (180 to 220 s each on a loaded machine) come first and take the first 37 minutes, and the trim starts only then. Its two dependent stages of three 32-cycle modulator runs take 25 minutes, and the dump_skew runs (12 minutes each), which come late in the order, end with it. The vref_load testbench was shortened for this run (from about 590 to 330 s), but the settled offset and dump_skew windows added more. Longer steps in the startup testbench's 1 ms ramp saved about 5 minutes of one core a corner in that run, but stopped it at ss_cold, and were taken back (design note on the startup testbench's final state). A modulator run of 32 cycles takes 13 to 14 minutes in CI. The modulator's time-out is 40 minutes and the trim's 80.
## Files

| Path | Content |
|---|---|
| circuits/ | one SPICE subcircuit for each block, and the top level essora.spice |
| benches/ | ngspice testbenches, one for each bench of the configuration; comparator.sp, fb1_code.sp, gm_drift.sp and offset_macro.sp are development benches of the comparator's decision and offset, of the FB1 unit current against the trim code, of the transconductor at the trim's input points over temperature and of the offset with the macro's own blocks, which no row reads |
| essora/ | the bench scripts and the trim procedure |
| scripts/injection.py | sets up the design-review run with offset current at the transconductor output (`make review-injection`) |
| scripts/time_points.py | writes the forced time points of the modulator testbench from its list of windows |
| scripts/crossed_run.sh, scripts/crossed_table.py | run one bench at one crossed corner for `make crossed`, and write the crossed-corner table from the runs |
| scripts/device_points.py | prints the single-device operating points of the front-end headroom budget |
| model/loop.py | the discrete-time model of the loop that sets C_H, C_S, C_I and C_R |
| signoff/ | the configuration, the locked limits and the list of open items; signoff/crossed/ holds the crossed corners and the list of their runs, outside CI |
| tests/ | unit tests, test cases in tests/cases and planted faults in tests/faults |
| doc/design_review.rst | the reviews of the architecture plan and of its changes, and the runs that cover them |
| doc/front_end_headroom.md | the transconductor's stack budget at 1.14 V |
| doc/crossed_corners.md | the crossed-corner table, written by scripts/crossed_table.py |
| doc/notes/ | one note for each design failure met, with its cause and fix |
