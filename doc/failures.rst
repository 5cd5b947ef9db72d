.. ---------------------------------------------------------------------------
.. failures.rst   Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

============================
Cuyama-Split design failures
============================

Each entry is a failure met while designing, its cause and the fix. Entries are
kept when the fix lands, so the same slip is not made twice.

1 Power stage and phase generator
=================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Bottom plate at -0.24 to -0.30 V at tt.
     - The flying capacitor's discharge current through S4 at the start of the
       parallel phase, not the switch timing.
     - S4 widened from 30 to 90 um. Slower S2 and S4 turn-off edges did not
       help.
   * - Dead time 0.36 to 1.08 ns and uneven between the two directions.
     - The break-before-make feedback delay was too short.
     - Feedback inverters lengthened from 1.5 to 3.0 um, a stronger S4 final
       pull-down, and the PMOS gates taken from the NMOS driver chains, which
       also removed 32 devices.
   * - Operating point of the plate bench failed at ff_cold.
     - An initial condition on the toggle's slave node together with a 1 mA
       load on a VOUT that floats at DC.
     - Initial condition moved to phi, and the bench load ramped up from zero.
   * - First drive charge read 108 pC a fire.
     - Sign of the PSP drain current of the hv PMOS taken the wrong way.
     - Sign corrected in the bench.
   * - FIRE_HV sampled 0.02 ns after the clock edge.
     - The edge pulse followed the clock input with no delay.
     - A long-channel pair in the clock input moves the sample to about 1 ns.
   * - Every clock edge, skip or fire, ran the phase generator's delay chain
       and edge pulse: about 78 of the 213 accepted time points of a skip
       edge at tt, and VIN charge on every edge. At tt, 3.0 V and 1 mA the
       efficiency read 64.8 % against 70.4 % at ss_hot.
     - The toggle stage sampled FIRE_HV on a pulse made from the clock and a
       delayed copy, so seven long-channel inverters and the pulse gate
       switched at every edge.
     - Two latches sample the next state at the rising and the falling edge,
       and the clock steers one of them to phi, so a skip edge switches only
       the clock buffer and transmission-gate gates (commit 66c8f03). The
       sample now falls at the edge (-0.14 ns in pg_dead at tt), which the
       1 ns delay of the row above no longer needs, because FIRE_HV moves no
       sooner than 5.50 ns after an edge (fire_timing at ff_cold, 0 errors
       at every corner). On 0.41 us of the iq deck at tt a skip edge took
       167 accepted time points against 213, and the run 13,904 iterations
       against 18,147. conv at tt: 1.2003 V, 21.25 mV and 67.32 % at 3.3 V
       and 1 mA (1.2001 V, 21.28 mV, 66.26 % before), 71.41 % at 3.0 V and
       1 mA, and 53.32 % at 3.6 V and 0.1 mA (46.20 % before). Single
       ``signoff sim`` runs at tt outside CI against the CI run of 0b2dbda.

   * - The kit's DRC refused the 100u x 100u flying-capacitor cells (MIM.g,
       one MIM at most 5625 um2).
     - The schematic's cell was one plate of 10,000 um2.
     - Each 15 pF cell is two 100u x 50u plates, in the schematic and the
       layout alike.
   * - Two different transistors of the drawn stage came out as one cell,
       drawn into each other.
     - Magic's device generator names a cell by a short hash of its
       parameters, and two parameter sets gave the same name.
     - The layout script renames every generated cell, and generates all of
       them before the top cell is opened. The MIM generator also clips w
       and l to 30 um unless its wmax and lmax are given.
   * - The first drawn stage, simulated extracted in conv at tt, 3.3 V and
       1 mA, read 25.05 % efficiency, 1449 uA from VIN and five fires a
       burst, against 67.32 % and one fire on the schematic (``signoff sim``
       on the tree after 66c8f03 with the power cell's layout set, outside
       CI).
     - Not traced in full. Its 92 devices sat in one row 645 um long, and
       the extraction put 30 to 85 fF of wiring on driver and delay nets
       (p1bd 79 fF, p2bd 83 fF, p1m 35 fF) whose delay stages were sized for
       a few fF. The plate bench, run on the extraction with S3's current
       summed over its extracted fingers, found no S1 and S3 overlap and the
       same lowest plate as the schematic on this layout, so the loss lies
       elsewhere and is not found. The extraction also splits every
       multi-finger switch into its fingers (162 transistors against 84).
     - Each delay stage now sits among the driver inputs it feeds, devices
       are aligned to the routing channel and tracks are packed: delay nets
       6.5 to 15 fF, 2479 fF of wiring in all against 3376 fF, 577 x 286 um.
       conv at tt, 3.3 V and 1 mA on this extraction read 1.1997 V, 21.6 mV,
       65.8 % and one fire a burst in 352 s (``signoff sim`` on a copy of the
       configuration with the power cell's layout, tree of 77fa164 and
       later, outside CI). The converter's benches now run the extraction,
       and the schematic carries no wire estimates.
   * - ``make pwr_charge`` printed no drive charge once the power stage
       was drawn.
     - The bench takes the S1 currents from the schematic's device names,
       which the extraction does not keep.
     - The make targets run pwr_charge on the schematics. The drive charge
       of the drawn stage is the model's QDRIVE, from its own bench on the
       extraction.

