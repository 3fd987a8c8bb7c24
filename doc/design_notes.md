# Design notes

Failures met while building mainboost, each with its cause and the fix that was taken. Figures
name the run that made them.

## N0 is an hv device

The plan called for an lv N0. The leakage table (`doc/tables/n0_leak.csv`, from `make tables`)
shows why that cannot meet the efficiency row at ff_hot: at VDS = 40 mV an lv nmos of 0.13 µm
leaks 25.5 nA per 100 µm at ff and 60 °C, while its on-resistance is about 9 Ω for the same
width. The product ron × ioff sets the best split between conduction loss (3.6% per Ω) and
leakage loss (2.5% per nA), and for the lv device that best split still costs over 90% of the
harvested power. Longer lv devices leak more, not less, because of the halo implant. The hv
nmos at 0.45 to 0.6 µm has a ron × ioff about 100 to 300 times lower, so N0 is now an hv nmos of
6000 µm × 0.5 µm driven from VCTL. The hv device is also rated 3.3 V, so LX at VOUT plus a diode
drop no longer overstresses it.

## P0 turn-on from the LX edge

With P0's turn-on started from the LX sense, the signal must pass the sense, the sequencer, an
hv level shifter and a driver that moves several pC, all within the 1 to 3 ns that LX takes to
slew from 0 V to VOUT. That is not possible at these currents. The driver's pull-down now runs
through an hv nmos whose gate is LX itself, in series with the arm device driven by PH2H. PH2 arms
the driver when t1 starts, so the shifter's delay is out of the dead time, and P0 turns on as LX
rises through about 0.5 V. In the first power-stage run (tt, main point, scratch deck) P0's gate
crossed 0.9 V 0.5 ns after LX reached VOUT and LX peaked at 1.01 V.

## Floating P0 gate while armed

Arming the driver leaves P0's gate undriven while LX is low. With no input at all, LX never rises,
and the gate would leak down over the 78 ms cycle until P0 conducted from VOUT. A 0.5 µm × 10 µm
hv pmos keeper from VMAX now holds the gate. It draws a few µA only during t2.

## Sequencer that never ends

A sequence whose LX never rises (no input) produced no T2DONE, no STROBE and no READY, and the
cycle latch stayed set for good. The cycle latch is now also cleared while CLK is low, so no
sequence outlives its half period.

## STROBE polarity

The first sequencer had an even number of inversions after the STROBE NAND, so STROBE sat high
between cycles, READY followed it in hold mode and held the cycle latch cleared. One more
inverter fixed it.

## Whole-converter run time

ngspice takes its largest time step from the print step unless a maximum step is given. With a
10 µs print step, a 78 ms cycle cost 8000 points even when nothing moved. Every converter deck now
gives a maximum step of 1 ms, and the clock edges supply the breakpoints. The pump deck went
from 17 s to 3.5 s for 5 cycles.

## t2 code capacitors pumped below VSS

In the first t2 generator an unselected code capacitor floated on its off switch. Each reset of
the ramp node pulled its bottom plate to about -0.2 V, where the switch's drain junction conducts
(scratch run of the whole converter, tt, 3 cycles). An unselected unit is now shorted across by a
second switch, so it holds no charge and the bottom plate stays at the ramp node.

## Level shifter turn-off

The first shifter took its output from the node that rises through the weak cross-coupled load.
P0's turn-off then lagged PH2 by about 60 ns in the first cycle from cold. The output now comes
from the other node, which falls through the strong pull-down, and the lag fell to about 20 ns
(scratch run, tt).

## Search logic power-up

When VDDL passes about 0.27 V on the way up, the twelve identical flip-flops of the search logic
resolve together, and ngspice stopped with a time step too small. A 5 ns or 5 µs ramp passed
where a 50 ns ramp failed, so this is a solver stall, not a circuit fault. The converter benches
now place a time-step aid, a pulse source connected to nothing but its own resistor, that gives
1 ns breakpoints for 400 ns after SEARCH rises.

## Whole-converter runs stop in ngspice

The first whole-converter benches stopped with "timestep too small" at a few events: the
power-on reset's Schmitt trigger about 100 µs after VCTL came up, the t1 comparator's trip, and
READY clocking the twelve flip-flops of the search logic. Three causes were found in scratch runs
of the main bench at tt (2 cycles each).

- The substrate PNP at P0's drain (pnpMPA) was placed with its emitter area only. Its collector
  area then defaulted to the kit's 13 µm², which scales the collector resistance to 45 kΩ and the
  reverse knee current down by 45 times. One run stopped with "trouble with xpnp". The fixture now
  gives the collector the area of P0's n-well (ac = 6000 µm², pc = 400 µm), and with that the
  main deck ran two whole cycles at the project's own tolerances (gear, reltol 1e-4, KLU) in
  160 s, where the tightened tolerances of the first attempts cost 60 to 90 s a cycle.
- The search logic on transistors costs about 70% of every Newton iteration and resolves twelve
  identical flip-flops together. The whole-converter benches now run it as its RTL through
  ngspice's d_cosim and Icarus, behind adc and dac bridges, with sg13g2 buffers on VDDL at its
  outputs (`search_rtl` in the fixture). The standard cells stay in ctrl and in the search bench.
  ngspice lowers the truncation tolerance to 1 when any XSPICE device is present, which doubles
  the time points, so the decks set `xtrtol=7` to keep the usual value.
- The kit's MOS models are OSDI devices, and ngspice hands an OSDI device the last Newton iterate
  as its starting point. After a step is rejected for non-convergence, the next attempt starts
  from the failed iterate instead of from the last accepted point, and often fails again down to
  the minimum step. Such a rejection happens when a step of some tens of ns crosses N0's turn-off
  or a regenerative switch. The fixture therefore places breakpoints after each rising clock edge
  (every 10 ns from 1.5 to 4.5 µs, every 50 ns elsewhere up to 8 µs), and the decks raise the
  Newton limit of a time step to 100 iterations, so that a large step converges instead of being
  rejected. Scratch runs with 50 ns breakpoints throughout and the 100-iteration limit ran 20
  cycles at tt and 12 at ss_cold (about 2,000 time points and 40 s a cycle), but stopped in the
  first cycle at ff_hot, where P0 turned off on a 20 ns step with 1.5 mA flowing back; with the
  10 ns window the same ff_hot deck ran its 4 cycles (about 3,400 points a cycle).
- The old power-on reset trips its Schmitt trigger from a slow RC node long after every other
  node has settled, so the step there is some 30 µs, and about half of the scratch runs stopped at
  that trip. The reset is replaced by a level detector that trips during the VCTL ramp, where the
  steps are small anyway.

## Search logic through the bridges

The first scratch runs with the RTL search logic searched 32, 16, 4 and then 7, skipping codes.
The adc bridges had a 0.1 V band in which they give X, and READY crossing it went 0, X, 1: two
rising edges for Icarus, so two decisions a cycle. The bridges now switch at VDD/2 with no band,
and the wrapper in `benches/zcs_search_cosim.sv` reads X as 0 on every input. The next scratch
run searched 32, 16, 8, 4 as it should.

## CPU time under d_cosim

Once d_cosim has loaded Icarus, ngspice's `rusage` prints nothing, so the first finished main run
had no CPU figure and its measurement stopped. The decks now call `scripts/cpu_time.py` through
`shell`, which reads the ngspice process's own CPU ticks from /proc.

## Time reversal in the co-simulation

In the CI run of the second landing, eff's mismatch samples 3 and 5 gave no figure. Each first
stopped at the default tolerances, at the substrate PNP on a rising clock edge (below), and the
rerun at the tight tolerances then printed "time reversal in Icarus Shim VPI" at 0.587 s and
"output scheduled with impossible delay" for the logic, which the command benches count as a stop.
ngspice had rejected a time step after Icarus had already moved on, and Icarus cannot go back;
main at ff_hot had stopped on the same message. The whole-converter benches now run the search
logic as XSPICE digital gates, which Yosys synthesises from the same RTL (`make xlogic`,
`scripts/gen_xspice.py`). XSPICE's event-driven gates back up with the analog solver. The start
code 63 of the zcs bench is a preset flip-flop in the fixture. A unit test runs the gates on a
random UP sequence with two resets against a plain model of the RTL. With the gates, lx0 at tt
gives the same figures as before (-0.427 V, 70.4% left at turn-off), and main at ff_hot runs its
20 cycles (0.43 nW, LX 0.12 V above VOUT in the held cycles; scratch runs of this commit, with
the 1 ns gates below).

The gates first had XSPICE's usual 1 ns a gate. In the next CI-time run every eff run then held
code 30 where it had held 23 or 24, at 62 to 73% instead of 74 to 76%, and each had gone from
code 32 to 48 in its first cycle. A scratch run that saved the comparator's outputs showed UP
falling from the comparator's reset level 4 ns before READY rose, while the path from UP through
some eight gates to the flip-flops took 8 ns, so the flip-flops took the reset level. The RTL
has no delays, and the gates now get 1 ps; the first decision then goes from 32 to 16 (main, tt,
scratch run). The unit test now lets UP settle 2 ns before READY, and it fails with the 1 ns
gates. The standard cells on VDDL need time there too: how much, against those 4 ns at ss_cold,
is not simulated yet and is listed as the logic's setup margin.

## Control power not read

The ctrl bench printed its figure as `p_ctl_nw` while the control_power row reads `p_ctrl_nw`,
so the CI run of this change found no value although the bench had measured 0.637 nW at tt. The
bench now prints `p_ctrl_nw`; a rerun of ctrl at tt gave the same 0.637 nW and met the row.

## STROBE too late for a short t2

The first whole-converter run to finish (main bench, tt, scratch copy) searched 32, 16, 8, 4, 2
and ended the binary search at code 3, although code 4 had left +0.31 mA (15% of the peak) at
P0's turn-off and needed a longer t2. STROBE came 28 ns after P0OFF, from the 2.6 ns RC and the
slow inverter behind it. By then the body diode had already carried the remaining current to zero
and LX was falling back through VOUT, so the comparator read "too long". The RC is gone and
STROBE follows P0OFF through three inverters. The same scratch run then searched 32, 16, 8, 4, 6,
7, 7 and tracked to code 9 and 10, with the current at turn-off within ±0.13 mA (6% of the peak)
from the ninth cycle on.

## Search parked a quarter of the peak short

With STROBE fixed, the zcs bench at tt still ended its search from code 0 at code 15 with 24% of
the peak left at P0's turn-off (CI run of the first landing). A scratch copy that saved P0's gate,
P0OFF and STROBE showed why. In the first cycles from cold VMAX sat near VOUT, P0's gate took
6 to 9 ns to pass 0.6 V, and STROBE came 14 to 17 ns after the gate left 0.3 V (8 ns once VMAX was
up). A current left at turn-off runs down through the body diode at about 33 mA/µs, so any
residual below about 0.5 mA, a quarter of the peak, was gone by the time the comparator looked,
and LX was already falling back through VOUT. The search read every such cycle as too long.

Four changes bring the sample to 4.4 to 7.9 ns after the turn-off (zcs, tt, scratch run):

