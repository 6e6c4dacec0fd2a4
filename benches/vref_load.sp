Essora reference pin load from FB2 switching

.include ../circuits/bias.spice
.include ../circuits/reference.spice
.include ../circuits/gm.spice
.include ../circuits/hold.spice
.include ../circuits/integrator.spice
.include ../circuits/ota.spice
.include ../circuits/comparator.spice
.include ../circuits/logic.spice

* supply, and the reference from a high-impedance source
vdd vdd 0 {vdd}
vref vref_src 0 0.5
rref vref_src vref 1meg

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

* force time points through every edge that flips a latch
* As in the modulator testbench: with the FB1 gate's larger load the run stopped with a
* timestep too small at the LAT fall. The source drives nothing and is written by
* scripts/time_points.py.
vstep step 0 pwl(0.00n 0m 0.10n 1m 0.20n 0m 0.30n 1m 0.40n 0m 0.50n 1m 0.60n 0m 0.70n 1m 0.80n 0m
+ 0.90n 1m 1.00n 0m 1.10n 1m 1.20n 0m 1.30n 1m 1.40n 0m 1.50n 1m 1.60n 0m 10.20n 1m 10.30n 0m 10.40n
+ 1m 10.50n 0m 10.60n 1m 10.70n 0m 10.80n 1m 10.90n 0m 11.00n 1m 11.10n 0m 11.20n 1m 11.30n 0m 11.40n
+ 1m 27.90n 0m 28.00n 1m 28.10n 0m 28.20n 1m 28.30n 0m 28.40n 1m 28.50n 0m 28.60n 1m 28.70n 0m 28.80n
+ 1m 28.90n 0m 29.00n 1m 29.10n 0m 29.20n 1m 29.30n 0m 29.40n 1m 29.50n 0m 29.60n 1m 490.20n 0m
+ 490.30n 1m 490.40n 0m 490.50n 1m 490.60n 0m 490.70n 1m 490.80n 0m 490.90n 1m 491.00n 0m 491.10n 1m
+ 491.20n 0m 491.30n 1m 491.40n 0m 505.00n 1m 505.10n 0m 505.20n 1m 505.30n 0m 505.40n 1m 505.50n 0m
+ 505.60n 1m 505.70n 0m 505.80n 1m 505.90n 0m 506.00n 1m 506.10n 0m 506.20n 1m 506.30n 0m 506.40n 1m
+ 506.50n 0m 506.60n 1m 510.20n 0m 510.30n 1m 510.40n 0m 510.50n 1m 510.60n 0m 510.70n 1m 510.80n 0m
+ 510.90n 1m 511.00n 0m 511.10n 1m 511.20n 0m 511.30n 1m 511.40n 0m 990.20n 1m 990.30n 0m 990.40n 1m
+ 990.50n 0m 990.60n 1m 990.70n 0m 990.80n 1m 990.90n 0m 991.00n 1m 991.10n 0m 991.20n 1m 991.30n 0m
+ 991.40n 1m 997.90n 0m 998.00n 1m 998.10n 0m 998.20n 1m 998.30n 0m 998.40n 1m 998.50n 0m 998.60n 1m
+ 998.70n 0m 998.80n 1m 998.90n 0m 999.00n 1m 999.10n 0m 999.20n 1m 999.30n 0m 999.40n 1m 999.50n 0m
+ 999.60n 1m 999.70n 0m 999.80n 1m 999.90n 0m 1000n 0m) r=0
rstep step 0 1k

* trim code 32
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
rt0 trim_low trim0 200
rt1 trim_low trim1 200
rt2 trim_low trim2 200
rt3 trim_low trim3 200
rt4 trim_low trim4 200
rt5 trim_high trim5 200

* bias and reference as in the top level
xbias vdd 0 igm_p igm_n iota_p iota_n iref_n vcm bias
xreference vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 iref_n vfb1 vfb2 reference

* loads of the lines that the front end would take
xloadgp igm_p igm_p vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadgn igm_n igm_n 0 0 sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
xunits fold fold vfb1 0 gm_fb1
vfold fold 0 0.25

* hold capacitors at the common mode in place of the demodulator
vhold hold_src 0 0.6
rhap hold_src hap 1k
rhan hold_src han 1k
rhbp hold_src hbp 1k
rhbn hold_src hbn 1k
xhold hap han hbp hbn 0 hold

* second integrator, comparator and switch drivers as in the top level
xintegrator vdd 0 hap han hbp hbn vfb2 vcm fd fdn p1 p1n p2 p2n p1e p1en p2e p2en vgp vgn op on integrator
xota vdd 0 vgp vgn op on vcm p1 p1n p2 p2n iota_p iota_n ota
xcomparator vdd 0 op on l ln d dn comparator
xlogic vdd 0 ph1 ph2 ph1e ph2e da db du rz lat d
+ p1 p1n p2 p2n p1e p1en p2e p2en sa san sb sbn su sun l ln fap fan fbp fbn fd fdn bs logic

.options reltol=1e-3 method=gear abstol=1e-10
.tran 2n 16u 0 10n
.save v(vref) v(vfb2) i(vdd)

.control
set num_threads=1
run

* average over the last 8 cycles, and sample the level as each half ends
* VREF settles through 1 Mohm within 4 us. At tt its average over 4 to 12 us and over
* 12 to 28 us agreed within 0.1 uV, so 8 cycles from 8 us resolve the drop.
meas tran vref_avg avg v(vref) from=8u to=16u
meas tran fb2_avg avg v(vfb2) from=8u to=16u
meas tran fb2_min min v(vfb2) from=8u to=16u
meas tran fb2_end_p1 find v(vfb2) at=15.494u
meas tran fb2_end_p2 find v(vfb2) at=15.994u
meas tran idd avg i(vdd) from=8u to=16u

* print the figures once every measure has found its window
let found = 0
if length(vref_avg) & length(fb2_avg) & length(fb2_min) & length(fb2_end_p1) & length(fb2_end_p2) & length(idd)
  let found = 1
end
if found
  let vref_drop_mv = 1e3 * (0.5 - vref_avg)
  let fb2_level_error_pct = 100 * (fb2_avg / 0.5 - 1)
  let fb2_end_error_pct = 100 * ((fb2_end_p1 + fb2_end_p2) / 2 / 0.5 - 1)
  let fb2_dip_mv = 1e3 * (fb2_avg - fb2_min)
  let idd_ua = -1e6 * idd
  echo "vref_drop_mv = $&vref_drop_mv"
  echo "fb2_level_error_pct = $&fb2_level_error_pct"
  echo "fb2_end_error_pct = $&fb2_end_error_pct"
  echo "fb2_dip_mv = $&fb2_dip_mv"
  echo "idd_ua = $&idd_ua"
else
  echo "vref_load: a measure found no window, so no figure is printed"
end
quit
.endc
.end
