Design review
=============

The plan was read against the specification before any circuit was drawn, and again after a
second reading of the plan. Each finding below is a failing case worked through by hand; the
table gives its severity, the fix taken, and the bench or run that now covers it. Figures named
in the last column are printed by that bench on every run.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cold start with VPUMP at 0 V: a shifter powered from VPUMP holds PH2H low while P0
       conducts, so C_DD empties through P0 and the inductor, and N0 then shorts VOUT.
     - Main function lost; the product never starts with VCTL on VOUT.
     - The shifter output and P0's driver run from VMAX, the higher of VPUMP and VOUT. P0
       conducts only while PH2H is high, and an unpowered shifter outputs low.
     - ``main`` from VPUMP = 0 V and ``net`` with VCTL tied to VOUT print the lowest VOUT of
       the first cycle (``vout_first_min_v``).
   * - 2
     - STROBE timed from T2DONE fires before P0 has really turned off, while LX − VOUT is
       only 17.6 mV per mA, so a few mV of comparator offset parks the search at 15% of Ip.
     - zcs_current at ss_cold and under mismatch.
     - STROBE follows P0OFF, a sense of P0's own gate, by about 10 ns.
     - ``zcs`` prints the delay from P0's turn-off to STROBE (``strobe_delay_min_ns``,
       ``strobe_delay_max_ns``).
   * - 3
     - VPUMP sized for P0's gate alone settles near 1.57 VCTL once the driver, the shifter
       and leakage draw their share.
     - vpump_startup.
     - Every charge taken from VPUMP is budgeted, and the pump capacitors are sized at bcs.
     - ``pump`` prints the settled VPUMP and its droop at P0 turn-off.
   * - 4
     - The t1 span of 1.5 to 5 µs cannot match every electrode and inductor once RC delays
       move by 0.63 and 1.46 over the corners.
     - Impedance match lost over part of the range.
     - t1 spans 1.13 to 6.7 µs at typical in 15 equal-ratio steps.
     - ``t1`` prints the shortest and longest t1 at the corner.
   * - 5
     - A t2 code found at 0.9 V and held while VOUT moves to 1.1 V lets the current reverse
       and draw charge back from C_DD.
     - Efficiency in the field.
     - t2gen's ramp current comes from VOUT against a threshold that does not follow VCTL.
     - Project row ``zcs_track`` (bench ``track``).
   * - 6
     - The undamped ring of L and C_LX after each turn-off needs some 40,000 time points a
       cycle.
     - CI time for every whole-converter row.
     - A damper of about 2 kΩ joins LX to VIN from READY to the next rising edge.
     - Every whole-converter bench prints ``cpu_s_per_cycle``.
   * - 7
     - The benches add up to more converter cycles than CI can afford.
     - CI time.
     - A time budget per bench, runs spread over the cores by ``signoff run``.
     - CI's run time, printed at the end of ``.ci/run``.
   * - 8
     - N0's leakage at VDS = 40 mV grows about sixfold from 27 to 60 °C, so a loss budget
       made at typical fails at ff_hot.
     - efficiency at ff_hot.
     - N0 is sized from the leakage table at ff, 60 °C (see the design notes for the move to
       an hv device).
     - ``eff`` prints N0's conduction and leakage losses (``n0_conduction_pct``,
       ``n0_leakage_pct``).
   * - 9
     - P0's drain junction is the emitter of a vertical PNP, so half the body-diode current
       is lost to the substrate, and a late P0 puts LX above N0's rating.
     - About five efficiency points, and N0 overstress.
     - P0's pull-down waits for LX itself, so P0 turns on as LX reaches VOUT.
     - Benches place a pnpMPA at P0's drain and print ``lx_peak_v`` and ``diode_ns``.
   * - 10
     - Latches that power up at code 63 give t2 = 300 ns where 123 ns is needed, and every
       cycle then takes more from C_DD than it gives.
     - Cold start fails for a third of the power-up states.
     - A power-on reset presets the latches to code 0.
     - ``cold`` ramps VCTL from 0 V and prints the code and the energy into C_DD of the first
       cycles.