- STROBE is the NAND of T2DONE and P0OFF and one inverter, where it had three more inverters.
- STROBE drives the comparator's tail and reset devices directly, and EN moved into the tail
  stack. The gate pair that made the comparator's clock is gone.
- P0's pull-up is twice as wide, and the P0OFF sense inverter trips lower, as P0 turns off.
- The VPUMP store is 64 pF instead of 255 pF, so VMAX is above VOUT from the third cycle from
  cold instead of the fifth (pump bench, tt, 0.8 V). The step at P0's turn-off is now 2.6% of
  VPUMP, and the doubler meets the kit's MIM area rule.

The zcs bench then held code 23 from code 0 and 24 from code 63, with 10.1% and 11.0% of the peak
at turn-off from the ninth cycle on (tt, scratch run, before the substrate PNP below was changed).
A second look at the final zcs waveform (tt, from code 0, with the 300-unit PNP) shows the bias
turned round. The search settles at codes 23 and 24 with the current already reversed at P0's
turn-off, −7% to −11% of the peak. At the sample, 4.6 ns later, the current is −0.2 to −0.3 mA,
yet LX is still 3 to 37 mV above VOUT, so the comparator reads "too short" and the code steps up.
The likely cause, not yet checked, is the faster gate edge of P0 coupling into LX through P0's
gate-drain capacitance. The row holds at tt (11.0% worst), but this offset, and not the late
sample, now sets where the search settles.

## Substrate PNP leakage

The fixture's PNP at P0's drain was one kit device with a 600 µm² emitter. At ff, bcs and 60 °C it
drew 40 nA from VOUT into the substrate, 25 times the harvested power, and it was what sank the
ff_hot rows. A DC sweep of the instance alone showed that the model's reverse current grows with
the square of the emitter area parameter (0.45 pA at 2 µm², 45 pA at 20 µm², 40 nA at 600 µm²),
which no junction does. The fixture now uses 300 of the kit's 2 µm² devices in parallel, which
keeps the forward behaviour and leaks 0.13 nA at the same corner. The first main run with the 300
units fell from 55% to 33% at tt: ngspice puts its gmin of 1e-12 S across every junction, and 600
junctions at 0.9 V drew 0.8 nA. The whole-converter fixture now sets gmin to 1e-15 S, well below
the units' own leakage, and main then gave 77.7% at tt (scratch run). A 1 Ω resistor in series with
the emitter stands for the drain stripes' contacts; without it the single large device stopped
ngspice in net's seventh cycle at tt.

## Search logic not loaded

A scratch copy of the repository without `make cosim` ran the zcs bench to the end with the code
stuck at 0. ngspice only warns when d_cosim cannot open the Icarus image, and the bridges then
drive every output low. Each whole-converter figure now reads the run's log and fails on that
warning.

## Pump bench windows

The first per-cycle check of P0's gate in the pump bench read every second cycle from about
cycle 13 on as a miss. The control language substitutes a vector into a command with six
significant digits, so a 3.5 µs window at 1.09475 s had zero width. The check is now done in
Python from the written waveform (`scripts/measure.py pump`), with tests on a known waveform.

## Power-on release at 1.1 V

The lx0 bench (code 0 at 1.1 V) stopped with 'timestep too small' 31 µs after the supply ramp at
tt, where the power-on reset releases and its hysteresis loop regenerates. Tighter tolerances
(`abstol=1e-13 vntol=1e-6 chgtol=1e-16`) in that deck, and a 100 fF capacitor on PREL in a scratch
copy of the header, each ran through. The deck keeps the tolerances and the header is unchanged.
The same release stopped main and zcs at ss_cold, 21 ms after the ramp, once the substrate PNP
became 300 units with a small gmin; the header capacitor did not help there (stop at 24 ms), the
tolerances did, but they cost about 1.7 times the CPU time (eff at tt went from 66 to 111 s a
cycle in a CI run of this round), which took the whole CI run past its two hours, and main at
ss_cold and ff_hot past its bench time-out. Only the eff bench keeps them, for a run that stops at
the default tolerances (its ff_hot run stops in the third cycle and then gives 51.5%); lx0 keeps
them always. main and zcs at ss_cold still stop at the release, and stay listed. The zcs bench
holds the latches only after the search from code 0, as after power-up.

## Substrate PNP base resistance

net at tt stopped with 'timestep too small' at 0.46975 s, and eff's samples 3 and 5 at 0.3916 s
and 0.8604 s: each exactly a rising clock edge (1 ms plus a whole number of periods), about
110 ns into it, with trouble named at the substrate PNP. Pre-edge breakpoints (20 and 10 us
before each edge) moved the stop to the edge of cycle 13, a 50 us maximum step to that of cycle
12, and gmin at 1e-12 to that of cycle 4 (net, tt, scratch runs). The kit's pnpMPA gives its base
resistance a knee at irb = 1 fA, from rb down to rbm = 0.9 rb, and ngspice's Gummel-Poon code
sets that resistance from the base current of the last iterate without its derivative. Held off,
the PNP's base current sits at femtoamperes, at the knee. A scratch copy with the same model and
a constant base resistance (irb and rbm left out) ran net's 20 cycles at tt: 0.736 nW into C_DD,
46.2% (net, scratch run). The fixture now places that model as `pnpMPA_rb`, the kit's subcircuit
text with only those two parameters left out, so that the corner factors still apply. The only
difference is that the base resistance stays at 700 ohm where the kit's falls toward 630 ohm
once the base carries more than about a femtoampere.

It is not the whole cure. main at ss_cold then ran through the power-on release that had stopped
it (scratch run), but in the next CI-time run five of eff's eight runs still stopped at the
default tolerances, three of them on a clock edge or at SEARCH's rise with trouble named at the
PNP, and were run again at the tight ones. A stop shows up only in a long run, and a different
stop time or saved vector moves it, so one scratch run that passes proves little.

## Search settles reversed at ff_hot: a delayed STROBE (first attempt)

At ff_hot the zcs bench's search settled with the current reversed at P0's turn-off (-11% and
-15% in the last two cycles from code 0, CI run of the second landing). Its waveform shows why:
as P0's gate rises it kicks LX some 130 mV above VOUT (110 mV at tt) through P0's gate-drain
capacitance, and LX then falls at the reversed current over about 10 pF, 30 mV/ns for 0.3 mA.
STROBE came 1.6 ns after the turn-off at ff_hot and 4.4 ns at tt, while the kick still held LX
above VOUT, so the comparator read a reversed current as "too short". A current left forward runs
down at about (VOUT - VEP/2)/L, so a late sample errs the other way; the two cancel at
I = a*tau/2 - K*C/tau, near zero for tau of 8 to 12 ns.

A first attempt put an RC delay (33 kohm of rhigh into 100 fF) between two hv inverters ahead of
STROBE's driver: 7.8 ns at tt, 3.3 ns at ff, 24.9 ns at ss, wcs, 0 C, 0.8 V, on its own. An lv
version was faster at ss, but an off lv n device leaks 2.7 nA at ff, 60 C, 1.1 V, and the devices
that start the delay are off between strobes. In the main bench (scratch runs of the commit that
added it) ff_hot then ended its search at code 34 with -9.7% left at turn-off, where it had ended
at 24%, but tt took the wrong decision in its first cycle from cold (code 48 from 32 with LX
1.4 V below VOUT at the sample), ran out of search cycles and held code 27 at -22%. The delay was
taken out again. That first decision turned out to come from the search logic's gate delays
(see 'Time reversal in the co-simulation'), which upset ff_hot's first decision as well, so this
attempt is not judged yet; it stays open on the zcs_current row at ff_hot.

## Search settles reversed at ff_hot: a delayed STROBE (second attempt)

With the search logic's gates at 1 ps (see 'Time reversal in the co-simulation'), the same RC
delay went back in. At tt and ff_hot it did what it was meant to do (scratch runs of that
commit): main ended at code 20 with 5.5% left at turn-off at tt (77.9%) and at code 33 with 5.0%
at ff_hot, where it had ended at 8.2% and 14.9%; zcs at tt found code 21 from both ends with 3.9%,
and at ff_hot codes 33 and 35 with 14.9%, and the hold deck changed no bit at either corner.

At ss_cold it broke the search. main at ss_cold (with the start and time-step changes below)
searched 32, 16, 8, 4, 2, 1, 0 and held code 0, with 15.4% left at turn-off, and zcs from code 0
did the same. The chain's delay at ss, wcs, 0 C, 0.8 V is about 25 ns (27 ns with 40 fF on STROBE,
against 8.5 ns at tt and 3.6 ns at ff, scratch deck of the chain), and it hardly depends on the
resistor: with a quarter of it, or with wider inverters, it stays at 24 to 28 ns, because the hv
devices at 0.8 V and 0 C switch near their threshold. A forward current left at turn-off ends in
the body diode after about 32 ns per mA, so every sample later than that reads LX below VOUT
and calls the code too long, and at ss_cold the search walked down to code 0. The delay was taken
out again. What the sample needs is a delay near 5 ns at every corner, which three hv gates at
0.8 V cannot give, while lv gates that could leak nanoamperes at ff_hot between strobes. This
stays open on zcs_current at ff_hot.

## Inconsistent start

lx0 at ss_cold stopped on its first time step (100 ns) and eff at ff_hot at its initial time
point, both with trouble named at the substrate PNP. Those benches gave C_DD the supply as its
initial condition under `uic`, while every other node, the PNP's inner nodes among them, started
at 0 V: P0's gate and drain, VMAX and the PNP's inner base sat at 0 V beside a charged VOUT, and
the first step had to absorb it. A copy of the lx0 deck with a 1 ns first step ran past it; an
operating point with C_DD held by `.ic` failed at the PNP instead. The fixture was changed to
charge C_DD with a current over the first 10 µs, beside the VCTL ramp, as the net bench already
did, so that every node and every source started at 0 V. lx0 at ss_cold then ran its three cycles and eff at
ff_hot gave 51.5% at the default tolerances (scratch runs).

In the CI-time run of the commit that brought it in, together with the 100 µs maximum step of
'The power-on release in a long time step' (commit 37f4ef8), eff gave 75.3% at tt, 75.2% at
ss_cold and 51.5% at ff_hot, each at the default tolerances, and lx0 at tt -0.092 V. But main
and zcs at ff_hot stopped at 12.0 µs, 2 µs after the charge had ended, main and zcs at ss_cold
at 21.45 ms, ctrl at tt at 0.235 s and net at tt at 0.46975 s, and in the mismatch samples eff 1
and 5 and zcs 1, 2 and 5 stopped. main_corners and control_power, which the run before had met,
were left without a figure, so the run was stopped and the decks went back to C_DD's initial
condition and the 1 ms step. lx0 at ss_cold therefore still stops on its first step.

Two short copies of those runs, cut after the stop, point at what to mend next (scratch runs):
- main at tt with the 450 ohm damper of 'LX ring at code 0' and C_DD's initial condition stops
  at its initial time point in 2 s of CPU. It gets past its start (0.3 ms and more before each
  copy was stopped) without the PNP, with gmin at 1e-12, with a 1 ns print step (so a 10 ps
  first step), and with the PNP as one device of 300 units' area in place of 300 units.
