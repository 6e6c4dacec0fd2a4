* Essora reference loop and trim

.subckt reference_amp VDD VSS VREF FB IREF_N GP

* error amplifier
* The output is taken on the VREF side, so the loop through the PMOS pass device is negative.
xmtd IREF_N IREF_N VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; takes the 2 uA line
xmt tail IREF_N VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA tail, copy of xmtd
xma GP VREF tail VSS sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; input pair, 1 uA each, 100 um2 because its flicker reaches the FB1 current unchopped
xmb ob FB tail VSS sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; copy of xma
xmlb ob ob VDD VDD sg13_lv_pmos w=4u l=12u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; load diode, long for low gm and flicker, mirror pole near 1.4 MHz
xmla GP ob VDD VDD sg13_lv_pmos w=4u l=12u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of xmlb
xcp GP VDD cap_cmim w=70u l=70u ; 7.4 pF, with the mirror gates sets the dominant pole, unity gain near 0.2 MHz
.ends reference_amp

.subckt reference_core VDD VSS GP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TAP VFB1

* pass device and FB1 mirror
xmpp top GP VDD VDD sg13_lv_pmos w=24u l=32u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; I_REF, long for flicker, vdss 0.3 V against 0.45 V of room at code 0 and ss_cold
xmpm fbx GP VDD VDD sg13_lv_pmos w=46.2u l=32u ng=8 as=10.51p ad=8.78p ps=61.39u pd=49.24u ; 0.85 of I_REF per unit, times 2 for the diode pair and 9/8 for xmns
xmpr vcf GP VDD VDD sg13_lv_pmos w=6u l=32u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; one xmpp finger, I_REF/4

* FB1 diode with its drain at the folding-node level
* I_REF/4 through R_F (twice R(32)) drops 0.25 V at code 32, and the cascode copies that
* level onto the diode drains, so the diode matches the FB1 units at the folding-node voltage.
* The diode is two units, because its noise reaches both units together.
* The unit gate sits 0.1 to 0.2 V below the folding node, too low for a cascode drain, so the
* cascode drain fbx is held one NMOS diode drop above VFB1 by xmnl. That current returns
* through xmns, tied as a plain diode, so its drain-voltage error reaches the FB1 current
* only in the ratio 1 to 8.
xmnfa fbs VFB1 VSS VSS sg13_lv_nmos w=140u l=35u ng=4 as=37.1p ad=26.6p ps=212.12u pd=141.52u ; exactly an FB1 unit
xmnfb fbs VFB1 VSS VSS sg13_lv_nmos w=140u l=35u ng=4 as=37.1p ad=26.6p ps=212.12u pd=141.52u ; exactly an FB1 unit
xmnfc fbx vcf fbs VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; cascode, weak inversion
xmng vcf vcf rf VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; an eighth of xmnfc at an eighth of the current
xrf rf VSS VSS rppd w=0.5u l=399u b=0 ; R_F, twice R(32)
xmnl fbx fbx VFB1 VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.4 to 0.5 V of shift in strong inversion, keeps xmnfc saturated at ff_hot
xmns VFB1 VFB1 VSS VSS sg13_lv_nmos w=35u l=35u as=11.9p ad=11.9p ps=70.68u pd=70.68u ; an eighth of the diode pair, sinks the shifter current

