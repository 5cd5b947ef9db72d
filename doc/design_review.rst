.. ---------------------------------------------------------------------------
.. design_review.rst   Review findings of the plan and their cover
.. ---------------------------------------------------------------------------

==========================
Cuyama-Split design review
==========================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults that
they could show. Every finding was fixed in the plan before design. The table
gives each failing case, its severity, the fix and the test or run that covers
it. "Not built yet" marks a cover that does not exist in the project so far.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Divider capacitors in the resistors' 1:4 ratio pass only 0.19 of a fast
       VOUT step to VFB, the rest in about 140 ns, which gives 88 to 99 mV of
       ripple at ff, 3.6 V and 1 mA and a start-up peak near 1.37 V.
     - breaks ripple, startup_peak, step_vout
     - C_top = 4 C_bottom, with C_bottom counting the comparator input and
       wiring.
     - Block bench ``divstep`` (make target). Rows ripple and startup_peak at
       ff_hot and ff_cold in the sign-off run.
   * - DR2
     - A thin-oxide output capacitor of 0.43 mm2 leaks 25 to 29 uA at tt and
       about 0.3 mA at ff_hot, so efficiency at ff_hot, 1 mA falls to 47 %.
     - breaks eff_3v6
     - Thin-oxide gate current held to 4 uA at tt and 35 uA at ff_hot, the
       rest sg13_hv_nmos under cap_cmim.
     - Block bench ``cout_leak`` at all five corners. Rows eff_3v6 at ff_hot
       and iq_noload at tt.
   * - DR3
     - With V_on near 0.8 V the up-shifter's hv NMOS inputs cannot flip at
       ss_cold, and a supervisor that only gated the output leaves FIRE_HV in
       its power-up state, so VOUT can dither at V_on.
     - breaks startup_time
     - The supervisor presets the up-shifter latch to fire. V_on is 0.85 to
       1.05 V with hysteresis, and the shifter switches from V_on at ss_cold.
     - Block bench ``sup_release`` at tt and ss_cold with the latch preset to
       skip. Row startup_time at ss_cold. Block bench ``brownout`` (35 mA for
       100 ns during a skip run at 0.1 mA): VOUT pulled to 0.529 V at tt and
       0.252 V at ss_cold recovers to 1.14 V 0.43 and 0.62 us after the pull
       (``signoff sim`` on 77fa164, outside CI; figures in the block
       results).
   * - DR4
     - One decision a period moves 4 C (VIN - 2 VOUT), 51.5 mV on 6 nF, so a
       part with more than 6.5 mV of positive offset crosses 1.26 V.
     - breaks step_vout at the fast corners
     - Decide at both clock edges, one phase pair a fire.
     - Row step_vout at ff_hot and ff_cold. Outside CI, step at ff_hot and
       ff_cold with VREF raised by 0.8 times the largest positive offset of
       40 cmpofs samples less the nominal one (7.00 and 4.25 mV at the
       output, ``--at vref_shift=5.6m`` and ``3.4m``): 1.1955 to 1.2329 V
       and 1.1926 to 1.2299 V (``signoff sim`` on 12faa29).
   * - DR5
     - The offset budget summed to 13.08 mV, and the spread of a 40-sample
       estimate makes about 6 % of seeds fail a design that meets it.
     - risk to cmp_offset
     - 6 mV (3 sigma) for the comparator at VFB and 4 mV for the divider at
       the output, 11.5 mV in all.
     - Row cmp_offset (40 samples, five corners). 200 samples at tt
       (``signoff sim ... cmpofs --corner tt --samples 200`` on c15d105,
       outside CI): sigma 2.38 mV, mean +/- 3 sigma -7.14 to +7.11 mV,
       every sample finished, against sigma 2.84 mV from the first 40.
   * - DR6
     - The gate-charge budget counted the switch gates only, which left the
       3.0 V efficiency at 63 to 64 %.
     - breaks eff_3v0_typ (stretch)
     - Phase generator and all drivers 6 pC or less from VIN a fire at 3.6 V.
     - Block bench ``pwr_charge`` at tt, 3.6 V. Stretch row eff_3v0_typ.
   * - DR7
     - S3's PMOS could close before S4, driving the bottom plate toward
       -1.2 V, clamped near -0.7 V, twice a fire.
     - minor
     - The bottom-plate switch makes first and breaks last. Dead time is
       judged at each switch's own source.
     - Block bench ``pwr_plates`` at ff_cold and ff_hot (lowest bottom-plate
       voltage, S1 and S3 overlap charge). Rerun on the extracted stage of
       bf38d5b, with a copy of the deck whose S3 current sums the extracted
       fingers (the committed deck names schematic instances): lowest plate
       -0.133, -0.195, -0.210, -0.076 and -0.074 V at tt, ff_cold, ff_hot,
       ss_hot and ss_cold, no S1 and S3 overlap (below 1e-5 pC), outside
       CI.
   * - DR8
     - A fixed averaging window reads 47 to 62 % at ff_cold, 3.6 V, 1 mA for a
       true 58 %, and a 0.1 mA mean varies with the window start.
     - false miss or pass of eff_3v6 and vout_mean
     - Average from one fire to a later one over 10 or more fire intervals,
       and print the count.
     - ``tests/test_convmeas.py``: a synthetic fire train of known efficiency
       with the window start swept across one interval, a factor of 2, a
       window with no fire, missing and garbled input.
   * - DR9
     - At the slow corners only 60 to 70 % of a fire has landed at the next
       sample, so bursts there are two fires long.
     - minor
     - The controller counts a fire in flight as landed, and the model takes
       the landed fraction from the block run.
     - ``conv`` prints the fires per burst, and VOUT at the comparator's
       sample after each burst and at its peak with the share landed
       (vout_sampled, vout_settled, landed_pct), at every corner of the CI
       run. model_err, with the landed share from the model's stage block
       run, at ss_cold and ss_hot: 0.95 and 0.17 mV (``make model`` on
       7deebd9 and the CI sign-off run of 80fc083, Cuyama-Split real-number
       model, section 3).
   * - DR10
     - FORCE fired with no bound, and VOUT settled near 1.79 V at ff_hot,
       3.6 V, 0.1 mA, above the 1.5 V rating of the thin-oxide devices.
     - device overstress
     - A second supervisor level, 1.38 to 1.48 V, holds FIRE_HV low over
       FORCE.
     - Block bench ``ov_guard`` at tt, ss_cold and ff_hot. Project row
       force_noload_guard (force bench, 3.6 V, no load, every corner) in the
       clean CI runs of e4ce173 and 80fc083: 1.4676 V (ff_hot) to 1.4864 V (ss_hot),
       met at every corner.
   * - DR11
     - A fixed sampling delay for FIRE_HV cannot hold its window over
       temperature and supply, and a late decision lands one edge late.
     - breaks step_vout at ff_cold
     - A decision taken at one edge is applied at the next, and the CLKP
       pulse width gives the hold margin. A fire in flight counts as landed
       unless the output was low at the two samples before.
     - Block bench ``fire_timing`` (FIRE_HV edges against the sample, toggles
       against the decision), ``conv`` fires per burst, step_vout at ff_cold
       and ff_hot.

