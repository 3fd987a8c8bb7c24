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

* P0OFF sense, VCTL domain
* Trips below VCTL/2, as P0 turns off, so STROBE follows the turn-off closely and also works
* from cold while VMAX is only VOUT.
xs1n s1 G VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xs1p s1 G VCTL VCTL sg13_hv_pmos w=1u l=0.4u ng=1
xs2n P0OFF s1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xs2p P0OFF s1 VCTL VCTL sg13_hv_pmos w=2u l=0.4u ng=1

* wire load estimate
cw1 a1b VSS 5f
cw2 A1 VSS 50f
cw3 G VSS 200f
cw4 x VSS 50f
cw5 s1 VSS 2f
cw6 VMAX VSS 50f
.ends mb_highside