* trim string
* R(code) is the 34 units below t0 plus code steps, and the top of the string is tap 63.
xru1 VSS s1 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru2 s1 s2 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru3 s2 s3 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru4 s3 s4 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru5 s4 s5 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru6 s5 s6 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru7 s6 s7 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru8 s7 s8 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru9 s8 s9 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru10 s9 s10 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru11 s10 s11 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru12 s11 s12 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru13 s12 s13 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru14 s13 s14 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru15 s14 s15 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru16 s15 s16 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru17 s16 s17 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru18 s17 s18 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru19 s18 s19 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru20 s19 s20 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru21 s20 s21 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru22 s21 s22 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru23 s22 s23 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru24 s23 s24 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru25 s24 s25 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru26 s25 s26 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru27 s26 s27 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru28 s27 s28 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru29 s28 s29 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru30 s29 s30 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru31 s30 s31 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru32 s31 s32 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru33 s32 s33 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xru34 s33 t0 VSS rppd w=1u l=9.6u b=0 ; R_REF unit
xrs1 t0 t1 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs2 t1 t2 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs3 t2 t3 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs4 t3 t4 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs5 t4 t5 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs6 t5 t6 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs7 t6 t7 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs8 t7 t8 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs9 t8 t9 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs10 t9 t10 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs11 t10 t11 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs12 t11 t12 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs13 t12 t13 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs14 t13 t14 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs15 t14 t15 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs16 t15 t16 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs17 t16 t17 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs18 t17 t18 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs19 t18 t19 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs20 t19 t20 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs21 t20 t21 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs22 t21 t22 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs23 t22 t23 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs24 t23 t24 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs25 t24 t25 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs26 t25 t26 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs27 t26 t27 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs28 t27 t28 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs29 t28 t29 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs30 t29 t30 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs31 t30 t31 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs32 t31 t32 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs33 t32 t33 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs34 t33 t34 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs35 t34 t35 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs36 t35 t36 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs37 t36 t37 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs38 t37 t38 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs39 t38 t39 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs40 t39 t40 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs41 t40 t41 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs42 t41 t42 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs43 t42 t43 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs44 t43 t44 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs45 t44 t45 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs46 t45 t46 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs47 t46 t47 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs48 t47 t48 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs49 t48 t49 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs50 t49 t50 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs51 t50 t51 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs52 t51 t52 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs53 t52 t53 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs54 t53 t54 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs55 t54 t55 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs56 t55 t56 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs57 t56 t57 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs58 t57 t58 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs59 t58 t59 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs60 t59 t60 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs61 t60 t61 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs62 t61 t62 VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)
xrs63 t62 top VSS rppd w=1u l=1.725u b=0 ; 0.5% of R(32)