2 Second review
===============

A second reading of the plan and the specification gave three more cases.
Nothing was simulated for them. Each is entered below with its outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - The supervisor's release delay had no bound. At ss_cold, V_on of
       1.05 V and a 300 ns delay, twelve fires at 3.6 V plus two in flight
       bring VOUT to about 1.34 V, and the startup rows run the slow corners
       at 3.0 V only.
     - breaks startup_peak at slow corners and 3.6 V (no row looks)
     - Release within 100 ns at every corner and both input voltages. V_on
       compares VOUT itself with VREF (0.98 V up, 0.95 V down).
     - Block bench ``sup_release`` prints the release delay (tt and ss_cold
       so far). Project rows startup_time_vin_* and startup_peak_vin_* run
       startup at the other input voltage at every corner: 1.17 to 1.50 us
       and peaks 1.2171 to 1.2559 V in the CI sign-off run of 80fc083.
   * - R2-2
     - The overvoltage guard had no reference, and a MOS-threshold level can
       trip far above 1.48 V at ss_cold. No bench reached it.
     - device overstress in a documented mode
     - VREF is brought into ``lvlsh``, and a tap of VOUT near 2/3 is compared
       with it (1.437 to 1.449 V at tt, ss_cold and ff_hot).
     - Block bench ``ov_guard``. Project row force_noload_guard runs the
       whole converter forced at 3.6 V with no load at every corner: 1.4676
       to 1.4864 V in the CI sign-off run of 80fc083.
   * - R2-3
     - "Unless the output has been low for two samples or more" always
       holds for a regulated fire, so each crossing fires twice, about 61 mV
       at 3.6 V, fast and light load.
     - breaks step_vout with the budgeted offset
     - A fire in flight counts as landed unless the two samples before this
       one were also low, three low samples in a row.
     - ``tests/ctrl_rule_tb.sv`` (run by ``tests/test_ctrl_rtl.py``): two low
       samples give one fire, three give a second. ``conv`` prints the fires
       per burst.

