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
     - STROBE follows P0OFF, a sense of P0's own gate, through three inverters.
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

Cases from a second reading of the plan
---------------------------------------

A second reading of the plan raised five more cases, numbered here 11 to 15 in the order they
were raised. Each line gives what the circuit does now and what covers it; runs named "scratch"
were made outside CI while the blocks were drawn up.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - P0's turn-on started from the LX sense cannot cross the sense, the sequencer, the shifter
       and a driver moving several pC in the 1 to 3 ns that LX takes to reach VOUT.
     - About 20 efficiency points at ff_hot, N0 overstress.
     - PH2 arms P0's driver while N0 conducts, and the driver's pull-down runs through a device
       gated by LX, so P0 turns on as LX rises. Scratch power-stage run at tt: P0's gate crossed
       0.9 V 0.5 ns after LX reached VOUT, LX peaked at 1.01 V.
     - ``lx_peak_v``, ``diode_ns`` and their held-cycle figures (``lx_peak_held_v``,
       ``diode_held_ns``) of the whole-converter benches.
   * - 12
     - Short t2 codes leave current in the inductor at P0's turn-off, so LX sits a diode drop
       above VOUT, 1.8 V at 1.1 V, on an N0 rated 1.5 V.
     - Device overstress every cycle at cold start and during a search.
     - N0 is an hv device rated 3.3 V (chosen for leakage, see the design notes).
     - ``lx_peak_v`` of ``zcs`` from code 0 (pending with that bench).
   * - 13
     - P0OFF set at VOUT + 0.5 V never fires while VPUMP is down, so STROBE, READY and the damper
       wait for the doubler and a search from cold loses most of its decisions.
     - Search from cold fails, zcs_current missed.
     - P0OFF trips near VCTL/2, below VOUT, where P0 is already off. Scratch whole-converter run
       at tt: STROBE and READY fired in the first cycle with VPUMP at 0.28 V.
     - ``main`` from VPUMP = 0 V: the search acts from its first cycle.
   * - 14
     - A t2 span of 40 to 320 ns shrinks to 202 ns with fast resistors and capacitors, short of
       the 277 ns that 100 mV, 0.4 MΩ, 47 µH and 0.8 V need.
     - ZCS lost over part of the specified range.
     - t2 now spans 22 ns to 469 ns at typical (scratch t2 deck, tt, 0.9 V), about 7 ns a step.
     - Corner check of the t2 span not built yet (listed in ``signoff/pending``).
   * - 15
     - A t2 threshold that follows VCTL cancels the 1/VOUT scaling once VCTL is tied to VOUT.
     - Current reversal after a supply change, charge drawn back from C_DD.
     - t2gen ramps from VOUT into a long lv nmos whose threshold does not follow the supply.
       Scratch t2 deck at code 32 with VCTL tied to VOUT: t2 × (VOUT − 40 mV) moved by −4.4% at
       0.8 V and +9.2% at 1.1 V against 0.9 V.
     - Project row ``zcs_track`` (bench ``track``, pending with the whole-converter runs).

Second reading of the circuits
------------------------------

