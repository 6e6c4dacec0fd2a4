Essora transconductor at the trim points over temperature

* The trim runs put INN at 10 mV and INP at +30 mV and -10 mV. The chopper shows the pair each
* point straight and crossed, so Gm at a point is the chord between the pins as given and the
* pins swapped. The gain of the modulator follows Gm over the FB1 unit current.

.include ../circuits/bias.spice
.include ../circuits/reference.spice
.include ../circuits/gm.spice

.param vinp=0.03 vinn=0.01

* supplies, the transconductor on its own
vsupply vdd 0 {vdd}
vsupply_gm vdd_gm 0 {vdd}
vref vref 0 0.5

* shunt pins, 100 ohm each
vinp shunt_p 0 {vinp}
vinn shunt_n 0 {vinn}
rinp shunt_p inp 100
rinn shunt_n inn 100

* chopper held straight, one FB1 unit on each side
vhigh high_d 0 {vdd}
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

* transconductor into outputs held at VCM, as in the common_mode testbench
xgm vdd_gm 0 inp inn outp outn p1 p1n p2 p2n fap fan fbp fbn igm_p igm_n vfb1 vcm gm
eoutp outp 0 vcm 0 1
eoutn outn 0 vcm 0 1

.control
set num_threads=1

* sweep the common mode at +-20 mV
set cms = ( 0 0.01 0.02 0.05 0.1 0.15 )
set uppers = ( 0.01 0.02 0.03 0.06 0.11 0.16 )
set lowers = ( -0.01 0 0.01 0.04 0.09 0.14 )
let k = 1
while k <= 6
  set cm = $cms[$&k]
  alterparam vinp = $uppers[$&k]
  alterparam vinn = $lowers[$&k]
  reset
  op
  let straight = i(eoutp) - i(eoutn)
  set straight = "$&straight"
  alterparam vinp = $lowers[$&k]
  alterparam vinn = $uppers[$&k]
  reset
  op
  let crossed = i(eoutp) - i(eoutn)
  let gm = 1e6*($straight - crossed)/(2*0.04)
  echo "common mode $cm V: Gm $&gm uS"
  set gmcm$&k = "$&gm"
  let k = k + 1
end
let gm_cm_shift_pct = 100*($gmcm6/$gmcm1 - 1)
let gm_cm_low_shift_pct = 100*($gmcm3/$gmcm1 - 1)
echo "gm_cm_shift_pct = $&gm_cm_shift_pct"
echo "gm_cm_low_shift_pct = $&gm_cm_low_shift_pct"

