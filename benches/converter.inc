* whole-converter fixture: electrode, inductor, output capacitor, supplies and the search logic as RTL

.include cells/mainboost.sp
.include build/xspice/zcs_search.cir

* search logic as its RTL, synthesised to XSPICE digital gates (make xlogic), behind bridges at
* its levels. XSPICE backs the gates up with the analog solver when a step is rejected.
* The D outputs leave through sg13g2 buffers on VDDL, so they sit at 0 V while the header is
* off, as the standard cells' own outputs do.
.subckt search_rtl READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL VSS
ain [READY UP RSTN] [ready_bit up_bit rstn_bit] bridge_in
xgates ready_bit up_bit rstn_bit q0 q1 q2 q3 q4 q5 zcs_search_gates
* Start code for the zcs bench: while preset_done is 0 the outputs show 63. It starts at 1 (no
* preset) unless the bench starts it at 0; it then rises at the first falling edge of RSTN after
* RSTN has risen, so the first SEARCH window loads 63 into the latches.
arisen one_p rstn_bit NULL NULL risen NULL preset_ff
apreset risen ~rstn_bit NULL NULL preset_done NULL preset_start
aone one_p preset_one
ao0 [q0 ~preset_done] d0 preset_or
ao1 [q1 ~preset_done] d1 preset_or
ao2 [q2 ~preset_done] d2 preset_or
ao3 [q3 ~preset_done] d3 preset_or
ao4 [q4 ~preset_done] d4 preset_or
ao5 [q5 ~preset_done] d5 preset_or
aout [d0 d1 d2 d3 d4 d5] [da0 da1 da2 da3 da4 da5] bridge_out
xb0 D_0 da0 VDDL VSS sg13g2_buf_1
xb1 D_1 da1 VDDL VSS sg13g2_buf_1
xb2 D_2 da2 VDDL VSS sg13g2_buf_1
xb3 D_3 da3 VDDL VSS sg13g2_buf_1
xb4 D_4 da4 VDDL VSS sg13g2_buf_1
xb5 D_5 da5 VDDL VSS sg13g2_buf_1
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model preset_ff d_dff ic=0
.model preset_start d_dff ic=1
.model preset_one d_pullup
.model preset_or d_or rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n
.ends search_rtl

* electrode behind its resistance, C_IN precharged to VEP/2
* velec and vcdd are 0 V meters: energy is integrated from their currents
vep ep 0 {vep}
relec ep ein {relec}
velec ein VIN 0
cin vin_c 0 1u ic={vep/2}
rcin VIN vin_c 20m

* inductor with its series resistance
lind VIN lr {lind} ic=0
rind lr LX {resr}

* pad and board on LX, and the substrate PNP under P0's drain that the MOS model leaves out
clx LX 0 5p
* Emitter is P0's drain diffusion (about 600 um2) as 300 of the kit's 2 um2 units, collector the
* substrate under P0's n-well. The model's reverse leakage grows with the square of a, so one
* 600 um2 device leaked 40 nA at ff, bcs, 60 C where 300 units leak 0.13 nA.
* The model's emitter resistance comes to 33 mohm; 1 ohm stands for the drain stripes' contacts.
* The 300 units are one device whose model currents and capacitances are 300 times a unit's and
* whose resistances are a 300th (units), not m=300: ngspice puts gmin across the junctions of
* each of the m copies, and 300 of them at the default 1e-12 S drew 0.8 nA from VOUT at tt, half
* the harvest. The area factor leaks as the 600 um2 device does.
xpnp 0 VOUT lx_emitter pnpMPA_rb a=2p p=6u ac=20p pc=18u units=300

