* mb_seq: one switching sequence per rising clock edge
.subckt mb_seq CLK T1DONE T2DONE LXHI P0OFF READY PH1 PH2 T1GO T2GO STROBE DAMP VCTL VSS

* unit hv gates: n 1u/0.45u, p 2u/0.4u, static CMOS, no bias current

* clock edge pulse, about 20 ns
xc1n ckb CLK VSS VSS sg13_hv_nmos w=1u l=0.45u
xc1p ckb CLK VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xrp ckb ckr VSS rhigh w=0.5u l=34u
xcp ckr VSS cap_cmim w=11u l=11u
xc2n ckr1 ckr VSS VSS sg13_hv_nmos w=1u l=0.45u
xc2p ckr1 ckr VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xc3n ckd ckr1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xc3p ckd ckr1 VCTL VCTL sg13_hv_pmos w=2u l=0.4u
* pulse = CLK and delayed not CLK
xg1n pb CLK g1 VSS sg13_hv_nmos w=2u l=0.45u
xg1m g1 ckd VSS VSS sg13_hv_nmos w=2u l=0.45u
xg1p pb CLK VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xg1q pb ckd VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xg2n pulse pb VSS VSS sg13_hv_nmos w=1u l=0.45u
xg2p pulse pb VCTL VCTL sg13_hv_pmos w=2u l=0.4u

* cycle latch, set by the edge, cleared by READY or by CLK low
* CLK low also ends a sequence that never saw LX rise, so no state outlives its half period
* cyc = nor(READY, ckb, cycb), cycb = nor(pulse, cyc)
xl1a cyc READY VSS VSS sg13_hv_nmos w=1u l=0.45u
xl1b cyc cycb VSS VSS sg13_hv_nmos w=1u l=0.45u
xl1e cyc ckb VSS VSS sg13_hv_nmos w=1u l=0.45u
xl1c l1 READY VCTL VCTL sg13_hv_pmos w=6u l=0.4u
xl1f l3 ckb l1 VCTL sg13_hv_pmos w=6u l=0.4u
xl1d cyc cycb l3 VCTL sg13_hv_pmos w=6u l=0.4u
xl2a cycb pulse VSS VSS sg13_hv_nmos w=1u l=0.45u
xl2b cycb cyc VSS VSS sg13_hv_nmos w=1u l=0.45u
xl2c l2 pulse VCTL VCTL sg13_hv_pmos w=4u l=0.4u
xl2d cycb cyc l2 VCTL sg13_hv_pmos w=4u l=0.4u

* damper off for the whole sequence
xdm1n dmb cycb VSS VSS sg13_hv_nmos w=1u l=0.45u
xdm1p dmb cycb VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xdm2n DAMP dmb VSS VSS sg13_hv_nmos w=2u l=0.45u
xdm2p DAMP dmb VCTL VCTL sg13_hv_pmos w=4u l=0.4u

* 100 ns from the edge to N0 on, so the damper is open first
* RC of 400 kohm and 0.2 pF, rising edge only: start = cyc and delayed cyc
xrd cyc cyr VSS rhigh w=0.5u l=135u
xcd cyr VSS cap_cmim w=11u l=11u
xd1n cyr1 cyr VSS VSS sg13_hv_nmos w=1u l=0.45u
xd1p cyr1 cyr VCTL VCTL sg13_hv_pmos w=2u l=0.4u
* startb = nor(cycb, cyr1) inverted: start = nor(cycb, cyr1)
xs1a start cycb VSS VSS sg13_hv_nmos w=1u l=0.45u
xs1b start cyr1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xs1c s1 cycb VCTL VCTL sg13_hv_pmos w=4u l=0.4u
xs1d start cyr1 s1 VCTL sg13_hv_pmos w=4u l=0.4u
xs2n startb start VSS VSS sg13_hv_nmos w=1u l=0.45u
xs2p startb start VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xs3n T1GO startb VSS VSS sg13_hv_nmos w=1u l=0.45u
xs3p T1GO startb VCTL VCTL sg13_hv_pmos w=2u l=0.4u

