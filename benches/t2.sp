mb_t2gen testbench: t2 at every code, its largest step and its tracking of 1/(VOUT - VIN)
.include cells/mb_t2gen.sp

* VOUT through its source impedance, VCTL tied to it
vsup supply 0 {vdd}
rsup supply vout 20

* GO from an hv inverter, as the sequencer drives it
vdrv vdrv 0 {vdd}
vgo goin 0 pulse({vdd} 0 100n 1n 1n 2.9u 10u)
xgon go goin 0 0 sg13_hv_nmos w=1u l=0.45u
xgop go goin vdrv vdrv sg13_hv_pmos w=2u l=0.4u

* code bits from the latches
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
rb0 b0 c_0 10k
rb1 b1 c_1 10k
rb2 b2 c_2 10k
rb3 b3 c_3 10k
rb4 b4 c_4 10k
rb5 b5 c_5 10k

xdut go done c_0 c_1 c_2 c_3 c_4 c_5 vout vout 0 mb_t2gen
* sequencer input
cdone done 0 10f

.csparam vnom={vdd}

.control
set num_threads=1
save v(go) v(done) vsup#branch

* runs: every code at the run's supply, then code 32 at both supply ends
let nrun = 66
let codes = vector(nrun)
let supplies = vector(nrun)
let n = 0
while n < 64
  let supplies[n] = vnom
  let n = n + 1
end
let codes[64] = 32
let codes[65] = 32
let supplies[64] = 0.8
let supplies[65] = 1.1
let t2 = vector(nrun)
let nfail = 0
let charge = 0
let idle = 0
let n = 0
let bit = 0
let level = 0

while n < nrun
  let level = supplies[n]
  alter vsup dc=$&level
  alter vdrv dc=$&level
  alter @vgo[pulse] = [ $&level 0 100n 1n 1n 2.9u 10u ]

  let rest = codes[n]
  let k = 0
  while k < 6
    let bit = (rest % 2)*level
    alter vb$&k dc=$&bit
    let rest = floor(rest/2)
    let k = k + 1
  end

* At a 2 ns step the trip left the solver with no converging point in about one run in 200.
  tran 1n 3.2u
  let half = level/2
  let tgo = -1
  let tdone = -1
  meas tran tgo when v(go)=$&half rise=1
  meas tran tdone when v(done)=$&half rise=1
  if tgo < 0 or tdone < tgo
    let const.nfail = const.nfail + 1
    echo "missed measurement in run $&n"
  else
    let const.t2[n] = tdone - tgo
  end
  if n = 32
    let q = 1
    meas tran q integ i(vsup) from=0 to=3.2u
    if q > 0
      let const.nfail = const.nfail + 1
      echo "missed charge measurement"
    else
      let const.charge = -q
    end
  end
  destroy $curplot
  let n = n + 1
end

* idle current, GO held low, from a transient started at rest
alter vsup dc=$&vnom
alter vdrv dc=$&vnom
alter @vgo[pulse] = [ $&vnom $&vnom 0 1n 1n 1 2 ]
option gmin=1e-15
tran 20u 3m 0 20u uic
let idle = 1
meas tran idle avg i(vsup) from=2m to=3m
if idle > 0
  let const.nfail = const.nfail + 1
  echo "missed idle measurement"
else
  let const.idle = idle
end

setplot const
if nfail = 0
  let t2_min_ns = t2[0]*1e9
  let t2_max_ns = t2[63]*1e9
  let t2_mid_ns = t2[32]*1e9
  let t2_mid_08_ns = t2[64]*1e9
  let t2_mid_11_ns = t2[65]*1e9
  let track_err_pct = 100*((t2[65]/t2[64])/((0.8 - 0.04)/(1.1 - 0.04)) - 1)
  let energy_pj = charge*vnom*1e12
  let idle_pa = -idle*1e12
  let power_pw = energy_pj*12.8 + idle_pa*vnom
  print t2_min_ns t2_max_ns t2_mid_ns t2_mid_08_ns t2_mid_11_ns track_err_pct
  print energy_pj idle_pa power_pw

* steps that bound any t2 from 40 to 300 ns
  let t2_step_ratio = 0
  let n = 0
  while n < 63
    let short = t2[n]
    let long = t2[n + 1]
    if short > long
      let short = t2[n + 1]
      let long = t2[n]
    end
    if long > 40e-9 and short < 300e-9
      let ratio = long/short
      if ratio > t2_step_ratio
        let t2_step_ratio = ratio
      end
    end
    let n = n + 1
  end
  print t2_step_ratio

  let n = 0
  while n < 64
    let ns = t2[n]*1e9
    echo "code $&n: $&ns ns"
    let n = n + 1
  end
else
  echo "t2 bench: $&nfail measurements missed, no figures printed"
end
.endc
.end