* The kit's pnpMPA (its HBT model library, subcircuit pnpMPA) with one change: the base
* resistance is the constant rb, without the knee irb = 1 fA and rbm = 0.9 rb. Held off, the
* PNP's base current sits at femtoamperes, right at that knee, and ngspice's Gummel-Poon code
* takes the base resistance from the base current without its derivative. The whole-converter
* runs stopped there with 'timestep too small' on rising clock edges and at the power-on release
* at ss_cold; without the knee they run through (design notes, 'Substrate PNP base resistance').
* Every other parameter, and the corner factors sgp_mpa_*, are the kit's; units scales the
* currents, capacitances and resistances as for that many units in parallel.
.subckt pnpMPA_rb c b e
.param a=2p p=6u ac=13.33p pc=14.64u units=1
+ dev_a=a*1e12 dev_p=p*1e6 sub_a=ac*1e12 sub_p=pc*1e6
QpnpMPA c b e pnpMPA_rb_mod area=dev_a
.model pnpMPA_rb_mod pnp
+ level = 1
+ tnom = 27
+ is = '1.660E-19*sgp_mpa_is*units'
+ nf = 1.015
+ ise = '1e-022*units'
+ ne = 1
+ bf = '1.10*sgp_mpa_bf'
+ ikf = '0.0003*units'
+ vaf = 100
+ nr = 1
+ isc = '(isc0*(sub_a))/(dev_a)*units'
+ nc = 1
+ br = 0.00015
+ ikr = '(ikr0*(sub_a))/(dev_a)*units'
+ var = 150
+ rb = 'rb0*sgp_mpa_rb/units'
+ re = '20*sgp_mpa_re/units'
+ rc = '(rc0/(sub_a))*(dev_a)*sgp_mpa_rc/units'
+ cje = '1.72e-015*sgp_mpa_cje*units'
+ vje = 0.46
+ mje = 0.126
+ cjc = '((ccb0*(sub_a))/(dev_a))*sgp_mpa_cjc*units'
+ vjc = 0.58
+ mjc = 0.3
+ cjs = 0
+ vjs = 0.95
+ mjs = 0.5
+ xtb = 2.44
+ xti = 2.54
+ eg = 1.17
+ trm1 = 0.001
+ trm2 = 0
+ trc1 = -0.01121
+ trc2 = 3.02E-005
+ tre1 = 0
+ tre2 = 0
.ends pnpMPA_rb
rpnp lx_emitter LX 1

* C_DD charged to vout0 (the corner supply, or 0 V where the bench drives VOUT) by a current
* over the first 10 us, while VCTL ramps, so every node and every source starts at 0 V. Given
* vout0 as its initial condition instead, C_DD sat charged beside P0's drain, the PNP's inner
* nodes and every extracted capacitor at 0 V, and the first time point failed wherever a block
* changed (design notes, 'Inconsistent start').
* Both board capacitors carry an ESR of 20 mohm. Without it the solver cannot recover from a
* sub-ps time step, where 1 uF / dt swamps every other conductance in the matrix.
vcdd VOUT vout_m 0
rcdd vout_m vout_c 20m
cdd vout_c 0 200n ic=0
ipre 0 vout_c pwl(0 0 0.1u {200n*vout0/9.9u} 9.9u {200n*vout0/9.9u} 10u 0)

* 12.8 Hz clock through a real edge, first rising edge at tfirst
vclk clk0 0 pulse(0 {vdd} {tfirst} 10n 10n {0.5/fclk} {1/fclk})
rclk clk0 CLK 1k

* t1 trim code through 10 kohm each
vt0 t0 0 {vdd*(floor(tcode/1)-2*floor(tcode/2))}
vt1 t1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
vt2 t2 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
vt3 t3 0 {vdd*(floor(tcode/8)-2*floor(tcode/16))}
rt0 t0 T1_0 10k
rt1 t1 T1_1 10k
rt2 t2 T1_2 10k
rt3 t3 T1_3 10k

* SEARCH through a real edge
rsearch search0 SEARCH 1k