2 Comparator and divider
========================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A plain StrongARM with a 12 um2 pair drew 9.6 uA and gave the same
       answer for +1 and -1 mV.
     - Kickback of the pair's channel charge into two very different source
       impedances (5 pF behind 240 kohm on VFB, 2 pF behind 10 kohm on VREF)
       pulled VFB down by 18 mV.
     - A static rhigh-loaded preamplifier ahead of a small StrongARM.
   * - 40-sample offset of +5 mV mean and 17.9 mV at 3 sigma.
     - A NAND SR latch straight on the StrongARM outputs loaded them unequally
       with its state, which added hysteresis.
     - Equal inverters ahead of a NOR latch, skewed to switch low.
   * - No trip found at ff_hot.
     - The first preamplifier (500 kohm loads and tail) left the pair at about
       15 mV of Vds, so the comparator decided inverted.
     - 400 kohm loads and a 700 kohm tail.
   * - Divider step reached 20.32 mV at 2 ns against 20.8 mV.
     - C_bottom set to C_top/4 without the comparator input and string load.
     - C_bottom trimmed for the comparator gate, wiring and string.
   * - The offset bench took 55 s a sample, 3 CPU hours for the 200 runs of
       the row.
     - The transient's time step was capped at 0.1 ns over a 3 us ramp.
     - Step cap of 1 ns and a 40 mV ramp at the same 0.5 mV a strobe, 15 s a
       sample.
   * - Offset sigma of 4.13 mV at ff_hot (40 samples, CI run of 80fc083),
       1.3 to 1.7 times the other corners'.
     - The preamplifier's gain is capped at ff_hot, where its pair keeps only
       0.12 V of Vds at VOUT 1.2 V (gain 4.2 against 5.6 at tt), and during
       integration the StrongARM's input devices kick pfb and pref through
       their gate-drain capacitance, which cuts the gain further. A 10 mV
       threshold step on XM1 moved the trip at the output by 3.75 mV at
       ff_hot and 2.25 mV at tt.
     - The preamplifier runs at twice the current with 1 um wide loads of
       half the resistance, so the gain and the output time constant stay
       and pfb and pref carry twice the capacitance against the kick. Paired
       40-sample runs at ff_hot on the schematic: 4.13 mV before, 3.58 mV
       with a 0.8 um tail alone, 2.68 mV with that tail and the new
       preamplifier (2.18 to 2.63 mV at the other corners). The preamplifier
       now draws 1.5 uA at tt. The 0.8 um tail was dropped once the
       comparator was drawn (entry below). Not kept: 1 um loads of the full
       resistance (3.25 mV at ff_hot), which doubled the output time
       constant, so that the comparator saw a fire late and the converter
       fired in pairs at tt and 1 mA (43.4 mV of ripple against 21.6 mV),
       12 and 19 fF of MIM on pfb and pref (3.29 and 3.24 mV), which slow
       the output the same way and were not run in the converter, larger
       latch devices, whose lower mismatch was offset by a larger kick, and
       1.5 um loads (no gain over 1 um). ``signoff sim`` of ``cmpofs`` and
       ``conv`` outside CI, on c10b7be with the comparator changed.
   * - The first drawn comparator had an offset of +1.84 mV at the output at
       tt and ss_hot and +1.34 mV at ss_cold, against 0.09 mV on the
       schematic.
     - Every net ran through one shared channel, so the mirror nets saw
       different neighbours. The StrongARM's latch nodes are very sensitive
       at ss_cold: 10 aF from CLKP to ofb, or 0.1 fF from ofb or dfb to VSS,
       moves the trip by about a millivolt. With M3 and M4 next to the tail,
       the tail's drain riser coupled 0.85 fF to oref and 0.18 fF to ofb.
     - One row, mirror-symmetric about the tail device, each SR latch half on
       its own side, M1 and M2 next to the tail, and the cross-coupled pairs
       crossing just off the axis with an open copy of each jog on the other
       net. The extracted offset now lies in the schematic's 0.125 mV bin at
       all five corners.
   * - With the tail at 0.8 um the drawn comparator failed at ss_hot: 16 of
       40 offset samples stopped at -16.1 mV, and cmp_supply saw no falling
       decision.
     - The drawn core carries 11 fF of wiring on ofb and oref and 14.6 fF on
       DEC and decb against a few femtofarads on the schematic, so a
       decision at a small overdrive did not finish within the bench's 4 ns
       strobe, and the preamplifier kept up to 1.3 mV of the previous
       decision on pfb and pref.
     - The tail is back at 0.4 um: 3.03 and 3.24 mV sigma at ss_hot and
       ff_hot on the extraction. A compact core with shared guard rings and
       local straps, which would cut that wiring, is not drawn yet.
   * - Magic extracted the generator's bent rhigh cells in the divider with
       both ends on one node.
     - The generator leaves a gap in the poly between an end leg of a
       serpentine and its contact.
     - The layout script closes the gap with poly, as the comparator's does.
       A first cut drew each unit as eight straight legs joined on Metal2,
       which extracted as 56 rhigh instances with about 120 inner nodes. A
       conv run at tt and 1 mA on that extraction took 235 s against 199 s
       with the divider's schematic in its place, most of the difference in
       matrix factoring. Single ngspice runs of the decks that
       ``signoff sim`` wrote, outside CI.
   * - On the drawn divider VFB lands 1.0 to 1.35 mV under ratio 2 ns after a
       26 mV step (19.45 to 19.77 mV against 20.8 mV).
     - The string's own capacitance pulls VFB down for about 100 ns after
       the step, more on the extraction than on the schematic. With eight
       straight legs a unit the drift reached -0.54 mV at tt for a trim that
       met 20.8 mV at 2 ns.
     - C_bottom is trimmed to hold the drift within 0.5 mV at every corner
       (-0.007 to -0.149 mV on the serpentine units, ``signoff run`` of the
       divider), which leaves the 2 ns step short. Both cannot be met with
       capacitors to VSS.
   * - With the comparator and the divider extracted, the start-up peak rose
       to 1.2932 V at ff_cold and 1.3008 V at ss_cold and 3.6 V (CI run of
       3bac768), against 1.2539 V at ff_cold and at most 1.2559 V anywhere
       on their schematics (CI run of 80fc083), past the plan's 1.28 V and
       within the specification's 1.32 V.
     - Mostly the drawn divider, whose VFB lands 1.0 to 1.35 mV short of
       ratio after a fast step and recovers over about 100 ns. Its lag
       during the start-up ramp is the likely path, which was not traced
       further. At ff_cold and 3.6 V the
       peak reads 1.2538 V with the divider's schematic and the comparator
       extracted, and 1.2741 V with the comparator's schematic and the
       divider extracted (``signoff sim`` outside CI on 3bac768 with one
       block's layout taken out of the configuration).
     - Not mended in this change, which had no CI run left for it. A smaller
       C_bottom is the lever: with Xcbot 15 um wide in place of 22 um, VFB's
       step at 2 ns reads 20.73, 20.57 and 20.85 mV at tt, ss_cold and
       ff_hot, the drift -0.29, -0.31 and -0.26 mV, and the start-up peak
       at ff_cold and 3.6 V 1.2325 V (``signoff sim`` outside CI on
       3bac768 with the divider changed). It is listed in
       ``signoff/pending`` with the plan's 1.28 V.
   * - The two TopMetal2 halves over the divider's capacitors stood 3 um
       apart along the whole 141 um row, against the kit's TM2.bR (5 um
       beside TopMetal2 wider than 5 um over a run longer than 50 um).
     - The split was spaced for TM2.b's 2 um alone. The kit's KLayout deck,
       which the sign-off runs, reports no TM2.bR marker on this layout,
       while a space check of the same rule in KLayout does.
     - The halves stand 5 um apart. The VOUT-to-VSS wiring capacitance
       moves from 57.5 to 56.2 fF and VFB's is unchanged (``signoff run``
       of the divider, pex only, on ea3894d and on 5e10a68).

