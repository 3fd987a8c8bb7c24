* mb_header: search logic supply, its reset, latch enable and power-on reset
.subckt mb_header SEARCH CLK VCTL VDDL RSTN LEN PORN VSS

* unit hv gates: n 0.5u/0.45u, p 1u/0.4u, static CMOS, leakage only

* power-on reset
* About 100 us of RC (10 Mohm, 10 pF), so PORN stays low through a 100 us VCTL ramp at ff_hot
* (tau 62 us) and the latches see it released only near full VCTL. Nothing flows once PC
* reaches VCTL.
xr1 VCTL PR1 VSS rhigh w=0.5u l=310u
xr2 PR1 PR2 VSS rhigh w=0.5u l=310u
xr3 PR2 PR3 VSS rhigh w=0.5u l=310u
xr4 PR3 PR4 VSS rhigh w=0.5u l=310u
xr5 PR4 PR5 VSS rhigh w=0.5u l=310u
xr6 PR5 PR6 VSS rhigh w=0.5u l=310u
xr7 PR6 PR7 VSS rhigh w=0.5u l=310u
xr8 PR7 PR8 VSS rhigh w=0.5u l=310u
xr9 PR8 PR9 VSS rhigh w=0.5u l=310u
xr10 PR9 PC VSS rhigh w=0.5u l=310u
xcpor PC VSS cap_cmim w=82u l=82u

* Schmitt trigger on the slow RC node, PORB high during reset
xst1 SPU PC VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xst2 PORB PC SPU VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xst3 PORB PC SND VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xst4 SND PC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xst5 SPU PORB VSS VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xst6 SND PORB VCTL VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* PORN drives seven latches and the synchroniser
xpo1 PORN PORB VCTL VCTL sg13_hv_pmos w=2u l=0.4u ng=1
xpo2 PORN PORB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* SEARCH synchroniser
* Master and slave of a falling-edge flip-flop whose D is 0, both set by SEARCH and
* cleared by PORN. SYNC rises with SEARCH and falls at the first falling CLK edge after
* SEARCH has fallen. The term SYNC.MASTER keeps the slave free of a glitch while CLK and
* CLKB cross.
xck1 CLKB CLK VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xck2 CLKB CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* MASTERB = not(PORN and (SEARCH or MASTER and CLKB))
xmn1 MASTERB PORN MN1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xmn2 MN1 SEARCH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xmn3 MN1 MASTER MN2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xmn4 MN2 CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xmp1 MASTERB PORN VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xmp2 MP1 SEARCH VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xmp3 MASTERB MASTER MP1 VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xmp4 MASTERB CLKB MP1 VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xmi1 MASTER MASTERB VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xmi2 MASTER MASTERB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* SYNCB = not(PORN and (SEARCH or CLKB and MASTER or SYNC and (CLK or MASTER)))
xsn1 SYNCB PORN SN1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsn2 SN1 SEARCH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsn3 SN1 CLKB SN2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsn4 SN2 MASTER VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsn5 SN1 SYNC SN3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsn6 SN3 CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsn7 SN3 MASTER VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsp1 SYNCB PORN VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xsp2 SP1 SEARCH VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xsp3 SP2 CLKB SP1 VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xsp4 SP2 MASTER SP1 VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xsp5 SYNCB SYNC SP2 VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xsp6 SP3 CLK SP2 VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xsp7 SYNCB MASTER SP3 VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xsi1 SYNC SYNCB VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xsi2 SYNC SYNCB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* LEN = SYNC and RSTN
xln1 LENB SYNC LN1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xln2 LN1 RSTN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xlp1 LENB SYNC VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xlp2 LENB RSTN VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
* LEN also enables the comparator across the top level
xli1 LEN LENB VCTL VCTL sg13_hv_pmos w=2u l=0.4u ng=1
xli2 LEN LENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* header gate, OFF = not(SYNC or LEN), so the header turns off only after LEN has fallen
xon1 OFF SYNC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xon2 OFF LEN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xop1 OP1 SYNC VCTL VCTL sg13_hv_pmos w=2u l=0.4u ng=1
xop2 OFF LEN OP1 VCTL sg13_hv_pmos w=2u l=0.4u ng=1

* header and VDDL
* 40 um keeps VDDL within 50 mV of VCTL at ss_cold together with the 8 pF that supplies
* the charge of a READY edge (about 0.3 pC). Off, it leaks about 3 pA at typical.
xhead VDDL OFF VCTL VCTL sg13_hv_pmos w=40u l=0.4u ng=4
xcdec VDDL VSS cap_cmim w=73u l=73u
* Weak pull-down, so VDDL and the D outputs fall over some 20 us, long after the latches
* have closed, and the gated logic then sits at 0 V instead of drifting.
xpd VDDL OFF VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1

* RSTN once VDDL is up
* The long n device puts the trip point high, so RSTN rises only near full VDDL.
xrp1 RSTNB VDDL VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xrn1 RSTNB VDDL VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1
xrp2 RSTN RSTNB VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xrn2 RSTN RSTNB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* power-up state
* Small capacitors to the rails pull the reset and synchroniser nodes towards their reset
* state while VCTL is still below the hv thresholds, where the gates themselves cannot.
xcu1 PORB VCTL cap_cmim w=4u l=4u
xcu2 MASTERB VCTL cap_cmim w=4u l=4u
xcu3 SYNCB VCTL cap_cmim w=4u l=4u
xcd1 PORN VSS cap_cmim w=4u l=4u
xcd2 MASTER VSS cap_cmim w=4u l=4u
xcd3 SYNC VSS cap_cmim w=4u l=4u

* wire load estimate
cw1 PC VSS 1.4f
cw2 PORB VSS 1.6f
cw3 SPU VSS 1f
cw4 SND VSS 1f
cw5 CLKB VSS 1.6f
cw6 MASTERB VSS 1.2f
cw7 MASTER VSS 2.2f
cw8 MN1 VSS 1f
cw9 MN2 VSS 1f
cw10 MP1 VSS 1f
cw11 SYNCB VSS 1.2f
cw12 SYNC VSS 2f
cw13 SN1 VSS 1f
cw14 SN2 VSS 1f
cw15 SN3 VSS 1f
cw16 SP1 VSS 1f
cw17 SP2 VSS 1f
cw18 SP3 VSS 1f
cw19 LENB VSS 1.2f
cw20 LN1 VSS 1f
cw21 OFF VSS 3f
cw22 OP1 VSS 1f
cw23 RSTNB VSS 1.2f
cw24 PR1 VSS 1f
cw25 PR2 VSS 1f
cw26 PR3 VSS 1f
cw27 PR4 VSS 1f
cw28 PR5 VSS 1f
cw29 PR6 VSS 1f
cw30 PR7 VSS 1f
cw31 PR8 VSS 1f
cw32 PR9 VSS 1f

.ends mb_header
