mb_highside testbench: P0's gate through one t2 at the main point, LX driven by the inductor
.include cells/mb_highside.sp

vout VOUT 0 {vdd}
vctl VCTL 0 {vdd}
* VPUMP settled near 1.9 VCTL, behind the doubler's output resistance
vpump pump0 0 {1.9*vdd}
rpump pump0 VPUMP 1k

* inductor from VIN = 40 mV; N0 builds the current over a t1 of 2.65 us, then lets LX go
vin VIN 0 40m
rind VIN lr 2
lind lr LX 47u
clx LX 0 5p
vg0 g0 0 pulse(0 {vdd} 10n 3n 3n 2.65u 10u)
rg0 g0 G0 20
xn0 LX G0 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 m=6

* PH2H from the level shifter's output stage in the VMAX domain: armed with t1, released after t2 = 123 ns
vph ph0 0 pulse({1.9*vdd} 0 10n 2n 2n {2.65u+3n+123n} 10u)
rph ph0 ph1 1k
xphn PH2H ph1 0 0 sg13_hv_nmos w=2u l=0.45u
xphp PH2H ph1 VMAX VMAX sg13_hv_pmos w=4u l=0.4u

xdut LX VOUT PH2H VPUMP VMAX P0OFF VCTL 0 mb_highside

* P0OFF into the sequencer's hv gate
xsqn sq P0OFF 0 0 sg13_hv_nmos w=1u l=0.45u
xsqp sq P0OFF VCTL VCTL sg13_hv_pmos w=2u l=0.4u

.csparam supply={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 3.2u 0 20n
let failed = 0
let t_lx = -1
let t_on = -1
let t_release = -1
meas tran t_lx when v(LX)=$&supply rise=1
let gate_on = supply - 0.5
if t_lx > 0
  meas tran t_on when v(xdut.G)=$&gate_on fall=1 from=2.6u
end
meas tran t_release when v(PH2H)=$&supply fall=1 from=2.6u
if t_lx < 0 or t_on < 0 or t_release < 0
  let failed = 1
  echo "LX never reached VOUT, or P0's gate never fell below VOUT - 0.5 V, or PH2H never fell"
else
  let t_end = t_release + 200n
  meas tran lx_peak max v(LX) from=2.6u to=$&t_release
  meas tran gate_low min v(xdut.G) from=$&t_lx to=$&t_release
  meas tran gate_end find v(xdut.G) at=$&t_end
  meas tran vmax_end find v(VMAX) at=$&t_end
  meas tran p0off_end find v(P0OFF) at=$&t_end
  let t_gate_off = -1
  let t_p0off = -1
  let half = supply/2
  meas tran t_gate_off when v(xdut.G)=$&supply rise=1 from=$&t_release
  meas tran t_p0off when v(P0OFF)=$&half rise=1 from=$&t_release
  let lx_over_mv = 1e3*(lx_peak - supply)
  let turn_on_ns = 1e9*(t_on - t_lx)
  let gate_low_v = gate_low
  let gate_return_pct = 100*gate_end/vmax_end
  let p0off_pct = 100*p0off_end/supply
  let swing_v = gate_end - gate_low
  print lx_over_mv turn_on_ns gate_low_v gate_return_pct p0off_pct swing_v
  * turn-off: PH2H down to P0's gate back at VOUT, and to P0OFF up
  if t_gate_off > t_release and t_p0off > t_release
    let turn_off_ns = 1e9*(t_gate_off - t_release)
    let p0off_ns = 1e9*(t_p0off - t_release)
    print turn_off_ns p0off_ns
  else
    echo "P0's gate did not return to VOUT, or P0OFF did not rise, after PH2H fell"
  end
end
.endc
.end