3 Level shifter and supervisor
==============================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - An RC alone could not hold the CLKP width in 3 to 6 ns.
     - rhigh moves by 25 % with the corner and by -2300 ppm/K, so the delay
       spread 2.3 to 2.9 times from ss_cold to ff_hot.
     - RC in series with four long-channel inverters, whose temperature trends
       oppose the resistor's.
   * - FIRE_HV changed 5.4 ns after the clock edge at tt, against 6 ns.
     - The up-shifter followed FIRE with no delay.
     - Six long-channel stages on FIRE (7.2 ns at tt, 6.4 ns at ff_hot).
   * - Rising and falling CLKP pulses differed by 0.7 ns.
     - The inverter sensing the RC node switched too high.
     - Its PMOS narrowed from 0.9 to 0.5 um.
   * - Supervisor hysteresis read 72 mV.
     - About 35 mV was comparator delay on a fast ramp.
     - Smaller input pair and second-stage gate, and a 25 mV/us bench ramp.
       It now reads 24 mV, under the 30 mV aimed at.
   * - Overvoltage level at 1.467 V with a 2/3 tap.
     - About 14 mV of systematic comparator offset at the tap.
     - Top tap unit 4 % short, 1.443 V at tt.
   * - A ``.control`` block in a bench printed its measures twice and treated
       ``>`` in ``let`` as output redirection.
     - ngspice control-language syntax.
     - Arithmetic in ``.meas ... param=`` lines, and ``gt``, ``lt`` in
       ``.control``.
   * - A cheaper strobe-pulse generator stopped converter and
       fire_timing runs with "timestep too small" at the end of a pulse.
       The first cut took one RC (rhigh in series with a long-channel
       transmission gate whose gates sit on the rails), a 0.5 um sense
       inverter, one inverter and a transmission-gate mux in place of the
       RC, four inverters and the static XOR. It drew 124.9 fC an edge
       against 157.5 fC and 84 accepted points against 96 on the level
       shifter's bench, met the pulse limits at the five corners, and
       brought the no-load current at tt to 7.85 uA with the phase
       generator's cut (one iq run). It stopped fire_timing at ff_cold and
       tt and conv at tt, 0.1 mA.
     - Every stop fell on the one time step that held the fast selects,
       the mux handing over and the CLKP edge together, after accepted
       steps of 0.3 to 1 ns while the RC node ramped. In the old chain the
       three 1 um stages had already cut the steps to 20 to 50 ps when its
       fast stages switched. The node that ngspice names (clk, dec, rpb)
       moves from run to run.
     - Not kept, after three recorded attempts: sharp selects from two
       minimum inverters behind the sense stage (stopped fire_timing at
       ff_cold), a 0.5 um stage behind it (conv at tt, 1 mA stopped at
       990 ns), and a 1 um stage behind it with the RC shortened (stopped
       fire_timing at ff_hot at 789.5 ns). The pulse generator stays as it
       was. These runs were ``signoff sim`` outside CI, on the working
       tree after 6486e70 with the level shifter changed.

