mainboost ctrl: power from VCTL over one held cycle
.param tcode=8 tfirst=1m tsearch=0.5m vout0={vdd}
.include benches/converter.inc

* hold mode throughout, from cold like main; VPUMP has nine cycles to settle
vctl VCTL 0 pwl(0 0 10u {vdd})
vsearch search0 0 0
xdut LX VIN VOUT VCTL 0 CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP mainboost
.csparam tstop={tfirst+10/fclk-0.2m}
.csparam from={tfirst+9/fclk-0.5m}
.csparam period={1/fclk}

.control
set num_threads=1
set numdgt=12
* The tighter tolerances carry the rising clock edge of cycle 8, where the default ones stopped
* with trouble named at the substrate PNP in the CI-time run of this round's blocks (design
* notes, 'Runs that still stop'); net runs at the same ones. The stop's cause is not found.
option method=gear reltol=1e-4 itl4=100 klu abstol=1e-13 vntol=1e-6 chgtol=1e-16
save v(VCTL) i(vctl) v(VPUMP)
tran 10u $&tstop 0 1m uic
shell python3 $ROOT/scripts/cpu_time.py
let to = from + period
meas tran q_ctl integ i(vctl) from=$&from to=$&to
meas tran vpump_v find v(VPUMP) at=$&from
let p_ctrl_nw = -1e9*q_ctl*v(VCTL)[length(v(VCTL))-1]/period
print p_ctrl_nw vpump_v
.endc
.end
