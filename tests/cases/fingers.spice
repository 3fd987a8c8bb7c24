* three fingers of one pmos, two of them drawn source and drain the other way, and two MIM units
.subckt blk A G Y VDD VSS
X0 Y G VDD VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.4u pre_layout=0
X1 VDD G Y VDD sg13_hv_pmos ad=2p pd=6u as=1p ps=4u w=10u l=0.4u pre_layout=0
X2 Y G VDD VDD sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.4u pre_layout=0
X3 Y A VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.45u pre_layout=0
X4 Y A VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
X5 VDD VSS cap_cmim l=20u w=20u
X6 VDD VSS cap_cmim l=20u w=20u
X7 VSS VDD cap_cmim l=20u w=20u
C0 Y VSS 1.5e-15
C1 G Y 2e-16
.ends blk
