mb_highside testbench: P0's gate through one t2 at the main point, and a turn-off with no current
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

* second copy: P0 turned off with no current left in the inductor
* There is no N0, and the inductor holds lx_zero at VOUT, so the step at turn-off is P0's gate charge
* on the 5 pF alone. N0's drain would add capacitance and make the step look smaller.
vpump_zero pump_zero0 0 {1.9*vdd}
rpump_zero pump_zero0 vpump_zero 1k
rind_zero VOUT lr_zero 2
lind_zero lr_zero lx_zero 47u
clx_zero lx_zero 0 5p
.param zero_release=1.102u
vph_zero ph_zero0 0 pulse({1.9*vdd} 0 100n 2n 2n {zero_release-102n} 10u)
rph_zero ph_zero0 ph_zero1 1k
xphn_zero ph2h_zero ph_zero1 0 0 sg13_hv_nmos w=2u l=0.45u
xphp_zero ph2h_zero ph_zero1 vmax_zero vmax_zero sg13_hv_pmos w=4u l=0.4u
xdut_zero lx_zero VOUT ph2h_zero vpump_zero vmax_zero p0off_zero VCTL 0 mb_highside
xsqn_zero sq_zero p0off_zero 0 0 sg13_hv_nmos w=1u l=0.45u
xsqp_zero sq_zero p0off_zero VCTL VCTL sg13_hv_pmos w=2u l=0.4u

.csparam supply={vdd}
.csparam t_zero_release={zero_release}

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
let half = supply/2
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

* LX step at turn-off with no current: LX 5 ns after P0OFF rises, against LX as PH2H starts to fall
let lx_zero_before = -1
let t_zero_p0off = -1
meas tran lx_zero_before find v(lx_zero) at=$&t_zero_release
meas tran t_zero_p0off when v(p0off_zero)=$&half rise=1 from=$&t_zero_release
if lx_zero_before > 0 and t_zero_p0off > t_zero_release
  let t_zero_sample = t_zero_p0off + 5n
  let lx_zero_after = -1
  meas tran lx_zero_after find v(lx_zero) at=$&t_zero_sample
  if lx_zero_after > 0
    let lx_step_mv = 1e3*(lx_zero_after - lx_zero_before)
    print lx_step_mv
  else
    echo "LX was not read 5 ns after P0OFF in the copy without current"
  end
else
  echo "LX was not read before PH2H fell, or P0OFF did not rise after it, in the copy without current"
end
.endc
.end
