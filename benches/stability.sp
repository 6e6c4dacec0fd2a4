* Essora loop stability

* The four loops sit side by side in one netlist, each with its own bias and injection,
* and one control block measures them in turn.

.options rshunt=1e10

.include ../circuits/bias.spice
.include ../circuits/integrator.spice
.include ../circuits/ota.spice
.include ../circuits/comparator.spice
.include ../circuits/reference.spice
.include ../circuits/gm.spice
.include ../circuits/demod.spice
.include ../circuits/hold.spice

* supplies, reference and bias
vint_dd int_vdd 0 {vdd}
vint_ref int_vref_source 0 0.5
rint_ref int_vref_source int_vref 50
xintbias int_vdd 0 int_igm_p int_igm_n int_iota_p int_iota_n int_iref_n int_vcm bias

* static phases through 200 ohm, PH1 first, PH2 set in the control block
vint_p1 int_p1_source 0 {vdd}
vint_p1n int_p1n_source 0 0
vint_p2 int_p2_source 0 0
vint_p2n int_p2n_source 0 {vdd}
vint_p1e int_p1e_source 0 {vdd}
vint_p1en int_p1en_source 0 0
vint_p2e int_p2e_source 0 0
vint_p2en int_p2en_source 0 {vdd}
rint_p1 int_p1_source int_p1 200
rint_p1n int_p1n_source int_p1n 200
rint_p2 int_p2_source int_p2 200
rint_p2n int_p2n_source int_p2n 200
rint_p1e int_p1e_source int_p1e 200
rint_p1en int_p1en_source int_p1en 200
rint_p2e int_p2e_source int_p2e 200
rint_p2en int_p2en_source int_p2en 200

* decision low, comparator in precharge as it is during every transfer
vint_fd int_fd_source 0 0
vint_fdn int_fdn_source 0 {vdd}
vint_clk int_clk_source 0 0
vint_clkn int_clkn_source 0 {vdd}
rint_fd int_fd_source int_fd 200
rint_fdn int_fdn_source int_fdn 200
rint_clk int_clk_source int_clk 200
rint_clkn int_clkn_source int_clkn 200

* hold capacitors at the common mode, fed through 1 kohm
vint_hold int_hold_source 0 0.6
rint_hap int_hold_source int_hap 1k
rint_han int_hold_source int_han 1k
rint_hbp int_hold_source int_hbp 1k
rint_hbn int_hold_source int_hbn 1k
xinthold int_hap int_han int_hbp int_hbn 0 hold

* integrator, OTA in its two blocks, comparator
xintintegrator int_vdd 0 int_hap int_han int_hbp int_hbn int_vref int_vcm int_fd int_fdn
+ int_p1 int_p1n int_p2 int_p2n int_p1e int_p1en int_p2e int_p2en int_vgp int_vgn int_op int_on integrator
xintcore int_vdd 0 int_vgp int_vgn int_op_drive int_on_drive int_cm_gate int_iota_p int_iota_n ota_core
xintcmfb int_vdd 0 int_op_drive int_on_drive int_vcm int_iota_n int_p1 int_p1n int_p2 int_p2n int_cm_sense ota_cmfb
xintcomparator int_vdd 0 int_op int_on int_clk int_clkn int_d int_dn comparator

* differential probe between the OTA outputs and the feedback network
vint_probe_p int_op int_op_drive dc 0 ac 0
vint_probe_n int_on int_on_drive dc 0 ac 0 180
iint_inject_p 0 int_op dc 0 ac 0
iint_inject_n 0 int_on dc 0 ac 0 180

* common-mode probe between the feedback capacitors and the bottom-source gates
vint_probe_cm int_cm_gate int_cm_sense dc 0 ac 0
iint_inject_cm 0 int_cm_gate dc 0 ac 0

* operating point
* The loop holds only capacitors, so 1 GH inductors close it at DC and are open above 1 kHz.
* The servo sets the CMFB node where the switched capacitors would hold it, VBN plus the output
* common-mode error. Above 1 kHz the common-mode loop is then the CMFB capacitors of the half
* that is switched in, which is the continuous-time equivalent of the switched loop.
lint_dc_p int_op int_vgn 1e9
lint_dc_n int_on int_vgp 1e9
bint_servo int_servo 0 v = v(int_iota_n) + (v(int_op) + v(int_on)) / 2 - v(int_vcm)
lint_servo int_cm_gate int_servo 1e9

* The switched-capacitor loop is replaced by its continuous-time equivalent in
* P1: the sense capacitor, the set-1 capacitor and the DC path in parallel from
* each output to the control node. The set that refreshes in P1 does not touch
* the control node and is left out. The loop is opened at the control node, and Tian's
* injection gives its gain from a voltage run and a current run.