The level shifter's port list gains VREF for R2-2. No other port or block
changed.

2 Review of the first cut
=========================

The first cut of the whole converter was reviewed from its netlists, a whole
sign-off run and the waveforms of the runs with the least margin. The table
gives each finding with its state in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FC1
     - The MOS part of the output capacitor was four sg13_hv_nmos instances
       of 2400 fingers. The kit's hv model gives each instance 35 ohm of gate
       resistance, so the array had 8.75 ohm in series and a fire landed on
       the MIM alone, about 45 mV above the settled level at ff_cold.
     - breaks step_vout at ff_cold, most of the ripple margin
     - The array is four quadrants, each one device with m=60 of the repeated
       40-finger cell (240 cells, 0.15 ohm in series).
     - Block bench ``cout_packet`` (make target): peak 2.33 to 2.48 mV above
       the level 100 ns later at all five corners, against 5 mV. Rows ripple
       and step_vout at the fast corners in the sign-off run.
   * - FC2
     - The whole sign-off run took 56.6 minutes and 339 CPU minutes on 8
       cores, the longest run 24.8 minutes, about 290 accepted time points a
       clock edge at tt.
     - CI at its limit
     - Runs cut to what their rows read, each checked at tt on the same
       trajectory: light-load conv over two fire intervals, the offset ramp
       at 1 mV a strobe over 1 us, startup to 2.5 us, force over a 0.5 us
       window, iq to 8 us. These took 20 to 60 % off those runs at tt. A
       step run cut to 3.5 us lost its lowest output at tt and was not kept.
       trtol=20, reltol 1e-3 and trapezoidal integration each stopped a run
       that finishes at the reference settings, and chgtol=1e-13 stopped two
       ff_cold runs within 0.25 us; none is kept (see the design failures).
     - Open. The phase generator's toggle stage no longer switches a delay
       chain on skip edges (213 to 167 accepted time points a skip edge at
       tt), and the offset bench finds each trip in eight strobes (70 to 16
       run-minutes). The spec check of the CI run of 03e8447 took 75.0
       minutes and 552 run-minutes, the longest run 21.5 minutes, with
       eleven more converter runs than 0b2dbda and the extracted power
       stage. Run-minutes by bench in the README; ``ci_time`` in
       ``signoff/pending``.
   * - FC3
     - Whole-converter runs and offset samples stop with "timestep too
       small".
     - rows unmeasured at some corners
     - Partly found: a Newton step from an ordinary accepted point diverges,
       the matrix goes singular at an internal node of an rhigh device, and
       every node is NaN from then on, so each shorter retry fails too. KLU,
       rshunt, merged resistor segments and the bench loads on the offset
       run each moved the stops without removing them. See the design
       failures.
     - In the CI run of 03e8447 no run stopped: 21 conv, 11 startup, 5
       step, 10 force and one iq run and all 200 offset samples finished,
       with the converter benches' step capped at 1 ns and the offset bench
       searching by successive approximation. The retry from the last
       iterate stays in ngspice's OSDI interface, so a stop can still come
       back with any change; see the design failures.
   * - FC4
     - Output-referred offset at ff_hot of 7.0 mV sigma.
     - breaks cmp_offset at ff_hot
     - The preamplifier pair is 10u/2u in place of 20u/1u (same area, more
       headroom at ff_hot), so its load drop and gain rise (4.23 against
       3.86 at ff_hot), and a weaker StrongARM tail integrates at lower
       overdrive. The thirty rhigh segments are three bent instances.
     - Row cmp_offset at every corner: sigma 4.03 mV and -12.13 to +12.08 mV
       at ff_hot, 2.84 mV at tt, every sample finished (``signoff sim`` on
       c15d105, outside CI; the CI run is in the README). Still 0.6 mV over
       the plan's 11.5 mV at ff_hot. The 200-sample run at tt is DR5.
   * - FC5
     - Comparator supply 3.9 uA at tt and 5.7 uA at ff_hot (3 uA), supervisor
       hysteresis 24 mV (30 mV), output capacitor under 5 nF at ss_hot,
       divider drift 0.58 mV at ss_cold (0.5 mV).
     - minor
     - Output capacitor now 4.99 nF at ss_hot, 5.08 nF at ss_cold and
       5.35 nF at tt (``cout_leak``). Comparator supply now 3.16 uA at tt and
       4.40 uA at ff_hot with the comparator of FC4, still over 3 uA.
       Divider drift now 0.35 mV at ss_cold and 0.32 mV at tt, with the
       string as five bent units and its bottom capacitor retrimmed
       (1ae6646). Hysteresis is recorded and not mended.
     - Block results.
   * - FC6
     - Every run warned that the standard-cell subcircuits were defined
       twice.
     - minor
     - The configuration no longer includes the cell library, which signoff
       brings itself.
     - Run logs of the sign-off run.

