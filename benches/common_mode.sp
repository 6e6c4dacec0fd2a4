Essora transconductor common-mode and supply sensitivity

* Gm is the chord between -20 mV and +20 mV, which is what the chopper and the
* two-path demodulator take from the pair at +20 mV in.

.include ../circuits/bias.spice
.include ../circuits/reference.spice
.include ../circuits/gm.spice

.param vcm_in=0 vdiff=0.02 supply_step=0

* supplies, the transconductor on its own
vsupply vdd 0 {vdd + supply_step}
vsupply_gm vdd_gm 0 {vdd + supply_step}
vref vref 0 0.5

* shunt source, 100 ohm into each pin
vinp shunt_p 0 {vcm_in + vdiff/2}
vinn shunt_n 0 {vcm_in - vdiff/2}
rinp shunt_p inp 100
rinn shunt_n inn 100

* chopper held straight, FB1 idle
vhigh high_d 0 {vdd + supply_step}
vlow low_d 0 0
rp1 high_d p1 200
rp1n low_d p1n 200
rp2 low_d p2 200
rp2n high_d p2n 200
rfap high_d fap 200
rfan low_d fan 200
rfbp low_d fbp 200
rfbn high_d fbn 200

* trim code 32
rt0 low_d trim0 200
rt1 low_d trim1 200
rt2 low_d trim2 200
rt3 low_d trim3 200
rt4 low_d trim4 200
rt5 high_d trim5 200

* bias and reference
xbias vdd 0 igm_p igm_n iota_p iota_n iref_n vcm bias
xreference vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 iref_n vfb1 vfb2 reference
xmotap iota_p iota_p vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmotan iota_n iota_n 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* transconductor into outputs held at VCM
* The hold capacitors are a low impedance against the cascodes at the clock, so the outputs are
* held at the bias block's VCM, which follows the supply as in operation.
xgm vdd_gm 0 inp inn outp outn p1 p1n p2 p2n fap fan fbp fbn igm_p igm_n vfb1 vcm gm
eoutp outp 0 vcm 0 1
eoutn outn 0 vcm 0 1

.control
set num_threads=1

* solve each point at +20 mV and -20 mV
* Points 1 and 2 are the common-mode ends, 3 to 5 the supply and +-60 mV at 0.05 V.
set cms = ( 0 0.15 0.05 0.05 0.05 )
set steps = ( 0 0 0 0.06 -0.06 )
let k = 1
while k <= 5
  set cm = $cms[$&k]
  set step = $steps[$&k]
  alterparam vcm_in = $cm
  alterparam supply_step = $step
  alterparam vdiff = 0.02
  reset
  op
  let ipos = i(eoutp) - i(eoutn)
  set ipos = "$&ipos"
  let idd = -1e6*i(vsupply_gm)
  set idd$&k = "$&idd"
  alterparam vdiff = -0.02
  reset
  op
  let ineg = i(eoutp) - i(eoutn)
  let gm = 1e6*($ipos - ineg)/(2*0.04)
  set gm$&k = "$&gm"
  echo "common mode $cm V, supply step $step V: Gm $&gm uS"
  let k = k + 1
end

* check headroom with one pin 20 mV beyond each end of the range
* The shunt's low end (INN) is the fixed pin. With -40 mV across the shunt INP
* sits at -20 mV (0 V common mode), and with +40 mV at 0.15 V common mode INP
* sits at +170 mV. Each margin is a device's drain-source voltage over its
* saturation voltage, the worst of the two sides.
set fixed_pins = ( 0.02 0.13 )
set shunts = ( -0.04 0.04 )
let k = 1
while k <= 2
  set fixed = $fixed_pins[$&k]
  set shunt = $shunts[$&k]
  alterparam vcm_in = {$fixed + $shunt/2}
  alterparam vdiff = $shunt
  alterparam supply_step = 0
  reset
  op
  let tail = 1e3*min(v(vdd_gm) - v(xgm.xcore.sa) - @n.xgm.xcore.xmta.nsg13_lv_pmos[vdss], v(vdd_gm) - v(xgm.xcore.sb) - @n.xgm.xcore.xmtb.nsg13_lv_pmos[vdss])
  let pair = 1e3*min(v(xgm.xcore.sa) - v(xgm.xcore.fn) - @n.xgm.xcore.xmpa.nsg13_lv_pmos[vdss], v(xgm.xcore.sb) - v(xgm.xcore.fp) - @n.xgm.xcore.xmpb.nsg13_lv_pmos[vdss])
  let bottom = 1e3*min(v(xgm.xcore.fp) - @n.xgm.xcore.xmdp.nsg13_lv_nmos[vdss], v(xgm.xcore.fn) - @n.xgm.xcore.xmdn.nsg13_lv_nmos[vdss])
  let unit = 1e3*min(v(xgm.xcore.fa) - @n.xgm.xcore.xfb1.xmfa.nsg13_lv_nmos[vdss], v(xgm.xcore.fb) - @n.xgm.xcore.xfb1.xmfb.nsg13_lv_nmos[vdss])
  let ncascode = 1e3*min(v(outp) - v(xgm.xcore.fp) - @n.xgm.xcore.xmnp.nsg13_lv_nmos[vdss], v(outn) - v(xgm.xcore.fn) - @n.xgm.xcore.xmnn.nsg13_lv_nmos[vdss])
  let top = 1e3*min(v(vdd_gm) - v(xgm.xcore.tp) - @n.xgm.xcore.xmupf.nsg13_lv_pmos[vdss], v(vdd_gm) - v(xgm.xcore.tn) - @n.xgm.xcore.xmunf.nsg13_lv_pmos[vdss])
  let pcascode = 1e3*min(v(xgm.xcore.tp) - v(outp) - @n.xgm.xcore.xmkp.nsg13_lv_pmos[vdss], v(xgm.xcore.tn) - v(outn) - @n.xgm.xcore.xmkn.nsg13_lv_pmos[vdss])
  let worst = min(min(tail, min(pair, bottom)), min(min(unit, ncascode), min(top, pcascode)))
  let source_a = v(xgm.xcore.sa)
  let source_b = v(xgm.xcore.sb)
  let fold_n = v(xgm.xcore.fn)
  let fold_p = v(xgm.xcore.fp)
  echo "INN at $fixed V, $shunt V across the shunt: pair sources $&source_a $&source_b V, folding nodes $&fold_n $&fold_p V"
  echo "margins (mV): tail $&tail, pair $&pair, bottom $&bottom, unit $&unit, NMOS cascode $&ncascode, top $&top, PMOS cascode $&pcascode"
  if k = 1
    echo "pair_margin_low_mv = $&pair"
    echo "margin_low_mv = $&worst"
  else
    echo "pair_margin_high_mv = $&pair"
    echo "margin_high_mv = $&worst"
  end
  let k = k + 1
end

* compare the points
let gm_us = $gm1
let gm_cm_shift_pct = 100*($gm2/$gm1 - 1)
let up = 100*($gm4/$gm3 - 1)
let down = 100*($gm5/$gm3 - 1)
let gm_supply_shift_pct = up
if abs(down) > abs(up)
  let gm_supply_shift_pct = down
end
echo "gm_us = $&gm_us"
echo "gm_cm_shift_pct = $&gm_cm_shift_pct"
echo "gm_supply_shift_pct = $&gm_supply_shift_pct"
echo "gm_idd_ua = $idd3"
.endc
.end