* The DC operating point of the output common mode is bistable at ss_cold,
* because gate leakage on cmc can outrun its weak DC path. A shunt of 10 Gohm
* on every node steers the solver to the operating state, and is negligible
* against every impedance that the figure depends on.


.param vcm_in=0.075 front_vi=1 front_ii=0

* supply and reference
vfront_supply front_vdd 0 {vdd}
vfront_ref front_vref 0 0.5

* shunt source at the common mode
vfront_cm front_shunt 0 {vcm_in}
rfront_inp front_shunt front_inp 100
rfront_inn front_shunt front_inn 100

* switches held in P1 with path A on
vfront_high front_high_d 0 {vdd}
vfront_low front_low_d 0 0
rfront_p1 front_high_d front_p1 200
rfront_p2 front_low_d front_p2 200
rfront_fap front_high_d front_fap 200
rfront_fan front_low_d front_fan 200
rfront_fbp front_low_d front_fbp 200
rfront_fbn front_high_d front_fbn 200
rfront_sa front_high_d front_sa 200
rfront_san front_low_d front_san 200
rfront_sb front_low_d front_sb 200
rfront_sbn front_high_d front_sbn 200
rfront_su front_low_d front_su 200
rfront_sun front_high_d front_sun 200

* trim code 32
rfront_t0 front_low_d front_trim0 200
rfront_t1 front_low_d front_trim1 200
rfront_t2 front_low_d front_trim2 200
rfront_t3 front_low_d front_trim3 200
rfront_t4 front_low_d front_trim4 200
rfront_t5 front_high_d front_trim5 200

* bias and reference
xfront_bias front_vdd 0 front_igm_p front_igm_n front_iota_p front_iota_n front_iref_n front_vcm bias
xfront_reference front_vdd 0 front_vref front_trim0 front_trim1 front_trim2 front_trim3 front_trim4 front_trim5
+ front_iref_n front_vfb1 front_vfb2 reference
xfront_otap front_iota_p front_iota_p front_vdd front_vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfront_otan front_iota_n front_iota_n 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* transconductor core with its loads
xfront_core front_vdd 0 front_inp front_inn front_outp front_outn front_p1 front_p2 front_fap front_fan front_fbp front_fbn
+ front_igm_p front_igm_n front_vfb1 front_gate front_vpr gm_core
xfront_demod front_vdd 0 front_outp front_outn front_hap front_han front_hbp front_hbn front_sa front_san front_sb front_sbn
+ front_su front_sun demod
xfront_hold front_hap front_han front_hbp front_hbn 0 hold

* continuous-time sense network in P1
xfront_ccp front_outp front_sense cap_cmim w=5.6u l=5.6u
xfront_ccn front_outn front_sense cap_cmim w=5.6u l=5.6u
xfront_csp front_outp front_sense cap_cmim w=4u l=4u
xfront_csn front_outn front_sense cap_cmim w=4u l=4u
xfront_rp front_outp front_vpr front_sense front_sense sg13_lv_pmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfront_rn front_outn front_vpr front_sense front_sense sg13_lv_pmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* loop opening
vfront_inject front_gate front_sense dc 0 ac {front_vi}
ifront_inject 0 front_sense dc 0 ac {front_ii}

.param ref_b0=0 ref_b1=0 ref_b2=0 ref_b3=0 ref_b4=0 ref_b5=1

* supply and bench reference
vref_supply ref_vdd 0 {vdd}
vref_source ref_vrefs 0 0.5
rref_source ref_vrefs ref_vref 1k

* trim code from bench sources through the pin resistance
vref_t0 ref_t0s 0 {ref_b0*vdd}
vref_t1 ref_t1s 0 {ref_b1*vdd}
vref_t2 ref_t2s 0 {ref_b2*vdd}
vref_t3 ref_t3s 0 {ref_b3*vdd}
vref_t4 ref_t4s 0 {ref_b4*vdd}
vref_t5 ref_t5s 0 {ref_b5*vdd}
rref_t0 ref_t0s ref_trim0 200
rref_t1 ref_t1s ref_trim1 200
rref_t2 ref_t2s ref_trim2 200
rref_t3 ref_t3s ref_trim3 200
rref_t4 ref_t4s ref_trim4 200
rref_t5 ref_t5s ref_trim5 200