4 Output capacitor and controller
=================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A thin-oxide share of the output capacitor was not usable.
     - The kit's sg13_lv_nmos gate current is 0.53 nA/um2 at tt and
       3.3 nA/um2 at ff_hot (1.26 V), about nine times the 60 pA/um2 of the
       plan, so 4 uA buys under 0.1 nF.
     - The output capacitor is all sg13_hv_nmos under cap_cmim.
   * - Output capacitor of 4.83 nF at ss_hot and 4.90 nF at ss_cold.
     - hv MOS capacitance drops at 1.14 V and the MIM is 0.9x at cap bcs.
     - None within the 1 mm2 area budget. The slow corners carry the smallest
       packets, so the ripple there stays low (``cout_leak``).
   * - A fire landed on the MIM part of the output capacitor alone, and VOUT
       rose about 45 mV above its settled level for about 30 ns at ff_cold.
     - The kit's hv model gives every instance 35 ohm of gate resistance
       whatever its fingers, so four large instances put 8.75 ohm in series
       with the MOS part.
     - Each quadrant is one device with m=60 of the 40-finger cell that the
       layout repeats. ``cout_packet`` reads 2.3 to 2.5 mV of peak at the five
       corners.
   * - The controller had one clock inverter a register and a two-stage
       reset release, 160 transistors, about 40 % of a converter run's
       device evaluation.
     - Negative-edge registers mapped one by one.
     - One shared inverter (``opt_merge -share_all``) and an unsynchronised
       release, whose recovery miss can move only the first decision by one
       edge. Three registers remain.