* tap select
* TRIMi steers level i of the tree, TRIM5 nearest the amplifier.
xinv0 trim0n TRIM0 VDD VSS sg13g2_inv_1 ; static, smallest cell
xinv1 trim1n TRIM1 VDD VSS sg13g2_inv_1 ; static, smallest cell
xinv2 trim2n TRIM2 VDD VSS sg13g2_inv_1 ; static, smallest cell
xinv3 trim3n TRIM3 VDD VSS sg13g2_inv_1 ; static, smallest cell
xinv4 trim4n TRIM4 VDD VSS sg13g2_inv_1 ; static, smallest cell
xinv5 trim5n TRIM5 VDD VSS sg13g2_inv_1 ; static, smallest cell
xs0_0 t0 trim0n m0_0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_1 t1 TRIM0 m0_0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_2 t2 trim0n m0_1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_3 t3 TRIM0 m0_1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_4 t4 trim0n m0_2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_5 t5 TRIM0 m0_2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_6 t6 trim0n m0_3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_7 t7 TRIM0 m0_3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_8 t8 trim0n m0_4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_9 t9 TRIM0 m0_4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_10 t10 trim0n m0_5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_11 t11 TRIM0 m0_5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_12 t12 trim0n m0_6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_13 t13 TRIM0 m0_6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_14 t14 trim0n m0_7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_15 t15 TRIM0 m0_7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_16 t16 trim0n m0_8 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_17 t17 TRIM0 m0_8 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_18 t18 trim0n m0_9 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_19 t19 TRIM0 m0_9 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_20 t20 trim0n m0_10 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_21 t21 TRIM0 m0_10 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_22 t22 trim0n m0_11 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_23 t23 TRIM0 m0_11 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_24 t24 trim0n m0_12 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_25 t25 TRIM0 m0_12 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_26 t26 trim0n m0_13 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_27 t27 TRIM0 m0_13 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_28 t28 trim0n m0_14 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_29 t29 TRIM0 m0_14 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_30 t30 trim0n m0_15 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_31 t31 TRIM0 m0_15 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_32 t32 trim0n m0_16 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_33 t33 TRIM0 m0_16 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_34 t34 trim0n m0_17 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_35 t35 TRIM0 m0_17 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_36 t36 trim0n m0_18 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_37 t37 TRIM0 m0_18 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_38 t38 trim0n m0_19 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_39 t39 TRIM0 m0_19 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_40 t40 trim0n m0_20 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_41 t41 TRIM0 m0_20 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_42 t42 trim0n m0_21 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_43 t43 TRIM0 m0_21 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_44 t44 trim0n m0_22 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_45 t45 TRIM0 m0_22 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_46 t46 trim0n m0_23 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_47 t47 TRIM0 m0_23 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_48 t48 trim0n m0_24 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_49 t49 TRIM0 m0_24 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_50 t50 trim0n m0_25 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_51 t51 TRIM0 m0_25 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_52 t52 trim0n m0_26 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_53 t53 TRIM0 m0_26 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_54 t54 trim0n m0_27 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_55 t55 TRIM0 m0_27 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_56 t56 trim0n m0_28 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_57 t57 TRIM0 m0_28 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_58 t58 trim0n m0_29 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_59 t59 TRIM0 m0_29 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_60 t60 trim0n m0_30 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_61 t61 TRIM0 m0_30 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_62 t62 trim0n m0_31 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs0_63 top TRIM0 m0_31 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_0 m0_0 trim1n m1_0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_1 m0_1 TRIM1 m1_0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_2 m0_2 trim1n m1_1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_3 m0_3 TRIM1 m1_1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_4 m0_4 trim1n m1_2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_5 m0_5 TRIM1 m1_2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_6 m0_6 trim1n m1_3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_7 m0_7 TRIM1 m1_3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_8 m0_8 trim1n m1_4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_9 m0_9 TRIM1 m1_4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_10 m0_10 trim1n m1_5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_11 m0_11 TRIM1 m1_5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_12 m0_12 trim1n m1_6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_13 m0_13 TRIM1 m1_6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_14 m0_14 trim1n m1_7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_15 m0_15 TRIM1 m1_7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_16 m0_16 trim1n m1_8 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_17 m0_17 TRIM1 m1_8 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_18 m0_18 trim1n m1_9 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_19 m0_19 TRIM1 m1_9 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_20 m0_20 trim1n m1_10 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_21 m0_21 TRIM1 m1_10 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_22 m0_22 trim1n m1_11 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_23 m0_23 TRIM1 m1_11 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_24 m0_24 trim1n m1_12 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_25 m0_25 TRIM1 m1_12 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_26 m0_26 trim1n m1_13 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_27 m0_27 TRIM1 m1_13 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_28 m0_28 trim1n m1_14 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_29 m0_29 TRIM1 m1_14 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_30 m0_30 trim1n m1_15 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs1_31 m0_31 TRIM1 m1_15 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_0 m1_0 trim2n m2_0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_1 m1_1 TRIM2 m2_0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_2 m1_2 trim2n m2_1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_3 m1_3 TRIM2 m2_1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_4 m1_4 trim2n m2_2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_5 m1_5 TRIM2 m2_2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_6 m1_6 trim2n m2_3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_7 m1_7 TRIM2 m2_3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_8 m1_8 trim2n m2_4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_9 m1_9 TRIM2 m2_4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_10 m1_10 trim2n m2_5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_11 m1_11 TRIM2 m2_5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_12 m1_12 trim2n m2_6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_13 m1_13 TRIM2 m2_6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_14 m1_14 trim2n m2_7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs2_15 m1_15 TRIM2 m2_7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs3_0 m2_0 trim3n m3_0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs3_1 m2_1 TRIM3 m3_0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs3_2 m2_2 trim3n m3_1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs3_3 m2_3 TRIM3 m3_1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs3_4 m2_4 trim3n m3_2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs3_5 m2_5 TRIM3 m3_2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs3_6 m2_6 trim3n m3_3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs3_7 m2_7 TRIM3 m3_3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs4_0 m3_0 trim4n m4_0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs4_1 m3_1 TRIM4 m4_0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs4_2 m3_2 trim4n m4_1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs4_3 m3_3 TRIM4 m4_1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs5_0 m4_0 trim5n TAP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
xs5_1 m4_1 TRIM5 TAP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries no current, short for a fast tap
.ends reference_core

