* mb_t2gen: P0's on-time, a ramp from VOUT against a ratio-set detector threshold
.subckt mb_t2gen GO DONE C_0 C_1 C_2 C_3 C_4 C_5 VOUT VCTL VSS

* done latch, DONEB = nand(GO, DONE)
xdl1 DONEB GO dl1 VSS sg13_hv_nmos w=1u l=0.45u
xdl2 dl1 DONE VSS VSS sg13_hv_nmos w=1u l=0.45u
xdl3 DONEB GO VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xdl4 DONEB DONE VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xdo1 DONE DONEB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xdo2 DONE DONEB VCTL VCTL sg13_hv_pmos w=2u l=0.4u

* set path
* The trip sets DONE through an lv stack because an hv pull-up gated by TRIPB needs TRIPB near
* 0 V at 0.8 V and 0 C. RUNB keeps the stack off while idle, so it leaks as a stack.
xst1 set1 RUNB VCTL VCTL sg13_lv_pmos w=2u l=0.5u
xst2 DONE TRIPB set1 VCTL sg13_lv_pmos w=2u l=0.5u

* run enable, RUNB = nand(GO, DONEB)
* The GO side is an lv stack so that the ramp starts before GO has reached the hv threshold.
xru1 RUNB GO ru1 VSS sg13_lv_nmos w=1u l=0.13u
xru2 ru1 GO ru2 VSS sg13_lv_nmos w=1u l=0.13u
xru3 ru2 DONEB VSS VSS sg13_hv_nmos w=4u l=0.45u
xru4 RUNB GO VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xru5 RUNB DONEB VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xru6 RUN RUNB VSS VSS sg13_hv_nmos w=1u l=0.45u
xru7 RUN RUNB VCTL VCTL sg13_hv_pmos w=2u l=0.4u

* switched supplies, off between runs
* VR drops about 4 mV at 0.8 V and ss, 0 C
xsr VR RUNB VOUT VOUT sg13_lv_pmos w=2u l=0.5u
xsd VD RUNB VOUT VOUT sg13_lv_pmos w=1u l=0.5u

* ramp resistor, fine code C_0..C_2 in 8% steps of R0
xrf0 VR rf1 VSS rhigh w=0.5u l=17.55u
xrf1 rf1 rf2 VSS rhigh w=0.5u l=35.11u
xrf2 rf2 rtop VSS rhigh w=0.5u l=70.22u
xr0 rtop RAMP VSS rhigh w=0.5u l=219.4u
xsf0 VR C_0 rf1 VOUT sg13_lv_pmos w=2u l=0.13u
xsf1 rf1 C_1 rf2 VOUT sg13_lv_pmos w=2u l=0.13u
xsf2 rf2 C_2 rtop VOUT sg13_lv_pmos w=2u l=0.13u
* Each fine segment is shunted by a capacitor of about equal RC, so VR's step divides onto R0's
* own capacitance at rtop at once. Without them rtop charges through the open segments, and with
* a 1.7 Mohm R0 code 7 started 20 ns late, which made the carries non-monotonic. The capacitors
* scale as R0 L0 / R_segment, and the early ramp current stays within 3% of the final one.
xcf0 VR rf1 cap_cmim w=13.5u l=13.5u
xcf1 rf1 rf2 cap_cmim w=9.31u l=9.31u
xcf2 rf2 rtop cap_cmim w=5.7u l=5.7u

* ramp capacitor, coarse code C_3..C_5 as a thermometer of 7 units
* Every coarse step is 1.64x, one fine step above the 1.56x fine span, so t2 grows in even steps
* of 5 to 8% across the carries. The base is about 172 fF with the detector input, R0's end and
* the open switches (59 fF of it parasitic, from the ramp slopes of codes 0, 8 and 16).
xcb RAMP VSS cap_cmim w=8.63u l=8.63u
xcu1 RAMP cu1 cap_cmim w=8.51u l=8.51u
xcu2 RAMP cu2 cap_cmim w=10.92u l=10.92u
xcu3 RAMP cu3 cap_cmim w=14.0u l=14.0u
xcu4 RAMP cu4 cap_cmim w=17.94u l=17.94u
xcu5 RAMP cu5 cap_cmim w=22.99u l=22.99u
xcu6 RAMP cu6 cap_cmim w=29.45u l=29.45u
xcu7 RAMP cu7 cap_cmim w=37.73u l=37.73u
* The gates stay static, because switching them with RUN kicked the ramp by several mV.
* Widths follow the units at 8 um/pF, so ron x C is about 3.5 ns for each at 0.8 V and ss, 0 C.
xsu1 cu1 T1 VSS VSS sg13_hv_nmos w=0.9u l=0.45u
xsu2 cu2 T2 VSS VSS sg13_hv_nmos w=1.4u l=0.45u
xsu3 cu3 T3 VSS VSS sg13_hv_nmos w=2.4u l=0.45u
xsu4 cu4 T4 VSS VSS sg13_hv_nmos w=3.9u l=0.45u
xsu5 cu5 T5 VSS VSS sg13_hv_nmos w=6.4u l=0.45u
xsu6 cu6 T6 VSS VSS sg13_hv_nmos w=10.4u l=0.45u ng=2
xsu7 cu7 T7 VSS VSS sg13_hv_nmos w=17.1u l=0.45u ng=2
xrst RAMP RUNB VSS VSS sg13_hv_nmos w=1u l=0.45u