- main at ff_hot with the 0 V start stops at 12.0 µs with trouble named at the t2 generator's
  node VR, also without the PNP, and with a 1 ms maximum step. Breakpoints from 10 to 20 µs, or
  the power-on aid's breakpoints begun at 5 µs instead of 20 µs, each carry it to 60 µs.

## LX ring at code 0

At code 0 and 1.1 V, P0 turns off with some 70% of the peak still flowing, the body diode carries
it for about 40 ns with LX near VOUT + 0.75 V, and LX then rings down. With a damper of about
2 kohm, near sqrt(L/C_LX), the ring was underdamped and went to -0.43 V at tt and -0.34 V at
ff_hot, where N0's drain diode caught it. A damper of about 900 ohm gave -0.34 V at tt; about
450 ohm (four times the width of device and resistor) gives -0.09 V at tt (lx0, scratch run on
the decks of the last landing), and -0.21 V at ss_cold and -0.05 V at ff_hot (scratch runs with
the 0 V start of 'Inconsistent start' and the second STROBE attempt, without which lx0 at
ss_cold stops on its first step). The damper is on only while LX should sit at VIN, so it
costs no conduction; its gate adds some 1 pW.

It did not stay. In the CI-time run of the commit with this damper alone on the decks of the last
landing (commit 4482593), main at tt stopped at its initial time point with trouble named at the
substrate PNP, ctrl at tt at 0.548 s, eff's sample 1 at 0.626 s and sample 5 at 0.51 ms, and eff
at ss_cold stopped at both tolerances, at 4.10 and 3.72 ms; eff at ff_hot and samples 2 to 4 ran.
main_typ and control_power were left without a figure, so the run was stopped and the damper
went back to about 2 kohm. main's stop at its initial time point is the inconsistent start of
'Inconsistent start'; why the wider damper brings it on was not looked at. With the 0 V start the
same damper ran lx0 at every corner, but that start stopped main elsewhere, so the damper waits
for a start that holds in every bench.

## The power-on release in a long time step

At ss_cold the power-on reset releases about 21 ms after the ramp, where the whole-converter runs
took 1 ms steps. main at ss_cold stopped there in a scratch run of the second STROBE attempt,
with trouble named at the substrate PNP, although the PNP sat reverse-biased with LX at VIN; the
step before the stop was 1 ms long and PORN had begun to rise. The kit's MOS models are OSDI
devices, which keep their last iterate after a rejected step, so a long step that fails across
the release fails again at every shorter one. In a copy of that run cut at 30 ms, abstol=1e-13,
chgtol=1e-16, the two together, and one PNP device of 300 units' area at gmin 1e-12 each stopped
within 21.4 ms. Breakpoints every 100 µs from 1 to 41 ms, or a 100 µs maximum step, each ran
through; the maximum step cost no more CPU time up to there (184 s to 29 ms against 200 s to the
stop at 20.4 ms). With a 100 µs maximum step in every whole-converter deck, main at ss_cold and
track at tt ran past the points where they had stopped (scratch runs with the STROBE delay).
Without the STROBE delay, in the CI-time run described under 'Inconsistent start', main and zcs
at ss_cold stopped at the release all the same, at 21.45 ms, and the step went back to 1 ms.

eff at ss_cold, at 0.9 V, releases 4.15 ms after the ramp. In a scratch run with the STROBE
delay it still stopped there at the default tolerances with 100 µs steps, as PORB began to fall
(without the delay, in the CI-time run, it ran through). In a copy cut at 5 ms, trtol=1
stopped at the same place, and the cold bench's tolerances (abstol=1e-15 vntol=1e-7
chgtol=1e-17 trtol=1) at 0.5 ms; a 10 µs maximum step ran through (240 s of CPU to 5 ms, against
191 s to the stop); it was not tried over a whole run. eff keeps its rerun at the tight
tolerances for such a stop.

## Runs that still stop

These stops were seen in the CI-time run on commit f410036, with the consistent start and the
blocks of this round (each row they leave without a figure is in `signoff/pending`):

- eff at ff_hot stopped at 46 µs, at ss_cold at 0.392 s and sample 3 at 0.704 s at the default
  tolerances, and each gave its figure on the rerun at the tight ones. The other six eff runs
  ran at the default tolerances.
- ctrl at tt stopped at 0.548 s, the rising clock edge of cycle 8, with trouble named at the
  substrate PNP. At `abstol=1e-13 vntol=1e-6 chgtol=1e-16`, as net uses, it ran its ten cycles
  (0.406 nW, 157.5 s of CPU a cycle, scratch run of commit d7fdcfe), so ctrl now runs at those.
- track at tt stopped at 0.782 s with trouble named at the substrate PNP.
- zcs: in that run the window that loads code 63 ended at 6.4 ms in a stretch of long steps,
  and three of the five samples stopped there or at the first clock edge; the window now has
  breakpoints after each edge (see 'Latches that close on SEARCH' for why the window moved).
  The hold deck's new case stopped at ff_hot in that run.

The stops that the earlier rounds listed here (eff at its first time point at ff_hot and at the
power-on release at ss_cold, lx0 at ss_cold on its first step, zcs at ss_cold) are gone with
the consistent start.

## CPU time of each bench

Simulator CPU time in the CI-time run on commit f410036, from the `cpu_seconds` line that every
converter deck writes; the block benches write none and took a few minutes together. The machine
ran other simulations beside it, so the figures are upper bounds.

| bench | runs | CPU minutes | note |
|---|---|---|---|
| zcs | 8 | 104 | several runs stopped early in that run |
| eff | 8 | 84 | three reruns at the tight tolerances |
| main | 3 | 41 | 30 s a cycle at tt and ff_hot, 61 s at ss_cold with the 0 °C breakpoints |
| lx0 | 3 | 20 | |
| net | 1 | 17 | tight tolerances |
| ctrl | 1 | 12 | stopped; 26 minutes at the tight tolerances |
| track | 1 | 6 | stopped |
| model | 1 | about 18 | scratch run, not in that CI run |

The whole of `.ci/run` took 54 minutes and 336 core-minutes, where the last landing's took 64
minutes and 496 core-minutes. The run on commit 02b754c, with ctrl at the tight tolerances, the
model bench and the zcs window's breakpoints, on a clean clone with nothing else running, took
56 minutes and 413 core-minutes and ended SIGNOFF OPEN; the same stops as above remained, but
for ctrl, which ran.

## Leak bench read the selector too

The leak bench read P0's leakage as the whole current from VOUT, which also carries the supply
selector's, and it held the gate at a fixed 1.75 VDD. The crossed-corner runs showed negative
ratios from it. With VPUMP equal to VOUT for the reference, VMAX also sat in the selector's dead
zone, and at ss_cold the operating point gave P0 117 µA. The bench now lets the doubler settle
for 15 cycles with P0 switching, drives a second highside's VMAX and VPUMP from that settled
VPUMP, and reads P0's leakage at LX. At 1.1 V and 60 °C the ratios are 0.019 (tt), 0.055
(ss_cold) and 0.025 (ff_hot), with 196 pA left at ff_hot (leak, scratch runs of this commit). The supplies of the doubler's half
ramp in 20 µs, because at ff, 0 °C and 1.1 V its first time point failed when they were switched
on at once. At that crossing the ratio is 0.87: at 0 °C the subthreshold leakage is small and
P0's gate-induced drain leakage at a 2.12 V gate is as large (74 pA against 85 pA).

## t1 drift at the slow, cold corner

