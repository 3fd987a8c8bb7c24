mainboost cold: header and t2 latches from VCTL = 0 V, three ramp rates and a brown-out
.include cells/mb_header.sp
.include cells/mb_latch6.sp

* D from the unpowered search logic, SEARCH and READY low, each through 100 kohm
vctl VCTL 0 pwl(0 0 10u {vdd})
rsearch SEARCH 0 100k
rready READY 0 100k
rd0 D_0 0 100k
rd1 D_1 0 100k
rd2 D_2 0 100k
rd3 D_3 0 100k
rd4 D_4 0 100k
rd5 D_5 0 100k

xhead SEARCH READY VCTL VDDL RSTN LEN PORN 0 mb_header
xlatch D_0 D_1 D_2 D_3 D_4 D_5 LEN PORN C_0 C_1 C_2 C_3 C_4 C_5 VCTL 0 mb_latch6

* t2gen switch gates
cg0 C_0 0 20f
cg1 C_1 0 20f
cg2 C_2 0 20f
cg3 C_3 0 20f
cg4 C_4 0 20f
cg5 C_5 0 20f

* top-level routes
cw1 LEN 0 20f
cw2 RSTN 0 10f
cw3 PORN 0 10f
cw4 D_0 0 5f
cw5 D_1 0 5f
cw6 D_2 0 5f
cw7 D_3 0 5f
cw8 D_4 0 5f
cw9 D_5 0 5f
cw10 READY 0 10f
cw11 SEARCH 0 10f

* half of VCTL, the logic threshold for PORN and the code bits
ehalf HALF 0 VCTL 0 0.5

.csparam vdd={vdd}

.control
set num_threads=1
set numdgt=6

* The detector and the latch keepers carry femtoamperes at ss_cold. With abstol at 1e-13 a
* latch flipped at PORN's edge at tt, which the tighter run does not show, and trtol=1
* keeps the step short enough through PORN's edges to avoid 'timestep too small'.
option method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-17 trtol=1
save v(VCTL) v(HALF) vctl#branch v(PORN) v(C_0) v(C_1) v(C_2) v(C_3) v(C_4) v(C_5)
+ @n.xhead.xpt.nsg13_hv_pmos[ids] @n.xhead.xpm1.nsg13_hv_pmos[ids] @n.xhead.xpm2.nsg13_hv_pmos[ids]
+ @n.xhead.xpl.nsg13_hv_pmos[ids] @n.xhead.xpi1.nsg13_hv_pmos[ids] @n.xhead.xpi3.nsg13_hv_pmos[ids]
+ @n.xhead.xpo1.nsg13_hv_pmos[ids]

let failed = 0
let code_max = 0
let porn_release_v = 10
let porn_assert_v = -1

