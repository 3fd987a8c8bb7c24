* mb_latch6: t2 code latches, transparent while LEN is high, code 0 while PORN is low
.subckt mb_latch6 D_0 D_1 D_2 D_3 D_4 D_5 LEN PORN C_0 C_1 C_2 C_3 C_4 C_5 VCTL VSS

* Minimum hv devices throughout: the code moves at most once a cycle, and the six bits
* leak about 1 pA at typical. Outputs have a 0.9 um p device for 20 fF of t2gen gate.
* D from the gated VDDL domain reaches only the outer gates of the clocked input stage, so
* while EN is low a floating or falling D neither reaches LATB nor draws current.

* enable, EN = LEN and PORN
xpen1 ENB LEN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpen2 ENB PORN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xnen1 ENB LEN ENS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnen2 ENS PORN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpen3 EN ENB VCTL VCTL sg13_hv_pmos w=0.6u l=0.4u ng=1
xnen3 EN ENB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* bit 0
xpi0a IUP_0 D_0 VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpi0b LATB_0 ENB IUP_0 VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xni0b LATB_0 EN IDN_0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xni0a IDN_0 D_0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpo0 C_0 LATB_0 VCTL VCTL sg13_hv_pmos w=0.9u l=0.4u ng=1
xno0 C_0 LATB_0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpf0a FUP_0 EN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpf0b LATB_0 C_0 FUP_0 VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpr0 LATB_0 PORN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xnf0a LATB_0 ENB FDN_0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnf0b FDN_0 C_0 FRS_0 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnf0c FRS_0 PORN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* bit 1
xpi1a IUP_1 D_1 VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpi1b LATB_1 ENB IUP_1 VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xni1b LATB_1 EN IDN_1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xni1a IDN_1 D_1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpo1 C_1 LATB_1 VCTL VCTL sg13_hv_pmos w=0.9u l=0.4u ng=1
xno1 C_1 LATB_1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpf1a FUP_1 EN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpf1b LATB_1 C_1 FUP_1 VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpr1 LATB_1 PORN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xnf1a LATB_1 ENB FDN_1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnf1b FDN_1 C_1 FRS_1 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnf1c FRS_1 PORN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* bit 2
xpi2a IUP_2 D_2 VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpi2b LATB_2 ENB IUP_2 VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xni2b LATB_2 EN IDN_2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xni2a IDN_2 D_2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpo2 C_2 LATB_2 VCTL VCTL sg13_hv_pmos w=0.9u l=0.4u ng=1
xno2 C_2 LATB_2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpf2a FUP_2 EN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpf2b LATB_2 C_2 FUP_2 VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpr2 LATB_2 PORN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xnf2a LATB_2 ENB FDN_2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnf2b FDN_2 C_2 FRS_2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnf2c FRS_2 PORN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* bit 3
xpi3a IUP_3 D_3 VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpi3b LATB_3 ENB IUP_3 VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xni3b LATB_3 EN IDN_3 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xni3a IDN_3 D_3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpo3 C_3 LATB_3 VCTL VCTL sg13_hv_pmos w=0.9u l=0.4u ng=1
xno3 C_3 LATB_3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpf3a FUP_3 EN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpf3b LATB_3 C_3 FUP_3 VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpr3 LATB_3 PORN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xnf3a LATB_3 ENB FDN_3 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnf3b FDN_3 C_3 FRS_3 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnf3c FRS_3 PORN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* bit 4
xpi4a IUP_4 D_4 VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpi4b LATB_4 ENB IUP_4 VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xni4b LATB_4 EN IDN_4 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xni4a IDN_4 D_4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpo4 C_4 LATB_4 VCTL VCTL sg13_hv_pmos w=0.9u l=0.4u ng=1
xno4 C_4 LATB_4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpf4a FUP_4 EN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpf4b LATB_4 C_4 FUP_4 VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpr4 LATB_4 PORN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xnf4a LATB_4 ENB FDN_4 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnf4b FDN_4 C_4 FRS_4 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnf4c FRS_4 PORN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* bit 5
xpi5a IUP_5 D_5 VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpi5b LATB_5 ENB IUP_5 VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xni5b LATB_5 EN IDN_5 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xni5a IDN_5 D_5 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpo5 C_5 LATB_5 VCTL VCTL sg13_hv_pmos w=0.9u l=0.4u ng=1
xno5 C_5 LATB_5 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xpf5a FUP_5 EN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpf5b LATB_5 C_5 FUP_5 VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xpr5 LATB_5 PORN VCTL VCTL sg13_hv_pmos w=0.3u l=0.4u ng=1
xnf5a LATB_5 ENB FDN_5 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnf5b FDN_5 C_5 FRS_5 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
xnf5c FRS_5 PORN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1

* power-up state, code 0 before PORN takes hold
xcu0 LATB_0 VCTL cap_cmim w=4u l=4u
xcu1 LATB_1 VCTL cap_cmim w=4u l=4u
xcu2 LATB_2 VCTL cap_cmim w=4u l=4u
xcu3 LATB_3 VCTL cap_cmim w=4u l=4u
xcu4 LATB_4 VCTL cap_cmim w=4u l=4u
xcu5 LATB_5 VCTL cap_cmim w=4u l=4u

* wire load estimate
cwen EN VSS 3.4f
cwenb ENB VSS 3.4f
cwens ENS VSS 1f
cwl0 LATB_0 VSS 1.6f
cwo0 C_0 VSS 2f
cwiup0 IUP_0 VSS 1f
cwidn0 IDN_0 VSS 1f
cwfup0 FUP_0 VSS 1f
cwfdn0 FDN_0 VSS 1f
cwfrs0 FRS_0 VSS 1f
cwl1 LATB_1 VSS 1.6f
cwo1 C_1 VSS 2f
cwiup1 IUP_1 VSS 1f
cwidn1 IDN_1 VSS 1f
cwfup1 FUP_1 VSS 1f
cwfdn1 FDN_1 VSS 1f
cwfrs1 FRS_1 VSS 1f
cwl2 LATB_2 VSS 1.6f
cwo2 C_2 VSS 2f
cwiup2 IUP_2 VSS 1f
cwidn2 IDN_2 VSS 1f
cwfup2 FUP_2 VSS 1f
cwfdn2 FDN_2 VSS 1f
cwfrs2 FRS_2 VSS 1f
cwl3 LATB_3 VSS 1.6f
cwo3 C_3 VSS 2f
cwiup3 IUP_3 VSS 1f
cwidn3 IDN_3 VSS 1f
cwfup3 FUP_3 VSS 1f
cwfdn3 FDN_3 VSS 1f
cwfrs3 FRS_3 VSS 1f
cwl4 LATB_4 VSS 1.6f
cwo4 C_4 VSS 2f
cwiup4 IUP_4 VSS 1f
cwidn4 IDN_4 VSS 1f
cwfup4 FUP_4 VSS 1f
cwfdn4 FDN_4 VSS 1f
cwfrs4 FRS_4 VSS 1f
cwl5 LATB_5 VSS 1.6f
cwo5 C_5 VSS 2f
cwiup5 IUP_5 VSS 1f
cwidn5 IDN_5 VSS 1f
cwfup5 FUP_5 VSS 1f
cwfdn5 FDN_5 VSS 1f
cwfrs5 FRS_5 VSS 1f

.ends mb_latch6