3 Review of the drawn core
==========================

The converter with its power stage drawn and extracted was reviewed from a
clean CI run under GNU time, its netlists and layout script, the waveforms of
the runs with the least margin, one conv run with every node saved, and a
fresh clone used as a new user would. The table gives each finding with its
state in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DC1
     - On a fresh clone ``make typ`` and every other simulating target
       failed, because only ``make test`` built the drawn stage.
     - first command of the README fails
     - Every simulating target has the drawn stage, its merged extraction
       and the controller netlist as prerequisites. The README's use section
       opens with ``make typ`` and ``make test``.
     - ``tests/test_make_targets.py``: ``make -n`` of every simulating target
       in a clean copy of the tracked files builds the layout, the
       extraction and the controller before the first run. ``make typ`` from
       a fresh clone in the block results.
   * - DC2
     - The conv deck and the measurement chose the interval count by two
       different load thresholds, so 0.5 mA gave no figure, and the ss_cold
       run at 3.6 V and 0.1 mA was one interval short in CI.
     - a load between the row loads gives no figure; vout_mean and ripple
       open at one corner
     - One rule in the conv deck, written to a plan file that the
       measurement reads: ten intervals where ten fit in 1.6 us, else the
       largest even count that does, never fewer than two. The run starts
       3 mV above the trip and lasts for the count plus one interval of the
       largest packet, 2 C (VIN - 2 VOUT), over the load.
     - ``tests/test_convmeas.py`` (plan counts at light and full load in both
       orders, garbled and missing plans). ``make typ`` at 0.05, 0.5 and 2 mA
       in the block results. Rows vout_mean and ripple at every corner in the
       CI run.
   * - DC3
     - The sign-off took 250 CPU minutes against 200, the longest run 11.6
       minutes against 10, with 188 accepted time points a skip edge and 455
       a fire edge at tt.
     - CI could not land on a 2-core machine
     - The converter benches run an extraction with each transistor's fingers
       merged (92 transistors in place of 162), the divider string is five
       instances in place of forty, conv runs start near the trip and size
       themselves from the packet, startup stops 0.6 us after VOUT reaches
       1.14 V, and step starts its load steps 0.3 us earlier.
     - Open. The clean ``.ci/run`` of 80fc083 under GNU time took 507.1 CPU
       minutes and 79.9 minutes on 8 cores, the longest run 19.2 minutes,
       with the model, the controller bench, the flow and two more planted
       faults added since e4ce173 (383.5 CPU minutes and 57.0 minutes, on
       a machine about 1.8 times slower than the one of 115463b). A skip
       edge at tt costs 176 accepted time points and a fire edge 509.
       Looser tolerances (chgtol 1e-13, trtol, reltol 2e-4) cut a skip edge
       to 70 to 110 points and stopped nearly every run tried (design
       failures, section 5). The README's cost table and
       ``ci_time`` in ``signoff/pending``. Comparison at tt, 3.3 V against
       ``signoff sim`` runs of 115463b, every record measured by the
       convmeas of a4a249e: at 1 mA the CI run of e4ce173 reads 1.19957
       against 1.19962 V, 21.62 against 21.60 mV and 65.05 against 65.05 %;
       at 0.1 mA a run of the new benches with the merged extraction and the
       five-unit divider, before its capacitor retrim, reads 1.20875 against
       1.20864 V, 20.39 against 20.14 mV and 57.17 against 56.95 % (0.22
       point, just over the 0.2 aimed at, where the two intervals of the
       older record alone differ by 1.3 points).
   * - DC4
     - With firing forced at 3.6 V and no load, VOUT passed the guard level
       by 39 to 82 mV, up to 1.5254 V at ss_cold.
     - device overstress in a documented mode
     - ``ov_guard`` now times the path on a 0.7 V/us ramp. The tap lagged
       VOUT by about 60 ns, held back by the rhigh bodies, so it is
       compensated with cap_cmim (440 fF over 150 fF) and now leads by 17 to
       26 ns. The overvoltage comparator then takes 56 to 87 ns and the
       output gate under 0.4 ns. The guard level stays 1.438 to 1.447 V.
     - ``ov_guard`` at every corner: guard delay 38.6 to 61.7 ns from VOUT
       crossing the level to FIRE_HV falling. Project row
       force_noload_guard at every corner: 1.4675 V (ff_cold) to 1.4864 V
       (ss_hot), against 1.5034 to 1.5254 V before (``signoff sim`` on the
       level shifter's working tree, outside CI; the CI run is in the
       README).
   * - DC5
     - The README gave the drawn stage's area but not the converter's.
     - the specification asks for the area with the output capacitor
     - ``make area`` lists the area by block, the drawn stage as signoff
       measures it and the rest estimated from the netlists.
     - ``tests/test_area.py``. The area table in the README and the block
       results.

