* mainboost: top cell, wiring only

* everything but the search logic, whose ports come out so that a bench can run it as RTL
.subckt mb_converter LX VIN VOUT VCTL VSS CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP
+ READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL

* power stage
xlow LX VIN PH1 DAMP VCTL VSS mb_lowside
xhigh LX VOUT PH2H VPUMP VMAX P0OFF VCTL VSS mb_highside
xshift PH2 PH2H VCTL VMAX VSS mb_lshift
xpump CLK VCTL VPUMP VSS mb_doubler

* timing
xseq CLK T1DONE T2DONE LXHI P0OFF READY PH1 PH2 T1GO T2GO STROBE DAMP VCTL VSS mb_seq
xt1 T1GO T1DONE T1_0 T1_1 T1_2 T1_3 VCTL VSS mb_t1gen
xt2 T2GO T2DONE C_0 C_1 C_2 C_3 C_4 C_5 VOUT VCTL VSS mb_t2gen

* zero-current search, but for its logic
xcmp LX VOUT STROBE LEN UP READY LXHI VCTL VSS mb_zcscmp
xhead SEARCH READY VCTL VDDL RSTN LEN PORN VSS mb_header
xlatch D_0 D_1 D_2 D_3 D_4 D_5 LEN PORN C_0 C_1 C_2 C_3 C_4 C_5 VCTL VSS mb_latch6

* wire load estimate, top-level routes
cw1 PH1 VSS 20f
cw2 PH2 VSS 20f
cw3 PH2H VSS 20f
cw4 DAMP VSS 20f
cw5 STROBE VSS 20f
cw6 READY VSS 20f
cw7 LXHI VSS 10f
cw8 P0OFF VSS 10f
cw9 T1GO VSS 10f
cw10 T2GO VSS 10f
cw11 T1DONE VSS 10f
cw12 T2DONE VSS 10f
.ends mb_converter

.subckt mainboost LX VIN VOUT VCTL VSS CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP
xcore LX VIN VOUT VCTL VSS CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP
+ READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL mb_converter
xsearch READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL VSS mb_search
.ends mainboost