* trim points, straight and crossed
* INN at 10 mV; +20 mV puts INP at 30 mV, -20 mV at -10 mV.
set names = ( plus plus minus minus )
set highs = ( 0.03 0.01 -0.01 0.01 )
set lows = ( 0.01 0.03 0.01 -0.01 )
set leasttail = 1e3
set leastpair = 1e3
set leastbottom = 1e3
set leastunit = 1e3
set leastncascode = 1e3
set leasttop = 1e3
set leastpcascode = 1e3
let k = 1
while k <= 4
  set name = $names[$&k]
  alterparam vinp = $highs[$&k]
  alterparam vinn = $lows[$&k]
  reset
  op
  let tail = 1e3*min(v(vdd_gm) - v(xgm.xcore.sa) - @n.xgm.xcore.xmta.nsg13_lv_pmos[vdss], v(vdd_gm) - v(xgm.xcore.sb) - @n.xgm.xcore.xmtb.nsg13_lv_pmos[vdss])
  let pair = 1e3*min(v(xgm.xcore.sa) - v(xgm.xcore.fn) - @n.xgm.xcore.xmpa.nsg13_lv_pmos[vdss], v(xgm.xcore.sb) - v(xgm.xcore.fp) - @n.xgm.xcore.xmpb.nsg13_lv_pmos[vdss])
  let bottom = 1e3*min(v(xgm.xcore.fp) - @n.xgm.xcore.xmdp.nsg13_lv_nmos[vdss], v(xgm.xcore.fn) - @n.xgm.xcore.xmdn.nsg13_lv_nmos[vdss])
  let unit = 1e3*min(v(xgm.xcore.fa) - @n.xgm.xcore.xfb1.xmfa.nsg13_lv_nmos[vdss], v(xgm.xcore.fb) - @n.xgm.xcore.xfb1.xmfb.nsg13_lv_nmos[vdss])
  let ncascode = 1e3*min(v(outp) - v(xgm.xcore.fp) - @n.xgm.xcore.xmnp.nsg13_lv_nmos[vdss], v(outn) - v(xgm.xcore.fn) - @n.xgm.xcore.xmnn.nsg13_lv_nmos[vdss])
  let top = 1e3*min(v(vdd_gm) - v(xgm.xcore.tp) - @n.xgm.xcore.xmupf.nsg13_lv_pmos[vdss], v(vdd_gm) - v(xgm.xcore.tn) - @n.xgm.xcore.xmunf.nsg13_lv_pmos[vdss])
  let pcascode = 1e3*min(v(xgm.xcore.tp) - v(outp) - @n.xgm.xcore.xmkp.nsg13_lv_pmos[vdss], v(xgm.xcore.tn) - v(outn) - @n.xgm.xcore.xmkn.nsg13_lv_pmos[vdss])
  if tail < $leasttail
    set leasttail = $&tail
  end
  if pair < $leastpair
    set leastpair = $&pair
  end
  if bottom < $leastbottom
    set leastbottom = $&bottom
  end
  if unit < $leastunit
    set leastunit = $&unit
  end
  if ncascode < $leastncascode
    set leastncascode = $&ncascode
  end
  if top < $leasttop
    set leasttop = $&top
  end
  if pcascode < $leastpcascode
    set leastpcascode = $&pcascode
  end
  let out = i(eoutp) - i(eoutn)
  set out$&k = "$&out"
  let iunit = 0.5e6*(@n.xgm.xcore.xfb1.xmfa.nsg13_lv_nmos[ids] + @n.xgm.xcore.xfb1.xmfb.nsg13_lv_nmos[ids])
  set unit$&k = "$&iunit"
  let iref = 1e6*@n.xreference.xcore.xmpp.nsg13_lv_pmos[ids]
  let itail = 1e6*@n.xgm.xcore.xmta.nsg13_lv_pmos[ids]
  let ibottom = 1e6*@n.xgm.xcore.xmdp.nsg13_lv_nmos[ids]
  let itop = 1e6*(@n.xgm.xcore.xmupf.nsg13_lv_pmos[ids] + @n.xgm.xcore.xmupc.nsg13_lv_pmos[ids])
  let vsd_a = v(xgm.xcore.sa) - v(xgm.xcore.fn)
  let vdss_a = @n.xgm.xcore.xmpa.nsg13_lv_pmos[vdss]
  let vsd_b = v(xgm.xcore.sb) - v(xgm.xcore.fp)
  let vdss_b = @n.xgm.xcore.xmpb.nsg13_lv_pmos[vdss]
  let sa = v(xgm.xcore.sa)
  let sb = v(xgm.xcore.sb)
  let fn = v(xgm.xcore.fn)
  let fp = v(xgm.xcore.fp)
  let vcn = v(xgm.xcore.vcn)
  let replica = v(xreference.xcore.fbs)
  echo "$name, INP $highs[$&k] V, INN $lows[$&k] V:"
  echo "  nodes (V): sa $&sa, sb $&sb, fn $&fn, fp $&fp, vcn $&vcn, FB1 diode drain $&replica"
  echo "  pair Vsd and vdss (V): a $&vsd_a $&vdss_a, b $&vsd_b $&vdss_b"
  echo "  currents (uA): tail $&itail, bottom $&ibottom, top $&itop, FB1 unit $&iunit, I_REF $&iref"
  echo "  margins (mV): tail $&tail, pair $&pair, bottom $&bottom, unit $&unit, NMOS cascode $&ncascode, top $&top, PMOS cascode $&pcascode"
  let k = k + 1
end

* Gm and Gm over the unit current at each point
let gm_plus_us = 1e6*($out1 - $out2)/(2*0.04)
let gm_minus_us = 1e6*($out4 - $out3)/(2*0.04)
let unit_plus_ua = ($unit1 + $unit2)/2
let unit_minus_ua = ($unit3 + $unit4)/2
let gain_plus = gm_plus_us/unit_plus_ua
let gain_minus = gm_minus_us/unit_minus_ua
echo "gm_plus_us = $&gm_plus_us"
echo "gm_minus_us = $&gm_minus_us"
echo "unit_plus_ua = $&unit_plus_ua"
echo "unit_minus_ua = $&unit_minus_ua"
echo "gain_plus = $&gain_plus"
echo "gain_minus = $&gain_minus"
echo "tail_margin_mv = $leasttail"
echo "pair_margin_mv = $leastpair"
echo "bottom_margin_mv = $leastbottom"
echo "unit_margin_mv = $leastunit"
echo "ncascode_margin_mv = $leastncascode"
echo "top_margin_mv = $leasttop"
echo "pcascode_margin_mv = $leastpcascode"
.endc
.end
