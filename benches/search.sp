mainboost search: power-on reset, t2 search on transistors, latch hold and idle power

.include cells/mb_search.sp
.include cells/mb_latch6.sp
.include cells/mb_header.sp

* The clock is a 10 us stand-in while the logic runs and 12.8 Hz for the idle figure.
.param tfast=10u tslow={1/12.8} tidle=998u boundary=23
.func bit(x) {0.5*(1 + tanh((x - vdd/2)/0.02))}
.csparam half={vdd/2}
.csparam vdd={vdd}
.csparam tslow={tslow}
.csparam tidle={tidle}
.csparam tstop={tidle+tslow+0.1m}

* VCTL ramps in 20 us. The 1 us corners of the PWL keep the timestep short while the hv
* gates are still below threshold, where longer steps end in 'timestep too small'.
vctl VCTL 0 pwl(0 0 1u {vdd*0.05} 2u {vdd*0.1} 3u {vdd*0.15} 4u {vdd*0.2} 5u {vdd*0.25} 6u {vdd*0.3}
+ 7u {vdd*0.35} 8u {vdd*0.4} 9u {vdd*0.45} 10u {vdd*0.5} 11u {vdd*0.55} 12u {vdd*0.6} 13u {vdd*0.65}
+ 14u {vdd*0.7} 15u {vdd*0.75} 16u {vdd*0.8} 17u {vdd*0.85} 18u {vdd*0.9} 19u {vdd*0.95} 20u {vdd*1})

* clock with real edges through 1 kohm
vfast fast 0 pulse(0 {vdd} 100u 10n 10n {tfast/2} {tfast})
vslow slow 0 pulse(0 {vdd} {tidle+10u} 10n 10n {tslow/2} {tslow})
bclk clk0 0 v = time < {tidle} ? v(fast) : v(slow)
rclk clk0 CLK 1k

* SEARCH high for eleven READY pulses, asynchronous to the clock
vsearch search0 0 pwl(0 0 503.3u 0 503.31u {vdd} 607.7u {vdd} 607.71u 0)
rsearch search0 SEARCH 1k

* Comparator stand-in. READY pulses 2 us after each rising clock edge while LEN is high,
* as the comparator is only enabled then. UP is high while the latched code is below the
* boundary. It follows the code through a 100 ns line, so UP holds until READY has fallen
* and still switches with the edges of C.
vpulse pulse 0 pulse(0 {vdd} 102u 2n 2n 20n {tfast})
bready ready0 0 v = v(pulse)*0.5*(1 + tanh((v(LEN) - {vdd/2})/0.02))
rready ready0 READY 1k
bcode code 0 v = bit(v(C_0)) + 2*bit(v(C_1)) + 4*bit(v(C_2)) + 8*bit(v(C_3)) + 16*bit(v(C_4)) + 32*bit(v(C_5))
bup up0 0 v = {vdd}*(1 - tanh((v(code) - {boundary} + 0.5)/0.05))
rup up0 up1 50
tup up1 0 UP 0 z0=50 td=100n
rload UP 0 50

xhead SEARCH READY VCTL VDDL RSTN LEN PORN 0 mb_header
xsearch READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL 0 mb_search
xlatch D_0 D_1 D_2 D_3 D_4 D_5 LEN PORN C_0 C_1 C_2 C_3 C_4 C_5 VCTL 0 mb_latch6

* t2gen switch gates
cg0 C_0 0 20f
cg1 C_1 0 20f
cg2 C_2 0 20f
cg3 C_3 0 20f
cg4 C_4 0 20f
cg5 C_5 0 20f

* wire load estimate, top-level routes
cw1 READY 0 20f
cw2 LEN 0 20f
cw3 RSTN 0 10f
cw4 PORN 0 10f
cw5 D_0 0 5f
cw6 D_1 0 5f
cw7 D_2 0 5f
cw8 D_3 0 5f
cw9 D_4 0 5f
cw10 D_5 0 5f
cw11 CLK 0 10f
cw12 SEARCH 0 10f

.control
set num_threads=1
option method=gear maxord=1 reltol=1e-4
save v(C_0) v(C_1) v(C_2) v(C_3) v(C_4) v(C_5) v(LEN) v(PORN) v(VDDL) v(VCTL) i(vctl)
tran 100n $&tstop 0 20u uic

let failed = 0
let sentinel = -1e30

* code after the power-on reset, before SEARCH rises
let t_por = 500u
let code_after_por = 0
let k = 0
while k < 6
  let bit = sentinel
  meas tran bit find v(C_$&k) at=$&t_por
  if bit = sentinel
    let failed = failed + 1
  end
  if bit > half
    let code_after_por = code_after_por + 2^k
  end
  let k = k + 1
end

* LEN falls as SEARCH falls, or at the end of a READY pulse under way
let t_close = sentinel
meas tran t_close when v(LEN)=$&half fall=1 from=600u
if t_close = sentinel
  let failed = failed + 1
end

* latched code 1 us after LEN falls, then the bits that move over the 20 cycles after it
let t_held = t_close + 1u
let t_end = t_close + 200u
let code_after_search = 0
let hold_changes = 0
let k = 0
while k < 6
  let bit = sentinel
  let high = sentinel
  let low = sentinel
  meas tran bit find v(C_$&k) at=$&t_held
  meas tran high max v(C_$&k) from=$&t_held to=$&t_end
  meas tran low min v(C_$&k) from=$&t_held to=$&t_end
  if bit = sentinel | high = sentinel | low = sentinel
    let failed = failed + 1
  end
  if bit > half
    let code_after_search = code_after_search + 2^k
  end
  if high - low > half
    let hold_changes = hold_changes + 1
  end
  let k = k + 1
end

* VDDL below VCTL while the logic runs
let vddl_low = sentinel
meas tran vddl_low min v(VDDL) from=510u to=$&t_close
if vddl_low = sentinel
  let failed = failed + 1
end
let vddl_drop_mv = 1e3*(vdd - vddl_low)

* mean power from VCTL over one 12.8 Hz cycle in hold
let t_idle = tidle + 5u
let t_idle_end = t_idle + tslow
let q_idle = sentinel
meas tran q_idle integ i(vctl) from=$&t_idle to=$&t_idle_end
if q_idle = sentinel
  let failed = failed + 1
end
let p_idle_pw = -1e12*q_idle*vdd/tslow

if failed > 0
  echo "ERROR: $&failed measurements failed"
  quit 1
end
print code_after_por code_after_search hold_changes p_idle_pw vddl_drop_mv
.endc
.end
