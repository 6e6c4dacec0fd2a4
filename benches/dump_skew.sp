Essora dump window skew

.include ../circuits/bias.spice
.include ../circuits/reference.spice
.include ../circuits/gm.spice
.include ../circuits/demod.spice
.include ../circuits/hold.spice
.include ../circuits/logic.spice

* Shunt every node to ground through 10 Gohm, as the noise testbench does.
* Without it the transient operating point failed at ss_cold, and at tt the
* output common mode was still settling through the measured halves.
.options rshunt=1e10

.param vcm_in=0.05 vin=0.02 code=32 skew=1n

* supply and reference
vsupply vdd 0 {vdd}
vref vref_src 0 0.5
rref vref_src vref 50

* shunt source, 100 ohm into each pin
* The 100 nF across the pins is left out, as in the offset testbench, so that
* the chopper's start-up kick does not stay on the input through the run.
* The input is +vin in even cycles and -vin in odd cycles, see the decision below.
vinp shunt_p 0 pulse({vcm_in + vin} {vcm_in - vin} 1u 1n 1n 999n 2u)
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
* DU is aligned up to 15.75 us, early by skew to 17.75 us, late by skew to 19.75 us
* and aligned again, so that each measured cycle below sees one timing.
vdu_aligned du_aligned 0 pulse(0 {vdd} 490n 1n 1n 19n 500n)
vdu_early du_early 0 pulse(0 {vdd} {490n - skew} 1n 1n 19n 500n)
vdu_late du_late 0 pulse(0 {vdd} {490n + skew} 1n 1n 19n 500n)
bdu du_src 0 v = time < 15.75u ? v(du_aligned) : time < 17.75u ? v(du_early) : time < 19.75u ? v(du_late) : v(du_aligned)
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