4 Review of the built specification
===================================

The converter with its model, controller bench, flow and datasheet was
reviewed from a clean CI run under GNU time, its configurations and pending
list, one conv run with its control nets saved, the same run under other
simulator tolerances, a fresh clone, and cases that no bench ran. The table
gives each finding with its state in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - BR1
     - ``convmeas`` took the clock's half period and first edge from its own
       defaults, so conv runs with 45.5 and 55.6 ns periods read 70 and 76 %
       landed against 97 % at 20 MHz.
     - a wrong figure with no error at another clock
     - conv and iq write the half period and the first edge into their plan
       files, and ``convmeas`` reads the clock only from the plan, or from
       the command line where no plan is given, with no default.
     - ``tests/test_convmeas.py``: a 45 ns record with a known landed share
       (91.3 % read at its own clock, 70.5 % at a 20 MHz one), plans without
       the clock or with it out of range, and the clock required without a
       plan. A conv run at tt, 3.3 V, 1 mA and 45 ns reads 98.84 % landed,
       1.20019 V, 20.97 mV and 64.93 % (``signoff sim`` on c10b7be, outside
       CI).
   * - BR2
     - ``ci_time`` quoted only the run of 507.1 CPU minutes, while the same
       tree took 206.7 on another machine, and looser tolerances stood in
       the failure notes as an open lever.
     - a cost row that moves with the machine
     - ``ci_time`` and the README's cost table give both clean runs of
       11dd328 with their machines, the counts behind them and this
       change's clean run. The reltol 1e-3 result (bursts of three fires,
       51 mV of ripple) is a design failure note, and no further tolerance
       is tried.
     - ``ci_time`` in ``signoff/pending`` and the README's cost table, each
       naming its run and machine. Paired single ngspice runs of the conv
       decks at tt, 3.3 V, before (11dd328) and after (0ac6333), four at a
       time on an otherwise idle machine: 188.8 against 193.6 s at 1 mA
       (75,079 against 77,751 iterations) and 259.6 against 271.4 s at
       0.1 mA (110,930 against 115,484).
   * - BR3
     - Only the power stage was drawn, and the comparator's offset spread at
       ff_hot (4.13 mV sigma) was 1.3 to 1.7 times the other corners'.
     - the tightest margin rested on a schematic
     - The comparator and the divider are drawn, each signed off on its own,
       and every converter row runs on their extractions. The preamplifier
       runs at twice the current with 1 um wide loads of half the
       resistance, so pfb and pref hold against the StrongARM's kick. The
       level shifter and the phase generator, and then the output
       capacitor, are drawn next.
     - ``signoff/cmp.toml`` (systematic offset of the drawn comparator at
       every corner) and ``signoff/divider.toml`` (VFB drift after a step),
       each with a planted layout fault, pass in CI, and cmp_offset runs on
       the drawn comparator and divider. 200 samples at ff_hot
       (``signoff sim ... cmpofs --corner ff_hot --samples 200`` on
       0ac6333, outside CI): sigma 2.99 mV, mean +/- 3 sigma -8.71 to
       +9.24 mV, every sample finished. Block results, section 8.
   * - BR4
     - The crossings were last run on 77fa164, before four blocks changed,
       and ``cmp_supply`` had never run there.
     - the corners counted as closed on blocks no longer in the product
     - ``make crossings`` runs every short block bench, ``cmp_supply``
       included, with the drawn power stage, comparator and divider
       extracted.
     - The crossing table of the block results, from ``make crossings`` on
       0ac6333, every bench at the four crossings. Two misses are listed in
       ``signoff/pending``: the dead time at the cold 3.6 V crossings (0.83
       and 0.86 ns against 1 ns) and the drawn comparator's strobe current
       and decision at 1 mV (``cmp_strobe``). The divider's drift is met at
       every crossing (-0.149 to +0.002 mV).