The first t1 generator missed the drift row at ss_cold, 0 °C and 0.8 V (12.9% against the
specification's 10%). We found four causes in scratch runs of the old cell with the t1 bench's
stimulus, comparing ss at 0.8 V and 0 °C against ss at 0.9 V and 27 °C.

- The ramp resistor was mostly rhigh, so RC alone moved by about +5.4%.
- The hv pmos trim switches in series with the ramp resistor rise from about 10 kΩ to 22 kΩ (device
  table). Code 0, which uses none of them, moved +6.4%, while code 3 moved +8.5% and code 15 +11.0%.
- The time from RAMP crossing REF to DONE grew from 38 ns to 68 ns at code 15, and about 33 ns of
  that was the four hv gates from TRIP2 to DONE, which are three times slower at 0.8 V and 0 °C.
- The start was slow as well. In a first version of the new cell, whose enable gate was still driven
  from the GO buffer, VR reached 95% of VCTL 43 ns after GO at 0.8 V and 0 °C, against 16 ns at 0.9
  V and 27 °C.

The ramp resistor is now rppd (+170 ppm/K) with about 7% rhigh (−2300 ppm/K) by resistance, and
every trim segment carries its own rhigh share, so all four resistor levels keep the same mix. That
makes about 2770 µm of 0.5 µm rppd, some 2800 µm² as a serpentine, which is close to the area of the
ramp capacitors. The threshold divider and the comparator's tail stay rhigh, because the divider's
ratio does not depend on temperature and the tail only sets the comparator's speed. The trim
switches are lv pmos (about 2 kΩ at ss, 0 °C, 0.8 V). Their wells and gate drivers are on VR, and
their gates are held low while the header is off. In a first version their gates sat at VCTL over a
channel at 0 V between runs, and the cell then drew 24 pA from VCTL while idle (scratch transient
with GO low, code 4, tt, 0.9 V, 27 °C) against 0.9 pA for the old cell, through the thin gate oxide.
It now idles at 1.7 pA. The enable NAND takes GO directly, the header is 20 µm wide, and TRIP2
drives the run latch directly, with the device next to DONEB. The output inverter has an hv ENB
device in its pull-up, so it does not fight the reset device while VR collapses. The input pair is
twice as wide, which leaves more headroom on the tail resistors. The comparator's tail still runs on
about 1.5 times less current at ss, 0 °C and 0.8 V than at 0.9 V and 27 °C, but the whole delay from
RAMP crossing REF to DONE is now 49 ns at code 15 in that case (3.5% of t1) against 32 ns at 0.9 V
and 27 °C.

The t1 bench (`signoff sim signoff/mainboost.toml t1`) gives these figures with the new cell.

| corner | drift, 0 °C 0.8 V | 0 °C 1.1 V | 60 °C 0.8 V | 60 °C 1.1 V | t1 over the four runs |
|---|---|---|---|---|---|
| tt | 1.30% | 0.62% | 0.68% | 0.79% | 1.11 to 6.69 µs |
| ss_cold | 2.52% | 0.91% | 1.12% | 1.23% | 1.35 to 8.19 µs |
| ff_hot | 0.73% | 0.50% | 0.50% | 0.49% | 0.90 to 5.36 µs |

At tt, 0.9 V and 27 °C, t1 runs from 1.123 µs (code 15) to 6.666 µs (code 0) with code 8 at 2.592
µs. The mean step ratio is 1.125 to 1.127 in every run, and no single step departs from it by more
than 1.7%. Code 0 draws 6.64 pJ at tt, 0.9 V and 27 °C, which is 85 pW at the 12.8 Hz clock. Note
that rppd spreads much less over the process than rhigh, so t1 now scales by about 0.80 at ff_hot
and 1.22 at ss_cold instead of 0.63 and 1.46. The span still contains 1.67 to 4.15 µs at every
corner.

## t1 bench stop at ff_hot, 0 °C and 1.1 V

With the old cell the bench stopped with "timestep too small" at code 10, as TRIP1 fell and the lv
inverter behind it started to drive TRIP2. A scratch run of the same case passed when the inverter
had 0.5 µm channels, and again with 10 fF on TRIP2, so we take it for a solver stall at a fast edge
rather than a circuit fault. The first version of the new cell stopped the same way at tt, 0 °C, 1.1
V and code 15. There, any one of four changes removed the stop: 1 GΩ resistors that defined the node
between the two series cz switches and the unselected bottom plates, 10 fF on TRIP2, 5 fF on TRIP1,
or 0.5 µm channels in the output inverter. We could not single out a cause, so we removed the nodes
that floated for the whole run. Each unselected ramp capacitor is now shorted across by a small
switch, so its bottom plate follows RAMP, and cz has one switch driven by a NOR of T1_2 and T1_3
instead of two in series. With these changes all twelve runs of the t1 bench (three corners, four
supply and temperature pairs, 32 transients each) ran through with the project's settings
(`method=gear reltol=1e-4`) and no option of the bench's own. The whole-converter runs should still
expect this kind of stall at the t1 trip, since a small change was enough to remove it here and
could as well bring it back.

## Run latch flipped by a coarse time step

To save run time we tried the t1 bench with a 20 ns print step. At ff_hot, 0 °C and 1.1 V, codes 14
and 15 then ended 24 and 17 ns early. In the saved waveform of code 15, DONE rose in a single 2 ns
step while TRIP2 stayed at 0 V, so the solver had put the run latch into its other stable state.
With 5 ns and 10 ns steps the same runs agree within 0.02%. The bench therefore keeps its 5 ns step.
Whole-converter runs that take long steps during t1 can meet the same flip, so they should limit the
step while GO is high, or check that DONE rises only after TRIP2.

## t2 generator: detector threshold and code map

The first t2 generator tripped a long lv nmos against a weak pmos load from VCTL. With VCTL tied
to VOUT the load current, and with it the trip point, rose with VOUT, so t2 fell less than
1/(VOUT − VIN) (258 ns at code 32, tt, 0.9 V in the first t2 bench run). A fixed threshold alone
does not cure this. An RC ramp to a fixed threshold Vth takes RC ln(VOUT/(VOUT − Vth)), which for
a 0.35 V threshold falls by 1.50 from 0.8 V to 1.1 V where 1/(VOUT − 0.04) falls by 1.39. For a
small threshold the same expression is close to RC Vth/(VOUT − Vth/2), so a threshold near 80 mV
gives the wanted 1/(VOUT − 40 mV) by itself.

The new detector is a pmos pair in weak inversion, 3:1 in width with the ramp on the wide side,
into an nmos mirror of 1:3. It turns when the pair currents stand at 1:9, which is n kT/q ln 9
above VSS, about 85 mV at 27 °C. The threshold comes from device ratios, so it follows neither
VOUT nor the tail current, and it rises with temperature while rhigh falls. By hand, the product
of rhigh and the threshold then moves by about −3% at 0 °C and +3% at 60 °C. The ramp still runs from VOUT through rhigh, and its
capacitor and resistor are both programmed, so the code is a product:

| bits | element | steps |
|---|---|---|
| C_5..C_3 | thermometer of 7 cap_cmim units on the ramp | base, then 2.2x, then 1.48x a unit |
| C_2..C_0 | rhigh segments above R0, shorted by lv pmos | 6.5% of R0 each LSB |

Everything that draws current (ramp supply VR, detector supply VD, tail, second stage) runs only
between GO rising and DONE, and DONE is held by an hv latch afterwards. The second stage pulls
TRIPB down against an rhigh load from VOUT, and TRIPB sets DONE through an lv pmos stack.

## t2 generator: idle leakage through lv gates

The first version of the new detector switched its code capacitors with lv nmos whose gates sat
at VCTL. Their gate oxide leaks about 44 pA per µm² at 0.9 V, and a scratch operating point at
tt, 0.9 V, code 32 drew 126 pA from VCTL while idle. An lv pmos load with its gate at 0 V and its
channel at VOUT cost another 7 pA. The code switches are now hv with static gates, and every lv
device sees no voltage while idle, because it sits behind VR or VD (both at 0 V then) or has its
gate at its source. The remaining idle current is 25 pA at tt, 0.9 V, mostly subthreshold current
of the two lv supply switches.

## t2 generator: start-up kicks into the ramp

Gating the code switches with the run signal coupled their gate edges into the ramp: a scratch
run at tt, 1.1 V, code 32 showed the ramp 25 mV up within 2 ns of the start, a third of the
threshold. The switches now have static gates. The detector's pair wells sit at VOUT instead of
at the tail for the same reason, so only the pair's own gate capacitance couples the tail's rise
into the ramp.

## t2 generator: fine code start-up lag

The kit's rhigh model puts half of a resistor's capacitance at each end, about 0.05 fF per µm of
length. R0's top end sits behind the open fine segments, so it charges through them and the ramp
starts late by roughly R_segments × C_end. In a scratch run at tt, 0.9 V (an earlier sizing with
R0 of 1.7 MΩ) code 7 took 76.5 ns against 55.7 ns for code 8, and code 31 took 169.6 ns against
153.8 ns for code 32. Each fine segment is now shunted by a cmim capacitor with the same RC as the
others, which makes the divider from VR onto R0's end capacitance compensated for any code. The
capacitors were sized from the model (twice the first estimate, then trimmed per segment within
±0.5% on a scratch deck of the resistor string alone). Note that a real resistor is distributed,
which adds a lag of about R0 C_R0 / 6 (some 4 ns here) that this model does not show.

## t2 generator: hv logic at 0.8 V

At ss_cold and 0.8 V an hv device with 0.8 V on its gate is barely above threshold. With an hv
pmos as ramp switch and an hv NAND for the start, VR reached half of VOUT 10.7 ns after GO at
0.8 V against 1.3 ns at 1.1 V (scratch run, ss_cold, code 32), and t2 tracked 1/(VOUT − VIN) only
within −8%. The supply switches are now lv pmos, the GO side of the run NAND is an lv nmos stack
that conducts at a lower GO, and the trip sets DONE through lv pmos. VR now reaches half of VOUT
4.7 ns after GO at ss_cold, 0.8 V. The lv stacks leak as stacks while idle.

## t2 generator: detector bias start-up

A pmos-mirror bias with an rppd resistor put about 45 fF on the bias node, which settled in some
20 ns after GO at tt. At low codes the ramp outran the detector's start-up, and codes 1 and 8
tripped with the ramp at 64 to 66 mV (scratch sweep, tt, 0.9 V). The tail is now a plain rhigh
resistor from VD. A related trap: a 48 µm pmos written as a single finger carried less current
than a 16 µm one beside it in a scratch operating point, so every device wider than 10 µm is
written in fingers.

## t2 generator: feedback and time step

Positive feedback from TRIPB into the first stage through a 0.13 µm lv pmos stopped a scratch run
at tt, 0.8 V, code 32 with "timestep too small". A 0.5 µm × 0.5 µm device gives enough
regeneration, and every t2 bench run and scratch sweep since has run through with the project's
settings.

## t2 generator: results and open points

The t2 bench (`signoff sim`, schematic) gave these figures. Tracking is t2(1.1 V)/t2(0.8 V) at
code 32 against (0.8 − 0.04)/(1.1 − 0.04).

| corner | VOUT | code 0 | code 32 | code 63 | tracking |
|---|---|---|---|---|---|
| tt | 0.9 V | 20.8 ns | 148.5 ns | 624.5 ns | −0.4% |
| ss_cold | 0.8 V | 32.8 ns | 244.8 ns | 1030 ns | −3.1% |
| ss_cold | 1.1 V | 18.8 ns | 170.1 ns | 731 ns | |
| ff_hot | 0.8 V | 22.6 ns | 110.8 ns | 456 ns | +2.3% |
| ff_hot | 1.1 V | 16.2 ns | 81.3 ns | 336 ns | |

At tt, 0.9 V one run at code 32 takes 0.49 pJ, and with 25 pA idle the block averages 29 pW at
12.8 Hz. Scratch sweeps of all 64 codes at tt, 0.9 V and at both ends of VOUT at ss_cold and
ff_hot were monotonic. From code 8 up a step is 2.2 to 6.8% of t2, and near the main point (codes
27 and 28, 122 to 127 ns at tt, 0.9 V) it is 4.0 to 4.9%.

Two points are open. Codes 0 to 7 are limited by the detector's start-up rather than by the ramp,
so they are compressed (steps of 1 to 10%) and code 8 is 1.4 to 2.7 times code 7 at every corner.
An operating point that needs t2 in that gap, such as 55 ns at 1.1 V on a slow, cold part, gets
the nearest code on either side. Tracking also degrades at short codes, because the fixed start
and logic delays at 0.8 V weigh more: code 12 tracked within −6.6% at ss_cold and within −2.1% at
tt (scratch runs).

## Power-on reset from an RC delay

The first mb_header released PORN from an RC delay (about 8.4 MΩ of rhigh on 10 pF) and a
Schmitt trigger. On any VCTL ramp slower than the RC, the delay node trailed VCTL by tens of
millivolts, the trigger never asserted and the t2 latches kept whatever code they powered up in
(second review, case 11). A brown-out did the same. We replaced it with a VCTL level detector
with hysteresis that runs in weak inversion.

Four p diodes, each in its own well, divide VCTL into equal steps below a zero-VGS p device
that limits the chain to about 0.7 pA at typical. The comparator pulls PSENSE down with an n
device on the half tap (PDIV2) and up with a 1:2 mirror of an n device on the quarter tap
(PDIV1). In weak inversion the pull-down grows as e^(VCTL/2nVt) and the pull-up as
e^(VCTL/4nVt), so the trip is a fixed multiple of n kT/q. The threshold voltages cancel to
first order, and what remains follows temperature: the release spans 0.63 V at ss_cold to
0.72 V at ff_hot. PSENSE high is the reset state. Once PORN is high, a second
pull-down joins through a drain-side switch and lowers the trip by about 80 mV. The detector is
not self-biased, so it has no start-up state to leave.

Equal 100 fF capacitors across the diodes hold the tap ratios while VCTL moves, because the
diodes need milliseconds to settle. PTOP hangs on 1 pF from VCTL. Above about 0.85 V the top
device clamps the taps, which bounds the comparator currents. A 6 µm zero-VGS p device pulls
PSENSE up once a brown-out has taken both comparator currents away.

Static trip points come from a DC sweep of the detector alone (scratch deck, VCTL in 5 mV
steps, the hysteresis switch held open and then closed):

| corner | release | assert | hysteresis |
|---|---|---|---|
| tt, 27 °C | 0.670 V | 0.595 V | 75 mV |
| ss, 0 °C, wcs | 0.630 V | 0.555 V | 75 mV |
| ff, 60 °C, bcs | 0.720 V | 0.640 V | 80 mV |

The cold bench runs mb_header and mb_latch6 from VCTL = 0 V in four cases of one deck: ramps of
10 µs, 1 ms and 10 ms to vdd, and a brown-out that falls from vdd to 0.3 V in 100 ms, holds
0.7 s and returns in 10 ms. Results of `signoff sim signoff/mainboost.toml cold` at each
corner, about 22 s each on one core:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code_max | 0 | 0 | 0 |
| release_10us_v (V) | 0.90 | 0.80 | 1.10 |
| release_1ms_v (V) | 0.90 | 0.80 | 0.875 |
| release_10ms_v (V) | 0.863 | 0.80 | 0.756 |
| porn_assert_v (V) | 0.551 | 0.30 | 0.631 |
| assert_ms, from the start of the fall | 58 | 439 | 59 |
| rerelease_v (V) | 0.806 | 0.80 | 0.748 |
| i_por_pa, detector at 0.9 V | 23.3 | 0.54 | 577 |
| i_por_11_pa, detector at 1.1 V | 69.3 | 2.8 | 885 |
| i_block_pa, header and latches at 0.9 V | 26.6 | 0.66 | 748 |

Four mismatch samples at tt (`--samples 4`) all ended at code 0, with PORN rising at 0.865 to
0.876 V on the 10 ms ramp, falling at 0.520 to 0.575 V in the brown-out, and the detector
drawing 20.3 to 25.5 pA at 0.9 V. The trip depends on the threshold difference between the two
comparator n devices times four, so a longer mismatch run belongs with the model's sweep.

PORN never rises below the static release, but on a ramp it rises late, because PSENSE moves at
picoamperes. After the 10 µs ramp PORN rose 0.33 ms later at tt, 21 ms later at ss_cold and
13 µs later at ff_hot. At ff_hot the detector draws over half a nanoampere, since every current
in it scales with leakage. The same deck with the old header (scratch copy) let PORN rise at 0.34 V
on the 1 ms ramp and at 0.25 V on the 10 ms ramp at ff_hot, and PORN never fell in the brown-out
at any corner, so the run finds no assert and fails.

## Detector taps settled in tens of milliseconds

The first detector had only the diodes on its taps, and its comparator gates (33 µm² on the half
tap) loaded them. After a fast ramp the half tap took about 40 ms to reach its DC value at tt,
and PORN rose 33 ms after the ramp (scratch run of the header and latches, tt). Capacitors from
the taps to VCTL, sized to balance those gates, then overshot on a 10 µs ramp and left the taps
high for milliseconds at ss_cold, which is the unsafe direction. Equal capacitors across the
diodes fixed both, since a capacitive divider with the same ratios needs no settling.

## Brown-out not detected

With PSENSE high as the released state, a brown-out to 0.3 V took both comparator currents
away and left PSENSE wherever it was, so PORN stayed high through 20 ms at 0.3 V at ss_cold
(scratch run of the cold deck). The comparator was turned round so that PSENSE high is the reset
state, and the zero-VGS pull-up on PSENSE takes it there once the currents have faded.

The response at ss_cold is still slow. All currents there are tens of femtoamperes, so after a
100 ms fall the detector needs about 0.34 s at 0.3 V before PORN falls (cold bench, ss_cold). A
brown-out that returns sooner keeps its code, which is the code of the last search, because the
latches hold their state at 0.3 V.

## Hysteresis switch stepped the tap

The first hysteresis switched the gate of the second pull-down from VSS to PDIV2. When PORN rose,
that gate took its charge from the tap, and PDIV2 dipped 38 mV against the decision it had just
made (scratch run, ff_hot, 1 ms ramp). The switch now sits between PSENSE and the device's
drain, so the device's gate stays on the tap and the node behind the open switch sits at VSS.

## PORN edges and the solver

PSENSE moves at picoamperes while PORN switches in nanoseconds. With
`abstol=1e-13 vntol=1e-6 chgtol=1e-16` and a 100 µs maximum step, ngspice stopped with
'timestep too small' at PORN's edges in several cases, and in one 10 ms ramp at tt a latch
flipped all six bits at PORN's edge, which the same case with `abstol=1e-15` did not show. The
cold bench therefore runs with `abstol=1e-15 vntol=1e-7 chgtol=1e-17 trtol=1`. Even so, one of
four mismatch samples at tt stopped at PORB's edge in the brown-out until the inverter that
drives PORB got 2 µm long devices. PORB now falls in 2.6 µs (10% to 90%, tt, 10 µs ramp).

A scratch run of the final header and latches with the whole converter's settings (gear, KLU,
1 ms maximum step, 10 µs ramp, 30 ms) ran through the release at every corner and held code 0,
both with the `abstol=1e-13` set and with ngspice's default tolerances. An earlier version,
with the fast PORB inverter, stopped at tt and ended at code 32 at ss_cold with the default
tolerances.

