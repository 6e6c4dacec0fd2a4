Essora front-end noise

* ngspice has no periodic noise analysis, so the noise of this clocked front end
* is an estimate from .noise with the switches held in one chopper state at a
* time. The chopper moves the baseband to the 1 MHz clock, so the density is read
* there, well above the flicker corner of the devices ahead of the demodulator.

* The DC operating point of the output common mode is bistable at ss_cold,
* because gate leakage on cmc can outrun its weak DC path. A shunt of 10 Gohm
* on every node steers the solver to the operating state, and is negligible
* against every impedance that the figure depends on.
.options rshunt=1e10

.include ../circuits/bias.spice
.include ../circuits/reference.spice
.include ../circuits/gm.spice
.include ../circuits/demod.spice
.include ../circuits/hold.spice

.param vcm_in=0 phase=1
.param on1={phase == 1 ? vdd : 0}
.param on2={phase == 2 ? vdd : 0}

* supply and reference
vsupply vdd 0 {vdd}
vref vref 0 0.5

* shunt source, 100 ohm into each pin
* The 100 nF across the pins is left out: with the chopper held static it would
* roll off the gain at the frequency read, while in operation it passes the
* signal band at DC.
vcm shunt_n 0 {vcm_in}
vsig shunt_p shunt_n 0 ac 1
rinp shunt_p inp 100
rinn shunt_n inn 100

* switch drives through 200 ohm
vp1 p1_d 0 {on1}
rp1 p1_d p1 200
vp1n p1n_d 0 {vdd - on1}
rp1n p1n_d p1n 200
vp2 p2_d 0 {on2}
rp2 p2_d p2 200
vp2n p2n_d 0 {vdd - on2}
rp2n p2n_d p2n 200
vsa sa_d 0 {on1}
rsa sa_d sa 200
vsan san_d 0 {vdd - on1}
rsan san_d san 200
vsb sb_d 0 {on2}
rsb sb_d sb 200
vsbn sbn_d 0 {vdd - on2}
rsbn sbn_d sbn 200
vsu su_d 0 0
rsu su_d su 200
vsun sun_d 0 {vdd}
rsun sun_d sun 200

* FB1 idle, one unit per side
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

* second-integrator OTA bias diodes as the load of its lines
xmotap iota_p iota_p vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmotan iota_n iota_n 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* front end
xgm vdd 0 inp inn outp outn p1 p1n p2 p2n fap fan fbp fbn igm_p igm_n vfb1 vcm gm
xdemod vdd 0 outp outn hap han hbp hbn sa san sb sbn su sun demod
xhold hap han hbp hbn 0 hold

* FB1 DAC chain in the RZ window
* A copy of the reference with its own bias drives the two FB1 units, whose drains are
* tied together at the folding-node level, as inside the RZ window. The FB1 noise is not
* chopped, so it is read at 1 kHz and scaled by the full-scale bit density of 0.8.
vdac_supply dac_vdd 0 {vdd}
vdac_ref dac_vref 0 0.5 ac 1
vdac_low dac_low 0 0
vdac_high dac_high 0 {vdd}
rdac_t0 dac_low dac_trim0 200
rdac_t1 dac_low dac_trim1 200
rdac_t2 dac_low dac_trim2 200
rdac_t3 dac_low dac_trim3 200
rdac_t4 dac_low dac_trim4 200
rdac_t5 dac_high dac_trim5 200
xdac_bias dac_vdd 0 dac_igm_p dac_igm_n dac_iota_p dac_iota_n dac_iref_n dac_vcm bias
xdac_reference dac_vdd 0 dac_vref dac_trim0 dac_trim1 dac_trim2 dac_trim3 dac_trim4 dac_trim5
+ dac_iref_n dac_vfb1 dac_vfb2 reference
xdac_loadgp dac_igm_p dac_igm_p dac_vdd dac_vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdac_loadop dac_iota_p dac_iota_p dac_vdd dac_vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdac_loadgn dac_igm_n dac_igm_n 0 0 sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
xdac_loadon dac_iota_n dac_iota_n 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdac_units dac_fold dac_fold dac_vfb1 0 gm_fb1

