mainboost pump: VPUMP from 0 V with P0 switching every cycle
.include cells/mb_doubler.sp
.include cells/mb_lshift.sp
.include cells/mb_highside.sp

vctl VCTL 0 {vdd}
vout VOUT 0 {vdd}

* clock through a real edge
vclk clk0 0 pulse(0 {vdd} 1m 10n 10n {0.5/fclk} {1/fclk})
rclk clk0 CLK 1k

* P0 armed for 3 us after each rising edge, LX at VOUT for the last 200 ns of it, as in a cycle
vph ph0 0 pulse(0 {vdd} {1m+100n} 10n 10n 3u {1/fclk})
rph ph0 PH2 1k
vlx lx0 0 pulse(40m {vdd} {1m+2.9u} 5n 5n 200n {1/fclk})
rlx lx0 LX 100
clx LX 0 5p

xpump CLK VCTL VPUMP 0 mb_doubler
xshift PH2 PH2H VCTL VMAX 0 mb_lshift
xhigh LX VOUT PH2H VPUMP VMAX P0OFF VCTL 0 mb_highside

.csparam period={1/fclk}
.csparam tstop={1m+40/fclk}
.csparam level={1.6*vdd}
.csparam supply={vdd}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 klu
tran 10u $&tstop 0 1m uic
wrdata pump.dat v(CLK) v(VMAX) v(xhigh.g)
meas tran t_cross when v(VPUMP)=$&level rise=1
let cycles = ceil((t_cross - 1m)/period)

* settled VPUMP and its droop at the last P0 turn-off
let half = supply/2
meas tran t_off when v(PH2)=$&half fall=last
let t_end = t_off + 20u
meas tran vpump_v find v(VPUMP) when v(PH2)=$&half fall=last
meas tran vpump_min min v(VPUMP) from=$&t_off to=$&t_end
let droop_pct = 100*(vpump_v - vpump_min)/vpump_v
let vpump_ratio = vpump_v/supply

print cycles vpump_v vpump_ratio droop_pct
.endc
.end
