Design review
=============

The architecture plan was reviewed before design work by reviewers who had no part in it and read only the specification and the plan. They worked concrete cases by hand and with small scripts, and ran no circuit simulation. Each finding below is a case that failed in the plan as first written. The plan was changed for every one, and the table names the run or test that covers the fix. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Make-before-break demodulator: path B is crossed, so during an overlap the hold capacitors sat antiparallel on one output. The loop state went to zero twice a cycle, +20 mV read as a mean of 0.044 instead of 0.396, and 0.25 uA of offset current drove the path difference out of the window in about 55 cycles.
     - serious
     - Break-before-make paths DA and DB, a dump window DU around each chopper edge that shorts the transconductor output, and an equaliser that joins C_HA to C_HB plate to like plate inside DU, which keeps their sum and removes their difference.
     - tracking_typical and gain_untrimmed rows; the injection run of the modulator (`make review-injection`: 0.25 uA into one side of the transconductor output, at tt and +20 mV). It read a decimated mean of 0.395 and a peak hold swing of 0.171 V, against a mean of 0.385 without injection in an earlier run, so the path difference stays bounded and the mean does not move beyond the estimator's scatter. The current goes in at the output rather than the folding node, because ngspice cannot reach a node inside a subcircuit from the bench, and the cascode carries a folding-node current to the output unchanged.
   * - FB1 delivered half the intended charge: moving a unit current I from one folding node to the other changes the floating hold capacitor's current by I, not 2I. +20 mV read 0.8 instead of 0.4 and +-40 mV overloaded the loop.
     - serious
     - Each FB1 unit carries Gm*V_DAC*T_INT/400 ns (4.9 uA at Gm = 81 uS), and the top sources were raised so that the starved cascode keeps current at 40 mV.
     - gain_untrimmed at every corner.
   * - The pair's third harmonic runs outside the loop, because FB1 cancels current at the output. With 25 uA tails and 5 kohm it capped SNDR near 66 dB at -40 C.
     - serious
     - Tails of 30 uA and R_DEG of about 10 kohm (Gm about 81 uS), so that HD3 at 20 mV is about -82 dB at -40 C by the same calculation. The model will take the transconductor's measured curve.
     - linearity bench (hd3_db) at every corner; the sndr row once the model is built.
   * - The reference loop lost regulation at 1.14 V and low trim codes: an NMOS pass device under a PMOS mirror needs about 0.8 V above the 0.69 V top of R_REF at ss_cold.
     - serious
     - A PMOS pass device from VDD into R_REF, which is itself the mirror input.
     - stability bench prints the reference current at codes 0, 32 and 63 at each corner; gain_untrimmed at ss_cold.
   * - Hold capacitors too small for the charge moved: 20 pF at the old charge per step gave 0.38 V of swing at 20 mV, past the +-0.3 V budget.
     - moderate to serious
     - C_H sized from the loop model's peak state plus one full step. The loop model of this design (model/loop.py) gives 0.300 V at 0.8 V_DAC with 30 pF per path, C_I = 150 fF and C_R = 10 fF, so C_H is 30 pF rather than the plan's 25 pF.
     - modulator bench prints hold_swing_v and ota_swing_v at +-20 mV (0.16 V and 0.17 V of hold swing, 0.18 V at the OTA, at tt in CI); the loop model's test holds the bounds. The run at +-40 mV that the review asked for is not made yet.
   * - FB1 units have no headroom for a cascode at a folding node of 0.15 to 0.3 V, and an uncascoded unit copies its reference only at the same drain voltage.
     - moderate
     - No cascode on the units; the reference diode's drain is held at a replica of the folding-node voltage; the folding-node window floor is 50 mV above saturation.
     - gain_untrimmed and gain_drift.
   * - The whole-modulator runs did not fit the CI budget: 16 edges a cycle and about 150 PSP transistors.
     - moderate
     - One run is timed as soon as the circuit works and its cycle count is set from that, within 8 minutes of one core; the trim bench is two stages of parallel runs.
     - the run time and cycle count in the README, and CI's wall time.
   * - The offset bench could not resolve 60 uV at default tolerances: it adds about 7.5 fC a cycle while FB1 moves picocoulombs.
     - moderate
     - reltol 1e-5 and a tight chgtol in that bench, the slope of the C_HA + C_HB charge sampled once per period of the FB1 pattern, and calibration by a +1 mV step of the input in the same run.
     - offset row; the offset bench run with 50 uV added at its input (`signoff sim signoff/essora.toml offset --corner tt --samples 0 --at vos_test=0,5e-5`), which read back 47.3 uV (95%) at tt with the shortened bench, the 0.3 um path switches and the integrator's sampling network as load.
   * - Found later: the offset bench's ideal virtual grounds hide the OTA's mismatch offset, which reaches the input through the first integrator's leak, 79 uV (3 sigma) at ff_hot.
     - serious
     - Not fixed (design note on the OTA offset).
     - bench-stand-ins in signoff/pending.

