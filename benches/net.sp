mainboost net: the control powered from C_DD, 20 cycles from cold
.param tcode=8 tfirst=1m tsearch=0.5m vout0={vdd}
.include benches/converter.inc

* VCTL is VOUT itself, as in the product. The fixture's 10 us charge brings C_DD up from 0 V, so
* the control wakes on a supply ramp as it does on a real board; VPUMP starts at 0 V.
xdut LX VIN VOUT VOUT 0 CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP
+ READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL mb_converter
xlogic READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL 0 search_rtl
vsearch search0 0 pwl(0 0 {tsearch} 0 {tsearch+10n} {vdd} {tfirst+9.5/fclk} {vdd} {tfirst+9.5/fclk+10n} 0)
.csparam tstop={tfirst+20/fclk-0.2m}

.control
set num_threads=1
set xtrtol=7
set numdgt=12
set wr_singlescale
set wr_vecnames
* The tighter tolerances carry the rising clock edge of cycle 13, where the default ones
* stopped with trouble named at the substrate PNP; in a CI-time run they took 79 s of CPU a
* cycle, as the default ones had up to the stop (design notes, 'Runs that still stop').
option method=gear reltol=1e-4 itl4=100 klu abstol=1e-13 vntol=1e-6 chgtol=1e-16
save v(CLK) v(LX) v(VIN) v(VOUT) v(VPUMP) i(lind) i(velec) i(vcdd) v(xdut.xhigh.g)
+ v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
tran 10u $&tstop 0 1m uic
shell python3 $ROOT/scripts/cpu_time.py
wrdata net.dat v(CLK) v(LX) v(VIN) v(VOUT) v(VPUMP) i(lind) i(velec) i(vcdd) v(xdut.xhigh.g)
+ v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
.endc
.end