* force time points through every edge that flips a latch
* As in the modulator testbench, with the DU windows widened by the skew. Without them the
* run at ss_cold stopped with a timestep too small at the DB rise. The source drives nothing
* and is written by scripts/time_points.py.
vstep step 0 pwl(0.00n 0m 0.10n 1m 0.20n 0m 0.30n 1m 0.40n 0m 0.50n 1m 0.60n 0m 0.70n 1m 0.80n 0m
+ 0.90n 1m 1.00n 0m 1.10n 1m 1.20n 0m 1.30n 1m 1.40n 0m 1.50n 1m 1.60n 0m 9.20n 1m 9.30n 0m 9.40n 1m
+ 9.50n 0m 9.60n 1m 9.70n 0m 9.80n 1m 9.90n 0m 10.00n 1m 10.10n 0m 10.20n 1m 10.30n 0m 10.40n 1m
+ 10.50n 0m 10.60n 1m 10.70n 0m 10.80n 1m 10.90n 0m 11.00n 1m 11.10n 0m 11.20n 1m 11.30n 0m 11.40n 1m
+ 11.50n 0m 11.60n 1m 11.70n 0m 11.80n 1m 11.90n 0m 12.00n 1m 12.10n 0m 12.20n 1m 12.30n 0m 12.40n 1m
+ 27.90n 0m 28.00n 1m 28.10n 0m 28.20n 1m 28.30n 0m 28.40n 1m 28.50n 0m 28.60n 1m 28.70n 0m 28.80n 1m
+ 28.90n 0m 29.00n 1m 29.10n 0m 29.20n 1m 29.30n 0m 29.40n 1m 29.50n 0m 29.60n 1m 489.20n 0m 489.30n
+ 1m 489.40n 0m 489.50n 1m 489.60n 0m 489.70n 1m 489.80n 0m 489.90n 1m 490.00n 0m 490.10n 1m 490.20n
+ 0m 490.30n 1m 490.40n 0m 490.50n 1m 490.60n 0m 490.70n 1m 490.80n 0m 490.90n 1m 491.00n 0m 491.10n
+ 1m 491.20n 0m 491.30n 1m 491.40n 0m 491.50n 1m 491.60n 0m 491.70n 1m 491.80n 0m 491.90n 1m 492.00n
+ 0m 492.10n 1m 492.20n 0m 492.30n 1m 492.40n 0m 505.00n 1m 505.10n 0m 505.20n 1m 505.30n 0m 505.40n
+ 1m 505.50n 0m 505.60n 1m 505.70n 0m 505.80n 1m 505.90n 0m 506.00n 1m 506.10n 0m 506.20n 1m 506.30n
+ 0m 506.40n 1m 506.50n 0m 506.60n 1m 509.20n 0m 509.30n 1m 509.40n 0m 509.50n 1m 509.60n 0m 509.70n
+ 1m 509.80n 0m 509.90n 1m 510.00n 0m 510.10n 1m 510.20n 0m 510.30n 1m 510.40n 0m 510.50n 1m 510.60n
+ 0m 510.70n 1m 510.80n 0m 510.90n 1m 511.00n 0m 511.10n 1m 511.20n 0m 511.30n 1m 511.40n 0m 511.50n
+ 1m 511.60n 0m 511.70n 1m 511.80n 0m 511.90n 1m 512.00n 0m 512.10n 1m 512.20n 0m 512.30n 1m 512.40n
+ 0m 989.20n 1m 989.30n 0m 989.40n 1m 989.50n 0m 989.60n 1m 989.70n 0m 989.80n 1m 989.90n 0m 990.00n
+ 1m 990.10n 0m 990.20n 1m 990.30n 0m 990.40n 1m 990.50n 0m 990.60n 1m 990.70n 0m 990.80n 1m 990.90n
+ 0m 991.00n 1m 991.10n 0m 991.20n 1m 991.30n 0m 991.40n 1m 991.50n 0m 991.60n 1m 991.70n 0m 991.80n
+ 1m 991.90n 0m 992.00n 1m 992.10n 0m 992.20n 1m 992.30n 0m 992.40n 1m 997.90n 0m 998.00n 1m 998.10n
+ 0m 998.20n 1m 998.30n 0m 998.40n 1m 998.50n 0m 998.60n 1m 998.70n 0m 998.80n 1m 998.90n 0m 999.00n
+ 1m 999.10n 0m 999.20n 1m 999.30n 0m 999.40n 1m 999.50n 0m 999.60n 1m 999.70n 0m 999.80n 1m 999.90n
+ 0m 1000n 0m) r=0
rstep step 0 1k

* decision alternating with the input
* D is high in the even cycles at +20 mV, where FB1 opposes the input and each
* half receives about 0.6 of a DAC charge, the more sensitive of the two fixed
* levels. D is low in the odd cycles at -20 mV, which undo that step exactly for a
* symmetric front end, so the state repeats every two cycles.
vd d_src 0 pulse({vdd} 0 1u 1n 1n 999n 2u)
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

* bias and reference
* The OTA's bias lines end in copies of its own input diodes. The FB2 level
* feeds only the second integrator, which is not in this testbench.
xbias vdd 0 igm_p igm_n iota_p iota_n iref_n vcm bias
xreference vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 iref_n vfb1 vfb2 reference
xmotap iota_p iota_p vdd vdd sg13_lv_pmos w=3u l=2u m=4 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as the OTA bias diode xbiasp
xmotan iota_n iota_n 0 0 sg13_lv_nmos w=2u l=4u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as the OTA bias diode xbiasn

* switch drivers
* L, LN, FD and FDN drive the comparator and FB2, which are not in this
* testbench, and bear on no charge measured here.
xlogic vdd 0 ph1 ph2 ph1e ph2e da db du rz lat d
+ p1 p1n p2 p2n p1e p1en p2e p2en sa san sb sbn su sun l ln fap fan fbp fbn fd fdn bs logic
xload bs_load bs vdd 0 sg13g2_buf_1

* front end
xgm vdd 0 inp inn outp outn p1 p1n p2 p2n fap fan fbp fbn igm_p igm_n vfb1 vcm gm
xdemod vdd 0 outp outn hap han hbp hbn sa san sb sbn su sun demod
xhold hap han hbp hbn 0 hold