Second review
-------------

A second review read the plan and the specification again after the first circuits worked. It simulated nothing, so each case was first run on the circuit as built, with the shortest bench that shows it. Every case that held is a row of the project's own in signoff/essora.toml, next to the specification's rows.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the pair's wells on VDD the body effect enters Gm, and it moves with the input common mode and the supply, so a part trimmed at one common mode leaves the trimmed limit at another. The common_mode bench (Gm from -20 to +20 mV, chopper held) read a shift of +0.60, +0.19 and +8.38% from 0 V to 0.15 V of common mode at tt, ss_cold and ff_hot, and -0.25, -0.24 and -0.62% for 60 mV of supply. The 8.4% at ff_hot comes from a fault the review did not name: with a pin at -20 mV the pair leaves saturation there (pair_margin_low_mv -56 mV).
     - serious
     - Not fixed. Three attempts are recorded in doc/notes. Wells tied to the sources put the pair in triode at every corner. Wells held a fixed offset above the sources removed the supply shift but raised the common-mode shift to 1.4 to 11%, because the body effect had been cancelling the pair's and tail's output conductance. A denser pair with weak-inversion bottom sources and FB1 units and a lower folding-node level restored 54 mV of pair headroom at ff_hot and brought the shift to +0.44, +0.43 and +0.63%, but cost 5 to 6 nV/rtHz of noise (44.7 at ff_hot) and moved three offset samples at tt by about -30 uV, so it was not adopted.
     - gm_common_mode and gm_supply (both within 0.25%, half the trimmed limit) at every corner, and since the third review the device_margin, hd2 and hd3 rows in the product's drive (see below), listed in signoff/pending.
   * - DA, DB and DU are separate pins and DU's edges coincide with DA's fall and DB's rise. With DU 1 ns early the dump shorts a held capacitor through the path switches. The dump_skew bench (front end with its logic at +20 mV, DU 1 ns early and late against aligned phases) read -2.29, -3.26 and -4.08% of path charge at tt, ss_cold and ff_hot.
     - serious
     - The drivers are interlocked: SA and SB rise only after SUN is high, and SU only after SAN and SBN are high. With the interlock alone the bench still read +0.14% (DU late) at tt, because the output collects current once the dump lets go, so the dump is now held by a latch from the rise of DU until DA or DB rises, and DU sets only the start of the dump. The bench then read +0.008, +0.022 and +0.005%, with gaps of 0.24 to 0.43 ns between the switch lines.
     - dump_skew row (within 0.1%) at every corner.
   * - VREF is a gate-only pin, but FB2 charged C_R straight from it, about 20 nA with a kick every half cycle. From a 1 Mohm reference the pin dropped 23 mV (4.6%) at tt in the vref_load bench, and the same pin sets I_REF and with it the gain.
     - serious
     - A five-transistor follower in the reference block, biased from its own 2 uA line, copies VREF onto a 1 pF capacitor that charges C_R (0.9 uA at tt). The pin carries 1 pF of its own, which the transient needed at ss_cold. The pin's average drop from 1 Mohm is now 5, 2.5 and 20 uV at tt, ss_cold and ff_hot.
     - vref_load row (at most 0.1 mV) and vref_buffer_stability row (phase margin at least 60 deg, 82.5 deg at tt) at every corner; one modulator run at tt with the bench's VREF source raised to 1 Mohm finished with a gain error of -1.04%, made while the transconductor was being changed in the same tree (`make review-vref` repeats it).

Third review
------------

