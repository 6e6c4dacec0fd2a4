* Essora whole modulator from the shunt-and-wiring source

.include ../circuits/essora.spice

.param vshunt=0.02 vground=0.01 code=32 vref=0.5 rvref=50
.param settle=8 cycles=24 tmax=10n
.param tstop={(settle + cycles) * 1u + 0.2u}

* supplies and reference
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref {rvref}
cref vref 0 100n

* battery current through the shunt, Kelvin traces and input filter
ibat shunt_n shunt_p {vshunt / 0.01}
rshunt shunt_p shunt_n 0.01
vground shunt_n 0 {vground}
rtrace_p shunt_p trace_p 0.02
ltrace_p trace_p kelvin_p 2n
rtrace_n shunt_n trace_n 0.02
ltrace_n trace_n kelvin_n 2n
rfilter_p kelvin_p inp 100
rfilter_n kelvin_n inn 100
cfilter inp inn 100n

* start the input filter and the reference decoupling charged
* Their time constants of 20 us and 5 us would otherwise still be settling in the
* measured window, and a low VREF lowers the FB1 current.
.ic v(inp)={vground + vshunt} v(inn)={vground} v(vref)={vref}

* clock phases through 200 ohm with 1 ns edges
vph1 ph1_src 0 pulse(0 {vdd} 5n 1n 1n 489n 1u)
vph2 ph2_src 0 pulse(0 {vdd} 505n 1n 1n 489n 1u)
vph1e ph1e_src 0 pulse(0 {vdd} 5n 1n 1n 479n 1u)
vph2e ph2e_src 0 pulse(0 {vdd} 505n 1n 1n 479n 1u)
vda da_src 0 pulse(0 {vdd} 10n 1n 1n 479n 1u)
vdb db_src 0 pulse(0 {vdd} 510n 1n 1n 479n 1u)
vdu du_src 0 pulse(0 {vdd} 490n 1n 1n 19n 500n)
vrz rz_src 0 pulse(0 {vdd} 50n 1n 1n 399n 500n)
vlat lat_src 0 pulse(0 {vdd} 998n 1n 1n 29n 1u)
rph1 ph1_src ph1 200
rph2 ph2_src ph2 200
rph1e ph1e_src ph1e 200
rph2e ph2e_src ph2e 200
rda da_src da 200
rdb db_src db 200
rdu du_src du 200
rrz rz_src rz 200
rlat lat_src lat 200

