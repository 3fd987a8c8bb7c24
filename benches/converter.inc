* whole-converter fixture: electrode, inductor, output capacitor and supplies
* included by the main, net, zcs and eff benches

.include cells/mainboost.sp

* electrode behind its resistance, C_IN precharged to VEP/2
vep ep 0 {vep}
relec ep VIN {relec}
cin vin_c 0 1u ic={vep/2}
rcin VIN vin_c 20m

* inductor with its series resistance
lind VIN lr {lind} ic=0
rind lr LX {resr}

* pad and board on LX, and the substrate PNP under P0's drain that the MOS model leaves out
clx LX 0 5p
xpnp 0 VOUT LX pnpMPA a=600p p=100u

* C_DD precharged to the corner supply
* Both board capacitors carry an ESR of 20 mohm. Without it the solver cannot recover from a
* sub-ps time step, where 1 uF / dt swamps every other conductance in the matrix.
cdd vout_c 0 200n ic={vdd}
rcdd VOUT vout_c 20m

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
