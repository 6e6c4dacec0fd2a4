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

.param vcm_in=0.05 vin=0.02 code=32 skew=0

* supply and reference
vsupply vdd 0 {vdd}
vref vref_src 0 0.5
rref vref_src vref 50

* shunt source, 100 ohm into each pin
* The 100 nF across the pins is left out, as in the offset testbench, so that
* the chopper's start-up kick does not stay on the input through the run.
vinp shunt_p 0 {vcm_in + vin}
vinn shunt_n 0 {vcm_in}
rinp shunt_p inp 100
rinn shunt_n inn 100

* clock phases through 200 ohm with 1 ns edges
* DU moves by skew at both of its edges, so a negative skew is an early dump.
vph1 ph1_src 0 pulse(0 {vdd} 5n 1n 1n 489n 1u)
vph2 ph2_src 0 pulse(0 {vdd} 505n 1n 1n 489n 1u)
vph1e ph1e_src 0 pulse(0 {vdd} 5n 1n 1n 479n 1u)
vph2e ph2e_src 0 pulse(0 {vdd} 505n 1n 1n 479n 1u)
vda da_src 0 pulse(0 {vdd} 10n 1n 1n 479n 1u)
vdb db_src 0 pulse(0 {vdd} 510n 1n 1n 479n 1u)
vdu du_src 0 pulse(0 {vdd} {490n + skew} 1n 1n 19n 500n)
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

* decision held high
* With D high, FB1 opposes the +20 mV input, so each half receives about
* 0.6 of a DAC charge. This is the more sensitive of the two fixed levels.
vd d_src 0 {vdd}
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

* run aligned, early and late
* The sum of the two hold voltages is read in the middle of each dump window,
* where neither path is on and the equaliser keeps the sum. Path B integrates
* from 1.5 us to 2 us and path A from 2 us to 2.5 us, after a cycle and a half
* that take the front end from the all-clocks-low start to its clocked state.
let index = 0
foreach skew 0 -1n 1n
  alterparam skew = $skew
  reset
  tran 1n 2.51u 0 5n

  * check that the start has settled before the measured halves
  * Every storage node must repeat from 0.45 us to 1.45 us, the same instant of two
  * cycles, within 0.1 mV for the bias and reference lines and 1 mV for the common
  * modes, and the dump latch must sit at a rail at 1.45 us.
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
  foreach node vfb1_node vcm_node igm_p_node igm_n_node gp_node
    let early = 1e9
    let late = -1e9
    meas tran early find $node at=0.45u
    meas tran late find $node at=1.45u
    let move_mv = 1e3*abs(late - early)
    echo "skew $skew: $node moves $&move_mv mV in the cycle before the measured halves"
    if move_mv > 0.1
      set unsettled = 1
    end
  end
  foreach node cmc_node cm_out cm_a cm_b
    let early = 1e9
    let late = -1e9
    meas tran early find $node at=0.45u
    meas tran late find $node at=1.45u
    let move_mv = 1e3*abs(late - early)
    echo "skew $skew: $node moves $&move_mv mV in the cycle before the measured halves"
    if move_mv > 1
      set unsettled = 1
    end
  end
  let latch = v(vdd)[0]/2
  meas tran latch find v(xlogic.dump) at=1.45u
  let latch_share = latch/v(vdd)[0]
  echo "skew $skew: dump latch at $&latch_share of the supply"
  if abs(latch_share - 0.5) < 0.4
    set unsettled = 1
  end
  if $unsettled = 1
    echo "a storage node had not settled before the measured halves at skew $skew"
    quit 1
  end

  * sample the sum of the hold voltages in each dump window
  let sum = v(hap) - v(han) + v(hbp) - v(hbn)
  let s1 = 1e9
  let s2 = 1e9
  let s3 = 1e9
  meas tran s1 find sum at=1.5u
  meas tran s2 find sum at=2u
  meas tran s3 find sum at=2.5u
  if s1 > 1e8 | s2 > 1e8 | s3 > 1e8
    echo "a sample of the hold voltages was not found at skew $skew"
    quit 1
  end
  let path_a = s3 - s2
  let path_b = s2 - s1

  * time the driver lines around the dump at 1.5 us
  let half = v(vdd)[0]/2
  let sa_fall = 1e9
  let su_rise = 1e9
  let su_fall = 1e9
  let sb_rise = 1e9
  meas tran sa_fall when v(sa)=$&half fall=1 td=1.4u
  meas tran su_rise when v(su)=$&half rise=1 td=1.4u
  meas tran su_fall when v(su)=$&half fall=1 td=1.4u
  meas tran sb_rise when v(sb)=$&half rise=1 td=1.4u
  if sa_fall > 1e8 | su_rise > 1e8 | su_fall > 1e8 | sb_rise > 1e8
    echo "an edge of SA, SU or SB was not found at skew $skew"
    quit 1
  end
  let gap_a = 1e9*(su_rise - sa_fall)
  let gap_b = 1e9*(sb_rise - su_fall)
  if $skew = 0
    set gap_a = $&gap_a
    set gap_b = $&gap_b
  end
  set path_a$&index = $&path_a
  set path_b$&index = $&path_b
  echo "skew $skew: path A $&path_a V, path B $&path_b V"
  destroy all
  let index = index + 1
end

* compare each path with its aligned charge
let early_a = 100*($path_a1/$path_a0 - 1)
let early_b = 100*($path_b1/$path_b0 - 1)
let late_a = 100*($path_a2/$path_a0 - 1)
let late_b = 100*($path_b2/$path_b0 - 1)
echo "early dump: path A $&early_a %, path B $&early_b %"
echo "late dump: path A $&late_a %, path B $&late_b %"
let changes = vector(4)
let changes[0] = early_a
let changes[1] = early_b
let changes[2] = late_a
let changes[3] = late_b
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
echo "dump_gap_a_ns = $gap_a"
echo "dump_gap_b_ns = $gap_b"
quit
.endc
.end
