* whole-converter fixture: electrode, inductor, output capacitor, supplies and the search logic as RTL

.include cells/mainboost.sp

* search logic as its RTL through d_cosim (Icarus), behind bridges at its levels
* The D outputs leave through sg13g2 buffers on VDDL, so they sit at 0 V while the header is
* off, as the standard cells' own outputs do.
.subckt search_rtl READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL VSS
ain [READY UP RSTN] [ready_bit up_bit rstn_bit] bridge_in
alogic [ready_bit up_bit rstn_bit] [d5 d4 d3 d2 d1 d0] logic
aout [d0 d1 d2 d3 d4 d5] [da0 da1 da2 da3 da4 da5] bridge_out
xb0 D_0 da0 VDDL VSS sg13g2_buf_1
xb1 D_1 da1 VDDL VSS sg13g2_buf_1
xb2 D_2 da2 VDDL VSS sg13g2_buf_1
xb3 D_3 da3 VDDL VSS sg13g2_buf_1
xb4 D_4 da4 VDDL VSS sg13g2_buf_1
xb5 D_5 da5 VDDL VSS sg13g2_buf_1
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/zcs_search_cosim"]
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
* Emitter is P0's drain diffusion (about 570 um2), collector the substrate under P0's n-well.
xpnp 0 VOUT LX pnpMPA a=600p p=100u ac=6000p pc=400u

* C_DD precharged to vout0, the corner supply unless the bench ramps it
* Both board capacitors carry an ESR of 20 mohm. Without it the solver cannot recover from a
* sub-ps time step, where 1 uF / dt swamps every other conductance in the matrix.
vcdd VOUT vout_m 0
rcdd vout_m vout_c 20m
cdd vout_c 0 200n ic={vout0}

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

* time-step aid, connected to nothing else: breakpoints every 50 ns for 8 us after each rising
* clock edge. The kit's MOS models are OSDI devices, which restart Newton from the last failed
* iterate after a rejected step. A step that grows past N0's turn-off or P0's edges then often
* fails down to the minimum step, so the step is held to 50 ns while the switches move.
vstep step 0 pwl(
+ 0n 0 50n 0 100n 0 150n 0 200n 0 250n 0 300n 0 350n 0 400n 0 450n 0 500n 0 550n 0
+ 600n 0 650n 0 700n 0 750n 0 800n 0 850n 0 900n 0 950n 0 1000n 0 1050n 0 1100n 0 1150n 0
+ 1200n 0 1250n 0 1300n 0 1350n 0 1400n 0 1450n 0 1500n 0 1550n 0 1600n 0 1650n 0 1700n 0 1750n 0
+ 1800n 0 1850n 0 1900n 0 1950n 0 2000n 0 2050n 0 2100n 0 2150n 0 2200n 0 2250n 0 2300n 0 2350n 0
+ 2400n 0 2450n 0 2500n 0 2550n 0 2600n 0 2650n 0 2700n 0 2750n 0 2800n 0 2850n 0 2900n 0 2950n 0
+ 3000n 0 3050n 0 3100n 0 3150n 0 3200n 0 3250n 0 3300n 0 3350n 0 3400n 0 3450n 0 3500n 0 3550n 0
+ 3600n 0 3650n 0 3700n 0 3750n 0 3800n 0 3850n 0 3900n 0 3950n 0 4000n 0 4050n 0 4100n 0 4150n 0
+ 4200n 0 4250n 0 4300n 0 4350n 0 4400n 0 4450n 0 4500n 0 4550n 0 4600n 0 4650n 0 4700n 0 4750n 0
+ 4800n 0 4850n 0 4900n 0 4950n 0 5000n 0 5050n 0 5100n 0 5150n 0 5200n 0 5250n 0 5300n 0 5350n 0
+ 5400n 0 5450n 0 5500n 0 5550n 0 5600n 0 5650n 0 5700n 0 5750n 0 5800n 0 5850n 0 5900n 0 5950n 0
+ 6000n 0 6050n 0 6100n 0 6150n 0 6200n 0 6250n 0 6300n 0 6350n 0 6400n 0 6450n 0 6500n 0 6550n 0
+ 6600n 0 6650n 0 6700n 0 6750n 0 6800n 0 6850n 0 6900n 0 6950n 0 7000n 0 7050n 0 7100n 0 7150n 0
+ 7200n 0 7250n 0 7300n 0 7350n 0 7400n 0 7450n 0 7500n 0 7550n 0 7600n 0 7650n 0 7700n 0 7750n 0
+ 7800n 0 7850n 0 7900n 0 7950n 0 8000n 0
+ {1/fclk} 0) r=0 td={tfirst-20n}
rstep step 0 1meg