5 Review of the light-load mode
===============================

The light-load mode of the plan was reviewed before it is built. Its findings
are fixed in the plan, and the mode, with the tests below, lands after the
clock path is made cheaper and drawn. None of these tests exists yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LL1
     - Gating the phase generator's clock with FIRE_HV would move its two
       latches on FIRE_HV's own edges and toggle phi a second time.
     - second fires at every load
     - The phase generator is not gated. It has no gate today.
     - fire_timing (0 errors at the four crossings on 0ac6333) and fires
       per burst from conv in CI. The gated mode's own run is not built.
   * - LL2
     - Holding the down-shifted clock makes an extra CLKP pulse when the
       gate changes while CLK's level differs from the held one.
     - extra strobes and double fires at light load
     - Gate after the XOR, or hold over an even number of edges and release
       only at equal levels.
     - Not built yet: a level shifter bench that toggles the enable at every
       phase and counts CLKP pulses, and the controller's bench with
       decisions at every K-th edge.
   * - LL3
     - 5 uA of no-load input current is out of reach with K = 4.
     - a budget no K can meet
     - 6.5 uA at tt for K = 4, set again from the measured split by block.
     - The split by block is built (``make iq_split``, block results,
       section 9): 8.85 uA at tt without the mode, of which the
       comparator's strobe and preamplifier, the level shifter's pulse path
       and the controller's registers are 6.8 uA. Not built yet: iq at tt
       with the mode.
   * - LL4
     - iq stops at 8 us and would see one fire in the mode.
     - iq_noload fails at the mode's first landing
     - The iq run counts fires and stops 100 ns after its second, so its
       length follows the interval at any corner and in any mode.
     - iq_noload at tt in CI (8.20 us of window without the mode). Not
       built yet: the run in the mode with its CPU time.
   * - LL5
     - With S = 8 the mode engages at 0.5 mA and 3.6 V and after start-up.
     - mode churn at mid loads
     - S of 13 or more.
     - Not built yet: the controller's bench at 0.5 mA and 3.6 V, and conv
       at 0.5 mA and 3.6 V with no entry.

