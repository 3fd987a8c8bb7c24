* mb_zcscmp: clocked ZCS comparator and LX edge sense
.subckt mb_zcscmp LX VOUT STROBE EN UP READY LXHI VCTL VSS

* clock
* STROBE drives the tail and the reset devices itself, and EN sits in the tail, so the sample
* follows P0's turn-off by two gates. Out of search mode the latch only resets.
* StrongARM latch
* hv input pair at 4 um x 1 um for a few mV of offset; LX can sit at VOUT + 0.8 V when t2 is short
xtail tail STROBE ten VSS sg13_hv_nmos w=8u l=0.45u ng=2
xten ten EN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xi1 di1 LX tail VSS sg13_hv_nmos w=4u l=1u
xi2 di2 VOUT tail VSS sg13_hv_nmos w=4u l=1u
xx1 on op di1 VSS sg13_hv_nmos w=2u l=0.45u
xx2 op on di2 VSS sg13_hv_nmos w=2u l=0.45u
xy1 on op VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xy2 op on VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xr1 on STROBE VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xr2 op STROBE VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xr3 di1 STROBE VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xr4 di2 STROBE VCTL VCTL sg13_hv_pmos w=1u l=0.4u

* decision latch: on falls when LX is above VOUT, UP = t2 too short
xu1a UP on u1 VSS sg13_hv_nmos w=1u l=0.45u
xu1b u1 upb VSS VSS sg13_hv_nmos w=1u l=0.45u
xu1c UP on VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xu1d UP upb VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xu2a upb op u2 VSS sg13_hv_nmos w=1u l=0.45u
xu2b u2 UP VSS VSS sg13_hv_nmos w=1u l=0.45u
xu2c upb op VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xu2d upb UP VCTL VCTL sg13_hv_pmos w=1u l=0.4u

* done = nand(on, op), two stages after it so UP settles first
xd1a done on d1 VSS sg13_hv_nmos w=1u l=0.45u
xd1b d1 op VSS VSS sg13_hv_nmos w=1u l=0.45u
xd1c done on VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xd1d done op VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xd2n doneb done VSS VSS sg13_hv_nmos w=1u l=0.45u
xd2p doneb done VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xd3n dly doneb VSS VSS sg13_hv_nmos w=1u l=0.45u
xd3p dly doneb VCTL VCTL sg13_hv_pmos w=2u l=0.4u

* READY: the decision in search mode, STROBE itself in hold mode
xn1n enb EN VSS VSS sg13_hv_nmos w=1u l=0.45u
xn1p enb EN VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xh1a ha dly h1 VSS sg13_hv_nmos w=2u l=0.45u
xh1b h1 EN VSS VSS sg13_hv_nmos w=2u l=0.45u
xh1c ha dly VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xh1d ha EN VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xh2a hb STROBE h2 VSS sg13_hv_nmos w=2u l=0.45u
xh2b h2 enb VSS VSS sg13_hv_nmos w=2u l=0.45u
xh2c hb STROBE VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xh2d hb enb VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xh3a READY ha h3 VSS sg13_hv_nmos w=2u l=0.45u
xh3b h3 hb VSS VSS sg13_hv_nmos w=2u l=0.45u
xh3c READY ha VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xh3d READY hb VCTL VCTL sg13_hv_pmos w=2u l=0.4u
* READY = nand(ha, hb) = (dly and EN) or (STROBE and not EN)

* LX edge sense
* LX rests at VIN or near VOUT, so the inverter draws current only while LX crosses mid-rail
xl1n lxb LX VSS VSS sg13_hv_nmos w=1u l=0.45u
xl1p lxb LX VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xl2n LXHI lxb VSS VSS sg13_hv_nmos w=1u l=0.45u
xl2p LXHI lxb VCTL VCTL sg13_hv_pmos w=2u l=0.4u

* wire load estimate
cw1 ten VSS 1f
cw3 on VSS 3f
cw4 op VSS 3f
cw5 di1 VSS 1f
cw6 di2 VSS 1f
cw7 tail VSS 1f
cw8 upb VSS 2f
cw9 done VSS 2f
cw10 doneb VSS 2f
cw11 dly VSS 2f
cw12 enb VSS 2f
cw13 ha VSS 2f
cw14 hb VSS 2f
cw15 lxb VSS 2f
.ends mb_zcscmp
