Essora front-end offset

* An offset of 60 uV moves only about 7.5 fC per cycle while FB1 moves
* picocoulombs every half, so this bench tightens the tolerances.
.options reltol=1e-5 chgtol=1e-16

.include ../circuits/bias.spice
.include ../circuits/gm.spice
.include ../circuits/demod.spice
.include ../circuits/hold.spice
.include ../circuits/integrator.spice

.param vcm_in=0 vos_test=0 vcal=1m tcal=20u tback=24u

* supply
vsupply vdd 0 {vdd}

* shunt source, 100 ohm into each pin
* The 100 nF across the pins is left out because its 20 us time constant would
* carry the chopper's start-up kick through the whole run.
vinp shunt_p 0 pwl(0 {vcm_in + vos_test} {tcal} {vcm_in + vos_test} {tcal + 1n} {vcm_in + vos_test + vcal}
+ {tback} {vcm_in + vos_test + vcal} {tback + 1n} {vcm_in + vos_test})
vinn shunt_n 0 {vcm_in}
rinp shunt_p inp 100
rinn shunt_n inn 100

* chopper phases
vp1 p1_d 0 pulse(0 {vdd} 5n 1n 1n 489n 1u)
rp1 p1_d p1 200
vp1n p1n_d 0 pulse({vdd} 0 5n 1n 1n 489n 1u)
rp1n p1n_d p1n 200
vp2 p2_d 0 pulse(0 {vdd} 505n 1n 1n 489n 1u)
rp2 p2_d p2 200
vp2n p2n_d 0 pulse({vdd} 0 505n 1n 1n 489n 1u)
rp2n p2n_d p2n 200
vp1e p1e_d 0 pulse(0 {vdd} 5n 1n 1n 479n 1u)
rp1e p1e_d p1e 200
vp2e p2e_d 0 pulse(0 {vdd} 505n 1n 1n 479n 1u)
rp2e p2e_d p2e 200
vp1en p1en_d 0 pulse({vdd} 0 5n 1n 1n 479n 1u)
rp1en p1en_d p1en 200
vp2en p2en_d 0 pulse({vdd} 0 505n 1n 1n 479n 1u)
rp2en p2en_d p2en 200

* demodulator paths and dump
vsa sa_d 0 pulse(0 {vdd} 10n 1n 1n 479n 1u)
rsa sa_d sa 200
vsan san_d 0 pulse({vdd} 0 10n 1n 1n 479n 1u)
rsan san_d san 200
vsb sb_d 0 pulse(0 {vdd} 510n 1n 1n 479n 1u)
rsb sb_d sb 200
vsbn sbn_d 0 pulse({vdd} 0 510n 1n 1n 479n 1u)
rsbn sbn_d sbn 200
vsu su_d 0 pulse(0 {vdd} 490n 1n 1n 19n 500n)
rsu su_d su 200
vsun sun_d 0 pulse({vdd} 0 490n 1n 1n 19n 500n)
rsun sun_d sun 200

* FB1 steering with D = 1, 0, 0, 1 repeated
* With D high, unit B joins fp in the PH1 window and unit A joins fn in the PH2
* window, and with D low the two swap. This order brings the state back to its
* start every two cycles with a mean of zero, so the leak of the hold
* capacitors adds no slope.
vfbp fbp_d 0 pwl(0 0 50n 0 51n {vdd} 450n {vdd} 451n 0 1550n 0 1551n {vdd} 1950n {vdd} 1951n 0
+ 2550n 0 2551n {vdd} 2950n {vdd} 2951n 0 3050n 0 3051n {vdd} 3450n {vdd} 3451n 0 4u 0) r=0
rfbp fbp_d fbp 200
vfbn fbn_d 0 pwl(0 {vdd} 50n {vdd} 51n 0 450n 0 451n {vdd} 1550n {vdd} 1551n 0 1950n 0 1951n {vdd}
+ 2550n {vdd} 2551n 0 2950n 0 2951n {vdd} 3050n {vdd} 3051n 0 3450n 0 3451n {vdd} 4u {vdd}) r=0
rfbn fbn_d fbn 200
vfan fan_d 0 pwl(0 0 550n 0 551n {vdd} 950n {vdd} 951n 0 1050n 0 1051n {vdd} 1450n {vdd} 1451n 0
+ 2050n 0 2051n {vdd} 2450n {vdd} 2451n 0 3550n 0 3551n {vdd} 3950n {vdd} 3951n 0 4u 0) r=0
rfan fan_d fan 200
vfap fap_d 0 pwl(0 {vdd} 550n {vdd} 551n 0 950n 0 951n {vdd} 1050n {vdd} 1051n 0 1450n 0 1451n {vdd}
+ 2050n {vdd} 2051n 0 2450n 0 2451n {vdd} 3550n {vdd} 3551n 0 3950n 0 3951n {vdd} 4u {vdd}) r=0
rfap fap_d fap 200

