* Essora bias and reference start-up

.include ../circuits/bias.spice
.include ../circuits/reference.spice
.include ../circuits/gm.spice

.param vdd=1.2
.param ramp=1u
.param tafter=40u

* supply ramp and bench reference
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vreference vrefs 0 0.5
rreference vrefs vref 1k

* trim code 32 through the pin resistance
vtrim5 trim5s 0 pwl(0 0 {ramp} {vdd})
vtrimlow triml 0 0
rtrim0 triml trim0 200
rtrim1 triml trim1 200
rtrim2 triml trim2 200
rtrim3 triml trim3 200
rtrim4 triml trim4 200
rtrim5 trim5s trim5 200

* blocks under test
xbias vdd 0 igm_p igm_n iota_p iota_n iref_n vcm bias
xref vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 iref_n vfb1 vfb2 reference

* consumer diodes on the bias lines
xloadgp igm_p igm_p vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadop iota_p iota_p vdd vdd sg13_lv_pmos w=3u l=2u m=4 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xloadgn igm_n igm_n 0 0 sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
xloadon iota_n iota_n 0 0 sg13_lv_nmos w=2u l=4u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FB1 units at the folding-node level, and the VCM gate load
xunits fold fold vfb1 0 gm_fb1
vfold fold 0 0.25
xloadcm vcm 0 cap_cmim w=8u l=8u

* load the FB2 buffer with one half's C_R pair, switches held on
xloadcrh vcm crh cap_cmim w=2.53u l=2.53u
xloadcrl vcm crl cap_cmim w=2.53u l=2.53u
xloadswhn vfb2 vdd crh 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloadswhp vfb2 0 crh vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xloadswln vfb2 vdd crl 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloadswlp vfb2 0 crl vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.csparam rampend={ramp}
.tran 2n {ramp+tafter} 0 20n
.save @n.xref.xcore.xmpp.nsg13_lv_pmos[ids] @n.xbias.xmp2.nsg13_lv_pmos[ids]
.save @n.xbias.xms.nsg13_lv_nmos[ids] @n.xbias.xmpl.nsg13_lv_pmos[ids] i(vfold) v(vfb2)
.save @n.xloadgp.nsg13_lv_pmos[ids] @n.xloadop.nsg13_lv_pmos[ids] @n.xloadgn.nsg13_lv_nmos[ids]
.save @n.xloadon.nsg13_lv_nmos[ids] @n.xref.xamp.xmtd.nsg13_lv_nmos[ids]

.control
set num_threads=1
run

* take each current's final value
let iref = @n.xref.xcore.xmpp.nsg13_lv_pmos[ids]
let icore = @n.xbias.xmp2.nsg13_lv_pmos[ids]
let iunits = -i(vfold)
let last = length(time) - 1
let iref_end = iref[last]
let icore_end = icore[last]
let iunits_end = iunits[last]

* find the last time any of the three currents lies outside 1% of its final value
* The FB1 units follow I_REF through 140 pF of gates, so they settle last.
let outside = (abs(iref/iref_end - 1) gt 0.01) | (abs(icore/icore_end - 1) gt 0.01)
let outside = outside | (abs(iunits/iunits_end - 1) gt 0.01)
let settle_us = 1e6*(vecmax(time*outside) - rampend)
if settle_us lt 0
  let settle_us = 0
end

* find when the FB2 level settles, the same way
let fb2 = v(vfb2)
let fb2_end = fb2[last]
let fb2_outside = abs(fb2/fb2_end - 1) gt 0.01
let fb2_settle_us = 1e6*(vecmax(time*fb2_outside) - rampend)
if fb2_settle_us lt 0
  let fb2_settle_us = 0
end

* report the currents after settling
* The kick device must be off by now. The leaker keeps a few tens of nA as the sense bias.
let iref_ua = 1e6*iref_end
let icore_ua = 1e6*icore_end
let iunit_ua = -0.5e6*i(vfold)[last]
let startup_ua = 1e6*abs(@n.xbias.xms.nsg13_lv_nmos[ids][last])
let startup_sense_ua = 1e6*abs(@n.xbias.xmpl.nsg13_lv_pmos[ids][last])

* compare the five 2 uA lines with twice the core current
* Each line is two fingers of the core's mirror unit, so a line that strays from twice
* the core current shows a mirror or cascode out of saturation.
let lines = vector(5)
let lines[0] = abs(@n.xloadgp.nsg13_lv_pmos[ids][last])
let lines[1] = abs(@n.xloadop.nsg13_lv_pmos[ids][last])
let lines[2] = abs(@n.xloadgn.nsg13_lv_nmos[ids][last])
let lines[3] = abs(@n.xloadon.nsg13_lv_nmos[ids][last])
let lines[4] = abs(@n.xref.xamp.xmtd.nsg13_lv_nmos[ids][last])
let line_errors = 100*(lines/(2*abs(icore_end)) - 1)
let line_error_pct = line_errors[0]
let k = 1
while k < 5
  if abs(line_errors[k]) > abs(line_error_pct)
    let line_error_pct = line_errors[k]
  end
  let k = k + 1
end
let unit_ratio = iunit_ua/iref_ua

echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
echo "icore_ua = $&icore_ua"
echo "iunit_ua = $&iunit_ua"
echo "unit_ratio = $&unit_ratio"
echo "line_error_pct = $&line_error_pct"
echo "startup_ua = $&startup_ua"
let startup_kick_na = 1e3*startup_ua
echo "startup_kick_na = $&startup_kick_na"
echo "startup_sense_ua = $&startup_sense_ua"
echo "fb2_settle_us = $&fb2_settle_us"
echo "fb2_v = $&fb2_end"
.endc

.end