* bias block with consumer diodes on its other lines
xrefbias ref_vdd 0 ref_igm_p ref_igm_n ref_iota_p ref_iota_n ref_iref_n ref_vcm bias
xrefloadgp ref_igm_p ref_igm_p ref_vdd ref_vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefloadop ref_iota_p ref_iota_p ref_vdd ref_vdd sg13_lv_pmos w=3u l=2u m=4 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrefloadgn ref_igm_n ref_igm_n 0 0 sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
xrefloadon ref_iota_n ref_iota_n 0 0 sg13_lv_nmos w=2u l=4u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* closed reference for the trim range
xref ref_vdd 0 ref_vref ref_trim0 ref_trim1 ref_trim2 ref_trim3 ref_trim4 ref_trim5 ref_iref_n ref_vfb1 ref_vfb2 reference

* copy of the reference opened at the tap, with a bias block of its own
* The loop is opened where the mux drives the amplifier gate. Double injection (a series
* voltage, then a shunt current) gives the loop gain without assuming either side's impedance.
xrefbiasopen ref_vdd 0 ref_igm_po ref_igm_no ref_iota_po ref_iota_no ref_iref_no ref_vcmo bias
xrefamp ref_vdd 0 ref_vref ref_fb ref_iref_no ref_gp reference_amp
xrefcore ref_vdd 0 ref_gp ref_trim0 ref_trim1 ref_trim2 ref_trim3 ref_trim4 ref_trim5 ref_tap ref_vfb1o reference_core
xrefkick ref_vdd 0 ref_gp ref_vfb1o ref_iref_no reference_kick
vref_inject ref_fb ref_tap dc 0 ac 0
iref_inject 0 ref_fb dc 0 ac 0
xrefloadgpo ref_igm_po ref_igm_po ref_vdd ref_vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefloadopo ref_iota_po ref_iota_po ref_vdd ref_vdd sg13_lv_pmos w=3u l=2u m=4 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrefloadgno ref_igm_no ref_igm_no 0 0 sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
xrefloadono ref_iota_no ref_iota_no 0 0 sg13_lv_nmos w=2u l=4u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FB1 units at the folding-node level
xrefunits ref_fold ref_fold ref_vfb1 0 gm_fb1
xrefunitso ref_fold ref_fold ref_vfb1o 0 gm_fb1
vref_fold ref_fold 0 0.25

* supply, reference and bias of the FB2 buffer
vbuf_supply buf_vdd 0 {vdd}
vbuf_source buf_vref 0 0.5
vbuf_cm buf_vcm 0 0.6
xbufbias buf_vdd 0 buf_igm_p buf_igm_n buf_iota_p buf_iota_n buf_iref_n buf_vcm_bias bias
xbufloadgp buf_igm_p buf_igm_p buf_vdd buf_vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufloadop buf_iota_p buf_iota_p buf_vdd buf_vdd sg13_lv_pmos w=3u l=2u m=4 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xbufloadgn buf_igm_n buf_igm_n 0 0 sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
xbufloadon buf_iota_n buf_iota_n 0 0 sg13_lv_nmos w=2u l=4u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufloadrn buf_iref_n buf_iref_n 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* open the FB2 buffer at its feedback gate
xbuf buf_vdd 0 buf_vref buf_fb buf_out buf_iref_n reference_buffer
vbuf_inject buf_fb buf_out dc 0 ac 0
ibuf_inject 0 buf_fb dc 0 ac 0

* load it with the two C_R of one half through their switches
xbufswhn buf_out buf_vdd buf_crh 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbufswhp buf_out 0 buf_crh buf_vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbufcrh buf_vcm buf_crh cap_cmim w=2.53u l=2.53u
xbufswln buf_out buf_vdd buf_crl 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbufswlp buf_out 0 buf_crl buf_vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbufcrl buf_vcm buf_crl cap_cmim w=2.53u l=2.53u

.save all @n.xref.xcore.xmpp.nsg13_lv_pmos[ids]

.control
set num_threads=1

set int_found_diff = 0
set int_found_cm = 0

