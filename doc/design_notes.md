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
