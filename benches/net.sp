mainboost net: the control powered from C_DD, 20 cycles from cold
.param tcode=8 tfirst=1m tsearch=0.5m
.include benches/converter.inc

* VCTL is VOUT itself, as in the product; VPUMP starts at 0 V
xdut LX VIN VOUT VOUT 0 CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP mainboost
vsearch search0 0 pwl(0 0 {tsearch} 0 {tsearch+10n} {vdd} {tfirst+9.5/fclk} {vdd} {tfirst+9.5/fclk+10n} 0)
.csparam tstop={tfirst+20/fclk-0.2m}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 klu
save v(CLK) v(LX) v(VIN) v(VOUT) v(VPUMP) i(lind) v(xdut.xhigh.g)
tran 10u $&tstop 0 1m uic
rusage totaltime
wrdata net.dat v(CLK) v(LX) v(VIN) v(VOUT) v(VPUMP) i(lind) v(xdut.xhigh.g)
.endc
.end
