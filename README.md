# mainboost

mainboost is an inductive boost converter for IHP SG13G2 that harvests the 70 to 100 mV
endocochlear potential behind a 0.4 to 1.2 MΩ electrode and charges the 0.8 to 1.1 V supply
(C_DD) of an implanted radio. It runs in discontinuous conduction once per 12.8 Hz clock cycle:
N0 stores energy in the inductor for t1, P0 passes it to C_DD for t2, and t1 is trimmed so the
converter's input impedance matches the electrode. P0 is held in super cut-off between cycles,
with its gate at VPUMP, near twice VCTL, made by an on-chip cross-coupled doubler. A clocked
comparator on LX and a binary search in gated standard-cell logic set t2 so P0 turns off at zero
current.

```
 VEP ─ Relec ─┬─ VIN ─ L, RESR ─┬─ LX ──────────────┬─ P0 (hv) ─ VOUT ─┬─ C_DD
            C_IN        damper ─┤               highside (VMAX)       radio
                                N0 (hv)             ▲     │ P0OFF
                          lowside ◄─ PH1, DAMP    lshift  │
                                ▲                   ▲     ▼
 CLK ───────────────► seq ──────┴──── PH2 ──────────┘   STROBE ──► zcscmp ◄── LX, VOUT
                     ▲   ▲                                           │ UP, READY
              t1gen ─┘   └─ t2gen ◄── C ◄── latch6 ◄── search (VDDL) ◄┘
              T1[3:0]        ▲ VOUT        ▲ LEN, PORN    ▲ header ◄── SEARCH, READY
 CLK ──► doubler ──► VPUMP
```

## Results

| row | limit | result | status |
|---|---|---|---|
| efficiency at the main point, t1 trimmed (efficiency) | at least 40% | 76.3% at tt, 66.8% at ss_cold, 53.5% at ff_hot (`eff`) | met, extracted core |
| efficiency under mismatch (efficiency_mismatch) | at least 40% | 75.0 to 77.9% over the five samples at tt (`eff`) | met, extracted core |
| main function at typical (main_typ): efficiency over the last 5 of 20 cycles from cold, search acting | at least 40% | 78.9% at tt (`main`) | met, extracted core |
| main function at every corner (main_corners): power into C_DD | above 0 | 1.26 nW at tt, 0.96 nW at ss_cold, 0.62 nW at ff_hot (`main`) | met, extracted core |
| current at P0 turn-off from the ninth cycle after SEARCH rises (zcs_current) | at most 15% of the peak | 4.2% at tt, 12.6% at ff_hot (`zcs`); the ff_hot run ends in a hold-deck stop and ss_cold fails its start from code 63 | open |
| latched code bits that change in the 50 cycles after SEARCH falls (zcs_hold) | 0 | see `signoff/pending` | open |
| control power, SEARCH low, 0.9 V, 27 °C, standard-cell search logic on transistors | at most 1.5 nW | 0.41 nW at tt (`ctrl`) | met, extracted core |
| P0 leakage ratio, super cut-off over gate at VDD, 1.1 V, 60 °C, VPUMP from the doubler | at most 0.1 | 0.055 worst, at ss_cold (0.017 at tt, `leak`) | met, extracted |
| VPUMP start-up to 1.6 VDD at 0.8 V | at most 60 cycles | 3 cycles at every corner (`pump`) | met, schematic |
| t1 drift over supply and temperature | at most 10% | 2.5% worst, at ss_cold, 0 °C, 0.8 V (`t1`) | met, schematic |
| model efficiency against the transistors at tt (model_agreement) | at most 3 points | +1.30 points: 77.6% against 76.3% (`model`) | met, model and extracted core |
| outputs unknown after reset (logic_reset) | 0 | 0 (`reset`) | met, RTL |
| the search logic through the OpenROAD flow (flow_violations, flow_setup_slack, flow_hold_slack) | 0, at least 0 ns | 0 violations, 2.66 ns setup, 0.14 ns hold (`flow`) | met, routed |
| t2 span at ss_cold and ff_hot, 0.8 and 1.1 V (project rows) | code 0 at most 40 ns, code 63 at least 300 ns | 37.7 ns and 354 ns worst (`t2`) | met, schematic |
| largest step between adjacent t2 codes (project row t2_step_ratio) | at most 1.2 | 1.078 worst (`t2`) | met, schematic |
| code after VCTL ramps and a brown-out (project row cold_code) | code 0 | 0 at every corner (`cold`) | met, schematic |
| P0's gate in every start-up cycle (project row pump_gate) | no missed cycle | none at any corner (`pump`) | met, extracted core |
| body-diode time and LX above VOUT in the held cycles (project rows diode_time_held, lx_peak_held) | at most 2 ns, at most 0.4 V | 0 ns at every corner, 0.19 V worst at ss_cold (`main`) | met, extracted core |
| lowest LX at code 0 and 1.1 V (project row lx_low_code0) | at least -0.3 V | -0.098 V at tt, -0.223 V at ss_cold, -0.050 V at ff_hot (`lx0`) | met, extracted core |
| lowest LX in the held cycles (project row lx_low_held) | at least -0.3 V | -0.124 V at tt, -0.039 V at ff_hot, -0.490 V at ss_cold (`main`) | open |
| net power into C_DD with the control on VOUT (stretch row net_power) | above 0 | 0.85 nW at tt, 53.2%, from cold (`net`) | met, extracted core |
| drawn core: mb_lshift, mb_doubler, mb_highside | DRC clean, LVS match, LX step at P0's turn-off within 25 mV | clean and matched, -22 to +22 mV (`make core`) | met, drawn |
| tracking and the logic bench | see `signoff/pending` | | open |

The figures come from the CI-time run of `.ci/run` on commit 02b754c (a clean clone, 56 minutes,
413 core-minutes, SIGNOFF OPEN). "Extracted core"
means that P0, its driver, the level shifter and the doubler are simulated from their drawn
layout, extracted by Magic with the parallel fingers merged, and every other block from its
schematic with junction areas and estimated wire loads. The whole-converter benches run the
search logic as its RTL synthesised to XSPICE digital gates; ctrl keeps the standard cells.

Rows not yet met and parts not yet built are listed in `signoff/pending`, which CI prints.

## Use

```
make typ CODE=8 VEP=80m RELEC=1meg L=47u   # whole converter at typical, 20 cycles
make logic                                 # search logic: RTL bench, reset test, OpenROAD flow
make test                                  # what CI runs
```

`make typ` prints P_in, P_out, efficiency and Z_IN; it takes about half an hour on one core. `make test` regenerates the search logic's
netlist from its RTL, runs the measurement tests and the logic testbench, draws the core and signs
off each drawn block (`make core`), then runs `signoff run` on `signoff/mainboost.toml` and prints
`signoff/pending`. `make corners` runs every bench at each corner and the mismatch samples, then
each block's bench at crossed corners, into `doc/corners.md`.

The project needs `signoff`, the sign-off command installed on the design machines, besides
ngspice, Yosys and Icarus Verilog. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one block a file, the top cell `mainboost` and the generated search logic |
| benches/ | ngspice testbenches; `converter.inc` is the shared whole-converter fixture |
| rtl/ | the search logic in SystemVerilog, its testbench, its reset test and synthesis script |
| flow/ | the OpenROAD flow configuration of the search logic |
| layout/ | the gdstk script that draws the core, and the merge of the extracted fingers |
| scripts/ | device tables, the search logic's netlist generators (standard cells, and XSPICE gates for the whole-converter benches), measurement code, `make typ` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, with their inputs in `tests/cases/` |
| doc/ | design review, design notes and device tables |
