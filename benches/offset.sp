Essora front-end offset

* An offset of 60 uV moves only about 7.5 fC per cycle while FB1 moves
* picocoulombs every half, so this bench tightens the charge tolerance. A relative
* tolerance of 1e-5 read the same offset and read-back within 0.02 uV at tt and
* took 2.5 times as long.
.options reltol=1e-4 chgtol=1e-16 klu

.include ../circuits/essora.spice

* window after a whole number of 4 us pattern periods
* From zero the transconductor's output common mode is still 100 mV low at 4 us
* at tt, and the virtual grounds move 8 mV from 8 to 12 us.
.param vcm_in=0 vos_test=0 vcal=1m settle=12u
.param tcal={settle + 4u} tback={settle + 8u}
.param code=32 vref=0.5 rvref=50

* supply and reference
vsupply vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref {rvref}
cref vref 0 100n

* shunt source, 100 ohm into each pin
* The 100 nF across the pins is left out because its 20 us time constant would
* carry the chopper's start-up kick through the whole run.
vinp shunt_p 0 pwl(0 {vcm_in + vos_test} {tcal} {vcm_in + vos_test} {tcal + 1n} {vcm_in + vos_test + vcal}
+ {tback} {vcm_in + vos_test + vcal} {tback + 1n} {vcm_in + vos_test})
vinn shunt_n 0 {vcm_in}
rinp shunt_p inp 100
rinn shunt_n inn 100

* clock phases through 200 ohm with 1 ns edges
vph1 ph1_src 0 pulse(0 {vdd} 5n 1n 1n 489n 1u)
vph2 ph2_src 0 pulse(0 {vdd} 505n 1n 1n 489n 1u)
vph1e ph1e_src 0 pulse(0 {vdd} 5n 1n 1n 479n 1u)
vph2e ph2e_src 0 pulse(0 {vdd} 505n 1n 1n 479n 1u)
vda da_src 0 pulse(0 {vdd} 10n 1n 1n 479n 1u)
vdb db_src 0 pulse(0 {vdd} 510n 1n 1n 479n 1u)
vdu du_src 0 pulse(0 {vdd} 490n 1n 1n 19n 500n)
vrz rz_src 0 pulse(0 {vdd} 50n 1n 1n 399n 500n)
vlat lat_src 0 pulse(0 {vdd} 998n 1n 1n 29n 1u)
rph1 ph1_src ph1 200
rph2 ph2_src ph2 200
rph1e ph1e_src ph1e 200
rph2e ph2e_src ph2e 200
rda da_src da 200
rdb db_src db 200
rdu du_src du 200
rrz rz_src rz 200
rlat lat_src lat 200

* decisions D = 1, 0, 0, 1 repeated, in place of the comparator's output
* D changes 1 ns after the strobe rises, where the comparator decides. With D high,
* unit B joins fp in the PH1 window and unit A joins fn in the PH2 window, and with
* D low the two swap. This order brings the state back to its start every two
* cycles with a mean of zero, so the leak of the hold capacitors adds no slope.
vd d_src 0 pulse({vdd} 0 999n 1n 1n 1999n 4u)
rd d_src d 200

* trim code from pins
vt0 t0_src 0 {vdd * (code - 2 * floor(code / 2))}
vt1 t1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5 t5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
rt0 t0_src trim0 200
rt1 t1_src trim1 200
rt2 t2_src trim2 200
rt3 t3_src trim3 200
rt4 t4_src trim4 200
rt5 t5_src trim5 200

* bias lines and reference
xbias vdd 0 igm_p igm_n iota_p iota_n iref_n vcm bias
xreference vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 iref_n vfb1 vfb2 reference

* first integrator
xgm vdd 0 inp inn outp outn p1 p1n p2 p2n fap fan fbp fbn igm_p igm_n vfb1 vcm gm
xdemod vdd 0 outp outn hap han hbp hbn sa san sb sbn su sun demod
xhold hap han hbp hbn 0 hold

* second integrator
xintegrator vdd 0 hap han hbp hbn vfb2 vcm fd fdn p1 p1n p2 p2n p1e p1en p2e p2en vgp vgn op on integrator
xota vdd 0 vgp vgn op on vcm p1 p1n p2 p2n iota_p iota_n ota

* comparator as the load of the integrator outputs, its decision left open
xcomparator vdd 0 op on l ln q qn comparator

* switch drivers
xlogic vdd 0 ph1 ph2 ph1e ph2e da db du rz lat d
+ p1 p1n p2 p2n p1e p1en p2e p2en sa san sb sbn su sun l ln fap fan fbp fbn fd fdn bs logic

* start from zero as the modulator testbench does, with VREF charged
* No operating point of this netlist could be found, with or without a nodeset
* from a settled run, so the checks below show that every storage node has
* settled before the window.
.ic v(vref)={vref}
.csparam settle={settle} supply={vdd}

.control
set num_threads=1
save v(hap) v(han) v(hbp) v(hbn) v(outp) v(outn) v(op) v(on) v(vgp) v(vgn) v(vfb1) v(bs) v(xlogic.dump)

