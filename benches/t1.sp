mb_t1gen testbench: t1 at every trim code, drift against 0.9 V and 27 C
.include cells/mb_t1gen.sp

* supplies, the GO driver has its own
vctl vctl 0 {vdd}
vdrv vdrv 0 {vdd}

* GO from an hv inverter, as the sequencer drives it
vgo goin 0 pulse({vdd} 0 200n 2n 2n 14u 40u)
xgon go goin 0 0 sg13_hv_nmos w=1u l=0.45u
xgop go goin vdrv vdrv sg13_hv_pmos w=2u l=0.45u

* static trim code
vb0 t1_0 0 0
vb1 t1_1 0 0
vb2 t1_2 0 0
vb3 t1_3 0 0

xdut go done t1_0 t1_1 t1_2 t1_3 vctl 0 mb_t1gen

* DONE load: the sequencer's gates on T1DONE and the top-level wire
xld1 0 done 0 0 sg13_hv_nmos w=4u l=0.45u
xld2 vdrv done vdrv vdrv sg13_hv_pmos w=8u l=0.4u
cwire done 0 10f

* reads back the simulation temperature
btemp tsense 0 v=temper
rtemp tsense 0 1meg

.control
set num_threads=1
let t1c = vector(16)
let t1r = vector(16)
let nfail = 0
let energy = 0
let vcorner = 0
let tcorner = 0
let vs = 0
let code = 0

op
let const.vcorner = v(vctl)
let const.tcorner = v(tsense)
let const.vs = const.vcorner

* pass 1 at the corner, pass 2 at 0.9 V and 27 C
* Keep the 5 ns step. With 20 ns steps the run latch was seen to flip in a single Newton solve
* before TRIP2 rose (ff, 0 C, 1.1 V, code 15), which gives a t1 that is too short.
foreach pass 1 2
  if $pass = 2
    let const.vs = 0.9
    alter vctl dc=0.9
    alter vdrv dc=0.9
    alter @vgo[pulse] = [ 0.9 0 200n 2n 2n 14u 40u ]
    option temp=27
  end
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          let level = const.vs
          let const.code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
          let bit = $b0*level
          alter vb0 dc=$&bit
          let bit = $b1*level
          alter vb1 dc=$&bit
          let bit = $b2*level
          alter vb2 dc=$&bit
          let bit = $b3*level
          alter vb3 dc=$&bit
          tran 5n 12u
          let half = const.vs/2
          let tgo = -1
          let tdone = -1
          meas tran tgo when v(go)=$&half rise=1
          meas tran tdone when v(done)=$&half rise=1
          if tgo < 0 or tdone < 0
            let const.nfail = const.nfail + 1
            echo "missed measurement at code $&const.code, pass $pass"
          end
          let t1 = tdone - tgo
          if $pass = 1
            let const.t1c[const.code] = t1
          else
            let const.t1r[const.code] = t1
            if const.code = 0
              let charge = 0
              meas tran charge integ i(vctl) from=0 to=12u
              let const.energy = -charge*const.vs
            end
          end
        end
      end
    end
  end
end

* back to the corner
alter vctl dc=$&const.vcorner
alter vdrv dc=$&const.vcorner
option temp=$&const.tcorner

setplot const
let n = 0
while n < 16
  let tc = t1c[n]*1e6
  let tr = t1r[n]*1e6
  echo "code $&n: t1 $&tc us, at 0.9 V and 27 C $&tr us"
  let n = n + 1
end

* figures, energy from the longest code at 0.9 V and 27 C
if nfail = 0
  let drift = 100*vecmax(abs(t1c/t1r - 1))
  let longest = vecmax(t1c)*1e6
  let shortest = vecmin(t1c)*1e6
  let ratio = (t1c[0]/t1c[15])^(1/15)
  let steps = vector(15)
  let n = 0
  while n < 15
    let steps[n] = t1c[n]/t1c[n+1]
    let n = n + 1
  end
  let spread = 100*vecmax(abs(steps/ratio - 1))
  let epj = energy*1e12
  let ppw = energy*12.8*1e12
  echo "drift_pct = $&drift"
  echo "t1_min_us = $&shortest"
  echo "t1_max_us = $&longest"
  echo "step_ratio = $&ratio"
  echo "step_spread_pct = $&spread"
  echo "energy_pj = $&epj"
  echo "power_pw = $&ppw"
else
  echo "t1 bench: $&nfail measurements missed, no figures printed"
end
.endc
.end