* bias, and the FB1 gate from a bench diode of two units, as in the reference
* The reference loop is left out: its error scales the FB1 charge of both units alike,
* which moves the gain and not the offset, and its tap mux would take most of the run time.
xbias vdd 0 igm_p igm_n iota_p iota_n iref_n vcm bias
ifb1 vdd vfb1 8.26u
xmfb1a vfb1 vfb1 0 0 sg13_lv_nmos w=140u l=35u ng=4 as=37.1p ad=26.6p ps=212.12u pd=141.52u
xmfb1b vfb1 vfb1 0 0 sg13_lv_nmos w=140u l=35u ng=4 as=37.1p ad=26.6p ps=212.12u pd=141.52u
xmrefn iref_n iref_n 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmotap iota_p iota_p vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmotan iota_n iota_n 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* front end
xgm vdd 0 inp inn outp outn p1 p1n p2 p2n fap fan fbp fbn igm_p igm_n vfb1 vcm gm
xdemod vdd 0 outp outn hap han hbp hbn sa san sb sbn su sun demod
xhold hap han hbp hbn 0 hold

* integrator sampling load
* The second integrator's own sampling network loads the hold capacitors, with
* its virtual grounds held by a bench source in place of the OTA.
vvirtual vg 0 {vdd / 2}
xsampling vdd 0 hap han hbp hbn vcm p1 p1n p2 p2n p1e p1en p2e p2en vg vg integrator_sampling

.control
set num_threads=1
save v(hap) v(han) v(hbp) v(hbn) v(outp) v(outn) v(xgm.cmc) v(vcm) v(vfb1) v(igm_p) v(igm_n)

* run five pattern periods at zero input, one at +1 mV and one more at zero
* The FB1 pattern repeats every 4 us, so the sum is sampled once a period, inside
* the dump window. The first four periods are left out. At ss_cold the output
* common mode rises by about 40 mV from power-up from 4 us to 8 us and settles
* with a time constant of about 2 us, and the mismatch of the current sources
* turns its motion into a slope worth up to 290 uV.
tran 1n 28.01u 0 10n

* check that the start has settled before the first zero-input period
* The operating point comes from ngspice's transient fallback, so every storage node
* must repeat over the period before the window: within 0.1 mV for VFB1 and the bias
* lines, 1 mV for VCM, the output common mode and its control node (about 6.5 uV of
* offset a millivolt, from the note on the offset outliers at ss_cold) and 2 mV for
* the common mode of each pair of hold capacitors.
set unsettled = 0
let cm_out = (v(outp) + v(outn))/2
let cm_a = (v(hap) + v(han))/2
let cm_b = (v(hbp) + v(hbn))/2
let vfb1_node = v(vfb1)
let vcm_node = v(vcm)
let igm_p_node = v(igm_p)
let igm_n_node = v(igm_n)
let cmc_node = v(xgm.cmc)
let count = 0
foreach node vfb1_node igm_p_node igm_n_node vcm_node cm_out cmc_node cm_a cm_b
  let limit_mv = 0.1 + 0.9*(count gt 2) + (count gt 5)
  let count = count + 1
  let early = 1e9
  let late = -1e9
  meas tran early find $node at=12u
  meas tran late find $node at=16u
  let move_mv = 1e3*abs(late - early)
  echo "$node moves $&move_mv mV in the period before the window"
  if move_mv > limit_mv
    set unsettled = 1
  end
end
if $unsettled = 1
  echo "offset: a storage node had not settled before the first zero-input period"
  quit 1
end

let sum = v(hap) - v(han) + v(hbp) - v(hbn)
meas tran start find sum at=16u
meas tran calibrate find sum at=20u
meas tran finish find sum at=24u
meas tran after find sum at=28u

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
echo "vos_uv = $&vos_uv"
.endc
.end