* PH1 = nor(startb, T1DONE)
xp1a PH1 startb VSS VSS sg13_hv_nmos w=2u l=0.45u
xp1b PH1 T1DONE VSS VSS sg13_hv_nmos w=2u l=0.45u
xp1c p1 startb VCTL VCTL sg13_hv_pmos w=6u l=0.4u
xp1d PH1 T1DONE p1 VCTL sg13_hv_pmos w=6u l=0.4u

* PH2 = nor(startb, T2DONE)
* PH2 arms P0's driver for all of t1 and t2. The driver's pull-down waits for LX itself, so the
* two switches still never conduct together.
xp2a PH2 startb VSS VSS sg13_hv_nmos w=1u l=0.45u
xp2b PH2 T2DONE VSS VSS sg13_hv_nmos w=1u l=0.45u
xp2c p2 startb VCTL VCTL sg13_hv_pmos w=4u l=0.4u
xp2d PH2 T2DONE p2 VCTL sg13_hv_pmos w=4u l=0.4u

* t2 starts once LX has risen after t1
* setb = nand(T1DONE, LXHI), set = not setb
xt1a setb T1DONE t1 VSS sg13_hv_nmos w=2u l=0.45u
xt1b t1 LXHI VSS VSS sg13_hv_nmos w=2u l=0.45u
xt1c setb T1DONE VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xt1d setb LXHI VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xt2n set setb VSS VSS sg13_hv_nmos w=1u l=0.45u
xt2p set setb VCTL VCTL sg13_hv_pmos w=2u l=0.4u
* T2GO = nor(startb, t2b), t2b = nor(set, T2GO)
xq1a T2GO startb VSS VSS sg13_hv_nmos w=1u l=0.45u
xq1b T2GO t2b VSS VSS sg13_hv_nmos w=1u l=0.45u
xq1c q1 startb VCTL VCTL sg13_hv_pmos w=4u l=0.4u
xq1d T2GO t2b q1 VCTL sg13_hv_pmos w=4u l=0.4u
xq2a t2b set VSS VSS sg13_hv_nmos w=1u l=0.45u
xq2b t2b T2GO VSS VSS sg13_hv_nmos w=1u l=0.45u
xq2c q2 set VCTL VCTL sg13_hv_pmos w=4u l=0.4u
xq2d t2b T2GO q2 VCTL sg13_hv_pmos w=4u l=0.4u

* STROBE from P0's real turn-off, two gates after P0OFF
* With 0.3 mA left at turn-off the body diode ends the current within about 10 ns and LX falls
* back through VOUT, so every ns between P0's turn-off and the comparator's sample reads a short
* t2 as a long one. STROBE clocks the comparator directly and drives its tail.
xk1a stb T2DONE k1 VSS sg13_hv_nmos w=2u l=0.45u
xk1b k1 P0OFF VSS VSS sg13_hv_nmos w=2u l=0.45u
xk1c stb T2DONE VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xk1d stb P0OFF VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xk4n STROBE stb VSS VSS sg13_hv_nmos w=4u l=0.45u
xk4p STROBE stb VCTL VCTL sg13_hv_pmos w=8u l=0.4u

* wire load estimate
cw1 ckb VSS 2f
cw2 ckr1 VSS 2f
cw3 ckd VSS 2f
cw4 pb VSS 2f
cw5 pulse VSS 3f
cw6 cyc VSS 4f
cw7 cycb VSS 4f
cw8 dmb VSS 2f
cw9 cyr1 VSS 2f
cw10 start VSS 2f
cw11 startb VSS 5f
cw12 setb VSS 2f
cw13 set VSS 2f
cw14 t2b VSS 2f
cw15 stb VSS 2f
.ends mb_seq
