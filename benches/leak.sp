mainboost leak: P0 leakage from VOUT in super cut-off and with its gate at VOUT
.include cells/mb_doubler.sp
.include cells/mb_lshift.sp
.include cells/mb_highside.sp

* supplies ramp in 20 us: switched on at time zero with every node at 0 V, the doubler's first
* time point failed at ff, 0 C, 1.1 V
vout VOUT 0 pwl(0 0 20u {vdd})
vctl VCTL 0 pwl(0 0 20u {vdd})

* the doubler settles with P0 switching every cycle, as in the pump bench
vclk clk0 0 pulse(0 {vdd} 1m 10n 10n {0.5/fpump} {1/fpump})
rclk clk0 CLK 1k
vph ph0 0 pulse(0 {vdd} {1m+100n} 10n 10n 3u {1/fpump})
rph ph0 PH2 1k
vlxs lxs0 0 pulse(40m {vdd} {1m+2.9u} 5n 5n 200n {1/fpump})
rlxs lxs0 LXS 100
clxs LXS 0 5p
xpump CLK VCTL VPUMP 0 mb_doubler
xshift PH2 PH2H VCTL VMAX 0 mb_lshift
xhigh LXS VOUT PH2H VPUMP VMAX P0OFF VCTL 0 mb_highside

* P0 idle, LX at VEP/2, its driver and gate on VGATE, which stands for VMAX
* Its leakage is read at LX, because VOUT also feeds the supply selector. LX reaches only P0's
* drain and gates here, so the DC current of vlx is P0's own drain current.
vlx LX 0 {vep/2}
vgate VGATE 0 {vgate}
voutd VOUTD 0 {vdd}
vctld VCTLD 0 {vdd}
xdut LX VOUTD 0 VGATE VGATE P0OFFD VCTLD 0 mb_highside
.param vgate={vdd}
* the clock of the rows that name one
.param fpump=12.8

.csparam tstop={1m+15/fpump}
.csparam supply={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4 klu
let vpump_v = 0
let vpump_ratio = 0
let i_cut_pa = 0
let i_gate_pa = 0
tran 10u $&tstop 0 1m uic
let t_end = tstop - 1m
meas tran vpump_settled find v(VPUMP) at=$&t_end
let const.vpump_v = vpump_settled
let const.vpump_ratio = vpump_settled/supply

alterparam vgate=$&vpump_settled
reset
op
let const.i_cut_pa = 1e12*i(vlx)
alterparam vgate=$&supply
reset
op
let const.i_gate_pa = 1e12*i(vlx)
setplot const
print vpump_v vpump_ratio i_cut_pa i_gate_pa
.endc
.end
