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

* time-step aid, connected to nothing else: 1 ns breakpoints for 400 ns after SEARCH rises.
* The search logic's twelve identical flip-flops resolve together while VDDL passes 0.27 V,
* and the solver stalls there with larger steps.
vstep step 0 pulse(0 1m {tsearch} 1n 1n 1n 4n 100)
rstep step 0 1meg