The first circuits were read again, block by block and between blocks, by hand and beside a few
whole-converter runs. These are the cases that the circuits failed, numbered as in that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The power-on reset was an RC delay, so a VCTL ramp slower than about 0.2 ms or a
       brown-out left the latches at whatever code they powered up to, up to 63.
     - The product never starts on a slow supply.
     - A VCTL level detector with hysteresis in weak inversion, releasing near 0.67 V at
       typical and asserting again some 85 mV lower.
     - Project row ``cold_code`` (bench ``cold``): ramps of 10 µs, 1 ms and 10 ms and a
       brown-out to 0.3 V, at every corner.
   * - 12
     - t1 drifted 12.9% at ss_cold, 0 °C, 0.8 V, because the ramp resistor was mostly rhigh and
       the comparator's tail current fell at the slow, cold end.
     - t1_drift missed.
     - The ramp resistor is rppd with about 7% rhigh, and the comparator's delay is a small
       share of t1.
     - ``t1`` at every corner, including ff_hot at 0 °C and 1.1 V.
   * - 13
     - With VCTL tied to VOUT the t2 detector's trip point moved with VCTL, so t2 did not scale
       as 1/(VOUT − VIN).
     - Reverse current after a supply change.
     - A detector whose threshold is set by device ratios in weak inversion, about 85 mV, so
       it follows neither VCTL nor VOUT.
     - ``t2`` prints the tracking error of code 32 (``track_err_pct``); project row
       ``zcs_track`` at tt. The lock holds zcs_track at tt only.
   * - 14
     - The t2 span moved more than RC alone over the corners, and the top code fell short of
       277 ns at ff_hot, 0.8 V.
     - Impedance match and ZCS lost at the edge of the range.
     - t2 spans about 21 to 625 ns at tt, 0.9 V.
     - Project rows ``t2_span_short`` and ``t2_span_long`` at ss_cold and ff_hot, each at 0.8 V
       and 1.1 V.
   * - 15
     - P0's turn-on and the ring after a short code: the body diode conducts at ss_cold, and LX
       rings below −0.3 V.
     - Efficiency at ss_cold, charge into the substrate.
     - P0's driver pulls its gate down through a device gated by LX (case 1 below), so the held
       cycles show no body-diode conduction. The ring after a body-diode turn-off at code 0 is
       not fixed yet: a damper of about 450 Ω held it above −0.3 V in scratch runs, but was taken
       out again (design notes, "LX ring at code 0").
     - Every whole-converter bench prints ``lx_peak_v``, ``lx_low_v`` and ``diode_ns``; project
       rows ``diode_time_held`` (bench ``main``) at every corner and ``lx_low_code0`` (bench
       ``lx0``), pending.
   * - 16
     - The level shifter's pull-down has about 1 µA of margin at ss, 0 °C, 0.8 V, and the pump
       bench counted only VPUMP.
     - P0 may never turn on at ss_cold with no bench to show it.
     - The pump bench checks P0's gate in every cycle.
     - Project row ``pump_gate`` (bench ``pump``): cycles in which P0's gate does not fall below
       VOUT − 0.5 V and return to within 5% of VMAX, at every corner.
   * - 17
     - The whole converter did not run in ngspice.
     - Every whole-converter row unmeasured.
     - The substrate PNP's collector area and a constant base resistance, the search logic as
       XSPICE gates synthesised from its RTL, time-step aids where the switches move and where
       the reset settles, and a rerun at tighter tolerances in eff after a stop (design notes,
       "Whole-converter runs stop in ngspice", "Substrate PNP base resistance"). A start from 0 V
       and a 100 µs maximum step were tried and taken out again (design notes, "Inconsistent
       start", "The power-on release in a long time step").
     - Every whole-converter bench prints ``cpu_s_per_cycle``; CI prints its run time.
   * - 18
     - Efficiency from ½ C_DD ΔV² is below the solver's tolerance on one cycle.
     - Efficiency off by several points.
     - Energy integrated from the currents through 0 V meters in series with C_DD and the
       electrode.
     - ``tests/test_waveform.py`` on known waveforms; ``main`` and ``eff``.
   * - 19
     - A row with samples and no corners ran at tt only.
     - Three binding rows unjudged at two corners.
     - The locked file holds each at every corner and adds a mismatch row at tt.
     - signoff's own report lists a run at each corner.


Third reading of the circuits
-----------------------------

After the corner runs and the first drawn blocks, the circuits were read again by hand against the
recorded figures, without simulation. These are the cases it raised, numbered as in that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - P0's gate edge puts 1.3 to 1.6 pC onto LX as it turns off, and a sample 1.6 ns later
       (ff_hot) decides at −41% of the peak; no delayed STROBE fits both ss_cold and ff_hot.
     - zcs_current at ff_hot.
     - An inverter on VMAX driven by P0's gate drives a MIM into LX in antiphase, and P0OFF
       follows that inverter (design notes, "Gate charge cancel in the highside").
     - Row ``lx_step`` of mb_highside's configuration (±25 mV at every corner, extracted) and
       its planted fault ``cancel_in_phase``; ``zcs`` at every corner.
   * - 21
     - LEN fell at the first falling clock edge after SEARCH, so a fall of SEARCH while CLK was
       low let one more decision into the latches.
     - zcs_hold.
     - LEN = PORN·RSTN·(SEARCH + LEN·READY), and the header stays on while SEARCH or LEN is high.
     - The hold deck's case with SEARCH falling while CLK is low, then a READY pulse
       (``hold_changes`` of ``zcs``).
   * - 22
     - t2 codes 7 and 8 differed by 1.4 to 2.7 times, because the detector's start-up set the
       short codes, so the held code dithered across the gap at ss_cold.
     - zcs_current at ss_cold, ZCS at the 22 µH end.
     - The detector's mirror is switched on at the start of each run and the coarse units are
       regraded; the largest adjacent step is 1.07 to 1.08 at every corner.
     - Project row ``t2_step_ratio`` (bench ``t2``) at ss_cold and ff_hot, 0.8 V and 1.1 V.
   * - 23
     - Magic gives the drawn P0 as 300 devices, so the whole-design benches ran the schematics,
       while the specification states efficiency and the leakage ratio on the extracted core.
     - efficiency and p0_leakage_ratio not shown as stated.
     - ``make core`` writes each drawn block's extraction with its parallel fingers merged, and
       ``signoff/mainboost.toml`` simulates the drawn blocks from those netlists in every bench.
     - Every whole-converter bench prints ``cpu_s_per_cycle``; lx0 at tt ran at 1.09 times the
       schematic's.
   * - 24
     - eff stopped at its first time point at ff_hot and at the power-on release at ss_cold, and
       other runs stopped wherever a block changed.
     - efficiency at ss_cold and ff_hot unmeasured.
     - Every node starts at 0 V with C_DD charged by a current, the substrate PNP is one scaled
       device at the default gmin, and at 0 °C the release gets short steps (design notes, "A
       consistent start").
     - ``eff`` at every corner at the default tolerances.
   * - 25
     - The leak bench once read −63 pA at ff, 0.8 V, 60 °C, a negative ratio that passed.
     - p0_leakage_ratio could pass on a wrong figure.
     - The bench reads P0's own drain current at LX, and ``scripts/measure.py`` fails a reading
       that is not positive.
     - ``tests/test_leak.py`` with the negative reading; ``leak`` at every corner.
   * - 26
     - LX rings below −0.3 V after every held cycle and at code 0, where N0's drain junction
       catches it.
     - Charge into the substrate every cycle.
     - A damper of about 450 Ω, back with the consistent start: LX stays at −0.22 V or above
       at code 0 at every corner, and at −0.12 V (tt) and −0.04 V (ff_hot) in the held cycles.
       At ss_cold the held cycles still reach −0.49 V, where the search settles at code 1.
     - Project rows ``lx_low_code0`` (bench ``lx0``) and ``lx_low_held`` (bench ``main``,
       pending at ss_cold).
   * - 27
     - The held code keeps P0 on about 20 ns too long at 0.8 V, from the delays between LX's rise
       and P0's turn-off, which grow at the low supply.
     - zcs_track.
     - Not fixed.
     - Project row ``zcs_track`` (pending).


Cases from a reading of the plan
--------------------------------

A further reading of the plan, without simulation, raised five cases. Each was run on the
circuits as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Case
     - Status
     - Fix or finding
     - Covered by
   * - 1
     - P0 cannot turn on in time if its turn-on chain starts from the LX edge.
     - Already handled
     - PH2H arms P0's driver through t1, and the driver's pull-down runs through a device whose
       gate is LX, so P0's gate falls as LX rises without the shifter's delay.
     - Every whole-converter bench prints ``diode_ns``; ``main`` at tt shows no body-diode
       conduction in the held cycles.
   * - 2
     - Short t2 codes put about 1.8 V on N0.
     - Held, for the ring
     - N0 is an hv device, so 1.86 V at code 0 and 1.1 V is within its rating. The same case
       rings LX to −0.43 V at tt, below the −0.3 V that the design review allows.
     - Project row ``lx_low_code0`` (bench ``lx0``), pending.
   * - 3
     - The comparator gets no strobe until VPUMP is up.
     - Already handled, then improved
     - P0OFF trips below VCTL/2, so STROBE comes while VMAX equals VOUT. A late sample in those
       cycles still biased the search, which the faster STROBE path and the smaller VPUMP store
       mended (design notes, "Search parked a quarter of the peak short").
     - ``zcs`` from code 0 and 63 prints the STROBE delays.
   * - 4
     - The t2 range is too short with fast resistors and capacitors.
     - Fixed
     - t2 spans about 21 to 625 ns at tt, 0.9 V.
     - Project rows ``t2_span_short`` and ``t2_span_long`` at ss_cold and ff_hot, 0.8 V and
       1.1 V.
   * - 5
     - t2 does not follow 1/VOUT once VCTL is tied to VOUT.
     - Fixed in the generator, open in the converter
     - The detector threshold is set by device ratios (finding 13), and the generator tracks
       within 3.3%. The whole converter still misses, from the turn-off path's delays
       (finding 27).
     - ``t2`` prints ``track_err_pct`` at every corner; project row ``zcs_track`` at tt
       (pending).