* check both halves
* PH1 integrates path A and leaves the outputs with the sense capacitors alone;
* PH2 integrates path B and adds the switched capacitors to the outputs.
foreach int_half 1 2
  if $int_half = 2
    op
    let int_high = v(int_vdd)
    alter @vint_p2[dc] = $&int_high
    alter @vint_p2e[dc] = $&int_high
    alter @vint_p1n[dc] = $&int_high
    alter @vint_p1en[dc] = $&int_high
    alter @vint_p2n[dc] = 0
    alter @vint_p2en[dc] = 0
    alter @vint_p1[dc] = 0
    alter @vint_p1e[dc] = 0
  end

  * loop 1 is the differential loop, loop 2 the common-mode loop
  foreach int_loop 1 2
    * inject a voltage
    if $int_loop = 1
      alter @vint_probe_p[acmag] = 0.5
      alter @vint_probe_n[acmag] = 0.5
    else
      alter @vint_probe_cm[acmag] = 1
    end
    ac dec 10 10k 1g
    if $int_loop = 1
      let int_tv = -(v(int_op_drive) - v(int_on_drive)) / (v(int_op) - v(int_on))
      alter @vint_probe_p[acmag] = 0
      alter @vint_probe_n[acmag] = 0
      alter @iint_inject_p[acmag] = 1
      alter @iint_inject_n[acmag] = 1
    else
      let int_tv = -v(int_cm_sense) / v(int_cm_gate)
      alter @vint_probe_cm[acmag] = 0
      alter @iint_inject_cm[acmag] = 1
    end
    set int_plot_v = $curplot

    * inject a current
    ac dec 10 10k 1g
    if $int_loop = 1
      let int_drive = -(vint_probe_p#branch - vint_probe_n#branch)
      let int_ti = -int_drive / (int_drive + 2)
      alter @iint_inject_p[acmag] = 0
      alter @iint_inject_n[acmag] = 0
    else
      let int_drive = -vint_probe_cm#branch
      let int_ti = -int_drive / (int_drive + 1)
      alter @iint_inject_cm[acmag] = 0
    end

    * combine the two (Middlebrook) and find the first 0 dB crossing
    let int_tv = {$int_plot_v}.int_tv
    let int_gain = db((int_tv * int_ti - 1) / (int_tv + int_ti + 2))
    let int_phase = cph((int_tv * int_ti - 1) / (int_tv + int_ti + 2)) * 180 / pi
    let int_points = length(int_gain)
    let int_fc = -1
    let int_pm = 0
    let int_k = 1
    while int_k < int_points
      if int_gain[int_k] < 0
        if int_gain[int_k - 1] >= 0
          let int_share = int_gain[int_k - 1] / (int_gain[int_k - 1] - int_gain[int_k])
          let int_fc = real(frequency[int_k - 1] * (frequency[int_k] / frequency[int_k - 1]) ^ int_share)
          let int_pm = 180 + int_phase[int_k - 1] + int_share * (int_phase[int_k] - int_phase[int_k - 1])
          let int_k = int_points
        end
      end
      let int_k = int_k + 1
    end
    echo "int: half $int_half, loop $int_loop crosses 0 dB at $&int_fc Hz with $&int_pm deg"

    * keep the worse half, starting from the first one found
    * Shell variables carry the results, because every analysis opens a new plot.
    if int_fc > 0
      if $int_loop = 1
        if $int_found_diff = 0
          set int_pm_diff = "$&int_pm"
        end
        if int_pm < $int_pm_diff
          set int_pm_diff = "$&int_pm"
        end
        let int_count = $int_found_diff + 1
        set int_found_diff = "$&int_count"
      else
        if $int_found_cm = 0
          set int_pm_cm = "$&int_pm"
        end
        if int_pm < $int_pm_cm
          set int_pm_cm = "$&int_pm"
        end
        let int_count = $int_found_cm + 1
        set int_found_cm = "$&int_count"
      end
    end
  end
end

* print each margin once both halves are found
if $int_found_diff = 2
  echo "integrator_pm_deg = $int_pm_diff"
else
  echo "int: the differential loop crossed 0 dB in $int_found_diff of 2 halves, so no margin is printed"
end
if $int_found_cm = 2
  echo "integrator_cmfb_pm_deg = $int_pm_cm"
else
  echo "int: the common-mode loop crossed 0 dB in $int_found_cm of 2 halves, so no margin is printed"
end

* voltage run, then current run
ac dec 10 10k 100meg
let front_tv = -v(front_sense)/v(front_gate)
set front_plot = $curplot
alterparam front_vi = 0
alterparam front_ii = 1
reset
ac dec 10 10k 100meg
let front_iv = i(vfront_inject)
let front_ti = -(front_iv + 1)/front_iv
let front_tv2 = {$front_plot}.front_tv
let front_t = (front_tv2*front_ti - 1)/(front_tv2 + front_ti + 2)
let front_mag = abs(front_t)
let front_phase = 180*cph(front_t)/pi

* read the phase where the loop gain falls through one
* A failed measure keeps the value set here, so a loop that never crosses prints nothing.
let front_fc = -1
meas ac front_fc when front_mag = 1 fall=1
meas ac front_ph find front_phase when front_mag = 1 fall=1
let front_gain_db = 20*log10(front_mag[0])
echo "front loop gain $&front_gain_db dB at 10 kHz, crossover $&front_fc Hz"
if front_fc > 0
  let front_cmfb_pm_deg = 180 + front_ph
  echo "front_cmfb_pm_deg = $&front_cmfb_pm_deg"
else
  echo "front: the loop gain never fell through 0 dB, so no margin is printed"
end

set ref_found = 0

* step the trim code through 0, 32 and 63
foreach ref_code 0 32 63
  if $ref_code = 0
    alterparam ref_b5=0
  end
  if $ref_code = 32
    alterparam ref_b5=1
  end
  if $ref_code = 63
    alterparam ref_b0=1
    alterparam ref_b1=1
    alterparam ref_b2=1
    alterparam ref_b3=1
    alterparam ref_b4=1
  end
  reset

  * read the reference current
  op
  let ref_iref = 1e6*@n.xref.xcore.xmpp.nsg13_lv_pmos[ids]
  echo "iref_code{$ref_code}_ua = $&ref_iref"

  * read the tail margins of the reference amplifier and the FB2 follower
  if $ref_code = 32
    let ref_tail_mv = 1e3*(@n.xref.xamp.xmt.nsg13_lv_nmos[vds] - @n.xref.xamp.xmt.nsg13_lv_nmos[vdss])
    let buf_tail_mv = 1e3*(@n.xref.xbuffer.xmbt.nsg13_lv_nmos[vds] - @n.xref.xbuffer.xmbt.nsg13_lv_nmos[vdss])
    echo "reference_tail_margin_mv = $&ref_tail_mv"
    echo "fb2_follower_tail_margin_mv = $&buf_tail_mv"
  end

  * inject a voltage, then a current
  alter vref_inject ac=1
  alter iref_inject ac=0
  ac dec 10 1k 10meg
  let ref_tv = -v(ref_tap)/v(ref_fb)
  set ref_vplot = $curplot
  alter vref_inject ac=0
  alter iref_inject ac=1
  ac dec 10 1k 10meg
  let ref_ti = i(vref_inject)/(1 - i(vref_inject))
  let ref_tv = {$ref_vplot}.ref_tv
  let ref_loop = (ref_tv*ref_ti - 1)/(ref_tv + ref_ti + 2)
  let ref_loop_db = db(ref_loop)
  let ref_loop_deg = 180*cph(ref_loop)/pi

  * phase margin at the unity-gain crossing, the worst code from the first one found
  let ref_ugf_hz = -1
  meas ac ref_ugf_hz when ref_loop_db=0
  meas ac ref_phase_deg find ref_loop_deg when ref_loop_db=0
  if ref_ugf_hz > 0
    let ref_pm = 180 + ref_phase_deg
    echo "reference_pm_code{$ref_code}_deg = $&ref_pm"
    if $ref_found = 0
      set ref_pm_worst = "$&ref_pm"
    end
    if ref_pm lt $ref_pm_worst
      set ref_pm_worst = "$&ref_pm"
    end
    let ref_count = $ref_found + 1
    set ref_found = "$&ref_count"
  else
    echo "ref: at code $ref_code the loop gain never crossed 0 dB"
  end
end

if $ref_found = 3
  echo "reference_pm_deg = $ref_pm_worst"
else
  echo "ref: the loop crossed 0 dB at $ref_found of 3 codes, so no margin is printed"
end

* inject a voltage into the buffer loop, then a current
alter iref_inject ac=0
alter vbuf_inject ac=1
alter ibuf_inject ac=0
ac dec 10 1k 100meg
let buf_tv = -v(buf_out)/v(buf_fb)
set buf_vplot = $curplot
alter vbuf_inject ac=0
alter ibuf_inject ac=1
ac dec 10 1k 100meg
let buf_ti = i(vbuf_inject)/(1 - i(vbuf_inject))
let buf_tv = {$buf_vplot}.buf_tv
let buf_loop = (buf_tv*buf_ti - 1)/(buf_tv + buf_ti + 2)
let buf_loop_db = db(buf_loop)
let buf_loop_deg = 180*cph(buf_loop)/pi

* phase margin at the unity-gain crossing
* A failed measure keeps the value set here, so a loop that never crosses prints nothing.
let buf_ugf_hz = -1
meas ac buf_ugf_hz when buf_loop_db=0
meas ac buf_phase_deg find buf_loop_deg when buf_loop_db=0
let buf_dc_db = buf_loop_db[0]
echo "buf: loop gain $&buf_dc_db dB at 1 kHz, crossover $&buf_ugf_hz Hz"
if buf_ugf_hz > 0
  let buf_pm = 180 + buf_phase_deg
  echo "vref_buffer_pm_deg = $&buf_pm"
else
  echo "buf: the loop gain never crossed 0 dB, so no margin is printed"
end

.endc
.end