* time-step aid, connected to nothing else: breakpoints after each rising clock edge, every
* 10 ns from 1.5 to 4.5 us, where N0 turns off and P0 conducts at every corner, and every 50 ns
* elsewhere up to 8 us. The kit's MOS models are OSDI devices, which restart Newton from the last
* failed iterate after a rejected step, so a step that grows across a switching edge often fails
* down to the minimum step. The aid keeps the steps short where the switches move.
vstep step 0 pwl(
+ 0n 0 50n 0 100n 0 150n 0 200n 0 250n 0 300n 0 350n 0 400n 0 450n 0 500n 0 550n 0
+ 600n 0 650n 0 700n 0 750n 0 800n 0 850n 0 900n 0 950n 0 1000n 0 1050n 0 1100n 0 1150n 0
+ 1200n 0 1250n 0 1300n 0 1350n 0 1400n 0 1450n 0 1500n 0 1510n 0 1520n 0 1530n 0 1540n 0 1550n 0
+ 1560n 0 1570n 0 1580n 0 1590n 0 1600n 0 1610n 0 1620n 0 1630n 0 1640n 0 1650n 0 1660n 0 1670n 0
+ 1680n 0 1690n 0 1700n 0 1710n 0 1720n 0 1730n 0 1740n 0 1750n 0 1760n 0 1770n 0 1780n 0 1790n 0
+ 1800n 0 1810n 0 1820n 0 1830n 0 1840n 0 1850n 0 1860n 0 1870n 0 1880n 0 1890n 0 1900n 0 1910n 0
+ 1920n 0 1930n 0 1940n 0 1950n 0 1960n 0 1970n 0 1980n 0 1990n 0 2000n 0 2010n 0 2020n 0 2030n 0
+ 2040n 0 2050n 0 2060n 0 2070n 0 2080n 0 2090n 0 2100n 0 2110n 0 2120n 0 2130n 0 2140n 0 2150n 0
+ 2160n 0 2170n 0 2180n 0 2190n 0 2200n 0 2210n 0 2220n 0 2230n 0 2240n 0 2250n 0 2260n 0 2270n 0
+ 2280n 0 2290n 0 2300n 0 2310n 0 2320n 0 2330n 0 2340n 0 2350n 0 2360n 0 2370n 0 2380n 0 2390n 0
+ 2400n 0 2410n 0 2420n 0 2430n 0 2440n 0 2450n 0 2460n 0 2470n 0 2480n 0 2490n 0 2500n 0 2510n 0
+ 2520n 0 2530n 0 2540n 0 2550n 0 2560n 0 2570n 0 2580n 0 2590n 0 2600n 0 2610n 0 2620n 0 2630n 0
+ 2640n 0 2650n 0 2660n 0 2670n 0 2680n 0 2690n 0 2700n 0 2710n 0 2720n 0 2730n 0 2740n 0 2750n 0
+ 2760n 0 2770n 0 2780n 0 2790n 0 2800n 0 2810n 0 2820n 0 2830n 0 2840n 0 2850n 0 2860n 0 2870n 0
+ 2880n 0 2890n 0 2900n 0 2910n 0 2920n 0 2930n 0 2940n 0 2950n 0 2960n 0 2970n 0 2980n 0 2990n 0
+ 3000n 0 3010n 0 3020n 0 3030n 0 3040n 0 3050n 0 3060n 0 3070n 0 3080n 0 3090n 0 3100n 0 3110n 0
+ 3120n 0 3130n 0 3140n 0 3150n 0 3160n 0 3170n 0 3180n 0 3190n 0 3200n 0 3210n 0 3220n 0 3230n 0
+ 3240n 0 3250n 0 3260n 0 3270n 0 3280n 0 3290n 0 3300n 0 3310n 0 3320n 0 3330n 0 3340n 0 3350n 0
+ 3360n 0 3370n 0 3380n 0 3390n 0 3400n 0 3410n 0 3420n 0 3430n 0 3440n 0 3450n 0 3460n 0 3470n 0
+ 3480n 0 3490n 0 3500n 0 3510n 0 3520n 0 3530n 0 3540n 0 3550n 0 3560n 0 3570n 0 3580n 0 3590n 0
+ 3600n 0 3610n 0 3620n 0 3630n 0 3640n 0 3650n 0 3660n 0 3670n 0 3680n 0 3690n 0 3700n 0 3710n 0
+ 3720n 0 3730n 0 3740n 0 3750n 0 3760n 0 3770n 0 3780n 0 3790n 0 3800n 0 3810n 0 3820n 0 3830n 0
+ 3840n 0 3850n 0 3860n 0 3870n 0 3880n 0 3890n 0 3900n 0 3910n 0 3920n 0 3930n 0 3940n 0 3950n 0
+ 3960n 0 3970n 0 3980n 0 3990n 0 4000n 0 4010n 0 4020n 0 4030n 0 4040n 0 4050n 0 4060n 0 4070n 0
+ 4080n 0 4090n 0 4100n 0 4110n 0 4120n 0 4130n 0 4140n 0 4150n 0 4160n 0 4170n 0 4180n 0 4190n 0
+ 4200n 0 4210n 0 4220n 0 4230n 0 4240n 0 4250n 0 4260n 0 4270n 0 4280n 0 4290n 0 4300n 0 4310n 0
+ 4320n 0 4330n 0 4340n 0 4350n 0 4360n 0 4370n 0 4380n 0 4390n 0 4400n 0 4410n 0 4420n 0 4430n 0
+ 4440n 0 4450n 0 4460n 0 4470n 0 4480n 0 4490n 0 4500n 0 4550n 0 4600n 0 4650n 0 4700n 0 4750n 0
+ 4800n 0 4850n 0 4900n 0 4950n 0 5000n 0 5050n 0 5100n 0 5150n 0 5200n 0 5250n 0 5300n 0 5350n 0
+ 5400n 0 5450n 0 5500n 0 5550n 0 5600n 0 5650n 0 5700n 0 5750n 0 5800n 0 5850n 0 5900n 0 5950n 0
+ 6000n 0 6050n 0 6100n 0 6150n 0 6200n 0 6250n 0 6300n 0 6350n 0 6400n 0 6450n 0 6500n 0 6550n 0
+ 6600n 0 6650n 0 6700n 0 6750n 0 6800n 0 6850n 0 6900n 0 6950n 0 7000n 0 7050n 0 7100n 0 7150n 0
+ 7200n 0 7250n 0 7300n 0 7350n 0 7400n 0 7450n 0 7500n 0 7550n 0 7600n 0 7650n 0 7700n 0 7750n 0
+ 7800n 0 7850n 0 7900n 0 7950n 0 8000n 0
+ {1/fclk} 0) r=0 td={tfirst-20n}
rstep step 0 1meg

* second aid: breakpoints every 2 us from 5 us to 1 ms. The power-on reset releases at
* picoamperes, and its switch would otherwise fall in a quiet stretch where the step has grown to
* tens of us. At ff_hot the t2 generator also settles here, as the supplies reach their values.
vpor por 0 pulse(0 1m 5u 1n 1n 2u 4u 249)
rpor por 0 1meg

* third aid, at 0 C only: breakpoints every 5 us from 1 to 25 ms. There the release comes 4 ms
* (0.9 V) to 21 ms (0.8 V) after the ramp, inside the first cycle's quiet stretch, and a 1 ms
* step across it stopped every ss_cold run that reached it. Elsewhere the release is over within
* the first millisecond, and these points would cost some 40 s of CPU a cycle for nothing.
vlate late 0 pulse(0 1m 1m 1n 1n 5u 10u 1)
rlate late 0 1meg
.control
if $temp < 10
  alter @vlate[pulse] = [ 0 1m 1m 1n 1n 5u 10u 2400 ]
end
.endc