The front end was then measured as the product drives it, with the shunt's low end (INN) fixed and INP carrying the signal, and the plan was changed in two places: a stack budget of the transconductor at 1.14 V (the front-end headroom document), which keeps the built transconductor because no candidate redesign fits, and a low-noise FB1 DAC. A reviewer who had no part in either read the specification, the first plan and the changed plan, and worked cases with single-device ngspice runs and hand calculation. It ran no project testbench.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The input-noise row never sees the FB1 DAC. The noise testbench holds the units idle and reads 1 MHz, where the demodulator has removed their flicker, but in operation their low-frequency noise arrives multiplied by the bit density. With vn_nv at 38.7 nV/rtHz (ff_hot), the plan's 20 nV/rtHz DAC budget already makes 43.6 nV/rtHz, and 14 by 14 um units would make 45.2 nV/rtHz at tt while vn_nv still read 37.3 and passed.
     - serious
     - The noise testbench runs the reference and both units in the RZ configuration at 1 kHz and prints dac_noise_nv (scaled to a bit density of 0.8) and noise_total_nv, the power sum with vn_nv. Note that the units' white noise is counted in both, so the sum is slightly pessimistic.
     - dac_noise (at most 20 nV/rtHz) and noise_with_dac (at most the specification's 45 nV/rtHz) rows at every corner.
   * - FB1 units of about 200 um2 cannot meet both the noise and the saturation budget. At 4.2 uA, 28/7 um gave an estimated 37.4 nV/rtHz, 14/14 um 25.5 nV/rtHz with 64 mV of margin, and 10/20 um 20.2 nV/rtHz but only 16 mV over vdss at ff_hot.
     - moderate
     - Units of 140 by 35 um (4,900 um2 each, vdss 0.156 V at ff_hot) and a diode of two such units, whose drains a level-shifted cascode holds at the folding-node level, with the reference's mirror and amplifier enlarged, read 18.1 nV/rtHz at tt (design note on the FB1 DAC's low-frequency noise). Their 140 pF on VFB1 slowed the reference's start-up to 9 to 12 us, so the reference now has a start-up kick on its mirror gate and on VFB1 (note on the modulator testbench and the FB1 gate).
     - dac_noise row (at most 20 nV/rtHz) and noise_with_dac row at every corner.
   * - The startup testbench checks the bias core and I_REF but not the FB1 unit current, which with the large units settles through about 140 pF of gate capacitance on VFB1.
     - minor
     - The startup testbench now requires the units' current to settle within 1% as well. It does not yet check the final currents against their design values.
     - bias_startup row at every corner; the final-current check is listed in signoff/pending (startup-final-currents).

The reviewer reproduced every single-device figure of the headroom document and found no fault in its arithmetic. It found one stack that fits on headroom alone, a 10/1 pair with wells on the sources, cascoded tails, 74/4 bottom sources and the new units, with 35 mV over saturation at ff_hot and 0.31 V for the tails at ss_cold. Its 2/gm of about 10 kohm equals R_DEG, and the wider bottom sources raise their gm by 29%, so it fails the noise and linearity budgets, and the conclusion of the document stands.

Review of the reference's start-up kick
---------------------------------------

The low-noise FB1 DAC went into the circuits with a start-up kick in the reference (note on the modulator testbench and the FB1 gate). A reviewer who had no part in the kick ran 15 startup testbench runs with extra probes, at the three corners, at ff with 1.14 V and 85 C and at ss with 1.26 V and -40 C, after 1 us and 1 ms ramps and a 10 ns step, and worked the mismatch of the comparators by hand from the kit's coefficients. It ran no modulator or stability testbench. Every run settled within the 20 us row (3.2 to 4.5 us), every FB1 current was within 0.006% of its final value by 8 us, and both kicks stayed off in steady state at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - During a 1 ms ramp the GP kick switched on 46 times at tt, 229 at ff_hot and 253 at ff with 1.14 V, while VDD passed 0.3 to 0.8 V, with bursts of up to 6.3 uA.
     - minor
     - The GP comparator has 0.16 uA of hysteresis. Each kick now turns on once during a 1 ms ramp at tt, ss_cold and ff_hot.
     - bias_startup row at 1 ms; the count of turn-ons was read from probes in runs made while designing, not in CI.
   * - Both kicks ended late: the GP kick at 0.72 to 1.08 of I_REF and the VFB1 kick at 0.83 to 1.03 of the unit current, with overshoots up to 10% (I_REF, ff_hot) and 5.3% (units, ss with 1.26 V). The 32 um GP copy's channel charge lags a falling gate, and so does the 35 um replica's.
     - moderate
     - The GP copy is 12 um long. The replica keeps the units' length, because a shorter one carried 2 to 20 times less current than its W/L says over the corners (single-device runs), so the VFB1 kick still ends near the final current, and its comment says so. Overshoots are now 1.9% and 11% of I_REF and 0.7% and 2.1% of the units at tt and ff_hot.
     - bias_startup row, which now includes the unit current.
   * - The GP comparator's input sat 0.2 V below VDD at ff_hot, so its inverter drew 0.27 uA, and the kick 0.59 uA in all.
     - minor
     - The 12 um copy carries about twice the sink current at every corner, and the inverter's output sat within 0.2 mV of ground at ff_hot. The kick's current was not measured again.
     - supply_current row at tt.
   * - The VFB1 kick's switch leaks 3.7 nA into VFB1 at ff_hot (0.04 nA at tt), which raises each unit by about 0.036%, a gain error and a drift of that size from 27 C to 85 C.
     - minor
     - None. It is within the trim and a fiftieth of the drift row.
     - gain_drift row at tt.