let tstop = settle + 12.01u
tran 1n $&tstop 0 10n uic
let sum = v(hap) - v(han) + v(hbp) - v(hbn)
let cm_gm = (v(outp) + v(outn))/2
let cm_hold = (v(hap) + v(han) + v(hbp) + v(hbn))/4
let cm_ota = (v(op) + v(on))/2
let cm_vg = (v(vgp) + v(vgn))/2
let out_ota = v(op) - v(on)

* compare the storage nodes one pattern period before the window
* Each is read in the dump window, where the pattern repeats exactly. The output
* common mode of the transconductor turns into offset through the mismatch of its
* current sources, about 6.5 uV for each millivolt it moves, so it and the hold
* capacitors must hold to a millivolt or two. The second integrator reaches the
* hold capacitors only through its virtual grounds, which are checked more loosely.
let before = settle - 4u
let unsettled = 0
meas tran gm_early find cm_gm at=$&before
meas tran gm_late find cm_gm at=$&settle
meas tran hold_early find cm_hold at=$&before
meas tran hold_late find cm_hold at=$&settle
meas tran ota_early find cm_ota at=$&before
meas tran ota_late find cm_ota at=$&settle
meas tran vg_early find cm_vg at=$&before
meas tran vg_late find cm_vg at=$&settle
meas tran fb1_early find v(vfb1) at=$&before
meas tran fb1_late find v(vfb1) at=$&settle
let gm_drift = 1000*(gm_late - gm_early)
let hold_drift = 1000*(hold_late - hold_early)
let ota_drift = 1000*(ota_late - ota_early)
let vg_drift = 1000*(vg_late - vg_early)
let fb1_drift = 1000*(fb1_late - fb1_early)
echo "settle: common modes moved $&gm_drift mV (transconductor), $&hold_drift mV (hold), $&ota_drift mV (OTA output), $&vg_drift mV (virtual grounds), VFB1 $&fb1_drift mV"
if abs(gm_late - gm_early) > 1e-3 | abs(hold_late - hold_early) > 2e-3
  echo "settle: the first integrator's common mode has not settled"
  let unsettled = unsettled + 1
end
if abs(ota_late - ota_early) > 10e-3 | abs(vg_late - vg_early) > 10e-3
  echo "settle: the second integrator's common mode has not settled"
  let unsettled = unsettled + 1
end
if abs(fb1_late - fb1_early) > 0.1e-3
  echo "settle: VFB1 has not settled"
  let unsettled = unsettled + 1
end

* keep the open second integrator inside its range through the window
* With D fixed the second integrator integrates the hold state without feedback.
let t_end = settle + 12u
meas tran ota_start find out_ota at=$&settle
meas tran ota_end find out_ota at=$&t_end
echo "settle: integrator output $&ota_start V at the start of the window and $&ota_end V at its end"
if abs(ota_start) > 0.3 | abs(ota_end) > 0.3
  echo "settle: the integrator output leaves its range"
  let unsettled = unsettled + 1
end

* check the dump latch and the BS flip-flop by their states before the window
let dump_off = settle - 0.3u
let bs_low = settle - 1.1u
let bs_high = settle - 0.1u
meas tran dump_idle find v(xlogic.dump) at=$&dump_off
meas tran dump_on find v(xlogic.dump) at=$&settle
meas tran bs_zero find v(bs) at=$&bs_low
meas tran bs_one find v(bs) at=$&bs_high
echo "settle: dump latch $&dump_idle V then $&dump_on V, BS $&bs_zero V then $&bs_one V"
if dump_idle > 0.1*supply | dump_on < 0.9*supply | bs_zero > 0.1*supply | bs_one < 0.9*supply
  let unsettled = unsettled + 1
end

* read the state once a pattern period
let t_calibrate = settle + 4u
let t_finish = settle + 8u
let t_after = settle + 12u
meas tran start find sum at=$&settle
meas tran calibrate find sum at=$&t_calibrate
meas tran finish find sum at=$&t_finish
meas tran after find sum at=$&t_after

* remove the leak of the state from the slopes
* The hold capacitors leak in proportion to the state, so a slope read at a
* state away from zero looks like an offset. The two zero-input periods sit at
* states about 8 mV apart, which gives the leak per period and the slope at a
* state of zero.
let slope_first = calibrate - start
let slope_last = after - finish
let state_first = (start + calibrate)/2
let state_last = (finish + after)/2
if abs(state_last - state_first) < 1e-3
  echo "offset: the two zero-input periods sit at the same state, so the leak is not resolved"
  quit 1
end
let leak = (slope_first - slope_last)/(state_last - state_first)
let slope_zero = slope_first + leak*state_first
let slope_step = finish - calibrate + leak*(calibrate + finish)/2
echo "state slope $&slope_zero V at zero input and $&slope_step V at +1 mV per period, leak $&leak per period"
let vos_uv = 1000*slope_zero/(slope_step - slope_zero)
if unsettled > 0
  echo "offset: $&unsettled storage node checks found the circuit unsettled before the window, so no figure"
  quit 1
end
echo "vos_uv = $&vos_uv"
rusage time tranpoints
.endc
.end
