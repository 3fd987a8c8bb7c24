* mb_t2gen: P0's on-time, ramp current from VOUT
.subckt mb_t2gen GO DONE C_0 C_1 C_2 C_3 C_4 C_5 VOUT VCTL VSS

* GO inverter
xgin gob GO VSS VSS sg13_hv_nmos w=1u l=0.45u
xgip gob GO VCTL VCTL sg13_hv_pmos w=2u l=0.4u

* ramp: VOUT through 500 kohm into the code capacitor, reset while GO is low
* A ramp from VOUT against a fixed device threshold makes t2 scale about as 1/VOUT.
xsw rs gob VOUT VOUT sg13_hv_pmos w=2u l=0.4u
xrr rs ramp VSS rhigh w=0.5u l=169u
xrst ramp gob VSS VSS sg13_hv_nmos w=1u l=0.45u

* code capacitor, 7 ns a step from a 40 fF unit
xc0 ramp VSS cap_cmim w=4u l=4u
xcb0 ramp b0 cap_cmim w=5.26u l=5.26u
xcb1 ramp b1 cap_cmim w=7.43u l=7.43u
xcb2 ramp b2 cap_cmim w=10.52u l=10.52u
xcb3 ramp b3 cap_cmim w=14.87u l=14.87u
xcb4 ramp b4 cap_cmim w=21.03u l=21.03u
xcb5 ramp b5 cap_cmim w=29.74u l=29.74u
* switches sized so ron x C stays near 1 ns
xs0 b0 C_0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xs1 b1 C_1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xs2 b2 C_2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xs3 b3 C_3 VSS VSS sg13_hv_nmos w=2u l=0.45u
xs4 b4 C_4 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
xs5 b5 C_5 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4
* an unused unit is shorted across, so its bottom plate is never pumped below VSS by the reset
xk0 b0 cb0 ramp VSS sg13_hv_nmos w=0.5u l=0.45u
xk1 b1 cb1 ramp VSS sg13_hv_nmos w=0.5u l=0.45u
xk2 b2 cb2 ramp VSS sg13_hv_nmos w=0.5u l=0.45u
xk3 b3 cb3 ramp VSS sg13_hv_nmos w=0.5u l=0.45u
xk4 b4 cb4 ramp VSS sg13_hv_nmos w=0.5u l=0.45u
xk5 b5 cb5 ramp VSS sg13_hv_nmos w=0.5u l=0.45u
xi0n cb0 C_0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi0p cb0 C_0 VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xi1n cb1 C_1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi1p cb1 C_1 VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xi2n cb2 C_2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi2p cb2 C_2 VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xi3n cb3 C_3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi3p cb3 C_3 VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xi4n cb4 C_4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi4p cb4 C_4 VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xi5n cb5 C_5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi5p cb5 C_5 VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u

* detector: long lv nmos against a weak always-on load
* Its threshold, near 0.35 V, does not follow VCTL. The load draws current only once the
* ramp has tripped, until GO falls.
xdet det ramp VSS VSS sg13_lv_nmos w=1u l=1u
xload det VSS VCTL VCTL sg13_hv_pmos w=0.5u l=4u

* output
xo1n o1 det VSS VSS sg13_hv_nmos w=1u l=0.45u
xo1p o1 det VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xo2n o2 o1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xo2p o2 o1 VCTL VCTL sg13_hv_pmos w=2u l=0.4u
xo3n DONE o2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xo3p DONE o2 VCTL VCTL sg13_hv_pmos w=2u l=0.4u

* wire load estimate
cw1 gob VSS 5f
cw2 rs VSS 2f
cw3 ramp VSS 10f
cw4 det VSS 2f
cw5 o1 VSS 2f
cw6 o2 VSS 2f
.ends mb_t2gen
