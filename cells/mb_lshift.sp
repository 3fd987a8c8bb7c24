* mb_lshift: VCTL to VMAX level shifter
.subckt mb_lshift IN OUT VCTL VMAX VSS

* input inverter, VCTL domain
xin inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xip inb IN VCTL VCTL sg13_hv_pmos w=2u l=0.4u ng=1

* cross-coupled stage
* long, narrow loads so 0.8 V on the pull-downs wins against 2 VCTL on the loads at ss and 0 C
xm1 na IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xm2 nb inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
xm3 na nb VMAX VMAX sg13_hv_pmos w=0.5u l=2u ng=1
xm4 nb na VMAX VMAX sg13_hv_pmos w=0.5u l=2u ng=1

* output from nb, which falls through the strong pull-down when IN falls, so P0's turn-off
* is not held up by the weak loads; low while VMAX is down or IN is low
xob nbb nb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xobp nbb nb VMAX VMAX sg13_hv_pmos w=2u l=0.4u ng=1
xon OUT nbb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
xop OUT nbb VMAX VMAX sg13_hv_pmos w=4u l=0.4u ng=1

* wire load estimate
cw1 inb VSS 2f
cw2 na VSS 2f
cw3 nb VSS 2f
cw4 OUT VSS 5f
cw5 nbb VSS 2f
.ends mb_lshift