A scratch copy of the ctrl bench with the abstol=1e-13 set (tt) stopped at 141 µs with trouble
named at the pnpMPA, just as PSENSE crossed, where the old header stopped at 105 µs. Without the
pnpMPA the same copy ran to 3 ms without a stop, past the release and the first clock edge at
1 ms. This points at the pnpMPA, whose base resistance moves over decades near zero current, rather
than at the reset. Note
that this copy needed a 1 µs print step: with the bench's own 10 µs it stopped at the initial
timepoint with the new header, where the old header got past it.

## Drawn core

The level shifter, the doubler and the highside are drawn by `layout/core.py` (`make core`). The
transistors are the kit's KLayout PCells, written into the gdstk library as cells of their own,
and every other shape is drawn in the script. Each block has its own configuration
(`signoff/mb_lshift.toml` and so on) for DRC, LVS, extraction and one row on the block alone.

### Estimated wire loads in the LVS schematic

The schematics in `cells/` carry their estimated wire loads as plain capacitors, and the LVS
check refuses a schematic with ideal elements. `make core` therefore writes a copy of each drawn
cell without its `cw` lines to `build/lvs/`, and the block configuration names that copy. The
schematics themselves keep the estimates, because the whole-converter configuration still
simulates them.

### Well ties in thick oxide

The first level shifter had its n-well ties 0.3 µm inside the well and failed NW.e1: a tie inside
ThickGateOx needs 0.62 µm of n-well around it. Every tie now brings its own well with 0.62 µm of
margin.

### Joined gates of unequal length

The input inverter joins an nmos gate of 0.45 µm and a pmos gate of 0.4 µm. A joint as wide as
both ran into the pmos active area (Gat.d, and Cnt.f at the pmos contacts next to it). The joint
now stops at the end caps that the PCells draw, so only each device's own gate meets its active
area.

### Level shifter results

Extracted, the shifter has 14.7 fF of wiring against the 13 fF that the schematic estimates, on
310 µm². The lshift bench drives PH2 from an hv inverter and loads PH2H with the highside's arm
inverter. The worst edge is PH2H rising with VMAX at VCTL, which is the cold start (`signoff run
signoff/mb_lshift.toml`, extracted):

| corner | worst delay | edge |
|---|---|---|
| tt | 34 ns | rise, VMAX = VCTL |
| ss_cold | 178 ns | rise, VMAX = VCTL |
| ff_hot | 11 ns | rise, VMAX = VCTL |

At VMAX = 2 VCTL the shifter rises in 4.5 ns and falls in 2.1 ns at tt, and takes 11.0 ns and
10.1 ns at ss_cold. The row asks for 300 ns, which keeps PH2H well inside the shortest t1. When
PH2H never rises while PH2 is high, the bench gives PH2's whole high time (about 400 ns) as the
delay, so a shifter that does not switch fails the row with a figure instead of leaving it
unmeasured.

### Doubler capacitors in units

A single cap_cmim may hold at most 5625 µm² (MIM.g), so the schematic's 110 µm × 110 µm pump
capacitors and 103 µm × 103 µm decoupling capacitors cannot be drawn as they are written. Each
pump capacitor is drawn as 16 units of 55 µm, and the four decoupling capacitors as 16 units of
51.5 µm in two rows of eight above the devices, each group on one Metal5 plate and under one
TopMetal1 plate. The areas equal the schematic's, and LVS merges the units in parallel, so the
schematic stays as it is. The TopMetal1 plate reaches 0.6 µm past the outer MIM edges, so the
straps that leave it keep their distance from the MIM (MIM.e).

### Doubler MIM area over the kit's recommendation

The first doubler held 266,536 µm² of MIM, with a decoupling store of four 206 µm × 206 µm
capacitors (255 pF), and the kit's deck runs its recommended rule MIM.gR, which allows
174,800 µm² on a whole chip. DRC reported MIM.gR on each of the 68 units. The schematic now has
four 103 µm × 103 µm capacitors (64 pF), so the doubler holds 139,236 µm² and its DRC is clean.
Summed over every cell in `cells/`, with the highside's 21,600 µm² and the capacitors of the
timing generators, the header, the latches and the sequencer, the core has about 173,800 µm² of
MIM. That is just under the rule, so any further MIM has to come out of another store.

### Doubler bench stalls at 1.1 V

After the smaller store, the doubler bench stopped at 1.1 V at tt and ff_hot with "timestep too
small, initial timepoint" at CLK. The bench started with `uic` and stepped VCTL and VOUT to their
full value at the first time point, with every inner node at 0 V. Both supplies now ramp from 0 V
in 20 µs, well before the first clock edge at 1 ms, and every corner runs through.

### Doubler results

Extracted, the doubler has 1075 fF of wiring, most of it the two bottom plates to the substrate,
against the 500 fF a plate that the schematic estimates. It takes 163,288 µm², the pump arrays on
either side of the devices and the decoupling rows above them. The doubler bench runs the
extracted doubler with the level shifter and the highside as its load for 30 clock cycles from
VPUMP = 0 V, and reads VPUMP just before the last P0 turn-off and its droop in the 20 µs after it
(`signoff run signoff/mb_doubler.toml`):

| corner | VCTL = 0.8 V | VCTL = 1.1 V | droop at 0.8 V and 1.1 V |
|---|---|---|---|
| tt | 1.959 VCTL | 1.955 VCTL | 2.5%, 2.6% |
| ss_cold | 1.963 VCTL | 1.963 VCTL | 2.7%, 2.3% |
| ff_hot | 1.810 VCTL | 1.831 VCTL | 3.0%, 3.1% |

The row asks for 1.6 VCTL. With the old 255 pF store the same bench gave 1.743 and 1.774 VCTL at
ff_hot, so the smaller store also settles closer to its final value within the 30 cycles.

### Highside floorplan

P0 is drawn as three rows of the kit's pmos PCell, 100 fingers of 10 µm each, 78 µm × 10 µm a row.
Each row's gates are joined by a poly bar above it with a contact on every finger, its sources run
down to a Metal1 bus and its drains up to two Metal2 buses. The rows sit in one n-well at VOUT,
which is ringed by an n+ tie to VOUT, and that ring by a p+ ring to VSS, so the holes and electrons
that the body diode injects during the dead time are collected at the edge of the well. The
source buses end on the n+ ring, which is VOUT's conductor. The gate leaves on Metal3 and LX on
Metal2, over both rings.