* integrator sampling load
* Each path is sampled in the half it holds, onto 50 fF per plate with the
* bottom plate at VCM released early, and cleared to VCM in the other half.
xcsap hap_s csa_p cap_cmim w=5.6u l=5.6u ; C_S, 50 fF
xcsan han_s csa_n cap_cmim w=5.6u l=5.6u ; C_S, 50 fF
xcsbp hbp_s csb_p cap_cmim w=5.6u l=5.6u ; C_S, 50 fF
xcsbn hbn_s csb_n cap_cmim w=5.6u l=5.6u ; C_S, 50 fF
xmsap hap p2 hap_s 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sampling switch, as in the offset testbench
xmsapp hap p2n hap_s vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sampling switch, as in the offset testbench
xmsan han p2 han_s 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sampling switch, as in the offset testbench
xmsanp han p2n han_s vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sampling switch, as in the offset testbench
xmsbp hbp p1 hbp_s 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sampling switch, as in the offset testbench
xmsbpp hbp p1n hbp_s vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sampling switch, as in the offset testbench
xmsbn hbn p1 hbn_s 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sampling switch, as in the offset testbench
xmsbnp hbn p1n hbn_s vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sampling switch, as in the offset testbench
xmbap csa_p p2e vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bottom-plate switch, released early
xmban csa_n p2e vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bottom-plate switch, released early
xmbbp csb_p p1e vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bottom-plate switch, released early
xmbbn csb_n p1e vcm 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bottom-plate switch, released early
xmcap hap_s p1 csa_p 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears C_S in the other half
xmcan han_s p1 csa_n 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears C_S in the other half
xmcbp hbp_s p2 csb_p 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears C_S in the other half
xmcbn hbn_s p2 csb_n 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears C_S in the other half

.control
set num_threads=1
save v(hap) v(han) v(hbp) v(hbn) v(sa) v(sb) v(su) v(vdd)
save v(vfb1) v(vcm) v(igm_p) v(igm_n) v(xreference.gp) v(xgm.cmc) v(outp) v(outn) v(xlogic.dump)

* start the operating point with the transient fallback
* Gmin and source stepping fail on the front end with its logic (tt run), and only
* cost time, so they are skipped and the transient operating point (10 us with the
* supply on and every clock low) is taken directly.
optran 0 0 0 100n 10u 0

* run the start-up and four measured cycles
* The common-mode loop controls only 2 uA of each top source, so it takes about
* twelve cycles at ss_cold to slew the hold capacitors from the all-clocks-low
* start within 1 mV, and fourteen cycles come first. In the D-high cycles 14, 16,
* 18 and 20 path A integrates in the first half and path B in the second, with DU
* aligned, early, late and aligned again.
reset
tran 1n 21.01u 0 5n

* check that the start has settled before the measured cycles
* Every storage node must repeat from 11.45 us to 13.45 us, the same instant of
* the two-cycle decision pattern, within 0.1 mV for the bias and reference lines
* and 1 mV for the common modes, and the dump latch must sit at a rail at 13.45 us.
set unsettled = 0
let cm_out = (v(outp) + v(outn))/2
let cm_a = (v(hap) + v(han))/2
let cm_b = (v(hbp) + v(hbn))/2
let vfb1_node = v(vfb1)
let vcm_node = v(vcm)
let igm_p_node = v(igm_p)
let igm_n_node = v(igm_n)
let gp_node = v(xreference.gp)
let cmc_node = v(xgm.cmc)
* The first five nodes are bias and reference lines, the rest common modes.
let count = 0
foreach node vfb1_node vcm_node igm_p_node igm_n_node gp_node cmc_node cm_out cm_a cm_b
  let limit_mv = 0.1 + 0.9*(count gt 4)
  let count = count + 1
  let early = 1e9
  let late = -1e9
  meas tran early find $node at=11.45u
  meas tran late find $node at=13.45u
  let move_mv = 1e3*abs(late - early)
  echo "$node moves $&move_mv mV over two start-up cycles"
  if move_mv > limit_mv
    set unsettled = 1
  end