5 Whole-converter runs
======================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - 2.6 us of converter took 10 minutes.
     - The time step was capped at 0.1 ns, and every clock edge runs the
       clock buffers, CLKP, the comparator and the registers.
     - Step cap of 5 ns and reltol 3e-4, about 1.8 times faster with the mean
       output within 0.3 mV and efficiency within 0.2 point of the 1e-4 run.
   * - Runs stopped with "timestep too small, trouble with node clk".
     - The clock pin had only gate loads behind the bench's 50 ohm, a
       sub-picosecond node.
     - A 100 fF wire estimate on CLK, which runs to the phase generator and
       the level shifter.
   * - The operating point failed at ss_cold with the loop closed.
     - The latches of the controller, the toggle stage and the power stage
       together defeat ngspice's first Newton run.
     - Initial conditions on phi and both flying capacitors, and ngspice's
       ``noopiter`` option, which goes straight to gmin stepping.
   * - The startup and step decks printed no ``t_up_us`` and ``vout_ext``, and
       each ran twice.
     - ``.meas`` results of the netlist are printed but are not vectors in
       ``.control``, so the ``let`` lines failed, and after the error ngspice
       ran the netlist's transient again.
     - The measures moved into the control block (``meas tran ...``), where
       they are vectors.
   * - Four conv runs at 0.1 mA, the ff_cold startup run and 27 of 200 offset
       samples stop with "timestep too small" even at reltol 1e-4.
     - Partly found. With ngspice's debug output (``set ngdebug``) the
       stopped offset samples that were rerun show one event. One Newton
       step from an ordinary accepted point diverges, and from then on every
       node is NaN. With KLU (samples 17, 19 and 33, and 5 with merged
       comparator resistors) KLU first reports the matrix singular at the
       internal node ``i1`` of an rhigh device (comparator preamplifier load
       or tail, divider string), and in samples 17 and 5 r3_cmc warns of
       internal voltages beyond its vmax of 9.9e9 V. With Sparse 1.3 (sample
       14) the log shows the NaN alone. Each retry at an eighth of the step
       fails the same way down to 1e-21 s, which is why the named node
       (``clk`` or ``vout``) is only the first in node order. ngspice's OSDI
       load routine hands every OSDI device the last Newton iterate as its
       operating point in every mode, also on the first iteration of a
       retry, where ngspice's built-in devices start from the predicted
       state. A retry therefore starts from the NaN and not from the last
       accepted point. This was read in ngspice's published source of that
       routine and not tested with a changed build. The event is
       rare and moves with any change: of the same 40 offset samples at tt
       on the deck of d6c93b7, 2 stop with Sparse 1.3, 3 with KLU and 2 with
       KLU and rshunt=1e12, each a different set, and 2 with the
       comparator's 30 rhigh segments merged into three instances. In the
       converter, KLU let the ff_cold runs of conv at 3.6 V and 1 mA and of
       startup finish, while conv at 0.1 mA and step still stopped at the
       start of a clock ramp (1.16 and 0.81 us).
     - No mend of the cause. These were single ngspice runs of the decks
       that ``signoff sim`` writes, outside CI, at commit d6c93b7. In the CI
       run of 03e8447 no run stopped, after the step cap of 1 ns, the
       successive-approximation offset bench, the new toggle stage and the
       new comparator; any later change can bring a stop back.
   * - With reltol 1e-3 a conv run at tt, 1 mA took about a tenth of the
       time points of reltol 1e-4 (1119 accepted against 11482 a
       microsecond) but stopped within 0.3 to 0.9 us at tt, ss_hot and
       ff_cold.
     - The same stop, now at the end of the CLKP pulse, where the delay
       inverter of the pulse gate (``dly``, ``dlyb``) switches, or in the
       up-shifter. On the conv deck of 45dad31 at tt, 3.3 V, 1 mA the run
       stopped at 343.187 ns in two repeats, one of them saving every node.
       Its last accepted step was 245 ps long, taken while the up-shifter's
       long-channel stages (``fd4``, ``fd5``) switched, and the next step
       had to carry the fast stage after them (``fired``) and the flip of
       the hv latch (``ln``, ``lp``). A long step into a regenerative flip
       gives the diverging Newton step, and the retry cannot recover (row
       above). With ngspice's cshunt of 2 fF as well it stopped at 271 ns,
       and at ss_hot at 42 ns. abstol
       1e-10, ngspice's cshunt of 1 fF on every net, a 1 ns step cap and
       trapezoidal integration each moved the stop but did not remove it in
       every run tried.
     - Not kept. reltol stays 1e-4. These were ngspice runs of the conv deck
       that ``signoff sim`` writes, with the options changed, outside CI.
   * - The offset bench took 40 strobes a sample on a 1 mV-a-strobe ramp,
       and the ramp read each trip late by the lag of the divider and the
       preamplifier.
     - A ramp needs one strobe for each millivolt of range, and its slope
       shows up as offset.
     - The bench searches the trip by successive approximation: eight steps
       from 16 mV, halving, one strobe every 50 ns, so the level has settled
       at each strobe and the trip is known within 0.125 mV. On the 38 tt
       samples that both finished with the comparator of 45dad31, the search
       read 0.84 mV below the ramp on average (standard deviation 0.31 mV)
       with the same spread (sigma 3.73 against 3.68 mV), at 5.6 s a sample
       against 13 s (``signoff sim`` outside CI, against the CI run of
       0b2dbda).
   * - conv at ss_cold, 3.6 V, 0.1 mA gave no figure in the CI run of
       03e8447: one whole fire interval after 0.3 us, where the light-load
       window needs two. ``make typ LOAD=0.5m`` gave no figure either.
     - The run started at 1.2 V and its length assumed the first fire within
       one interval, and the deck and the measurement chose the interval
       count by two different load thresholds (0.5 mA simulated three
       intervals and asked for ten).
     - One rule in the conv deck, written to ``conv.plan`` for the
       measurement: ten intervals where ten fit in 1.6 us, else the largest
       even count that does, never fewer than two. VOUT starts 3 mV above
       the trip, and the run lasts for the count plus 1.2 intervals of the
       largest packet, 2 C (VIN - 2 VOUT), over the load plus 10 uA. The
       ss_cold run at 3.6 V and 0.1 mA read 1.2111 V and 25.5 mV
       (``signoff sim`` on the working tree after 115463b, outside CI).
   * - A conv run started one packet below the trip, so that the first edge's
       fire would lift VOUT just above it, read 61.05 % at tt, 3.3 V and
       0.1 mA against 56.74 % for the deck of 115463b.
     - The comparator decided "low" at the next edge although VFB stood 4 mV
       above VREF: its preamplifier outputs, kicked about 0.27 V by every
       strobe and settling through 400 kohm, still had the sign of the
       operating point 11 ns after the 16 mV step on VFB. The loop fired a
       second time, and the window opened with VOUT 5.7 mV above the trip,
       about 30 pC that no input energy in the window paid for.
     - VOUT starts above the trip, so the preamplifier starts on the side it
       settles to, and the window opens at the first fire after 50 ns.
       Starting with ``.ic`` on FIRE and the toggle state was tried and not
       kept: an ``.ic`` on a latch output does not set the latch, which
       restored its own state at 0+ and toggled the power stage at 3.3 ns.
       In regulation a fire in flight counts as landed at that sample, so
       the slow preamplifier matters only from a cold start; it is not
       mended.
   * - Efficiency from fire to fire read 64.10 to 66.24 % over ten-interval
       windows of one conv record at tt, 3.3 V and 1 mA.
     - Fires come on clock edges, so VOUT at a fire lies anywhere in the
       last half period of droop (4.7 mV at 1 mA), up to 25 pC on the output
       capacitor against 1100 pC delivered in the window.
     - The window ends sit just before the first and the last fire, where
       VOUT falls through the higher of the two lows, so the stored charge
       is equal at both. The same record reads 64.86 to 65.21 %. A test
       with fires on a 25 ns grid holds the reading within 0.2 point while
       fire-to-fire windows spread by more than one point.
   * - With firing forced at 3.6 V and no load, VOUT reached 1.5034 V at tt,
       1.5254 V at ss_cold and 1.5102 V at ss_hot (row force_noload_guard,
       CI run of 03e8447), although the guard level is 1.44 V.
     - VOUT climbs about 0.7 V/us there. ``ov_guard``, extended to time the
       path on that ramp, showed the overvoltage tap about 60 ns behind
       VOUT, held back by the bodies of its 1.3 Mohm rhigh units, ahead of
       the comparator's own delay.
     - The tap is compensated with cap_cmim (440 fF across the top unit,
       150 fF to ground, trimmed because the lower units and the comparator
       gate also load the tap), and the top unit was retrimmed to keep the
       level at 1.44 V. The guard delay fell to 38.6 to 61.7 ns and the
       highest VOUT to 1.4675 to 1.4864 V at the five corners (``signoff
       sim`` on the level shifter of e4ce173, outside CI).
   * - Cheaper skip edges tried in the level shifter and the simulator, and
       not kept.
     - The strobe pulse's delay from an RC alone, without its four
       long-channel inverters, cut the lvlsh bench's accepted points a
       skip edge from 121 to 99 but not its Newton iterations (4633
       against 4622 over 180 ns), which set the cost. ngspice's maxord 3
       and 4 gave the same counts as the default on the iq deck.
     - Neither kept. Single runs outside CI at tt on the tree after
       45dad31.
   * - After the toggle stage was rebuilt, conv at tt, 3.0 V and 0.1 mA
       stopped at 1.21 us, the start of a rising clock ramp, which it had
       passed before (``signoff sim`` on 66c8f03, outside CI).
     - The stop of the row above. It came after a run of 5 ns steps between
       edges, as in the stops that the review of the first cut read.
     - The converter benches cap the step at 1 ns (commit 7d49472). The same
       deck ran past 1.5 us with the cap. Over 0.8 us of conv at tt, 3.3 V
       and 1 mA the cap cost 42,758 iterations against 42,116. One run is no
       proof of a mend; the CI run counts the stops.
   * - The whole sign-off run of 40308f6 took 298 CPU minutes against 200,
       and single runs up to about 21 minutes against 10.
     - About 200 accepted and 80 rejected time points a clock edge at
       reltol 1e-4, skip edges as dear as fires (1.6 us of conv at tt and
       0.1 mA: 12,979 accepted, 5,305 rejected, 69,097 iterations), and
       light-load and start-up runs longer than their rows need. The
       rejections are truncation-error rejections: itl4=30 gave the same
       counts on an offset sample.
     - Runs cut to what their rows read, each checked at tt on the same
       trajectory: conv at light load simulates three intervals and measures
       two (1.2089 V, 19.51 mV, 50.989 % against 1.2089 V, 19.55 mV,
       50.987 % over four); startup ends at 2.5 us (same 1.2758 us and
       1.2354 V as at 3.5 us); force measures over 1.2 to 1.7 us (same
       1.2702 V); iq ends at 8 us, after the second fire at 7.237 us; the
       offset ramp runs at 1 mV a strobe over 1 us (same 38 samples at tt:
       mean 0.284 to 0.567 mV, sigma 3.725 to 3.732 mV, at 13 s a sample
       against 29 s). Not kept: step cut to 3.5 us, whose lowest output
       at tt lay after 3.5 us (1.1888 against 1.1883 V); trtol=20, under
       which conv at tt, 3.3 V, 1 mA stopped at 19 ns; trapezoidal
       integration and reltol 1e-3, under which 1.6 us of conv at tt and
       0.1 mA stopped at 1.56 and 0.94 us; chgtol=1e-13, under
       which conv and startup at ff_cold stopped within 0.25 us; KLU in
       place of Sparse 1.3, which cost the same (287 against 283 s) and
       moved the stops (FC3). Single runs outside CI at tt and ff_cold, on
       d6c93b7 and its working tree.
   * - startup simulated 2.5 us at every corner, 696 s at ss_cold in the
       clean run of 115463b, against 10 minutes a run.
     - The run length covered the slowest corner's start-up with margin.
     - The deck stops 0.6 us after VOUT first reaches 1.14 V (ngspice
       ``stop when`` and ``resume``). The peak came 111, 162 and 285 ns
       after that crossing at ff_cold, tt and ss_cold, and every later
       maximum up to 1.2 us after it was lower (``signoff sim`` on the
       working tree after 115463b, outside CI); at the five corners of the
       CI run of e4ce173 it came 104 to 307 ns after. The run at ss_cold
       still took 17.8 minutes there, on a slower machine (``ci_time``).
   * - A skip edge still took 188 accepted time points at tt and 1 mA after
       the cuts above (150 at 0.01 mA), against 100 aimed at. reltol 3e-4
       gave 102 a skip edge and 337 a fire edge at tt and 0.1 mA, but conv
       at tt, 3.3 V and 1 mA stopped at 0.687 us ("timestep too small",
       node clk).
     - Measured on 0.35 us of the conv deck at 0.01 mA with one block's
       clock held at a time: the controller costs about 8 points a skip
       edge, the comparator's strobe 10, the phase generator's clock
       buffer 22 and the level shifter's clock path about 60. The clock
       source alone, through 50 ohm into 100 fF with nothing else
       switching, takes 48 points an edge at reltol 1e-4 and the 1 ns step
       cap (35 with a 2.5 ns cap), and a smooth tanh clock edge took more
       than the pulse source, not fewer.
     - reltol stays 1e-4 and the cap 1 ns. The level shifter's clock path is
       the place to cut. Single ngspice runs of decks that ``signoff sim``
       wrote, on 12faa29 and its working tree, outside CI.

   * - The level shifter's strobe delay sensed its RC node with a
       short-channel inverter, which switched sharply on the slow ramp and
       cost about ten time points at every clock edge.
     - A slow ramp into a fast, high-gain inverter forces the simulator
       through its switching point in small steps.
     - The sense inverter is long-channel (1 um) and the chain after it is
       two long-channel stages shorter, keeping CLKP 3.7 to 5.8 ns at the
       five corners and FIRE_HV no sooner than 6.2 ns after an edge
       (e4ce173).
   * - FIRE_HV changed 5.52 ns after the edge at ff_cold in lvlsh_pulse
       (5.50 ns in fire_timing), against 6 ns or more, unnoticed because the
       block results held only ss_cold and ff_hot.
     - The up-shifter's delay stages were sized at tt and the fast corners
       checked at ff_hot alone.
     - The five delay stages are 1.1 um long in place of 1 um: 6.24 and
       6.21 ns at ff_cold, with ss_cold still settled by 11.5 ns against
       18 ns (e4ce173).
   * - The level shifter draws 2.25 uA static at ff_hot against 2 uA, which
       the block results had marked met.
     - rhigh is at its lowest at ff_hot: bias 0.34 uA, supervisor 1.0 uA,
       overvoltage comparator 0.34 uA, tap 0.47 uA and 0.11 uA of leakage.
     - Not mended. A higher tap resistance would cost the compensated tap
       its accuracy, and the comparator's bias sets the guard delay.
   * - A looser charge tolerance halved the time points of a skip edge, and
       stopped nearly every run it was tried on.
     - Over 0.3 us of conv at tt, 3.0 V and 0.1 mA, ngspice's chgtol=1e-13
       cut a skip edge from 142 to 70 accepted points and the iterations
       from 10,329 to 7,171. trtol=15 gave 109 points and 8,447 iterations,
       reltol 2e-4 gave 110 and 8,221, and vntol 1e-5 and abstol 1e-10
       changed nothing. Of a skip edge's 142 points, 69 fall in the first
       2 ns after the clock edge and 41 between 4 and 6 ns, at the end of
       CLKP. With chgtol=1e-13, 7 of 8 runs stopped with "timestep too
       small": conv at ff_cold, 3.6 V, at 0.21 us (0.1 mA) and 0.16 us
       (1 mA), step at ff_cold at 0.19 us, startup at ff_cold at 0.91 us
       and conv at tt, 1 mA at 0.61, 0.69 and 1.34 us (3.3, 3.0 and 3.6 V).
       Only conv at ss_cold, 3.0 V and 1 mA finished. The stop at 0.164 us
       fell in the level shifter's strobe delay, with its RC node, first
       and second delay inverters switching under steps of 0.35 to
       0.62 ns. With KLU as well, 6 of 7 runs stopped. With the strobe RC's
       rhigh replaced by an ideal 45 kohm resistor, every one of the 6 runs
       that reached an end stopped, so that rhigh is not the cause.
     - Not kept. chgtol stays at ngspice's default. Single ngspice runs of
       decks that ``signoff sim`` wrote on ebdbaef, with the options
       changed, outside CI. The startup run at ss_cold with chgtol=1e-13
       was cut off before its end and gives no result.
   * - A looser reltol of 1e-3 changes how the loop regulates, so the
       tolerance cannot be the lever on the sign-off's cost.
     - With the retry of a failed Newton run started from the last accepted
       point (a scratch build of ngspice, not the installed one), conv at tt,
       3.3 V and 1 mA finished at reltol 1e-3 with 5,465 accepted points and
       40,827 iterations against 14,346 and 75,079, but regulated in bursts
       of three fires with 51.14 mV of ripple against one fire and 21.62 mV.
       A comparator that decides on a millivolt needs node errors well under
       a millivolt.
     - reltol stays 1e-4, and no further tolerance trials are made. The cost
       must come down through fewer devices and fewer events at an edge.
       Result of the review of the built specification, on 11dd328.
   * - ``convmeas`` read 70 and 76 % landed for conv runs with 45.5 and
       55.6 ns clock periods, against 97 % at 20 MHz.
     - It took the clock's half period and first edge from its own defaults
       (25 ns, 10.5 ns), so it sampled VOUT at the instants of a 20 MHz
       clock.
     - conv and iq write the half period and the first edge into their plan
       files, and ``convmeas`` takes them only from there, or from the
       command line when no plan is given, with no default. A conv run at
       tt, 3.3 V, 1 mA with a 45 ns period reads 98.84 % landed, 1.20019 V,
       20.97 mV and 64.93 % (``signoff sim conv --at tclk=45n`` on c10b7be,
       outside CI).
   * - The no-load input current read 12.70 uA at tt in the CI run of
       3bac768, while the converter's own draw added up to 10.6 uA.
     - The iq bench started VOUT 5 mV under the trip, so its one window ran
       from that first fire, at 1.195 V, to the next, at 1.19994 V. The
       output capacitor ended the window about 26 pC fuller than it began,
       and the input paid for it. ``convmeas`` moves a window's ends to one
       level only where VOUT falls through it before both fires, which it
       does not before the first, so it fell back to fire to fire.
     - VOUT starts at the trip, so that every fire comes from the same
       level, and the run stops 100 ns after the second fire, which a count
       of P1's swings marks. The tree of 6486e70 reads 10.34 uA over an interval of
       8.20 us with the new start (``signoff sim iq`` outside CI).
   * - The first version of the iq run's stop ended the runs at ss_cold,
       ss_hot and ff_cold 100 ns after the first fire.
     - It counted fires by integrating the size of the derivative of a tanh
       of P1, and that count passed 1.5 on the first swing at those
       corners. Why it overcounted there was not traced.
     - Two stops on P1 as a share of VIN (a B source): one when it rises
       through half, at the first fire, and one when it falls back, at the
       second. Every corner then ran to its second fire (``make
       iq-corners`` outside CI).
   * - The operating point of the no-load split bench failed at tt and fell
       back to a transient start at 0.36 V.
     - The ``.ic`` on VOUT sat on the pin side of the output capacitor's
       ammeter.
     - The ``.ic`` is set on the capacitor's own node.

