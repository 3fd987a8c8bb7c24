mainboost cold: VCTL ramps up from 0 V in hold mode, code and energy of the first cycles
.param tcode=8 tfirst=1m tsearch=0.5m
.include benches/converter.inc

vctl VCTL 0 pwl(0 0 50u {vdd})
vsearch search0 0 0
xdut LX VIN VOUT VCTL 0 CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP mainboost
.csparam tstop={tfirst+3/fclk-0.2m}
.csparam period={1/fclk}
.csparam cdd=200n
.csparam half={vdd/2}

.control
set num_threads=1
set numdgt=12
option method=gear reltol=1e-4 klu
save v(VOUT) v(xdut.C_0) v(xdut.C_1) v(xdut.C_2) v(xdut.C_3) v(xdut.C_4) v(xdut.C_5)
tran 10u $&tstop 0 1m uic

* code after the power-on reset
let t_code = 0.9m
meas tran c0 find v(xdut.C_0) at=$&t_code
meas tran c1 find v(xdut.C_1) at=$&t_code
meas tran c2 find v(xdut.C_2) at=$&t_code
meas tran c3 find v(xdut.C_3) at=$&t_code
meas tran c4 find v(xdut.C_4) at=$&t_code
meas tran c5 find v(xdut.C_5) at=$&t_code
let code_por = (c0 > half) + 2*(c1 > half) + 4*(c2 > half) + 8*(c3 > half) + 16*(c4 > half) + 32*(c5 > half)

* energy into C_DD in each of the first three cycles
let k = 0
let e_min_pj = 1e9
while k < 3
  let ta = 0.9m + k*period
  let tb = ta + period
  meas tran va find v(VOUT) at=$&ta
  meas tran vb find v(VOUT) at=$&tb
  let e_pj = 0.5*cdd*(vb*vb - va*va)*1e12
  echo "cycle $&k energy_pj $&e_pj"
  if e_pj < e_min_pj
    let e_min_pj = e_pj
  end
  let k = k + 1
end
print code_por e_min_pj
.endc
.end
