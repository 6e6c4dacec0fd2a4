* Chopped transconductor

.subckt gm_core VDD VSS INP INN OUTP OUTN P1 P2 FAP FAN FBP FBN IGM_P IGM_N VFB1 cmc vpr

* bias diodes for the 2 uA lines
xmbp IGM_P IGM_P VDD VDD sg13_lv_pmos w=2u l=4u $ 2 uA at 0.3 V overdrive, unit of tails and top sources, 4 um long for low flicker
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbn IGM_N IGM_N VSS VSS sg13_lv_nmos w=2u l=4u ng=2 $ 2 uA in two 1 um fingers, unit of the bottom sources
+ as=0.68p ad=0.34p ps=5.36u pd=2.68u

* NMOS cascode bias
* The stack of a wide diode in weak inversion under a narrow long diode keeps the
* folding nodes near 0.25 V from ss_cold to ff_hot, where the pair drains leave
* little room above the bottom sources.
xmcnsrc vcn IGM_P VDD VDD sg13_lv_pmos w=0.5u l=4u $ 0.5 uA, a quarter of the unit
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcntop vcn vcn vcnx VSS sg13_lv_nmos w=0.5u l=8u $ long, strong inversion, rises with temperature
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcnbot vcnx vcnx VSS VSS sg13_lv_nmos w=80u l=1u ng=8 $ wide, weak inversion, falls with temperature
+ as=17p ad=13.6p ps=103.4u pd=82.72u

* PMOS cascode bias
xmcpsink vcp IGM_N VSS VSS sg13_lv_nmos w=1u l=4u $ 1 uA, half the unit
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcpdiode vcp vcp VDD VDD sg13_lv_pmos w=0.66u l=5u $ splits the room between the top sources (ss_cold) and the cascodes (ff_hot at 1.14 V)
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate bias for the DC path of cmc
* The stack copies the level of cmc, one unit Vsg below VDD, and sets vpr one
* weak-inversion Vsg below it, so the resistance of the DC path follows the
* corner far less than with a fixed gate voltage.
xmrb1 vprb vprb VDD VDD sg13_lv_pmos w=0.15u l=6u $ 0.1 uA at the density of the top-source unit
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrb2 vpr vpr vprb vprb sg13_lv_pmos w=10u l=1u $ 0.1 uA in weak inversion, 167 times the W/L of the DC path devices
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmrb3 vpr IGM_N VSS VSS sg13_lv_nmos w=0.15u l=6u $ 0.1 uA, a twentieth of the unit
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input chopper, straight in P1 and crossed in P2
xmc1 INP P1 ga VSS sg13_lv_nmos w=4u l=0.13u $ settles the pair gate within the dump window
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc2 INN P1 gb VSS sg13_lv_nmos w=4u l=0.13u $ as xmc1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc3 INP P2 gb VSS sg13_lv_nmos w=4u l=0.13u $ as xmc1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmc4 INN P2 ga VSS sg13_lv_nmos w=4u l=0.13u $ as xmc1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* split tails
xmta sa IGM_P VDD VDD sg13_lv_pmos w=30u l=4u ng=15 $ 30 uA, 15 units, 0.3 V overdrive for low noise, 120 um2 for low flicker
+ as=5.44p ad=5.44p ps=37.44u pd=37.44u
xmtb sb IGM_P VDD VDD sg13_lv_pmos w=30u l=4u ng=15 $ as xmta
+ as=5.44p ad=5.44p ps=37.44u pd=37.44u

* input pair, wells to VDD
xmpa fn ga sa VDD sg13_lv_pmos w=576u l=0.5u ng=64 $ 26 nA per square like the bias core, 2/gm about 2.4 kohm
+ as=100.98p ad=97.92p ps=616.44u pd=597.76u
xmpb fp gb sb VDD sg13_lv_pmos w=576u l=0.5u ng=64 $ as xmpa
+ as=100.98p ad=97.92p ps=616.44u pd=597.76u

