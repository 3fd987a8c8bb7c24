mainboost track: search at 0.9 V, then hold at 0.8 V and at 1.1 V with VCTL tied to VOUT
.param tcode=8 tfirst=1m tsearch=0.5m vout0=0
.include benches/converter.inc

* VOUT from a supply through 1 ohm: up from 0 V in 10 us, 0.9 V for the search, 0.8 V from
* cycle 11 and 1.1 V from cycle 14
vsupply vs 0 pwl(0 0 10u 0.9 {tfirst+10.5/fclk} 0.9 {tfirst+10.6/fclk} 0.8 {tfirst+13.5/fclk} 0.8 {tfirst+13.6/fclk} 1.1)
rsupply vs VOUT 1
xdut LX VIN VOUT VOUT 0 CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP
+ READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL mb_converter
xlogic READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL 0 search_rtl
vsearch search0 0 pwl(0 0 {tsearch} 0 {tsearch+10n} 0.9 {tfirst+9.5/fclk} 0.9 {tfirst+9.5/fclk+10n} 0)
.csparam tstop={tfirst+17/fclk-0.2m}

.control
set num_threads=1
set xtrtol=7
set numdgt=12
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 itl4=100 klu
save v(CLK) v(LX) v(VIN) v(VOUT) i(lind) i(velec) i(vcdd) v(SEARCH) v(xdut.xhigh.g) v(xdut.strobe)
+ v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
tran 10u $&tstop 0 1m uic
shell python3 $ROOT/scripts/cpu_time.py
wrdata track.dat v(CLK) v(LX) v(VIN) v(VOUT) i(lind) i(velec) i(vcdd) v(SEARCH) v(xdut.xhigh.g) v(xdut.strobe)
+ v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
.endc
.end
