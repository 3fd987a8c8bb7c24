mb_doubler testbench: settled VPUMP with P0's driver as its load
.include cells/mb_doubler.sp
.include cells/mb_lshift.sp
.include cells/mb_highside.sp

* supplies ramp over 20 us, because a step at the first time point with every node at 0 V stalls at 1.1 V
vctl VCTL 0 pwl(0 0 20u {vdd})
vout VOUT 0 pwl(0 0 20u {vdd})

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

.param fclk=12.8
.csparam period={1/fclk}
.csparam tstop={1m+30/fclk}
.csparam supply={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 10u $&tstop 0 1m uic

* VPUMP just before the last P0 turn-off, and its dip after it
let half = supply/2
let t_off = -1
meas tran t_off when v(PH2)=$&half fall=last
if t_off < 0
  echo "PH2 never fell"
else
  let t_end = t_off + 20u
  meas tran vpump_v find v(VPUMP) when v(PH2)=$&half fall=last
  meas tran vpump_min min v(VPUMP) from=$&t_off to=$&t_end
  let droop_pct = 100*(vpump_v - vpump_min)/vpump_v
  let vpump_ratio = vpump_v/supply
  print vpump_v vpump_ratio droop_pct
end
.endc
.end
