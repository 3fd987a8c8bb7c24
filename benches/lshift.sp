mb_lshift testbench: delay from PH2 to PH2H, VMAX at 2 VCTL and at VCTL
.include cells/mb_lshift.sp

vctl VCTL 0 {vdd}
vmax VMAX 0 {vmaxx}
.param vmaxx={2*vdd}

* PH2 from an hv inverter in the VCTL domain, as the sequencer drives it
vph ph0 0 pulse({vdd} 0 100n 2n 2n 400n 1u)
rph ph0 ph1 1k
xdrn IN ph1 0 0 sg13_hv_nmos w=1u l=0.45u
xdrp IN ph1 VCTL VCTL sg13_hv_pmos w=2u l=0.4u

xdut IN OUT VCTL VMAX 0 mb_lshift

* the highside's arm inverter
xarn a1b OUT 0 0 sg13_hv_nmos w=4u l=0.45u
xarp a1b OUT VMAX VMAX sg13_hv_pmos w=4u l=0.4u

.csparam supply={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
let failed = 0
let delay_ns = 0
let swing_pct = 0
let ratios = vector(2)
let ratios[0] = 2
let ratios[1] = 1
let run = 0
while run < 2
  let ratio = ratios[run]
  let vmax_v = ratio*supply
  alterparam vmaxx=$&vmax_v
  reset
  tran 0.1n 1u
  let vin_half = supply/2
  let vout_half = ratio*supply/2
  let t_in_rise = -1
  let t_in_fall = -1
  let t_out_rise = -1
  let t_out_fall = -1
  meas tran t_in_rise when v(IN)=$&vin_half rise=1
  meas tran t_in_fall when v(IN)=$&vin_half fall=1
  if t_in_rise < 0 or t_in_fall < t_in_rise
    let failed = failed + 1
    echo "VMAX at $&ratio VCTL: IN did not switch"
  else
    * A shifter that never flips is given the time it had as its delay, so the row fails with a figure.
    meas tran t_out_rise when v(OUT)=$&vout_half rise=1 from=$&t_in_rise to=$&t_in_fall
    if t_out_rise < 0
      let rise_ns = 1e9*(t_in_fall - t_in_rise)
      let fall_ns = 0
      echo "VMAX at $&ratio VCTL: OUT did not rise while IN was high"
    else
      let rise_ns = 1e9*(t_out_rise - t_in_rise)
      meas tran t_out_fall when v(OUT)=$&vout_half fall=1 from=$&t_in_fall
      if t_out_fall < 0
        let fall_ns = 1e9*(1e-6 - t_in_fall)
        echo "VMAX at $&ratio VCTL: OUT did not fall after IN"
      else
        let fall_ns = 1e9*(t_out_fall - t_in_fall)
      end
    end
    meas tran out_high find v(OUT) at=450n
    meas tran out_low find v(OUT) at=950n
    let high_pct = 100*out_high/(ratio*supply)
    let low_mv = 1e3*out_low
    echo "VMAX at $&ratio VCTL: rise $&rise_ns ns, fall $&fall_ns ns, high at $&high_pct % of VMAX, low at $&low_mv mV"
    if rise_ns > delay_ns
      let delay_ns = rise_ns
    end
    if fall_ns > delay_ns
      let delay_ns = fall_ns
    end
    if high_pct < swing_pct or run = 0
      let swing_pct = high_pct
    end
  end
  let run = run + 1
end
if failed = 0
  echo "delay_ns = $&delay_ns"
  echo "swing_pct = $&swing_pct"
end
.endc
.end
