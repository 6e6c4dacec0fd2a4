* Essora FB1 unit current against the trim code

.include ../circuits/bias.spice
.include ../circuits/reference.spice
.include ../circuits/gm.spice

.param vdd=1.2

* supply and bench reference
vsupply vdd 0 {vdd}
vreference vrefs 0 0.5
rreference vrefs vref 1k

* trim pins through the pin resistance
vtrim0 trim0s 0 0
vtrim1 trim1s 0 0
vtrim2 trim2s 0 0
vtrim3 trim3s 0 0
vtrim4 trim4s 0 0
vtrim5 trim5s 0 {vdd}
rtrim0 trim0s trim0 200
rtrim1 trim1s trim1 200
rtrim2 trim2s trim2 200
rtrim3 trim3s trim3 200
rtrim4 trim4s trim4 200
rtrim5 trim5s trim5 200

* blocks under test
xbias vdd 0 igm_p igm_n iota_p iota_n iref_n vcm bias
xref vdd 0 vref trim0 trim1 trim2 trim3 trim4 trim5 iref_n vfb1 vfb2 reference

* consumer diodes on the bias lines
xloadgp igm_p igm_p vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadop iota_p iota_p vdd vdd sg13_lv_pmos w=3u l=2u m=4 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xloadgn igm_n igm_n 0 0 sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
xloadon iota_n iota_n 0 0 sg13_lv_nmos w=2u l=4u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FB1 units with their drains held at the folding-node level
* The front end's common-mode loop holds the folding nodes, so their level does not follow the code.
xunits fold fold vfb1 0 gm_fb1
vfold fold 0 0.25
xloadcm vcm 0 cap_cmim w=8u l=8u

.csparam supply={vdd}

.control
set num_threads=1

* operating point at codes 24, 32 and 40
* The three codes differ in TRIM5, TRIM4 and TRIM3 only (011000, 100000 and 101000).
let unit = vector(3)
let reference = vector(3)
let diode = vector(3)
let replica = vector(3)
let drain = vector(2)
let index = 0
foreach high5 0 1 1
  let level5 = supply*$high5
  let level4 = supply*(index eq 0)
  let level3 = supply*(index ne 1)
  alter vtrim5 dc = $&level5
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  op
  let unit[index] = -i(vfold)/2
  let reference[index] = @n.xref.xcore.xmpp.nsg13_lv_pmos[ids]
  let diode[index] = @n.xref.xcore.xmnfa.nsg13_lv_nmos[ids]
  let replica[index] = v(xref.xcore.fbs)
  let index = index + 1
end

* unit current against its drain voltage at code 32
alter vtrim5 dc = $&supply
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vfold dc = 0.3
op
let drain[0] = -i(vfold)/2
alter vfold dc = 0.2
op
let drain[1] = -i(vfold)/2

* steps per code, relative to code 32
let iref_step_pct = 100*(reference[0] - reference[2])/reference[1]/16
let diode_step_pct = 100*(diode[0] - diode[2])/diode[1]/16
let unit_step_pct = 100*(unit[0] - unit[2])/unit[1]/16
let replica_step_mv = 1000*(replica[0] - replica[2])/16
let unit_drain_pct_per_100mv = 100*(drain[0] - drain[1])/unit[1]
let unit_ua = 1e6*unit[1]
let replica_mv = 1000*replica[1]
echo "iref_step_pct = $&iref_step_pct"
echo "diode_step_pct = $&diode_step_pct"
echo "unit_step_pct = $&unit_step_pct"
echo "replica_step_mv = $&replica_step_mv"
echo "replica_mv = $&replica_mv"
echo "unit_ua = $&unit_ua"
echo "unit_drain_pct_per_100mv = $&unit_drain_pct_per_100mv"
.endc
.end
