* mb_lowside: N0, its driver and the LX damper
.subckt mb_lowside LX VIN PH1 DAMP VCTL VSS

* N0
* hv rather than lv: ron x ioff at VDS = 40 mV, ff, 60 C is about 100 times lower (n0_leak table)
* 6 x 1000 um x 0.5 um: about 2 ohm at VGS = 0.9 V (7% at the main point), 4 nA at ff 60 C
xn0 LX G0 VSS VSS sg13_hv_nmos w=1000u l=0.5u ng=100 m=6

* gate driver, taper of about 5
* N0's gate takes about 8 pF, so the last stage pulls down hard to keep turn-off near 1 ns
xd1n d1 PH1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xd1p d1 PH1 VCTL VCTL sg13_hv_pmos w=3u l=0.4u ng=1
xd2n d2 d1 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
xd2p d2 d1 VCTL VCTL sg13_hv_pmos w=15u l=0.4u ng=3
xd3n d3 d2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4
xd3p d3 d2 VCTL VCTL sg13_hv_pmos w=60u l=0.4u ng=6
xd4n G0 d3 VSS VSS sg13_hv_nmos w=240u l=0.45u ng=24
xd4p G0 d3 VCTL VCTL sg13_hv_pmos w=240u l=0.4u ng=24

* damper, about 450 ohm from LX to VIN
* sqrt(L/C_LX) is about 2 kohm for 47 uH and 12 pF; a quarter of it damps the ring twice over,
* so LX settles towards VIN without swinging below VSS after a body-diode turn-off
xdn LX DAMP dm VSS sg13_hv_nmos w=80u l=0.45u ng=8
xdr dm VIN VSS rhigh w=8u l=2.2u

* wire load estimate
cw1 d1 VSS 2f
cw2 d2 VSS 5f
cw3 d3 VSS 20f
cw4 G0 VSS 200f
cw5 dm VSS 5f
.ends mb_lowside