* thermometer decode, Tk high when C_5..C_3 >= k
xd1a t1b C_3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd1b t1b C_4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd1c t1b C_5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd1d t1b C_3 t1x VCTL sg13_hv_pmos w=1u l=0.4u
xd1e t1x C_4 t1y VCTL sg13_hv_pmos w=1u l=0.4u
xd1f t1y C_5 VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xd2a t2b C_4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd2b t2b C_5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd2c t2b C_4 t2x VCTL sg13_hv_pmos w=1u l=0.4u
xd2d t2x C_5 VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xd3a t3b C_5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd3b t3b C_4 t3n VSS sg13_hv_nmos w=0.5u l=0.45u
xd3c t3n C_3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd3d t3b C_5 t3x VCTL sg13_hv_pmos w=1u l=0.4u
xd3e t3x C_4 VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xd3f t3x C_3 VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xd4a t4b C_5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd4b t4b C_5 VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xd5a t5b C_5 t5n VSS sg13_hv_nmos w=0.5u l=0.45u
xd5b t5n C_4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd5c t5n C_3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd5d t5b C_5 VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xd5e t5b C_4 t5x VCTL sg13_hv_pmos w=1u l=0.4u
xd5f t5x C_3 VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xd6a t6b C_5 t6n VSS sg13_hv_nmos w=0.5u l=0.45u
xd6b t6n C_4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd6c t6b C_5 VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xd6d t6b C_4 VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xd7a t7b C_5 t7n VSS sg13_hv_nmos w=0.5u l=0.45u
xd7b t7n C_4 t7m VSS sg13_hv_nmos w=0.5u l=0.45u
xd7c t7m C_3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd7d t7b C_5 VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xd7e t7b C_4 VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xd7f t7b C_3 VCTL VCTL sg13_hv_pmos w=0.5u l=0.4u
xi1n T1 t1b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi1p T1 t1b VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xi2n T2 t2b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi2p T2 t2b VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xi3n T3 t3b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi3p T3 t3b VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xi4n T4 t4b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi4p T4 t4b VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xi5n T5 t5b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi5p T5 t5b VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xi6n T6 t6b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi6p T6 t6b VCTL VCTL sg13_hv_pmos w=1u l=0.4u
xi7n T7 t7b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xi7p T7 t7b VCTL VCTL sg13_hv_pmos w=1u l=0.4u

* detector
* The pair is 9:1 and the mirror 1:1, so the output turns when the two pmos currents stand at
* 1:9, at n kT/q ln 9 above VSS (about 85 mV at 27 C). Weak inversion makes that independent
* of VOUT and of the tail current, and it rises with temperature as rhigh falls. The wells sit
* at VOUT so the tail's start-up does not couple through them into the ramp.
* A 3:1 pair into a 1:3 mirror leaves A at a quarter of the tail at the trip, where it follows
* the ramp slowly and adds 10 to 30 ns at ss_cold. The 9:1 pair runs A at half the tail.
xrt VD TAIL VSS rhigh w=0.5u l=147.06u
xm1 A RAMP TAIL VOUT sg13_lv_pmos w=12u l=0.25u ng=2
xm2 OUT VSS TAIL VOUT sg13_lv_pmos w=1.33u l=0.25u
xn1 A A VSS VSS sg13_lv_nmos w=1u l=0.5u
xn2 OUT A VSS VSS sg13_lv_nmos w=1u l=0.5u
xou OUT RUNB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* RUN's edge lifts A at the start. Otherwise OUT rises with the tail before the mirror is on,
* and the short codes trip on that race, which put codes 0 to 7 at ss_cold within 33 to 38 ns
* and code 8 at 90 ns.
xck RUN A cap_cmim w=2u l=2u

* second stage into the VOUT domain, TRIPB idles high with no current
* xen stays above xn3. With xn3 on top the idle current at ss_cold rose by a tenth.
xrl VOUT TRIPB VSS rhigh w=0.5u l=367.65u
xen TRIPB RUN tr1 VSS sg13_hv_nmos w=16u l=0.45u ng=2
xn3 tr1 OUT VSS VSS sg13_lv_nmos w=0.75u l=0.5u
* positive feedback once TRIPB falls
xfb OUT TRIPB VD VOUT sg13_lv_pmos w=0.5u l=0.5u

* wire load estimate
cw1 RAMP VSS 5f
cw2 A VSS 1f
cw3 OUT VSS 1f
cw4 TAIL VSS 1f
cw5 TRIPB VSS 1f
cw6 VR VSS 1f
cw7 VD VSS 1f
cw8 RUNB VSS 1f
cw9 RUN VSS 1f
cw10 DONEB VSS 1f
cw11 set1 VSS 1f
.ends mb_t2gen