6 Model, controller bench and flow
==================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - The model's comparator block run stopped with "timestep too small"
       on VFB at 60.5 ns, in the fourth mismatch sample at ss_cold.
     - The stop fell at the start of the second strobe, after a quiet
       stretch that the 1 ns step cap allowed, with VFB fed through 1 kohm
       into 5 pF.
     - The block run caps the step at 0.5 ns. All eight offset samples then
       finished at both slow corners.
   * - The controller bench would have taken about 7 CPU minutes for 200,000
       edges at the model's 0.1 ns integration step.
     - Every step of the model is one Icarus event for each real variable.
     - The bench runs the model at a 1 ns step. At 1 mA and 0.1 mA the mean
       output moved by less than 0.1 mV and the fire count was the same.
       A whole-nanosecond step also keeps RSTN from moving at the same
       instant as a CLKP fall.
   * - The reset test's gate-level netlist was missing in a first try.
     - The compiler's output was piped into ``head``, which ended iverilog
       before it wrote its output file.
     - Compiler output goes to log files.
   * - The flow stopped at floorplan with PDN-0185 for 40 and 50 um cores.
     - The stock power grid places a pair of TopMetal1 straps that need a
       core of at least 53.6 um.
     - A 60 um core in a 95 um die.
   * - Edits to the flow's settings did not rerun the flow.
     - The stock makefile tracks only the RTL, the SDC and the Liberty
       files.
     - Each set of flow inputs runs in its own folder, named by a hash of
       the inputs.
   * - After global routing the clock lost its 4 ns waveform, and the flow's
       own reports put the CLKP fall at 12.5 ns.
     - The stock script that rewrites the SDC recreates the clock with its
       period only.
     - The SDC is read again after global routing, under a path passed in a
       variable of the project's own. The final timing reads the SDC itself.
   * - The flow's setup check warned that FORCE and RSTN had no input delay.
     - A maximum delay on an unclocked port does not give the path a start.
     - Both ports get an input delay of 0 as well as their bound.
