* mb_t1gen: trimmed t1 delay, ratiometric to VCTL
.subckt mb_t1gen GO DONE T1_0 T1_1 T1_2 T1_3 VCTL VSS

* trim bit inverters
xti2n TB2 T1_2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xti2p TB2 T1_2 VCTL VCTL sg13_hv_pmos w=0.5u l=0.45u
xti3n TB3 T1_3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xti3p TB3 T1_3 VCTL VCTL sg13_hv_pmos w=0.5u l=0.45u

* GO input buffer
xgi1n GOB GO VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xgi1p GOB GO VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xgi2n GOI GOB VSS VSS sg13_hv_nmos w=1u l=0.45u
xgi2p GOI GOB VCTL VCTL sg13_hv_pmos w=2u l=0.45u

* arming latch, set once the comparator has settled below the threshold
xt2n TRIP2B TRIP2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xt2p TRIP2B TRIP2 VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xt1an T1A TRIP1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xt1ap T1A TRIP1 VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xt1sn T1S T1A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xt1sp T1S T1A VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xa1n1 ARMB GOI a1 VSS sg13_hv_nmos w=1u l=0.45u
xa1n2 a1 T1S a2 VSS sg13_hv_nmos w=1u l=0.45u
xa1n3 a2 TRIP2B VSS VSS sg13_hv_nmos w=1u l=0.45u
xa1n4 a1 ARM VSS VSS sg13_hv_nmos w=1u l=0.45u
xa1p1 ARMB GOI VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xa1p2 ARMB ARM a1p VCTL sg13_hv_pmos w=1u l=0.45u
xa1p3 a1p T1S VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xa1p4 a1p TRIP2B VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xarn ARM ARMB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xarp ARM ARMB VCTL VCTL sg13_hv_pmos w=1u l=0.45u

* run latch, DONE = GO and ((TRIP2 and ARM) or DONE)
* TRIP2 arrives last, so its device sits next to DONEB. The stack and the output stage are
* wide because hv gates at 0.8 V and 0 C are three times slower than at 0.9 V and 27 C.
xl1n1 DONEB TRIP2 l2 VSS sg13_hv_nmos w=2u l=0.45u
xl1n2 l2 ARM l1 VSS sg13_hv_nmos w=2u l=0.45u
xl1n3 l1 GOI VSS VSS sg13_hv_nmos w=2u l=0.45u
xl1n4 DONEB DONE l1 VSS sg13_hv_nmos w=1u l=0.45u
xl1p1 DONEB GOI VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xl1p2 DONEB DONE l1p VCTL sg13_hv_pmos w=1u l=0.45u
xl1p3 l1p TRIP2 VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xl1p4 l1p ARM VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xdon DONE DONEB VSS VSS sg13_hv_nmos w=3u l=0.45u
xdop DONE DONEB VCTL VCTL sg13_hv_pmos w=6u l=0.45u

* enable, taken from DONE so that the comparator is reset only after the latch has closed
* GO drives the NAND itself, one gate from GO to the header, to keep the start delay short
xdbn DB2 DONE VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xdbp DB2 DONE VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xl3n1 ENB GO l3 VSS sg13_hv_nmos w=4u l=0.45u
xl3n2 l3 DB2 VSS VSS sg13_hv_nmos w=4u l=0.45u
xl3p1 ENB GO VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xl3p2 ENB DB2 VCTL VCTL sg13_hv_pmos w=1u l=0.45u

* header, 20 um so that VR stays within 6 mV of VCTL at ss, 0 C and 0.8 V
xhead VR ENB VCTL VCTL sg13_hv_pmos w=20u l=0.45u ng=4

* ramp resistor, rppd with a rhigh share that cancels its temperature coefficient
* rhigh is about 7% of every trim level (-2300 ppm/K against +170 ppm/K for rppd), so each
* segment that a trim bit removes carries its own share. The short top segment is rppd only.
xre VR r1 VSS rppd w=0.5u l=73.80u
xrah r1 ra VSS rhigh w=0.5u l=3.84u
xra ra r2 VSS rppd w=0.5u l=224.02u
xrbh r2 rb VSS rhigh w=0.5u l=6.51u
xrb rb r3 VSS rppd w=0.5u l=505.35u
xrmh r3 rm VSS rhigh w=0.5u l=25.34u
xrm1 rm rn VSS rppd w=0.5u l=983.45u
xrm2 rn RAMP VSS rppd w=0.5u l=983.45u
* lv switches, about 2 kohm at ss, 0 C and 0.8 V, where an hv pmos of the same width has 22 kohm
* Their wells and gate drivers are on VR, and their gates are held low while the header is off.
* A gate at VCTL over a channel at 0 V leaked about 20 pA through the thin oxide (tt, 27 C).
xti0n TB0 T1_0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xti0p TB0 T1_0 VR VR sg13_hv_pmos w=0.5u l=0.45u
xti0r TB0 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xti1n TB1 T1_1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xti1p TB1 T1_1 VR VR sg13_hv_pmos w=0.5u l=0.45u
xti1r TB1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsw0 VR TB0 r1 VR sg13_lv_pmos w=5u l=0.25u
xsw1 VR TB1 r1 VR sg13_lv_pmos w=5u l=0.25u
xswa r1 TB0 r2 VR sg13_lv_pmos w=5u l=0.25u
xswb r2 TB1 r3 VR sg13_lv_pmos w=5u l=0.25u

