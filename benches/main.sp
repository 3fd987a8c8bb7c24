mainboost main: 20 cycles from cold, search for the first 10, then hold
.param tcode=8
.include benches/converter.inc

* control supply ramps up with every node at 0 V and VPUMP at 0 V
vctl VCTL 0 pwl(0 0 10u {vdd})
xdut LX VIN VOUT VCTL 0 CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP mainboost

* SEARCH high from 0.5 ms to the middle of cycle 10
vsearch search0 0 pwl(0 0 0.5m 0 {0.5m+10n} {vdd} {1m+9.5/fclk} {vdd} {1m+9.5/fclk+10n} 0)

.control
set num_threads=1
option method=gear reltol=1e-4 klu
save v(CLK) v(LX) v(VIN) v(VOUT) v(VPUMP) v(VCTL) i(lind) i(vctl) v(xdut.G)
+ v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
tran 10u {1m+20/fclk-0.2m} uic
rusage totaltime
wrdata main.dat v(CLK) v(LX) v(VIN) v(VOUT) v(VPUMP) v(VCTL) i(lind) i(vctl) v(xdut.G)
+ v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
.endc
.end