* degeneration, two halves of two units
xrdeg1 sa rdeg1 VSS rppd w=1u l=9.6u b=0 $ shared unit, four make R_DEG of about 10 kohm
xrdeg2 rdeg1 rdegm VSS rppd w=1u l=9.6u b=0 $ shared unit
xrdeg3 rdegm rdeg3 VSS rppd w=1u l=9.6u b=0 $ shared unit
xrdeg4 rdeg3 sb VSS rppd w=1u l=9.6u b=0 $ shared unit

* top sources
* Only a fifth of each top source is under common-mode control. That keeps the
* gate leakage on cmc small against its DC path.
xmupf tp IGM_P VDD VDD sg13_lv_pmos w=8u l=4u ng=4 $ 8 uA fixed, 4 units
+ as=2.04p ad=1.36p ps=14.04u pd=9.36u
xmupc tp cmc VDD VDD sg13_lv_pmos w=2u l=4u $ 2 uA controlled, one unit, covers the spread of the needed top current
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmunf tn IGM_P VDD VDD sg13_lv_pmos w=8u l=4u ng=4 $ as xmupf
+ as=2.04p ad=1.36p ps=14.04u pd=9.36u
xmunc tn cmc VDD VDD sg13_lv_pmos w=2u l=4u $ as xmupc
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS cascodes
xmkp OUTP vcp tp VDD sg13_lv_pmos w=40u l=0.5u ng=4 $ weak inversion, low saturation voltage for the output window at 1.14 V
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u
xmkn OUTN vcp tn VDD sg13_lv_pmos w=40u l=0.5u ng=4 $ as xmkp
+ as=10.2p ad=6.8p ps=62.04u pd=41.36u

* NMOS cascodes
xmnp OUTP vcn fp VSS sg13_lv_nmos w=24u l=0.5u ng=2 $ weak inversion, low Vgs above the folding node
+ as=8.16p ad=4.08p ps=49.36u pd=24.68u
xmnn OUTN vcn fn VSS sg13_lv_nmos w=24u l=0.5u ng=2 $ as xmnp
+ as=8.16p ad=4.08p ps=49.36u pd=24.68u

* bottom sources
xmdp fp IGM_N VSS VSS sg13_lv_nmos w=37u l=4u ng=37 $ 37 uA, 18.5 units, with one FB1 unit 42 uA per side, 148 um2 for a flicker corner below 100 kHz
+ as=6.46p ad=6.46p ps=50.92u pd=50.92u
xmdn fn IGM_N VSS VSS sg13_lv_nmos w=37u l=4u ng=37 $ as xmdp
+ as=6.46p ad=6.46p ps=50.92u pd=50.92u

* FB1 units
xfb1 fa fb VFB1 VSS gm_fb1

* FB1 steering
xmsap fa FAP fp VSS sg13_lv_nmos w=2u l=0.13u $ 5 mV drop at 5 uA
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsan fa FAN fn VSS sg13_lv_nmos w=2u l=0.13u $ as xmsap
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsbp fb FBP fp VSS sg13_lv_nmos w=2u l=0.13u $ as xmsap
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsbn fb FBN fn VSS sg13_lv_nmos w=2u l=0.13u $ as xmsap
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwfa fa VSS 2f $ estimated wire load, floats for a gate delay while a unit is steered
cwfb fb VSS 2f $ estimated wire load

.ends gm_core

* FB1 units on their own, so that the noise testbench can hold their drains
.subckt gm_fb1 FA FB VFB1 VSS
xmfa FA VFB1 VSS VSS sg13_lv_nmos w=140u l=35u ng=4 $ copy of the reference diode, long for flicker, W/L of 4 keeps vdss near 0.16 V at ff_hot
+ as=37.1p ad=26.6p ps=212.12u pd=141.52u
xmfb FB VFB1 VSS VSS sg13_lv_nmos w=140u l=35u ng=4 $ as xmfa
+ as=37.1p ad=26.6p ps=212.12u pd=141.52u
.ends gm_fb1

.subckt gm_cmfb VDD VSS OUTP OUTN cmc vpr P1 P1N P2 P2N IGM_P VCM