The driver stands to the right of the rings in columns: the pull-up (200 µm in 20 fingers) over
the upper pull-down, the LX-gated pull-down, the keeper, the two arm inverters, the supply
selector and the P0OFF sense, with the nets on Metal1 tracks between the nmos and pmos rows. The
series node x between the two pull-downs runs on its own Metal2 bus low in the nmos row, so that
the upper pull-down's sources never touch the VSS rail. The VMAX store (six units of 60 µm) lies below, its top plate taken up to
the VMAX rail on TopMetal1.

### Highside results

The extracted highside has 683 fF of wiring on 31,952 µm², against 357 fF of estimated loads in the
schematic. The doubled pull-up and the wider second arm inverter fit in the columns beside P0
without growing the block. The highside bench builds 2.25 mA in a 47 µH inductor through a t1 of
2.65 µs with an hv N0 of 6000 µm, lets LX go, and releases PH2H 123 ns later (`signoff run
signoff/mb_highside.toml`):

| corner | LX above VOUT | P0 on after LX = VOUT | P0's gate swing | P0's gate back at VOUT | P0OFF high |
|---|---|---|---|---|---|
| tt | 96 mV | 0.60 ns | 1.70 V | 1.16 ns | 1.80 ns |
| ss_cold | 241 mV | 1.60 ns | 1.46 V | 1.64 ns | 3.96 ns |
| ff_hot | 10 mV | before LX reaches VOUT | 2.09 V | 0.81 ns | 1.07 ns |

"P0 on" is P0's gate at VOUT − 0.5 V, and the swing is from its lowest value in t2 to its value
200 ns after PH2H falls, where it is back at VMAX at every corner. The last two columns are from
PH2H falling through VMAX/2. The row asks for LX to stay below
VOUT + 0.4 V. Magic writes P0 as 300 separate fingers, so a bench that prints every 0.1 ns took
almost 6 minutes at ss_cold. With a 20 ns maximum step it takes 18 s at tt and gives the same
figures within 0.3 mV.

### Planted faults

The level shifter's and the highside's configurations each carry a `[[fault]]`, a patch under
`tests/faults/` that `signoff run` applies to a copy of the project before the block is redrawn
with `make core-layout`.

| fault | configuration | slip | caught by |
|---|---|---|---|
| lshift_loads | mb_lshift | the cross-coupled loads written 2 µm wide and 0.5 µm long, in the schematic and the layout alike | lshift_delay: PH2H never rises with VMAX at 2 VCTL, about 401 ns at tt and ss_cold |
| p0_gate_via | mb_highside | the via stack from P0's gate riser to the driver's G track left out | LVS: P0's gate and the driver's G are two nets. DRC stays clean |

The transposed loads pass LVS, since both views agree, and only the bench finds them. At ff_hot the
same shifter still switches, in 1.5 ns, so the fault shows only at tt and ss_cold.

### Run time

`make core` draws the three blocks in about 3 s and signs them off, faults included, in about
4 minutes on two cores (`SIGNOFF_FLAGS="-j 2"`, fresh clone, empty HOME). Most of it is the
doubler's six 30-cycle runs and the DRC of the three blocks. CI leaves signoff every core.

## Crossed corners

The locked corners put slow process with the cold end and 0.8 V, and fast process with the hot end
and 1.1 V, each with its passives on the same side. `make corners` also runs each block's shortest
bench at six other pairings within the specification's ranges, and `doc/corners.md` holds every
figure of those runs. The first sweep found the three faults below. t1, pump and cold ran through at
every crossing and met their rows.

### t2 shortest code at ss, 60 °C, 0.8 V

At ss_hot (ss, 0.8 V, 60 °C, wcs) the t2 bench gives 43.7 ns at code 0, where t2_span_short allows
40 ns. Every other crossing gives 11.6 to 26.6 ns. The detector threshold rises with temperature as
designed (97 mV at 60 °C against 84 mV at 0 °C, from the ramp voltage at the trip of code 63 in a
scratch copy of the bench at ss, 0.8 V, wcs), but that is not what makes code 0 slow. At 0 °C the
first stage's nmos mirror is still off when the ramp starts, OUT rises before the mirror takes over,
and code 0 trips with the ramp at only 74 mV. At 60 °C the mirror conducts from the start, so OUT
waits for the real crossing. The ramp passes 97 mV about 25 ns after GO, node A then discharges
slowly through the diode-connected mirror device, and OUT crosses 12 ns later with the ramp at
140 mV.

Doubling the tail current (xrt at half its length) left code 0 at 43.8 ns. A smaller base ramp
capacitor does help. With xcb at 7.8 µm instead of 8.56 µm, code 0 at ss_hot is 35.3 ns, and both
span rows still hold at the locked corners (31.9 ns at ss_cold and 0.8 V, 334 ns for code 63 at
ff_hot and 1.1 V) and at ff_cold (322 ns for code 63 at 1.1 V). The cost is a wider gap between
codes 7 and 8, which grows from 34.0 and 54.1 ns to 28.0 and 52.2 ns at tt and 0.9 V, and from 59.7
and 89.9 ns to 52.9 and 86.7 ns at ss_hot. No operating point of the specification needs t2 below
about 55 ns, so the miss costs no match. The change is not taken yet, because the 7 to 8 gap is
already an open point of the t2 generator.

### P0 cut-off leakage at ff, 0 °C, and the leak bench's VOUT current

At ff_cold (ff, 1.1 V, 0 °C, bcs) the leak bench gives a ratio of 0.128 against the row's 0.1. The
row is stated at 60 °C, where ff_hot gives 0.006, so the row as written still holds. We split the
VOUT current in a scratch copy of the bench, with 0 V sources at P0's source and at the supply
selector's VOUT side. P0 alone leaks 33 pA with its gate at 1.925 V and 250 pA with its gate at
VOUT. The floor is gate-induced drain leakage, and it grows with the gate voltage:

| P0 gate | ff, 0 °C, 1.1 V | ff, 60 °C, 1.1 V | ff, 60 °C, 0.9 V |
|---|---|---|---|
| at VOUT | 250 pA | 17.3 nA | 16.0 nA |
| 1.4 V | 1.6 pA | 61 pA | 40 pA |
| 1.75 VOUT | 33 pA | 210 pA | 60 pA |
| 2.0 V | 46 pA | 261 pA | |
| 2.2 V | 97 pA | 452 pA | |

The leak bench holds the gate at 1.75 VOUT on the reasoning that a lower gate leaks more, which is
true only below about 1.4 V. The doubler settles at 1.74 to 1.95 VOUT (pump bench, every crossing),
so P0 leaks more in operation than the bench shows wherever VPUMP sits above 1.75 VOUT. At ff,
60 °C and 0.9 V, the efficiency row's condition, P0 leaks 60 pA at 1.75 VOUT, which is about 3.4% of
the harvest against the 2% budgeted, and 40 pA would be the least at any gate voltage.

The bench also reads the whole VOUT current, which includes the selector's current from VMAX into
VOUT (about −100 pA at ff and 60 °C, −1 pA at ff and 0 °C). That halves P0's figure at ff, 60 °C and
1.1 V (107 pA against 210 pA for P0 alone), and makes the cut-off current negative at ff_hot_0v8
(−63 pA), ss_cold_1v1 and ss_cold_bcs, where the ratio then meets its maximum only by its sign. The
bench should read P0's own source and well current, at the VPUMP that the doubler settles to.

### Search bench gives no figure

`benches/search.sp` stops with 'timestep too small' at tt, 503.5 µs, 0.2 µs after SEARCH rises
(trouble named at clk). With `abstol=1e-13 vntol=1e-6 chgtol=1e-16` it stops at the same point,
named at len, after 28 minutes instead of 4.5. At the crossings it stops at the same point at
ff_hot_0v8 and ff_hot_wcs, and at 100 ns at ss_cold_1v1, ss_hot and ff_cold. At ss_cold_bcs it had
not finished after the bench's 60 minutes. The search logic on transistors therefore has no figure
at any corner yet, and the stop near SEARCH's edge, where the header switches VDDL on, is the first
thing to look at.

## Held code: the hold deck

The zcs_hold row counts the latch output bits that change in the 50 cycles after SEARCH falls.
With the search logic on transistors the whole converter costs minutes a cycle, so the zcs bench
runs those cycles on a deck of its own (`scripts/hold.py`), from the code that each whole-converter
search found. The deck holds mb_header, mb_latch6, mb_search (the standard cells) and mb_seq on
transistors, with VCTL at the corner's vdd and the 12.8 Hz clock through 1 kΩ. Pulse sources give
T1DONE, LXHI, P0OFF and T2DONE at fixed times after each rising clock edge, and READY 20 ns after
T2DONE, where mb_zcscmp passes STROBE on as READY while LEN is low. UP alternates every cycle, so
a decision that leaked through the closed latches would move the code.

The deck runs in two parts. The closing run starts from an operating point whose nodes are held
(`.ic`) at the end of a search: SEARCH and CLK high, header on, latches open, and the logic's
flip-flops tracking at the code. SEARCH falls at 0.1 ms and the clock at 0.2 ms, LEN follows, the
header turns off and VDDL decays, and the run ends at 0.35 ms. The held run starts from the node
levels that the closing run ended in and runs the 50 cycles. The bench prints the crossings of
VDD/2 by C_0..C_5 in both runs as hold_changes, and fails when a run stops, when a held cycle has
no STROBE or READY pulse, or when the held run does not start at the code that closed.

## Hold deck: the solver stops where the search logic powers up or down

A first hold deck ramped VCTL from 0 V and let the logic search its way to the code against a
comparator stand-in. It stopped with 'timestep too small' at each place where the twelve
flip-flops change together: about 90 ns after SEARCH rose (VDDL at 0.87 V, RSTN rising), at READY
edges while the logic was powered, and about 5 µs after the latches closed, with VDDL near 0.45 V
at tt and 0.62 V at ff_hot (scratch runs of the deck). Breakpoints alone did not help. The cost was
as bad: about 1000 time points a search cycle, some 40 ms each.

The deck now starts at the end of the search, so the logic never powers up and READY never clocks
it while powered, and the power-on reset is released from the start. The power-down in the
closing run needs `abstol=1e-14 vntol=1e-7 chgtol=1e-17` together with breakpoints every 2 ns for
200 ns after the clock falls, every 50 ns to 10 µs and every 250 ns to 40 µs. With chgtol=1e-16
the closing run still stopped at ff_hot, and with breakpoints every 1 µs it stopped there too.

## Hold deck: a sequence lost in one long step

With T1DONE and T2DONE made by B-sources from RC ramps on T1GO and T2GO, the cycle latch in
mb_seq was cleared in a single 345 ns step, before T1DONE had risen, and the sequence never
reached STROBE (scratch run without breakpoints, tt, reltol=1e-3). The events now come from pulse
sources, whose edges are breakpoints, and edges that fall on the same instant share them. The
measurement checks a STROBE and a READY pulse in every held cycle.

READY first came from a B-source that copied STROBE. Its edge has no breakpoint, and in the
first mismatch sample at tt the held run stopped at a READY edge in the eighth held cycle, where
READY clocks the unpowered search logic. With READY from a pulse source the same held run went
through its 50 cycles.

## Hold deck: a paused run does not resume

