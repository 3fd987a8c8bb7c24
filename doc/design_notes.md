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

The whole converter does not yet run to the end of a bench. Every configuration tried stopped with
"timestep too small" at one of a few events: the power-on reset's Schmitt trigger switching about
100 µs after VCTL comes up, the t1 generator's comparator tripping, and READY clocking the twelve
flip-flops of the search logic while LX sits at -0.5 V after a search trial that was too long. The
same blocks pass alone, and removing any one of several blocks moved the failure rather than
removing it. These settings were tried on scratch copies of the main bench at tt, and each still
stopped: gear and trapezoidal integration, KLU and the default solver, reltol from 1e-3 to 3e-5,
first-order gear, rshunt of 1e9 to 1e12 ohm, cshunt of 1 fF to 100 fF on every node, gmin of
1e-9, looser current and voltage tolerances, a 20 mohm ESR on C_IN and C_DD, a maximum step of
20 µs to 1 ms, 20 ns breakpoints for the first 10 µs of every cycle, and a start from the
operating point instead of from 0 V. The header, search and latch together with reltol 1e-5,
abstol 1e-14 and vntol 1e-8 passed the point where they stopped before, and a whole-converter run
with those settings had not stopped after 20 CPU minutes, which is about 40 times the cycle budget.
Benches that start with VCTL already at its full value and every other node at 0 V (zcs, net,
track, and main at ff_hot) stop at their first time point; main at tt, which ramps VCTL, runs
into its first cycle. This is open: the benches main, net, zcs, eff, ctrl and track run in CI
(`signoff run`, 22 minutes in all on this machine) and their rows stay pending until the cause is
found.
