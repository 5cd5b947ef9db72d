.. ---------------------------------------------------------------------------
.. failures.rst   Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===========================
Cuyama-Split design failures
===========================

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
     - Not found yet. The named node (``clk`` or ``vout``) is only the first
       in node order that did not converge. In offset sample 14 at tt, which
       stops at 1.01037 us, 0.37 ns into a rising strobe ramp, the last
       accepted point shows nothing unusual, and the step then falls by
       eighths to 1e-21 s. That sample finishes with any one of these
       changes: no flip-flop load, trapezoidal integration, reltol 1e-5, a
       0.5 ns step cap, gmin 1e-10, or rfmode=1 on the lv devices. None is
       therefore shown to be a mend.
     - Open. The rows stand in ``signoff/pending``. The offset bench now
       carries 10 fF on its strobe input and 100 pF on VOUT, and 2 of 40
       samples at tt still stop (``signoff sim cmpofs --corner tt --samples
       40`` on commit 40308f6).
   * - With reltol 1e-3 a conv run at tt, 1 mA took about a tenth of the
       time points of reltol 1e-4 (1119 accepted against 11482 a
       microsecond) but stopped within 0.3 to 0.9 us at tt, ss_hot and
       ff_cold.
     - The same stop, now at the end of the CLKP pulse, where the delay
       inverter of the pulse gate (``dly``, ``dlyb``) switches. abstol
       1e-10, ngspice's cshunt of 1 fF on every net, a 1 ns step cap and
       trapezoidal integration each moved the stop but did not remove it in
       every run tried.
     - Not kept. reltol stays 1e-4. These were ngspice runs of the conv deck
       that ``signoff sim`` writes, with the options changed, outside CI.