.subckt reference_buffer VDD VSS IN FB OUT IREF_N

* copy VREF for the FB2 capacitors
* FB is a port of its own so that the stability testbench can open the loop at it.
xmbt tail IREF_N VSS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA tail, half of the reference's own
xmbi mirror IN tail VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input pair in weak inversion, large for matching
xmbf OUT FB tail VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of xmbi
xmbd mirror mirror VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; load diode, long so that its drain sits near the output level and the pair sees equal drain voltages
xmbo OUT mirror VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of xmbd
xcbd OUT VSS cap_cmim w=25.8u l=25.8u ; 1 pF, dominant pole near 1 MHz, so a 10 mV C_R kick settles within a half
.ends reference_buffer

.subckt reference_kick VDD VSS GP VFB1 IREF_N

* pull GP down until I_REF passes 70% of its value
* At power-up the compensation capacitor holds GP at VDD, and the amplifier's 2 uA tail
* alone took 4 us to bring 24 pF of mirror gates down to the PMOS threshold. The copy is
* short, because a 32 um channel's charge lagged the falling gate and held the kick on
* past the final current.
xmgc low GP VDD VDD sg13_lv_pmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; I_REF/8
xmgs low IREF_N VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.29 uA, the kick starts below half of I_REF
xinvg lowb low VDD VSS sg13g2_inv_1
xmgk gpk lowb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xmgi GP IREF_N gpk VSS sg13_lv_nmos w=2u l=4u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 8 uA, four copies of the tail diode

* hold the GP kick on to 70% of I_REF
* Without hysteresis it chattered while a slow supply ramp passed 0.3 to 0.8 V.
xmgh low lowb gph VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xmghs gph IREF_N VSS VSS sg13_lv_nmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.16 uA more sink while the kick is on

* charge VFB1 while the units are low
* With 9 uA from xmpm alone the 140 pF of unit gates took 3 us more. The replica must
* keep the units' 35 um length, because at a shorter length its current at the same gate
* voltage fell 2 to 20 times over the corners. Its channel charge lags the rising VFB1, so
* the kick ends near the final current rather than at a third of it, and the units
* overshoot by up to about 2% before the diodes pull VFB1 back.
xmvc vlow GP VDD VDD sg13_lv_pmos w=1u l=64u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.1 uA, a third of the replica's final current
xmvr vlow VFB1 VSS VSS sg13_lv_nmos w=14u l=35u as=4.76p ad=4.76p ps=28.68u pd=28.68u ; a tenth of a unit's width, 0.28 uA at tt
xinvv vlowb vlow VDD VSS sg13g2_inv_1
xmvk vk GP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 6 uA, short for a small GP load
xmvs VFB1 vlowb vk VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
.ends reference_kick

* The loops are closed at the top level so that the stability testbench can open them.
.subckt reference VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IREF_N VFB1 VFB2
xamp VDD VSS VREF tap IREF_N gp reference_amp
xcore VDD VSS gp TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 tap VFB1 reference_core
xkick VDD VSS gp VFB1 IREF_N reference_kick

* buffer the FB2 level so that the VREF pin drives gates only
xbuffer VDD VSS VREF VFB2 VFB2 IREF_N reference_buffer

* give the pin a capacitance of its own
* With a 1 Mohm source VREF otherwise sits on gate capacitance alone, and the transient
* stopped there with a timestep too small at ss_cold.
xcin VREF VSS cap_cmim w=25.8u l=25.8u ; 1 pF, 1 us with a 1 Mohm source
.ends reference