* force time points through every edge that flips a latch
* The OSDI device models have no voltage limiting, and a step of 100 to 200 ps into
* a latch's regeneration can make a Newton iteration diverge beyond recovery. This
* source drives nothing; its corners, 100 ps apart, hold the step under 40 ps from
* 997.9 ns to 1.6 ns into the next cycle (LAT rise and the comparator's decision),
* from 27.9 ns to 29.6 ns (LAT fall), from 505 ns to 506.6 ns (PH2 rise, the BS
* flip-flop) and from 0.2 ns to 1.4 ns into each edge of DU, where the interlocked
* drivers and the dump latch switch (10, 490, 510 and 990 ns). The source is written
* by scripts/time_points.py, which holds the windows.
vstep step 0 pwl(0.00n 0m 0.10n 1m 0.20n 0m 0.30n 1m 0.40n 0m 0.50n 1m 0.60n 0m 0.70n 1m 0.80n 0m
+ 0.90n 1m 1.00n 0m 1.10n 1m 1.20n 0m 1.30n 1m 1.40n 0m 1.50n 1m 1.60n 0m 10.20n 1m 10.30n 0m 10.40n
+ 1m 10.50n 0m 10.60n 1m 10.70n 0m 10.80n 1m 10.90n 0m 11.00n 1m 11.10n 0m 11.20n 1m 11.30n 0m 11.40n
+ 1m 27.90n 0m 28.00n 1m 28.10n 0m 28.20n 1m 28.30n 0m 28.40n 1m 28.50n 0m 28.60n 1m 28.70n 0m 28.80n
+ 1m 28.90n 0m 29.00n 1m 29.10n 0m 29.20n 1m 29.30n 0m 29.40n 1m 29.50n 0m 29.60n 1m 490.20n 0m
+ 490.30n 1m 490.40n 0m 490.50n 1m 490.60n 0m 490.70n 1m 490.80n 0m 490.90n 1m 491.00n 0m 491.10n 1m
+ 491.20n 0m 491.30n 1m 491.40n 0m 505.00n 1m 505.10n 0m 505.20n 1m 505.30n 0m 505.40n 1m 505.50n 0m
+ 505.60n 1m 505.70n 0m 505.80n 1m 505.90n 0m 506.00n 1m 506.10n 0m 506.20n 1m 506.30n 0m 506.40n 1m
+ 506.50n 0m 506.60n 1m 510.20n 0m 510.30n 1m 510.40n 0m 510.50n 1m 510.60n 0m 510.70n 1m 510.80n 0m
+ 510.90n 1m 511.00n 0m 511.10n 1m 511.20n 0m 511.30n 1m 511.40n 0m 990.20n 1m 990.30n 0m 990.40n 1m
+ 990.50n 0m 990.60n 1m 990.70n 0m 990.80n 1m 990.90n 0m 991.00n 1m 991.10n 0m 991.20n 1m 991.30n 0m
+ 991.40n 1m 997.90n 0m 998.00n 1m 998.10n 0m 998.20n 1m 998.30n 0m 998.40n 1m 998.50n 0m 998.60n 1m
+ 998.70n 0m 998.80n 1m 998.90n 0m 999.00n 1m 999.10n 0m 999.20n 1m 999.30n 0m 999.40n 1m 999.50n 0m
+ 999.60n 1m 999.70n 0m 999.80n 1m 999.90n 0m 1000n 0m) r=0
rstep step 0 1k

* trim code from pins
vt0 t0_src 0 {vdd * (code - 2 * floor(code / 2))}
vt1 t1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5 t5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
rt0 t0_src trim0 200
rt1 t1_src trim1 200
rt2 t2_src trim2 200
rt3 t3_src trim3 200
rt4 t4_src trim4 200
rt5 t5_src trim5 200

* the macro, its bitstream loaded by a decimator input
xdut vdd 0 inp inn vref ph1 ph2 ph1e ph2e da db du rz lat trim0 trim1 trim2 trim3 trim4 trim5 bs essora
xload bs_load bs vdd 0 sg13g2_buf_1

.save v(bs) i(vdd) v(xdut.hap) v(xdut.han) v(xdut.hbp) v(xdut.hbn) v(xdut.op) v(xdut.on)

* output stack of the transconductor, for its least margin over the window
.save v(vdd) v(xdut.outp) v(xdut.outn) v(xdut.xgm.xcore.tp) v(xdut.xgm.xcore.tn)
+ v(xdut.xgm.xcore.fp) v(xdut.xgm.xcore.fn)
+ @n.xdut.xgm.xcore.xmupf.nsg13_lv_pmos[vdss] @n.xdut.xgm.xcore.xmunf.nsg13_lv_pmos[vdss]
+ @n.xdut.xgm.xcore.xmkp.nsg13_lv_pmos[vdss] @n.xdut.xgm.xcore.xmkn.nsg13_lv_pmos[vdss]
+ @n.xdut.xgm.xcore.xmnp.nsg13_lv_nmos[vdss] @n.xdut.xgm.xcore.xmnn.nsg13_lv_nmos[vdss]
* The bench powers up with every node at zero, which also exercises the bias start-up,
* because the floating hold capacitors leave no operating point to find. Keep Gear
* integration: trapezoidal steps flipped the master latch of the BS flip-flop. The
* current tolerance is eased to 0.1 nA, since at ss_cold the default 1 pA stopped the
* run with a timestep too small at a strobe edge. KLU solves the matrix about 10%
* faster than the default solver here.
.options reltol=1e-3 method=gear abstol=1e-10 klu
.tran 2n {tstop} 0 {tmax} uic

* plain bitstream mean over whole cycles after settling
* The post script reads the bits and states written below and forms the balanced mean from the
* first integrator's charge balance. Eight cycles of settling cover the bias start-up (under 6 us at
* every corner in the startup testbench); the loop itself settles within four cycles.
.meas tran ones avg v(bs) from={settle * 1u} to={(settle + cycles) * 1u}
.meas tran plain_mean param='2 * ones / vdd - 1'
.meas tran window_start_us param='settle + 1'
.meas tran window_bits param='cycles'
.meas tran input_v param='vshunt'

* supply current
.meas tran idd avg i(vdd) from={settle * 1u} to={(settle + cycles) * 1u}
.meas tran idd_ua param='-idd * 1e6'

.control
run
wrdata bits.txt v(bs)
wrdata states.txt v(xdut.hap)-v(xdut.han) v(xdut.hbp)-v(xdut.hbn) v(xdut.op)-v(xdut.on)

* write each output-stack device's drain-source voltage over vdss
let top_p = v(vdd) - v(xdut.xgm.xcore.tp) - @n.xdut.xgm.xcore.xmupf.nsg13_lv_pmos[vdss]
let top_n = v(vdd) - v(xdut.xgm.xcore.tn) - @n.xdut.xgm.xcore.xmunf.nsg13_lv_pmos[vdss]
let pcascode_p = v(xdut.xgm.xcore.tp) - v(xdut.outp) - @n.xdut.xgm.xcore.xmkp.nsg13_lv_pmos[vdss]
let pcascode_n = v(xdut.xgm.xcore.tn) - v(xdut.outn) - @n.xdut.xgm.xcore.xmkn.nsg13_lv_pmos[vdss]
let ncascode_p = v(xdut.outp) - v(xdut.xgm.xcore.fp) - @n.xdut.xgm.xcore.xmnp.nsg13_lv_nmos[vdss]
let ncascode_n = v(xdut.outn) - v(xdut.xgm.xcore.fn) - @n.xdut.xgm.xcore.xmnn.nsg13_lv_nmos[vdss]
wrdata margins.txt top_p top_n pcascode_p pcascode_n ncascode_p ncascode_n

* stop here, or batch mode runs the transient a second time
quit
.endc