We tried to close the latches with the tight tolerances and then loosen them for the held cycles
within one run (`stop when time > ...`, `option ...`, `resume`, with the deck's own `.tran` and
`run`, since ngspice applies an option given during a pause only to such a run). Every resume
ended in 'Too many iterations without convergence' within 5 µs, even with the options unchanged,
with KLU and with Sparse. The closing run and the held run are therefore two runs, and the held
run starts from an operating point held at the levels the closing run ended in.

## Hold deck: cost

Nearly all of the cost is the search logic's devices, which ngspice evaluates at every Newton
iteration although they sit unpowered through the held cycles: with the logic the deck has 4,466
unknowns and takes about 12.6 ms an iteration at tt, without it 1,642 and 2.6 ms (scratch runs of
6 held cycles). A held cycle takes about 185 time points at close to 5 iterations each. The
events around the two clock edges take about 60 of them, the end of the sequence about 90 and the
growth of the step after each event most of the rest. The held run keeps the closing run's
Newton tolerances but the default chgtol and trtol=30, which halves the time points. With the
default abstol and vntol it stopped at a rising clock edge in the 38th cycle at ff_hot.

## Hold deck: results

`ZCS_HOLD_ONLY=21 signoff sim signoff/mainboost.toml zcs --corner CORNER --samples 0` runs the
hold deck alone from code 21 (010101), and code 42 (101010) puts every bit in its other state.

| corner | code | hold_changes | hold_margin_v | closing run | held run | hold_cpu_s_per_cycle |
|---|---|---|---|---|---|---|
| tt | 21 | 0 | 0.450 | 71 s | 449 s | 10.4 |
| ss_cold | 21 | 0 | 0.400 | 64 s | 533 s | 11.9 |
| ff_hot | 21 | 0 | 0.550 | 68 s | 732 s | 16.0 |

hold_margin_v is the closest that any latch output came to VDD/2. An earlier version of the deck,
whose READY came from a B-source, gave 0 bits from codes 21 and 42 at all three corners. After
the header turns off, VDDL falls below a tenth of VCTL 8.7 µs after the clock edge at tt, 31 µs at
ss_cold and 3.1 µs at ff_hot, and through the held cycles it stays below 1.9, 1.4 and 3.1 mV while
READY clocks the unpowered logic in every cycle. The first two mismatch samples at tt, from code
15, held with 0 bits changed (scratch runs with the samples' models, about 11 s a held cycle).
The closing and held runs of a sample draw the same mismatch, because their devices appear in
the same order under the same seed (checked on the expanded netlists).

The whole zcs bench at tt (`signoff sim`, with a CI run sharing the machine) searched from code 0
to 15 and from code 63 to 22 in 848 and 830 CPU seconds, held code 15 with 0 bits changed in
627 s (84 s closing, 543 s held), and then reached the bench's 50-minute limit in the hold deck
from code 22. Two hold runs of about 10 minutes each do not fit beside the two converter runs.

Note that the hold deck does not show the open item on READY while SEARCH is high and LEN is
low: that happens at a late power-on release, and the deck starts after it. In hold the logic
sits unpowered, and the READY pulses it receives move no bit.

## Leak bench: a reading that is not positive

The crossed-corner table once showed a cut-off current of −63 pA at ff, 0.8 V, 60 °C, a ratio of
−0.004 that met its maximum by its sign. That reading came from the bench that still took the
whole VOUT current, selector included (see 'Leak bench read the selector too'). The bench has
since read the current at LX, where the DUT's LX reaches only P0's drain and the gates of the
driver's pull-down, so the DC current is P0's own drain current. At that crossing it now reads
+32.9 pA against 7.6 nA with the gate at VOUT, a ratio of 0.0043 (leak, `signoff sim --corner
ff_hot --at vdd=0.8`, scratch run of this round). The ratio is now computed in
`scripts/measure.py leak` from the two printed currents, and a current that is zero or negative
fails the run instead of giving a small ratio (`tests/test_leak.py` keeps the −63 pA reading as
its case). At ff, 0 °C, 1.1 V the ratio is still 0.87, as listed.

## Runs that finish: attempts of this round

Four changes to the converter fixture were tried against the stops of 'Runs that still stop'.
Each ran as `signoff sim` of one bench at one corner on the landed blocks; none was kept.

1. The substrate PNP as one device of 300 units' area at the default gmin (1e-12), in place of
   300 units at gmin 1e-15. eff at ff_hot then passed its initial time point and stopped at
   42 µs, with trouble named at the t2 generator's node VR; its rerun at the tight tolerances
   ran, but C_DD lost 40 nA from the start (eff −1815%). The model's leakage does not scale with
   its area factor, as 'Solver traps' in the tool notes had found for the a parameter.
2. One device whose model currents and capacitances are 300 times a unit's and whose resistances
   are a 300th, at the default gmin. A DC check of the PNP alone matched the 300 units: 0.137 nA
   from VOUT at ff, bcs, 60 °C and 1.1 V against 0.135 nA, and the same forward current at
   1.6 V. main at tt ran at 26.6 s of CPU a cycle (78.6%, code 22), against about 60 s with the
   units. But eff at ff_hot stopped at its initial time point with trouble named at the PNP
   (after singular-matrix warnings at xt1.xrt2, as before), main at ss_cold at 7.0 µs and main at
   ff_hot at 0.548 s, both of which run with the units. A base resistance of 0 did not move the
   first of these stops.
3. With the second change, a start from an operating point with C_DD and C_IN held by `.ic` and
   VCTL at 0 V, in place of `uic`. A copy of eff at ff_hot cut at 3 ms ran through its start and
   first cycle (63.5 s of CPU). The full benches did not: main at ss_cold failed its operating
   point, and main at ff_hot stopped at 12.04 µs, 2 µs after the VCTL ramp, as the 0 V start of
   'Inconsistent start' had; during the operating point the rhigh devices of the t2 generator
   were driven past their vmax, because its VOUT-side switches are on while VCTL is at 0 V.

4. On the landed PNP (300 units at gmin 1e-15) and with the drawn core of 'Drawn core in the
   converter benches', the 0 V start of 'Inconsistent start' (C_DD charged by a current over the
   first 10 µs), with the power-on aid's breakpoints begun at 5 µs and further breakpoints every
   10 µs from 1 to 25 ms, and the 1 ms maximum step. main at tt ran (78.7%, code 22, 29.4 s of
   CPU a cycle), and eff at ff_hot ran at the default tolerances for the first time: 52.8% on
   the extracted core, code 32, 30.7 s a cycle. But main at ss_cold stopped at 20.33 ms, at the
   power-on release, and main at ff_hot at 1.407 s, in its 18th cycle, both with trouble named
   at the PNP; eff at ss_cold stopped as well. On the landed start main runs at both corners.

Breakpoints every 10 µs from 1 to 25 ms did not carry eff at ss_cold through the power-on
release either: it stopped at 3.89 to 4.14 ms at both tolerances in the runs that reached it. The stop
sits in the release itself, where PSENSE, PORB and PORN switch at picoamperes through a loop with
positive feedback, so the next attempt belongs in the power-on reset's output stage rather than
in the fixture.

## Drawn core in the converter benches

Magic writes every drawn finger as its own device, so the extracted mb_highside holds 377 MOS
devices where its schematic has 15, and P0 alone is 300. `make core` now also writes each drawn
block's extraction with the parallel fingers merged (`layout/merge_fingers.py`, into
`build/merged/`): fingers with the same gate, bulk, model and length between the same two nets
become one device whose width, junction areas and perimeters are the sums and whose ng is the
finger count, equal MIM units between the same plates become one instance with m, and every
extracted capacitor stays. The highside comes to 15 devices, the doubler's 48 MIM units to four
instances.

With these netlists under `[[cell]]` layout and `extracted` keys, the leak bench at tt gave a
ratio of 0.017 (0.019 on the schematic), and lx0 at tt ran at 55.8 s of CPU a cycle against
51.4 s on the schematic, 1.09 times, with the same figures (−0.427 V). Both runs used the fixture
of the first attempt in 'Runs that finish: attempts of this round'. On the landed fixture,
main at tt with the drawn core stopped at its initial time point, with trouble named at the
substrate PNP: the `uic` start gives C_DD its charge while VOUT's other nodes, the extracted
capacitors' among them, start at 0 V, the inconsistent start of 'Inconsistent start'. So the
keys are not in `signoff/mainboost.toml` yet, and the converter benches still run the
schematics. The start must be made consistent first.

## Gate charge cancel in the highside

As P0's gate rises at turn-off, P0's gate-drain capacitance puts a step onto LX, and a sample a
few ns later read it as current still flowing: the search settled with the current reversed at
ff_hot (zcs_current 36.8%). No delayed STROBE held at every corner (see the two STROBE attempts
above), so the step is now cancelled at its source. An hv inverter on VMAX, driven by P0's gate,
drives the node kick, and a MIM from kick to LX takes back the charge that the gate puts on. P0OFF
comes from one VCTL inverter on kick, so STROBE never comes before the cancelling edge.

The highside bench has a second case in which P0 turns off with no current in the inductor, LX
held at VOUT through 47 µH and loaded by 5 pF, and prints the LX step 5 ns after P0OFF rises
(`lx_step_mv`). That step is the one row of `signoff/mb_highside.toml`, within ±25 mV on the
extracted block. The turn-on overshoot stays a printed figure. Figures from `signoff sim
signoff/mb_highside.toml highside` (extracted):

| corner | lx_step_mv before | lx_step_mv after | lx_over_mv | turn_off_ns | p0off_ns |
|---|---|---|---|---|---|
| tt | +96.8 | −1.1 | 94.8 | 1.17 | 2.47 |
| ss_cold | +71.9 | −22.1 | 238.9 | 1.68 | 4.46 |
| ff_hot | +130.2 | +21.7 | 11.2 | 0.82 | 1.52 |

Points met on the way:
- The extracted P0 couples less charge than the schematic. The kit's hv pmos model takes a
  34.7 nm overlap before layout and 10.7 nm with `pre_layout=0`, and Magic adds back only 71 fF
  between LX and G, so the uncancelled step is +97/+72/+130 mV extracted against +164/+141/
  +204 mV on the schematic. The MIM (0.39 pF) is sized on the extracted block, which is what the
  whole-design benches now simulate. On the schematic it would leave +63/+38/+94 mV.
- The cancel does not track the kick exactly over the corners, because the kick grows with P0's
  channel charge as well as with VMAX. The scratch copy's 0.75 pF overshot to −83/−96/−71 mV.
  At 0.39 pF the step is −1/−22/+22 mV, within the row but with little margin at ss_cold and
  ff_hot. A dummy pmos on LX driven by kick could track the channel part; it was not tried.
- A 4 µm/8 µm inverter with the old 1 µm/2 µm sense put P0OFF 3.4/6.1/2.0 ns after PH2H fell,
  because at 0.8 V and 0 °C the sense pmos turns on only once kick is near VSS. An 8 µm n device
  in the inverter and a 4 µm sense pmos bring it to 2.5/4.5/1.5 ns.
- Two fault builds of one configuration ran at once, and one failed, because the kit's PCell
  library writes and deletes a temp file of a fixed name. Each fault build now has its own
  TMPDIR.