6 Review of the strobe-pulse generator
======================================

A cheaper generator of the comparator's strobe pulse (CLKP) was reviewed
before it was built, against the plan's sections 1 to 5 and the
specification, by a review that had no part in it. The review ran the level
shifter's and the comparator's block benches at the slow corner and at low
VOUT. The generator was not kept, because converter runs stopped on it
(design failures, section 3), so the first two findings apply to that
design and stay as checks for the next one. The phase generator's change of
the same tree, whose latches are now clocked by CLK itself, was looked at
for its timing at the clock edge and gave no finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SC1
     - The transmission gate in the new RC has only about VOUT/2 of gate
       drive where the sense inverter switches, so at low VOUT the pulse
       widens, the falling-edge pulse most: 9.71 ns against 7.39 ns before
       at ss_cold and 0.85 V, 7.47 against 6.49 ns at 0.95 V. FIRE_HV
       settled 18.66 ns after the falling edge at 0.9 V, beyond the plan's
       18 ns, which is stated at 1.14 V.
     - erodes the start-up margin of the plan's timing
     - Give rhigh most of the resistance, so that the gate's share is
       small at low VOUT, and check both edges again at 1.14 and 1.26 V.
       Not built, with the generator.
     - lvlsh_pulse at ss_cold and ss_hot with ``--at vcore=0.85,0.95,1.05``,
       run by the review on the design that was not kept. Not built yet:
       a FIRE_HV settling figure at the lowest release level.
   * - SC2
     - The mux's comment gave its select the wrong way round for the rising
       edge.
     - cosmetic
     - Goes with the generator, which was not kept.
     - None needed.
   * - SC3
     - The drawn comparator at ss_cold misses every second "low" decision
       at +/-1 mV with strobes of 4, 5.35, 5.78 and 10 ns alike, and at
       +/-0.1 mV keeps DEC high at every strobe, which reads as about 1 mV
       of offset or memory from one decision to the next. It does not come
       from the strobe's width.
     - outside the change; a margin of cmp_offset
     - Not fixed. The comparator's SR latch and StrongARM reset at ss_cold
       are to be looked at with its compact core (pending list,
       cmp_strobe).
     - cmp_supply at ss_cold with the strobe widened, run by the review on
       copies of the bench. Not built yet: a cmp_supply case at ss_cold
       with a 10 ns strobe at +/-1 and +/-0.2 mV.