end
let latch = v(vdd)[0]/2
meas tran latch find v(xlogic.dump) at=13.45u
let latch_share = latch/v(vdd)[0]
echo "dump latch at $&latch_share of the supply"
if abs(latch_share - 0.5) < 0.4
  set unsettled = 1
end
if $unsettled = 1
  echo "a storage node had not settled before the measured cycles"
  quit 1
end

* sample the sum of the hold voltages in each dump window
let sum = v(hap) - v(han) + v(hbp) - v(hbn)
let path_a = vector(4)
let path_b = vector(4)
let block = 0
foreach start 14 16 18 20
  let t1 = $start*1e-6
  let t2 = t1 + 0.5e-6
  let t3 = t1 + 1e-6
  let s1 = 1e9
  let s2 = 1e9
  let s3 = 1e9
  meas tran s1 find sum at=$&t1
  meas tran s2 find sum at=$&t2
  meas tran s3 find sum at=$&t3
  if s1 > 1e8 | s2 > 1e8 | s3 > 1e8
    echo "a sample of the hold voltages was not found in the cycle from $start us"
    quit 1
  end
  let path_a[block] = s2 - s1
  let path_b[block] = s3 - s2
  let charge_a = s2 - s1
  let charge_b = s3 - s2
  echo "cycle from $start us: path A $&charge_a V, path B $&charge_b V"
  let block = block + 1
end

* time the driver lines around the aligned dump at 14.5 us
let half = v(vdd)[0]/2
let sa_fall = 1e9
let su_rise = 1e9
let su_fall = 1e9
let sb_rise = 1e9
meas tran sa_fall when v(sa)=$&half fall=1 td=14.4u
meas tran su_rise when v(su)=$&half rise=1 td=14.4u
meas tran su_fall when v(su)=$&half fall=1 td=14.4u
meas tran sb_rise when v(sb)=$&half rise=1 td=14.4u
if sa_fall > 1e8 | su_rise > 1e8 | su_fall > 1e8 | sb_rise > 1e8
  echo "an edge of SA, SU or SB was not found after 14.4 us"
  quit 1
end
let dump_gap_a_ns = 1e9*(su_rise - sa_fall)
let dump_gap_b_ns = 1e9*(sb_rise - su_fall)

* compare each path with its aligned charge
* The charge of a path moves by about 1.5% for a DAC step of the state, so the
* aligned charge at the early and late cycles is interpolated between the aligned
* cycles before and after, in case the state drifts.
let aligned_a1 = path_a[0] + (path_a[3] - path_a[0])/3
let aligned_a2 = path_a[0] + 2*(path_a[3] - path_a[0])/3
let aligned_b1 = path_b[0] + (path_b[3] - path_b[0])/3
let aligned_b2 = path_b[0] + 2*(path_b[3] - path_b[0])/3
let changes = vector(4)
let changes[0] = 100*(path_a[1]/aligned_a1 - 1)
let changes[1] = 100*(path_b[1]/aligned_b1 - 1)
let changes[2] = 100*(path_a[2]/aligned_a2 - 1)
let changes[3] = 100*(path_b[2]/aligned_b2 - 1)
let drift_pct = 100*(path_a[3]/path_a[0] - 1)
let early_a = changes[0]
let early_b = changes[1]
let late_a = changes[2]
let late_b = changes[3]
echo "early dump: path A $&early_a %, path B $&early_b %"
echo "late dump: path A $&late_a %, path B $&late_b %"
echo "aligned charge of path A moves $&drift_pct % from the first to the last measured cycle"
let worst = changes[0]
let k = 1
while k < 4
  if abs(changes[k]) > abs(worst)
    let worst = changes[k]
  end
  let k = k + 1
end
let dump_skew_error_pct = worst
echo "dump_skew_error_pct = $&dump_skew_error_pct"
echo "dump_gap_a_ns = $&dump_gap_a_ns"
echo "dump_gap_b_ns = $&dump_gap_b_ns"
quit
.endc
.end
