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
  or a regenerative switch. The fixture therefore places breakpoints every 50 ns for 8 µs after
  each rising clock edge, and the decks raise the Newton limit of a time step to 100 iterations,
  so that a large step converges instead of being rejected. With both, the main bench ran 8 to 20
  whole cycles at tt in every scratch run (about 2,000 time points and 40 s a cycle); with 20 ns
  breakpoints and the usual limit of 10 iterations one run still stopped in its second cycle.
- The old power-on reset trips its Schmitt trigger from a slow RC node long after every other
  node has settled, so the step there is some 30 µs, and about half of the scratch runs stopped at
  that trip. The reset is replaced by a level detector that trips during the VCTL ramp, where the
  steps are small anyway.

## STROBE too late for a short t2

The first whole-converter run to finish (main bench, tt, scratch copy) searched 32, 16, 8, 4, 2
and ended the binary search at code 3, although code 4 had left +0.31 mA (15% of the peak) at
P0's turn-off and needed a longer t2. STROBE came 28 ns after P0OFF, from the 2.6 ns RC and the
slow inverter behind it. By then the body diode had already carried the remaining current to zero
and LX was falling back through VOUT, so the comparator read "too long". The RC is gone and
STROBE follows P0OFF through three inverters. The same scratch run then searched 32, 16, 8, 4, 6,
7, 7 and tracked to code 9 and 10, with the current at turn-off within ±0.13 mA (6% of the peak)
from the ninth cycle on.