* Each case starts from 0 V on every node. At ss_cold the detector moves at tens of
* femtoamperes: PORN rises up to 25 ms after a fast ramp, and a brown-out to 0.3 V takes
* about 0.3 s to assert it, so the brown-out holds 0.7 s.
let vlow = 0.3
foreach case 1 2 3 4
  if $case = 1
    alter @vctl[pwl] = [ 0 0 10u $&vdd ]
    let tstop = 40m
  end
  if $case = 2
    alter @vctl[pwl] = [ 0 0 1m $&vdd ]
    let tstop = 40m
  end
  if $case = 3
    alter @vctl[pwl] = [ 0 0 10m $&vdd 40m $&vdd 41m 0.9 70m 0.9 71m 1.1 100m 1.1 ]
    let tstop = 100m
  end
  if $case = 4
    alter @vctl[pwl] = [ 0 0 1m $&vdd 30m $&vdd 130m $&vlow 830m $&vlow 840m $&vdd 900m $&vdd ]
    let tstop = 900m
  end
  let tread = tstop - 0.1m
  if $case = 3
    let tread = 39.9m
  end
  tran 1u $&tstop 0 1m uic

  * first rise of PORN once VCTL has passed 0.25 V
  let t_on = -1
  let t_rise = -1
  meas tran t_on when v(VCTL)=0.25 rise=1
  meas tran porn_on find v(PORN) at=$&t_on
  meas tran t_rise when v(PORN)=v(HALF) rise=1 from=$&t_on
  let v_rise = -1
  if t_on < 0
    let const.failed = const.failed + 1
    echo "case $case: VCTL never reached 0.25 V"
  else
    if porn_on > 0.125
      let v_rise = 0.25
    else
      if t_rise > 0
        meas tran v_rise find v(VCTL) at=$&t_rise
      else
        let const.failed = const.failed + 1
        echo "case $case: PORN never rose"
      end
    end
  end
  if v_rise > 0 and v_rise < const.porn_release_v
    let const.porn_release_v = v_rise
  end

  * latched code
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    meas tran cb find v(C_$bit) at=$&tread
    meas tran vh find v(HALF) at=$&tread
    if cb > vh
      let code = code + weight
    end
    let weight = 2*weight
  end
  if code > const.code_max
    let const.code_max = code
  end

  if $case = 1
    let code_10us = code
    let release_10us_v = v_rise
    echo "code_10us = $&code_10us"
    echo "release_10us_v = $&release_10us_v"
  end
  if $case = 2
    let code_1ms = code
    let release_1ms_v = v_rise
    echo "code_1ms = $&code_1ms"
    echo "release_1ms_v = $&release_1ms_v"
  end

  * detector draw at 0.9 V and 1.1 V, after the code is read
  * Every p device of the detector that VCTL feeds, and the whole block for comparison
  if $case = 3
    let code_10ms = code
    let release_10ms_v = v_rise
    echo "code_10ms = $&code_10ms"
    echo "release_10ms_v = $&release_10ms_v"
    let ipor = @n.xhead.xpt.nsg13_hv_pmos[ids] + @n.xhead.xpm1.nsg13_hv_pmos[ids] + @n.xhead.xpm2.nsg13_hv_pmos[ids]
    let ipor = ipor + @n.xhead.xpl.nsg13_hv_pmos[ids] + @n.xhead.xpi1.nsg13_hv_pmos[ids]
    let ipor = ipor + @n.xhead.xpi3.nsg13_hv_pmos[ids] + @n.xhead.xpo1.nsg13_hv_pmos[ids]
    meas tran i09 avg ipor from=60m to=70m
    meas tran i11 avg ipor from=90m to=100m
    meas tran iall09 avg vctl#branch from=60m to=70m
    let i_por_pa = 1e12*abs(i09)
    let i_por_11_pa = 1e12*abs(i11)
    let i_block_pa = 1e12*abs(iall09)
    echo "i_por_pa = $&i_por_pa"
    echo "i_por_11_pa = $&i_por_11_pa"
    echo "i_block_pa = $&i_block_pa"
  end

  * brown-out: PORN must fall on the way down and rise again on the way up
  if $case = 4
    let code_brownout = code
    let t_fall = -1
    let t_back = -1
    meas tran t_fall when v(PORN)=v(HALF) fall=1 from=30m
    if t_fall > 0
      meas tran v_fall find v(VCTL) at=$&t_fall
      let const.porn_assert_v = v_fall
      meas tran t_back when v(PORN)=v(HALF) rise=1 from=$&t_fall
    else
      let const.failed = const.failed + 1
      echo "case 4: PORN did not fall on the brown-out"
    end
    let rerelease_v = -1
    if t_back > 0
      meas tran rerelease_v find v(VCTL) at=$&t_back
    else
      let const.failed = const.failed + 1
      echo "case 4: PORN did not rise after the brown-out"
    end
    let porn_assert_v = const.porn_assert_v
    let assert_ms = 1e3*(t_fall - 30m)
    echo "code_brownout = $&code_brownout"
    echo "porn_assert_v = $&porn_assert_v"
    echo "assert_ms = $&assert_ms"
    echo "rerelease_v = $&rerelease_v"
  end
end

let code_max = const.code_max
let porn_release_v = const.porn_release_v
let failed = const.failed
echo "code_max = $&code_max"
echo "porn_release_v = $&porn_release_v"
echo "failed = $&failed"
.endc
.end