* ramp capacitors
xcm RAMP VSS cap_cmim w=24.23u l=24.23u
xcx RAMP bx cap_cmim w=20.55u l=20.55u
xcy RAMP by cap_cmim w=33.17u l=33.17u
xcz RAMP bz cap_cmim w=25.82u l=25.82u
* switch widths hold on-resistance times capacitance near 10 ns at ss, 0 C and 0.8 V
xswx bx TB2 VSS VSS sg13_hv_nmos w=4u l=0.45u
xswy by TB3 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xswz bz ZS VSS VSS sg13_hv_nmos w=6u l=0.45u

* cz is in only for T1_2 = T1_3 = 0, so one switch takes a NOR of the two bits
xzn2 ZS T1_2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xzn3 ZS T1_3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xzp2 zp T1_2 VCTL VCTL sg13_hv_pmos w=1u l=0.45u
xzp3 ZS T1_3 zp VCTL sg13_hv_pmos w=1u l=0.45u

* an unselected capacitor is shorted across, so its bottom plate follows RAMP and never floats
xhx bx T1_2 RAMP VSS sg13_hv_nmos w=0.5u l=0.45u
xhy by T1_3 RAMP VSS sg13_hv_nmos w=0.5u l=0.45u
xhz2 bz T1_2 RAMP VSS sg13_hv_nmos w=0.5u l=0.45u
xhz3 bz T1_3 RAMP VSS sg13_hv_nmos w=0.5u l=0.45u
xrr RAMP ENB VSS VSS sg13_hv_nmos w=1u l=0.45u

* threshold, resistive divider of VR
xrdt VR REF VSS rhigh w=0.5u l=560.01u
xrdb REF VSS VSS rhigh w=0.5u l=961.83u

* comparator, wide input pair for a low VGS and more headroom on the tail resistors
* The short codes add tail current, so the delay stays under 4% of t1 at every code and corner.
xma PA RAMP TAIL VSS sg13_lv_nmos w=2u l=0.5u
xmb PB REF TAIL VSS sg13_lv_nmos w=2u l=0.5u
xrt TAIL VSS VSS rhigh w=0.5u l=405.77u
xrt2 TAIL t2 VSS rhigh w=0.5u l=507.24u
xrt3 TAIL t3 VSS rhigh w=0.5u l=184.38u
xst2 t2 T1_2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xst3 t3 T1_3 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpa PA PA VR VR sg13_lv_pmos w=0.5u l=0.5u
xpb PB PB VR VR sg13_lv_pmos w=0.5u l=0.5u
xpa2 TRIP PA VR VR sg13_lv_pmos w=0.5u l=0.5u m=2
xpb2 NB PB VR VR sg13_lv_pmos w=0.5u l=0.5u
xnb NB NB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xnb2 TRIP NB VSS VSS sg13_lv_nmos w=0.5u l=0.5u m=2
xtr TRIP ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* second stage, its switching point sits at the balance of the first
xpb3 TRIP1 PB VR VR sg13_lv_pmos w=0.5u l=0.5u
xm6 TRIP1 TRIP VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xtr1 TRIP1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* output, held low while the header is off so that it never fights the reset
* The enable device is hv, because an lv gate at VCTL over a well at 0 V leaks through its oxide.
xi2n TRIP2 TRIP1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xi2p TRIP2 TRIP1 i2 VR sg13_lv_pmos w=2u l=0.13u
xi2e i2 ENB VR VR sg13_hv_pmos w=4u l=0.45u
xtr2 TRIP2 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* wire load estimate
cw1 GO VSS 1.5f
cw2 GOB VSS 1.2f
cw3 GOI VSS 3f
cw4 DONE VSS 1.5f
cw5 DB2 VSS 1.2f
cw6 l3 VSS 1f
cw7 T1A VSS 1.2f
cw8 TRIP2B VSS 1.2f
cw9 T1S VSS 1.2f
cw10 RAMP VSS 3f
cw11 REF VSS 2f
cw12 TRIP VSS 1.5f
cw13 PA VSS 1.5f
cw14 PB VSS 1.5f
cw15 NB VSS 1.5f
cw16 TAIL VSS 1.5f
cw17 VR VSS 5f
cw18 ENB VSS 3f
cw19 DONEB VSS 2f
cw20 l1 VSS 1f
cw21 l1p VSS 1f
cw22 ARMB VSS 1.2f
cw23 a1 VSS 1f
cw24 a2 VSS 1f
cw25 a1p VSS 1f
cw26 l2 VSS 1f
cw27 ARM VSS 1.5f
cw28 TRIP1 VSS 1f
cw29 TRIP2 VSS 1.5f
cw30 i2 VSS 0.5f
cw31 ZS VSS 1f
cw32 zp VSS 0.5f
cw33 TB0 VSS 1f
cw34 TB1 VSS 1f
.ends mb_t1gen