* common-mode sense
xccp OUTP cmc cap_cmim w=5.6u l=5.6u $ 50 fF, small against the 30 pF hold capacitors
xccn OUTN cmc cap_cmim w=5.6u l=5.6u $ as xccp

* switched capacitors, set 1 on the output in P1
xcs1p a1p b1 cap_cmim w=4u l=4u $ 25 fF, keeps the output-node load small
xcs1n a1n b1 cap_cmim w=4u l=4u $ as xcs1p
xms1po a1p P1 OUTP VSS sg13_lv_nmos w=1u l=0.13u $ minimum, small injection
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1pop a1p P1N OUTP VDD sg13_lv_pmos w=2u l=0.13u $ minimum, passes 0.6 V at ss_cold
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1no a1n P1 OUTN VSS sg13_lv_nmos w=1u l=0.13u $ as xms1po
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1nop a1n P1N OUTN VDD sg13_lv_pmos w=2u l=0.13u $ as xms1pop
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1c b1 P1 cmc VSS sg13_lv_nmos w=1u l=0.13u $ minimum, cmc sits low enough for NMOS alone
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1pr a1p P2 VCM VSS sg13_lv_nmos w=1u l=0.13u $ as xms1po
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1prp a1p P2N VCM VDD sg13_lv_pmos w=2u l=0.13u $ as xms1pop
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1nr a1n P2 VCM VSS sg13_lv_nmos w=1u l=0.13u $ as xms1po
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1nrp a1n P2N VCM VDD sg13_lv_pmos w=2u l=0.13u $ as xms1pop
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1b b1 P2 IGM_P VSS sg13_lv_nmos w=1u l=0.13u $ as xms1c
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switched capacitors, set 2 on the output in P2
xcs2p a2p b2 cap_cmim w=4u l=4u $ as xcs1p
xcs2n a2n b2 cap_cmim w=4u l=4u $ as xcs1p
xms2po a2p P2 OUTP VSS sg13_lv_nmos w=1u l=0.13u $ as xms1po
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2pop a2p P2N OUTP VDD sg13_lv_pmos w=2u l=0.13u $ as xms1pop
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2no a2n P2 OUTN VSS sg13_lv_nmos w=1u l=0.13u $ as xms1po
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2nop a2n P2N OUTN VDD sg13_lv_pmos w=2u l=0.13u $ as xms1pop
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2c b2 P2 cmc VSS sg13_lv_nmos w=1u l=0.13u $ as xms1c
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2pr a2p P1 VCM VSS sg13_lv_nmos w=1u l=0.13u $ as xms1po
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2prp a2p P1N VCM VDD sg13_lv_pmos w=2u l=0.13u $ as xms1pop
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2nr a2n P1 VCM VSS sg13_lv_nmos w=1u l=0.13u $ as xms1po
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2nrp a2n P1N VCM VDD sg13_lv_pmos w=2u l=0.13u $ as xms1pop
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2b b2 P1 IGM_P VSS sg13_lv_nmos w=1u l=0.13u $ as xms1c
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DC path for the control node
* The switched-capacitor loop leaves cmc without a DC path, so the operating
* point would float and gate leakage of the top sources would pull it away.
* Two PMOS in weak inversion, biased from a copy of the cmc level, hold cmc at
* the output common mode in DC analyses. They must stay well above the 40 Mohm
* of the switched capacitors, or they pull the output common mode towards cmc
* and leak the hold capacitors.
xmrp OUTP vpr cmc cmc sg13_lv_pmos w=0.15u l=2.5u $ a 167th of the replica's W/L
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrn OUTN vpr cmc cmc sg13_lv_pmos w=0.15u l=2.5u $ as xmrp
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends gm_cmfb

.subckt gm VDD VSS INP INN OUTP OUTN P1 P1N P2 P2N FAP FAN FBP FBN IGM_P IGM_N VFB1 VCM
xcore VDD VSS INP INN OUTP OUTN P1 P2 FAP FAN FBP FBN IGM_P IGM_N VFB1 cmc vpr gm_core
xcmfb VDD VSS OUTP OUTN cmc vpr P1 P1N P2 P2N IGM_P VCM gm_cmfb
.ends gm
