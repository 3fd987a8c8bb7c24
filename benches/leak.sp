mainboost leak: P0 leakage from VOUT in super cut-off and with its gate at VOUT
.include cells/mb_highside.sp

* VOUT, control supply and LX at VEP/2
vout VOUT 0 {vdd}
vctl VCTL 0 {vdd}
vlx LX 0 {vep/2}
* P0's driver holds the gate at VMAX, which follows VPUMP
vph PH2H 0 0
vpump VPUMP 0 {vpumpx}
xdut LX VOUT PH2H VPUMP VMAX P0OFF VCTL 0 mb_highside

* VPUMP at 1.75 VDD, the plan's floor for the settled value: the lowest gate gives the most leakage
.param vpumpx={1.75*vdd}

.control
set num_threads=1
op
let i_cut_pa = -1e12*i(vout)
print i_cut_pa
alterparam vpumpx={vdd}
reset
op
let i_gate_pa = -1e12*i(vout)
let ratio = op1.i_cut_pa/i_gate_pa
print i_gate_pa ratio
.endc
.end
