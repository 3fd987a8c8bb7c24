mainboost lx0: three cycles from cold at the power-on code 0, SEARCH low
.param tcode=8 tfirst=1m vout0={vdd}
.include benches/converter.inc

* control supply ramps up with every node at 0 V and VPUMP at 0 V
vctl VCTL 0 pwl(0 0 10u {vdd})
xdut LX VIN VOUT VCTL 0 CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP
+ READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL mb_converter
xlogic READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL 0 search_rtl
vsearch search0 0 0
.csparam tstop={tfirst+3/fclk-0.2m}

.control
set num_threads=1
set xtrtol=7
set numdgt=12
set wr_singlescale
set wr_vecnames
* At 1.1 V the power-on reset releases some 30 us after the ramp, inside the regenerative
* edge of its hysteresis loop, and the default tolerances stopped there at tt.
option method=gear reltol=1e-4 itl4=100 klu abstol=1e-13 vntol=1e-6 chgtol=1e-16
save v(CLK) v(LX) v(VIN) v(VOUT) i(lind) i(velec) i(vcdd) v(xdut.xhigh.g)
+ v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
tran 10u $&tstop 0 1m uic
shell python3 $ROOT/scripts/cpu_time.py
wrdata lx0.dat v(CLK) v(LX) v(VIN) v(VOUT) i(lind) i(velec) i(vcdd) v(xdut.xhigh.g)
+ v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
.endc
.end
