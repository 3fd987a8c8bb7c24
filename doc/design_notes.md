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

PSENSE moves at picoamperes while PORN switches in nanoseconds. With the project's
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
1 ms. This points at the pnpMPA's self-heating at zero current rather than at the reset. Note
that this copy needed a 1 µs print step: with the bench's own 10 µs it stopped at the initial
timepoint with the new header, where the old header got past it.