* hold the drains and read their current
* The drains sit on a 0 V ammeter at the folding-node level, which the NMOS cascodes
* hold at low impedance in operation. The current-controlled source turns the probe
* current into a voltage for .noise, 1 V per ampere, and adds no noise of its own.
vdac_fold dac_fold 0 0.25
hdac_sense dac_sense 0 vdac_fold 1
rdac_sense dac_sense 0 1meg

.control
set num_threads=1
set states_read = 0

* run each chopper state at each end of the common-mode range
* Read the output on the hold capacitor, where the noise of the path switch in
* series with the transconductor's current output does not reach.
foreach level 0 0.15
foreach state 1 2
  alterparam vcm_in = $level
  alterparam phase = $state
  reset

  * read the white level at the clock frequency
  set white = -1
  set corner = -1
  if $state = 1
    noise v(hap,han) vsig lin 1 1e6 1e6
  else
    noise v(hbn,hbp) vsig lin 1 1e6 1e6
  end
  setplot noise1
  let white = mean(inoise_spectrum)
  if white > 0
    set white = "$&white"
  end
  destroy all

  * find where the density falls to 3 dB above it
  * Every state must give both figures. One that fails keeps -1, is not counted, and
  * the worst figures are then not printed.
  if $white > 0
    if $state = 1
      noise v(hap,han) vsig dec 20 100 1e6
    else
      noise v(hbn,hbp) vsig dec 20 100 1e6
    end
    setplot noise1
    let spectrum = inoise_spectrum
    let f = frequency
    let k = length(f) - 1
    while k > 0
      if spectrum[k-1] > 1.4142*$white
        let corner = f[k-1] + (f[k] - f[k-1])*(spectrum[k-1] - 1.4142*$white)/(spectrum[k-1] - spectrum[k])
        set corner = "$&corner"
        break
      end
      let k = k - 1
    end
    destroy all
  end
  echo "common mode $level V, state $state: $white V/rtHz at 1 MHz, corner $corner Hz"

  * keep the worst state, starting from the first one read
  if $white > 0
    if $corner > 0
      if $states_read = 0
        set density_max = $white
        set corner_max = $corner
      end
      if $white > $density_max
        set density_max = $white
      end
      if $corner > $corner_max
        set corner_max = $corner
      end
      let count = $states_read + 1
      set states_read = "$&count"
    end
  end
end
end

* report the worst state and common mode
if $states_read = 4
  let vn_nv = 1e9*$density_max
  let corner_hz = $corner_max
  echo "vn_nv = $&vn_nv"
  echo "corner_hz = $&corner_hz"
else
  echo "noise: $states_read of 4 states were read, so no input noise is printed"
end

* read the FB1 current and its noise at 1 kHz
op
let dac_ua = -1e6*i(vdac_fold)
set dac_ua = "$&dac_ua"
destroy all
noise v(dac_sense) vdac_ref lin 1 1k 1k 1
setplot noise1
let dac_density = onoise_spectrum
echo "dac: FB1 current $dac_ua uA, noise $&dac_density A/rtHz at 1 kHz"

* scale to the input at full scale
* A failed run leaves a current near zero or no density, and then no figure is printed.
if $dac_ua > 1
  if dac_density > 0
    let dac_noise_nv = 1e9*0.8*0.05*dac_density/($dac_ua*1e-6)
    echo "dac_current_ua = $dac_ua"
    echo "dac_noise_nv = $&dac_noise_nv"

    * add the DAC noise at full scale to the front end's
    let noise_total_nv = sqrt(vn_nv^2 + dac_noise_nv^2)
    echo "noise_total_nv = $&noise_total_nv"
  else
    echo "dac: no noise density, so no figure is printed"
  end
else
  echo "dac: FB1 current $dac_ua uA is not an operating point, so no figure is printed"
end
.endc
.end
