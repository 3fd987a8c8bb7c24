* mb_doubler: cross-coupled voltage doubler, VPUMP near 2 VCTL
.subckt mb_doubler CLK VCTL VPUMP VSS

* clock buffers
* minimum gates, so CLK sees only two small hv gates
xi1n clkb CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xi1p clkb CLK VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xi2n clkd clkb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xi2p clkd clkb VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1

* bottom-plate drivers
* 73 pF up in about 1 us and down in about 2 us at 0.8 V ss
xdan bottom_a clkb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xdap bottom_a clkb VCTL VCTL sg13_hv_pmos w=8u l=0.4u ng=1
xdbn bottom_b clkd VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xdbp bottom_b clkd VCTL VCTL sg13_hv_pmos w=8u l=0.4u ng=1

* pump capacitors
* 73 pF (65 pF bcs) is 8 Q_PUMP / VPUMP for 12 pC at 1.5 V. It also holds VPUMP
* above 1.75 VCTL at ff 60 C, where leakage raises the VMAX draw to 34 pC a cycle.
* The top plate sits on the switched node, so the bottom plate's substrate
* capacitance loads the driver and not the pump.
xca top_a bottom_a cap_cmim w=110u l=110u m=4
xcb top_b bottom_b cap_cmim w=110u l=110u m=4

* precharge from VCTL
* 2 um recharges a top plate within some 10 us at 0.8 V ss
xna VCTL top_b top_a VSS sg13_hv_nmos w=2u l=0.45u ng=1
xnb VCTL top_a top_b VSS sg13_hv_nmos w=2u l=0.45u ng=1

* transfer to VPUMP, wells on VPUMP
* 2 um moves the pump charge within some 10 us at 0.8 V ss
xpa top_a top_b VPUMP VPUMP sg13_hv_pmos w=2u l=0.4u ng=1
xpb top_b top_a VPUMP VPUMP sg13_hv_pmos w=2u l=0.4u ng=1

* decoupling
* 64 pF with VMAX's own 32 pF holds the step at P0's turn-off to 2.6 to 3.0% (pump bench). A larger
* store slowed the start-up: with 255 pF VMAX stayed below VOUT for four cycles from cold.
xcd VPUMP VSS cap_cmim w=103u l=103u m=4

* wire load estimate
* bottom plates include about 1% of the MIM capacitance to substrate
cw1 clkb VSS 2f
cw2 clkd VSS 2f
cw3 bottom_a VSS 500f
cw4 bottom_b VSS 500f
cw5 top_a VSS 100f
cw6 top_b VSS 100f
.ends mb_doubler
