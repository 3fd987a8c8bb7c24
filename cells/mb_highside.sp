* mb_highside: P0, its VMAX driver, the supply selector and the P0OFF sense
.subckt mb_highside LX VOUT PH2H VPUMP VMAX P0OFF VCTL VSS

* P0, n-well at VOUT
* 3 x 1000 um x 0.4 um: about 11 ohm at VGS = -0.9 V, 6 pC of gate charge for a 1.8 V swing
xp0 LX G VOUT VOUT sg13_hv_pmos w=1000u l=0.4u ng=100 m=3

* VMAX = max(VPUMP, VOUT), wells on VMAX
* VOUT feeds VMAX at cold start, so P0's gate never sits below its source while VPUMP is down
xsa VMAX VOUT VPUMP VMAX sg13_hv_pmos w=40u l=0.4u ng=4
xsb VMAX VPUMP VOUT VMAX sg13_hv_pmos w=40u l=0.4u ng=4
* local store for the turn-off charge: 32 pF against P0's 3 pC keeps the gate within 0.1 V of VMAX
xcm VMAX VSS cap_cmim w=60u l=60u m=6

* arm buffer, VMAX domain
xa1n a1b PH2H VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xa1p a1b PH2H VMAX VMAX sg13_hv_pmos w=4u l=0.4u ng=1
xa2n A1 a1b VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4
xa2p A1 a1b VMAX VMAX sg13_hv_pmos w=20u l=0.4u ng=2

* output stage
* The pull-down runs through a device whose gate is LX, so P0 turns on only once N0 is off and LX is
* rising. PH2H can then arm the driver early and the shifter's delay stays out of the dead time.
* The pull-up turns P0 off within about 1 ns once VMAX is up, and within a few ns on the
* lower VMAX of the first cycles from cold, which STROBE's timing depends on.
xpu G A1 VMAX VMAX sg13_hv_pmos w=200u l=0.4u ng=20
xpd1 G A1 x VSS sg13_hv_nmos w=120u l=0.45u ng=12
xpd2 x LX VSS VSS sg13_hv_nmos w=240u l=0.45u ng=24
* keeper: holds P0 off while armed and LX stays low (no input), a few uA only during t2
xkeep G VSS VMAX VMAX sg13_hv_pmos w=0.5u l=10u

* gate charge cancel, VMAX domain
* As P0's gate rises it puts 0.5 to 1 pC onto LX through its gate-drain capacitance, and the
* comparator would read that step as current. kick falls by VMAX at the same time, so the MIM takes
* about the same charge back out of LX. The MIM (0.39 pF) is sized on the extracted block, whose P0
* couples only 50 to 65% of the schematic's charge, and leaves a step within 25 mV at every corner.
* n: as wide as p, because kick's fall sets P0OFF's delay
* p: turn-on edge only, while LX is still rising
xkn kick G VSS VSS sg13_hv_nmos w=8u l=0.45u ng=1
xkp kick G VMAX VMAX sg13_hv_pmos w=8u l=0.4u ng=1
xck kick LX cap_cmim w=16.1u l=16.1u

* P0OFF sense, VCTL domain
* We take it from kick, not from G, so STROBE never comes before the cancelling edge. It trips
* only after most of kick's fall, and works from cold while VMAX is only VOUT.
* p: wide for the rising edge at ss_cold, where VCTL is barely above its threshold
xsn P0OFF kick VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xsp P0OFF kick VCTL VCTL sg13_hv_pmos w=4u l=0.4u ng=1

* wire load estimate
cw1 a1b VSS 5f
cw2 A1 VSS 50f
cw3 G VSS 200f
cw4 x VSS 50f
cw5 kick VSS 20f
cw6 VMAX VSS 50f
.ends mb_highside