- The planted fault `cancel_in_phase` drives the MIM from G instead of kick in the schematic and
  the layout alike. LVS matches and DRC is clean on the faulted copy, and the step grows to 165
  to 200 mV at every corner, so only lx_step catches it. Its first drawing broke TM1.b with a
  notch, which a riser at the keeper's drain removed.
- With the landed `uic` start, the MIM alone made main and zcs at ss_cold and lx0 at tt stop at
  their first time point (trouble named at the substrate PNP), and swapping its plates moved the
  stops to ff_hot. That is the inconsistent start again; see 'A consistent start'.

## t2 generator: detector start-up and the code steps

Codes 7 and 8 were 1.4 to 2.7 times apart (finding 22 of the design review). At the start of each
run the detector's output rose with its tail current before the nmos mirror (diode node A) had
come on, so a code whose ramp crossed the threshold in that window tripped early. At ss_cold and
0.8 V that put codes 0 to 7 at 33 to 38 ns and code 8 at 90 ns, and code 0 met its 40 ns only by
this race. The fixes:
- A 2 µm cap_cmim from RUN to A switches the mirror on with RUN's rising edge.
- The pair is now 9:1 into a 1:1 mirror, so A carries half the tail at the trip instead of a
  quarter and follows the ramp faster. The threshold is still n kT/q ln 9.
- Every coarse step is 1.64 times and each fine step 8% of R0. The base capacitor stays at
  172 fF, of which 59 fF is parasitic (from the ramp slopes of codes 0, 8 and 16, not the
  90 fF once assumed), and R0 was shortened instead.

The t2 bench now runs all 64 codes at its supply and prints the largest ratio between adjacent
codes over the steps that bound any t2 from 40 to 300 ns (`t2_step_ratio`, a project row at
most 1.2 at ss_cold and ff_hot, both supplies). `signoff sim signoff/mainboost.toml t2`:

| corner, supply | t2_min_ns | t2_max_ns | track_err_pct | idle_pa | t2_step_ratio before | after |
|---|---|---|---|---|---|---|
| ss_cold, 0.8 V | 37.7 | 879 | −1.03 | 1.13 | 2.39 | 1.073 |
| ss_cold, 1.1 V | 22.7 | 643 | −1.03 | 1.74 | 2.67 | 1.078 |
| ff_hot, 0.8 V | 20.2 | 474 | 3.32 | 611 | 1.42 | 1.072 |
| ff_hot, 1.1 V | 14.4 | 354 | 3.32 | 665 | 1.06 | 1.074 |
| tt, 0.9 V | 23.3 | 600 | 1.31 | 24.9 | 1.59 | 1.074 |

Idle current and energy a run are no higher than before. Tracking at ff_hot is 3.3% at code 32
(4.1% at code 37, whose t2 matches the old code 32), against 2.3% before; its cause is not
found, and removing the kick capacitor does not change it. Code 0 at ss, 60 °C, 0.8 V, a crossed
corner, is 37.3 ns in a scratch deck, where it was 43.7 ns.

With a 2 ns print step the regraded generator stopped with 'timestep too small' at its trip in
about one run in 200, depending on which runs came before it in the session; more iterations did
not help and 10 pF more on VOUT made it worse. A 1 ns step gave no stop in 256 scratch runs, so
the bench runs at 1 ns, about 4 minutes a supply at ss_cold.

## Latches that close on SEARCH

The SEARCH synchroniser dropped LEN at the first falling clock edge after SEARCH fell. When SEARCH
fell while CLK was low, the next rising edge ran a whole sequence first, and its READY clocked
the still-powered search logic through the open latches: code 24 became 25 in a hold-deck case
with the old header, at tt and at ff_hot. The synchroniser is gone. LEN = PORN·RSTN·(SEARCH +
LEN·READY), so LEN falls with SEARCH, or at the end of a READY pulse already under way, and the
header's gate is OFF = not(SEARCH + LEN), so VDDL stays up until LEN has fallen. The header no
longer needs CLK, and READY takes its port. Power-on reset, RSTN and the header device are as
they were.

The hold deck runs a third part from the same end-of-search state: CLK falls at 0.05 ms, SEARCH
falls at 0.1 ms while CLK is low, CLK rises 200 ns later and a READY pulse follows about 3.1 µs
after SEARCH fell, with UP set so that a leaked decision moves the code. Its changed bits join
hold_changes. From code 24 (`ZCS_HOLD_ONLY=24`, scratch runs), the deck changed 0 bits at tt,
ss_cold and ff_hot, with LEN falling 17.6, 79 and 6.9 ns after SEARCH. The new part costs 51 to
62 s of CPU.

Points met on the way:
- With the synchroniser gone, CLK in the hold deck drove only the sequencer's gates behind
  1 kΩ, and the held run stopped at its 50th rising edge at ff_hot. The deck now loads CLK with
  10 fF for the doubler's input and the route, and runs through.
- With the landed `uic` start the ctrl bench stopped at 0.3135 s with the new header, where it
  had run with the old one (0.456 nW); at `abstol=1e-13` it ran and gave 0.4565 nW. See 'A
  consistent start'.
- Open: if SEARCH falls during a READY pulse that is shorter than the latch's D-to-C delay (about
  130 ns for a rising bit in the header-and-latches deck at ss_cold), the code can close partly
  updated. The comparator's READY width at ss_cold was not measured. The chance is READY's width
  over 78 ms for each fall of SEARCH.

## Search logic through the OpenROAD flow

`scripts/flow.py` runs the kit's stock OpenROAD flow on `rtl/zcs_search.sv` (`flow/`) and reads the
routed design: routing DRC markers and antenna nets from the final layout, and setup and hold
slack with each of the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners loaded
alone, with a 5% derate on cells and nets. READY is constrained as a 20 ns clock, far faster than
the product needs, and UP arrives 4 ns before READY, as it does at tt. The bench `flow` gave 0
violations, 2.66 ns of setup slack (slow, UP to d[1]) and 0.14 ns of hold slack (fast, trial[1]
to trial[0]), in 63 to 78 s on one core. The router had 2 violations after its first pass and 0
after its second. The slack is at the Liberty's supplies. The logic runs from 0.8 to 1.1 V, so
UP's margin before READY at ss_cold and 0.8 V stays the open item logic_setup_margin.

## A consistent start

The whole-converter benches gave C_DD its supply as an initial condition under `uic`, while every
other node, P0's drain and well junctions, the substrate PNP's inner nodes and every extracted
capacitor among them, started at 0 V. The first time point had to absorb that, and whether it
did depended on details anywhere in the circuit: the drawn core's extracted netlists, the
highside's cancelling MIM, the new header and the damper of about 450 Ω each made some bench stop
at its first time point or soon after (see the sections on each). The fixture now starts every
node and every source at 0 V and charges C_DD to its value with a current over the first 10 µs,
while VCTL ramps. Together with it:
- The substrate PNP is one device whose currents and capacitances are 300 times a unit's and whose
  resistances are a 300th, at the default gmin, in place of 300 units at gmin 1e-15 (the second
  attempt of 'Runs that finish: attempts of this round'). Every other junction now has the
  default gmin too.
- The power-on aid's breakpoints begin at 5 µs, where the t2 generator settles at ff_hot as the
  supplies reach their values.
- At 0 °C alone, breakpoints every 5 µs from 1 to 25 ms carry the power-on release, which comes
  4 ms (0.9 V) to 21 ms (0.8 V) after the ramp at ss_cold. A 1 ms step across it stopped every
  ss_cold run. The fixture's own control block sets them from the simulator's temperature, so
  the warm corners, whose release is over within the first millisecond, do not pay for them.
  They cost about 500 s of CPU a run. An attempt with a pulse of zero width set no breakpoints at
  all in ngspice 45, which is why the pulse has a 5 µs top.

Scratch runs of this start with the drawn core, one bench at one corner (`signoff sim`), on the
landed blocks: main ran at tt (78.6%, 27.8 s of CPU a cycle), ss_cold (60.1%, 0.955 nW, code 7)
and ff_hot (37.8%, 0.58 nW, code 35); eff at tt (76.0%) and ss_cold (75.6%) at the default
tolerances; ctrl at tt (0.387 nW); lx0 at ss_cold, which had stopped on its first step since the
first corner runs. A converter cycle costs about half of what it did, 27 to 33 s at tt against
about 60 s, mostly from the default gmin.

## Damper of about 450 Ω

With the consistent start, the damper of 'LX ring at code 0' (an 80 µm hv nmos and 8 µm of
rhigh, about 450 Ω from LX to VIN) went back in. lx0 gave −0.098 V at tt, −0.223 V at ss_cold and
−0.050 V at ff_hot, where the 2 kΩ damper had left −0.43, −0.50 and −0.34 V, and main at tt held
its lowest LX in the held cycles at −0.124 V (−0.38 V before), at 78.9% (scratch runs with the
blocks of this round). The held cycles now have their own project row, lx_low_held, at −0.3 V.

## Search results with the gate charge cancel

With the cancel, the regraded t2 generator, the new header and the consistent start, the zcs
bench's searches (scratch `signoff sim signoff/mainboost.toml zcs` of commit 981abc1) end within
the 15% limit wherever they ran: 4.2% at tt (code 30 from both ends), 12.6% at ff_hot (codes 35
and 37, 36.8% before) and 12.1% at ss_cold from code 0 (code 1), and 5.9% and 4.6% in mismatch
samples 1 and 2. At ss_cold the search from code 0 walked down to code 1, which with the path's
delays gives about the 105 ns that the point needs. The main bench at ss_cold held code 1 too,
and its held cycles end with LX at −0.49 V, below the −0.3 V of lx_low_held, so the ring there
still needs work. The row stays open, because the ff_hot run ends with the hold deck's
clock-low case stopping in ngspice, and samples 3 and 4 stop in a search. At ss_cold the window that loads code 63 (6 to
6.4 ms) still ends before the power-on release, so that run starts its second search at code 0;
the window must move later at 0 °C, where the release comes after 6 ms with this start.

## Real-number model

`model/mainboost.sv` runs one converter cycle per clock edge from block parameters: t1 from its
16 codes, t2 from its 64 codes at 0.8 and 1.1 V interpolated in 1/VOUT, the peak current from C_IN
ringing into L through RESR and N0, N0's turn-off energy taken from the inductor, P0's
conduction with the current it leaves at turn-off (forward, into the body diode with half its
charge lost to the substrate, or reverse, back through N0's diode), conduction, leakage and
switch-node losses, and VIN's recovery through the electrode. The bench `model` takes the
parameters from block decks at the corner (t1 and t2 at every code, N0 and P0 on-resistance,
leakage and diode drop, VPUMP, N0's turn-off edge), runs the model with the RTL search in
Verilator, runs the eff bench's transistors at the same point, and prints eff_err_pts. At tt:
77.6% against 76.3%, +1.30 points (scratch `signoff sim` of commit 874c7d2; the model holds code
32, the transistors 29, because the t2 tables time GO to DONE rather than P0's on-time). Control
power and the substrate share are the budget table's, not simulated.

The model's search first stayed in tracking mode, because RSTN was low from time 0 and the RTL's
asynchronous reset never fired, as the tool notes warn for d_cosim; the harness now starts RSTN
high and pulses it low.
