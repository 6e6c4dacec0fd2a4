Essora transconductor linearity in the product's drive

* The shunt's low end is the fixed pin (INN) and the high end (INP) carries the
* signal, so the input common mode moves by half the signal, as in operation.
* The 200 Hz sine is run at 200 kHz, where the transconductor is still
* quasi-static, so that a few periods take microseconds.

.include ../circuits/bias.spice
.include ../circuits/reference.spice
.include ../circuits/gm.spice

.param vfix=0.01 amplitude=0.02 fsig=200k
.options reltol=1e-6 abstol=1e-14 chgtol=1e-18

* supply and reference
vsupply vdd 0 {vdd}
vref vref 0 0.5

* shunt source, 100 ohm into each pin
vinp shunt_p 0 sin({vfix} {amplitude} {fsig})
vinn shunt_n 0 {vfix}
rinp shunt_p inp 100
rinn shunt_n inn 100

* chopper held straight, FB1 idle
vp1 p1_d 0 {vdd}
rp1 p1_d p1 200
vp1n p1n_d 0 0
rp1n p1n_d p1n 200
vp2 p2_d 0 0
rp2 p2_d p2 200
vp2n p2n_d 0 {vdd}
rp2n p2n_d p2n 200
vfap fap_d 0 {vdd}
rfap fap_d fap 200
vfan fan_d 0 0
rfan fan_d fan 200
vfbp fbp_d 0 0
rfbp fbp_d fbp 200
vfbn fbn_d 0 {vdd}
rfbn fbn_d fbn 200

* trim code 32
vtlow tlow_d 0 0
rt0 tlow_d trim0 200
rt1 tlow_d trim1 200
rt2 tlow_d trim2 200
rt3 tlow_d trim3 200
rt4 tlow_d trim4 200
vthigh thigh_d 0 {vdd}
rt5 thigh_d trim5 200

* bias and reference
xbias vdd 0 igm_p igm_n iota_p iota_n iref_n vcm bias
xreference vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 iref_n vfb1 vfb2 reference
xmotap iota_p iota_p vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmotan iota_n iota_n 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* transconductor into outputs held at the common mode
xgm vdd 0 inp inn outp outn p1 p1n p2 p2n fap fan fbp fbn igm_p igm_n vfb1 vcm gm
voutp outp 0 0.6
voutn outn 0 0.6

.control
set num_threads=1
save i(voutp) i(voutn)

* run each end of the common-mode range
* The fixed pin sits at 10 mV and at 140 mV, so that the common mode spans
* 0 to 20 mV and 130 to 150 mV over the sine.
set ends = ( 0.01 0.14 )
let k = 1
while k <= 2
  set fixed = $ends[$&k]
  alterparam vfix = $fixed
  reset
  tran 2n 20u 10u 4n

  * take two whole periods on a uniform grid
  linearize
  let t = time - 10u
  let idiff = i(voutn) - i(voutp)
  let w = 2*pi*200e3

  * project on the fundamental and the second and third harmonics
  let c1 = mean(idiff*cos(w*t))
  let s1 = mean(idiff*sin(w*t))
  let c2 = mean(idiff*cos(2*w*t))
  let s2 = mean(idiff*sin(2*w*t))
  let c3 = mean(idiff*cos(3*w*t))
  let s3 = mean(idiff*sin(3*w*t))
  let first = 2*sqrt(c1*c1 + s1*s1)
  let second = 2*sqrt(c2*c2 + s2*s2)
  let third = 2*sqrt(c3*c3 + s3*s3)
  let gm_us = 1e6*first/(2*0.02)
  let hd2_db = 20*log10(second/first)
  let hd3_db = 20*log10(third/first)
  echo "fixed pin $fixed V: fundamental $&first A, Gm $&gm_us uS"
  if k = 1
    echo "hd2_low_db = $&hd2_db"
    echo "hd3_low_db = $&hd3_db"
  else
    echo "hd2_high_db = $&hd2_db"
    echo "hd3_high_db = $&hd3_db"
  end
  destroy all
  let k = k + 1
end
.endc
.end
