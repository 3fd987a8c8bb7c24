mainboost zcs: search from latched codes 0 and 63 for 18 cycles, then hold for 50
.param tcode=8 tfirst=1m tsearch=0.5m startcode=0
.include benches/converter.inc

vctl VCTL 0 {vdd}
xdut LX VIN VOUT VCTL 0 CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP mainboost
vsearch search0 0 pwl(0 0 {tsearch} 0 {tsearch+10n} {vdd} {tfirst+17.5/fclk} {vdd} {tfirst+17.5/fclk+10n} 0)

* latched start code, power-on reset already released, VPUMP settled
.param b0={floor(startcode/1)-2*floor(startcode/2)} b1={floor(startcode/2)-2*floor(startcode/4)}
.param b2={floor(startcode/4)-2*floor(startcode/8)} b3={floor(startcode/8)-2*floor(startcode/16)}
.param b4={floor(startcode/16)-2*floor(startcode/32)} b5={floor(startcode/32)-2*floor(startcode/64)}
.ic v(xdut.xlatch.LATB_0)={vdd*(1-b0)} v(xdut.C_0)={vdd*b0}
.ic v(xdut.xlatch.LATB_1)={vdd*(1-b1)} v(xdut.C_1)={vdd*b1}
.ic v(xdut.xlatch.LATB_2)={vdd*(1-b2)} v(xdut.C_2)={vdd*b2}
.ic v(xdut.xlatch.LATB_3)={vdd*(1-b3)} v(xdut.C_3)={vdd*b3}
.ic v(xdut.xlatch.LATB_4)={vdd*(1-b4)} v(xdut.C_4)={vdd*b4}
.ic v(xdut.xlatch.LATB_5)={vdd*(1-b5)} v(xdut.C_5)={vdd*b5}
.ic v(xdut.xhead.PC)={vdd} v(xdut.PORN)={vdd} v(VPUMP)={1.9*vdd} v(xdut.VMAX)={1.9*vdd} v(xdut.xhigh.G)={1.9*vdd}
.csparam tstop={tfirst+68/fclk-0.2m}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 klu
save v(CLK) v(LX) v(VIN) v(VOUT) i(lind) v(SEARCH) v(xdut.xhigh.g) v(xdut.strobe)
+ v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
tran 10u $&tstop 0 1m uic
wrdata zcs0.dat v(CLK) v(LX) v(VIN) v(VOUT) i(lind) v(SEARCH) v(xdut.xhigh.g) v(xdut.strobe)
+ v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
alterparam startcode=63
reset
tran 10u $&tstop 0 1m uic
rusage totaltime
wrdata zcs63.dat v(CLK) v(LX) v(VIN) v(VOUT) i(lind) v(SEARCH) v(xdut.xhigh.g) v(xdut.strobe)
+ v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
.endc
.end
