* mb_header: search logic supply, its reset, latch enable and power-on reset
.subckt mb_header SEARCH READY VCTL VDDL RSTN LEN PORN VSS

* unit hv gates: n 0.5u/0.45u, p 1u/0.4u, static CMOS, leakage only

* power-on reset
* A VCTL level detector that runs in weak inversion at picoamperes. The pull-down on PSENSE
* grows as e^(VCTL/2nVt) and the mirrored pull-up as e^(VCTL/4nVt), so the trip is a fixed
* multiple of n kT/q (about 0.67 V at typical) and not a threshold voltage. PSENSE high is
* the reset state, which is where the p devices leave it once both currents have faded.

* divider
* Each diode sits in its own well, so the four drops are equal. The top device limits the
* chain to about 0.7 pA at typical and clamps the taps above about 0.85 V.
xpt PTOP VCTL VCTL VCTL sg13_hv_pmos w=70u l=1u ng=7
xdv1 PTOP PDIV3 PDIV3 PTOP sg13_hv_pmos w=1u l=2u ng=1
xdv2 PDIV3 PDIV2 PDIV2 PDIV3 sg13_hv_pmos w=1u l=2u ng=1
xdv3 PDIV2 PDIV1 PDIV1 PDIV2 sg13_hv_pmos w=1u l=2u ng=1
xdv4 PDIV1 VSS VSS PDIV1 sg13_hv_pmos w=1u l=2u ng=1

* capacitive divider
* The diodes take milliseconds to settle, so equal capacitors hold the tap ratios while VCTL
* moves. 100 fF is large against the wells and gates on each tap, and 1 pF from VCTL keeps
* PTOP within a few percent of it.
xct PTOP VCTL cap_cmim w=26u l=26u
xcl3 PTOP PDIV3 cap_cmim w=8.2u l=8.2u
xcl2 PDIV3 PDIV2 cap_cmim w=8.2u l=8.2u
xcl1 PDIV2 PDIV1 cap_cmim w=8.2u l=8.2u
xcl0 PDIV1 VSS cap_cmim w=8.2u l=8.2u

* comparator
xpr PMIRROR PDIV1 VSS VSS sg13_hv_nmos w=4u l=1u ng=1
xpm1 PMIRROR PMIRROR VCTL VCTL sg13_hv_pmos w=1u l=1u ng=1
xpm2 PSENSE PMIRROR VCTL VCTL sg13_hv_pmos w=2u l=1u ng=1
* trip: one e-fold of this W/L moves it by 4 nVt, about 0.15 V
xps1 PSENSE PDIV2 VSS VSS sg13_hv_nmos w=0.3u l=8.5u ng=1
* Leakage pulls PSENSE up when a brown-out has taken both comparator currents away. It is
* about a quarter of the mirrored current at the trip, at every corner.
xpl PSENSE VCTL VCTL VCTL sg13_hv_pmos w=6u l=0.4u ng=1

* hysteresis, about 80 mV
* The switch is on the drain side, so PHYST sits at VSS while it is open and PDIV2 sees no
* charge step when PORN rises.
xps2 PHYST PDIV2 VSS VSS sg13_hv_nmos w=0.3u l=10.5u ng=1
xprs PSENSE PORN PHYST VSS sg13_hv_nmos w=0.3u l=1u ng=1

* output
* PSENSE moves at picoamperes, so the long p device limits the crossing current
xpi1 PREL PSENSE VCTL VCTL sg13_hv_pmos w=0.3u l=4u ng=1
xpi2 PREL PSENSE VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
* long devices soften PORB's edge, which ngspice follows more readily
xpi3 PORB PREL VCTL VCTL sg13_hv_pmos w=0.5u l=2u ng=1
xpi4 PORB PREL VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1
* PORN drives the latches and the LEN gate
xpo1 PORN PORB VCTL VCTL sg13_hv_pmos w=2u l=0.4u ng=1
xpo2 PORN PORB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* latch enable
* LEN = PORN and RSTN and (SEARCH or LEN and READY). LEN falls with SEARCH, but a READY pulse
* that has already begun holds it until READY falls, so the latches take the decision that
* pulse started and none after it, whatever the clock phase. Both terms are on together
* while SEARCH falls during READY, so LEN does not glitch there.
xln1 LENB PORN LN1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xln2 LN1 RSTN LN2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xln3 LN2 SEARCH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xln4 LN2 LEN LN3 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xln5 LN3 READY VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xlp1 LENB PORN VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xlp2 LENB RSTN VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xlp3 LENB SEARCH LP1 VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xlp4 LP1 LEN VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xlp5 LP1 READY VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
* LEN also enables the comparator across the top level
xli1 LEN LENB VCTL VCTL sg13_hv_pmos w=2u l=0.4u ng=1
xli2 LEN LENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* header gate, OFF = not(SEARCH or LEN), so the header turns off only after LEN has fallen
xon1 OFF SEARCH VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xon2 OFF LEN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xop1 OP1 SEARCH VCTL VCTL sg13_hv_pmos w=2u l=0.4u ng=1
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
* Small capacitors to the rails pull the reset nodes and LEN, which holds itself through
* READY, towards their reset state while VCTL is still below the hv thresholds, where the
* gates themselves cannot.
xcu1 PORB VCTL cap_cmim w=4u l=4u
xcu2 LENB VCTL cap_cmim w=4u l=4u
xcd1 PORN VSS cap_cmim w=4u l=4u
xcd2 LEN VSS cap_cmim w=4u l=4u

* wire load estimate
cw1 PTOP VSS 2f
cw2 PDIV3 VSS 1f
cw3 PDIV2 VSS 1.4f
cw4 PDIV1 VSS 1.4f
cw5 PMIRROR VSS 1.2f
cw6 PSENSE VSS 1.6f
cw7 PHYST VSS 1f
cw8 PREL VSS 1.2f
cw9 PORB VSS 1.6f
cw10 LENB VSS 1.2f
cw11 LN1 VSS 1f
cw12 LN2 VSS 1f
cw13 LN3 VSS 1f
cw14 LP1 VSS 1f
cw15 OFF VSS 3f
cw16 OP1 VSS 1f
cw17 RSTNB VSS 1.2f

.ends mb_header
