mainboost main: 20 cycles from cold, search for the first 10, then hold
.param tcode=8 tfirst=1m tsearch=0.5m vout0={vdd}
.include benches/converter.inc

* control supply ramps up with every node at 0 V and VPUMP at 0 V
vctl VCTL 0 pwl(0 0 10u {vdd})
xdut LX VIN VOUT VCTL 0 CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP
+ READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL mb_converter
xlogic READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL 0 search_rtl

* SEARCH high from 0.5 ms to the middle of cycle 10
vsearch search0 0 pwl(0 0 {tsearch} 0 {tsearch+10n} {vdd} {tfirst+9.5/fclk} {vdd} {tfirst+9.5/fclk+10n} 0)
.csparam tstop={tfirst+20/fclk-0.2m}

.control
set num_threads=1
* keep the usual truncation tolerance: the XSPICE logic has no analog state to protect
set xtrtol=7
set numdgt=12
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 itl4=100 klu
save v(CLK) v(LX) v(VIN) v(VOUT) v(VPUMP) i(lind) i(vctl) i(velec) i(vcdd) v(xdut.xhigh.g)
+ v(SEARCH) v(xdut.STROBE) v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
tran 10u $&tstop 0 1m uic
shell python3 $ROOT/scripts/cpu_time.py
wrdata main.dat v(CLK) v(LX) v(VIN) v(VOUT) v(VPUMP) i(lind) i(vctl) i(velec) i(vcdd) v(xdut.xhigh.g)
+ v(SEARCH) v(xdut.STROBE) v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
.endc
.end
