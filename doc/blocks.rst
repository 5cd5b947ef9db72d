.. ---------------------------------------------------------------------------
.. blocks.rst   Block bench results against the block budgets
.. ---------------------------------------------------------------------------

==========================
Cuyama-Split block results
==========================

1 Typical corner
================

Every block bench was run once at tt by ``make blocks CORNER=tt`` on the
schematics (junction areas and estimated wire loads, no layout). The output
capacitor's two benches were run again with ``signoff sim`` after it was
rebuilt from repeated cells (commit 40308f6). pwr_charge, pg_dead and
fire_timing were run again with ``signoff sim`` after the phase generator's
toggle stage was rebuilt from two clock-steered latches (commit 66c8f03, with
the power stage's schematic of 45dad31). The table
gives each figure against the block budget of the plan. These benches are not
rows of the specification, so sign-off does not judge them.

.. list-table::
   :header-rows: 1
   :widths: 16 30 14 20 20

   * - Bench
     - Figure
     - tt
     - Budget
     - Met
   * - pwr_ron
     - S1, S2, S3, S4 on-resistance
     - 42.8, 38.3, 38.3, 15.5 ohm
     - 90 ohm at ss_hot
     - yes (ss_hot below)
   * - pwr_plates
     - Lowest bottom plate, highest top plate, S1 and S3 overlap charge
     - -0.133 V, 3.330 V, 0 pC
     - above -0.3 V
     - yes
   * - pwr_charge
     - VIN charge a fire of phase generator and drivers at 3.6 V, charge
       delivered a fire
     - 4.15 pC, 126.1 pC
     - 6 pC or less
     - yes
   * - pg_dead
     - Dead time, FIRE_HV sample after the CLK edge
     - 1.70 to 1.80 ns, -0.14 ns
     - 1 to 3 ns, 4 ns or less
     - yes
   * - divstep
     - VFB step 2 ns after a 26 mV VOUT step, drift 200 ns later, divider
       current at 1.26 V
     - 20.79 mV, -0.32 mV, 0.81 uA (five bent units, 1ae6646)
     - 20.8 mV, within 0.5 mV, 1.5 uA or less
     - yes
   * - cmp_supply
     - Comparator supply current at 40 MHz strobes, decision time at 1 mV
     - 3.16 uA, 1.39 ns (af64b2a)
     - 3 uA or less
     - no, 0.16 uA over
   * - sup_release
     - V_on rising and falling, hysteresis, release delay
     - 0.979 V, 0.955 V, 24.4 mV, 37.8 ns
     - 0.85 to 1.05 V, about 30 mV, 100 ns or less
     - yes, hysteresis 6 mV short
   * - lvlsh_pulse
     - CLKP width at rising and falling CLK, FIRE_HV settled and earliest
       change after the edge, static current
     - 4.36, 4.51 ns, 9.80, 7.21 ns, 1.20 uA
     - 3 to 6 ns, 18 ns or less and 6 ns or more, 2 uA or less
     - yes
   * - ov_guard
     - VOUT at which FIRE_HV is held low
     - 1.443 V
     - 1.38 to 1.48 V
     - yes
   * - cout_leak
     - Gate current at 1.26 V, capacitance at vcore
     - below 1 pA, 5.35 nF
     - 4 uA or less, 5 nF or more
     - yes
   * - cout_packet
     - Peak above the settled level after 158 pC in 5 ns from 1.19 V
     - 2.40 mV
     - 5 mV or less
     - yes
   * - fire_timing
     - Earliest and latest FIRE_HV change after a CLK edge, toggles against
       the decision over 32 edges
     - 7.19 ns, 9.52 ns, 0 errors
     - after the -0.14 ns sample plus 2 ns, settled by 25 ns
     - yes
   * - brownout
     - Lowest VOUT under a 35 mA, 100 ns pull at 0.1 mA, reset, recovery to
       1.14 V after the pull, peak and final level
     - 0.529 V, RSTN low at 0.597 us, 0.43 us, 1.240 V, 1.209 V
     - recovers, peak within 1.32 V
     - yes

2 Other corners
===============

The corners below were run while the blocks were designed, one bench at one
corner with ``signoff sim``, on the netlists that are committed. The output
capacitor's figures come from its netlist of repeated cells (commit 40308f6),
and the others from the netlists before it, which that commit does not
change. The pg_dead and fire_timing rows come from the runs of 66c8f03
named above, and the brownout rows from ``signoff sim`` at tt and ss_cold on
77fa164, with the deck of 70aeea6 before its step was capped at 1 ns. They are the
only runs away from tt so far. The slow and fast crossings of the
specification's ranges are not all run yet.

.. list-table::
   :header-rows: 1
   :widths: 16 14 40 30

   * - Bench
     - Corner
     - Figures
     - Against the budget
   * - pwr_ron
     - ss_hot
     - S1 67.8, S2 71.9, S3 71.9, S4 22.5 ohm
     - met (90 ohm)
   * - pwr_plates
     - ff_cold, ff_hot
     - lowest bottom plate -0.195 V and -0.210 V, overlap charge 0 pC
     - met (-0.3 V), margin about 70 mV with VOUT held at 1.2 V
   * - pg_dead
     - ss_cold, ss_hot, ff_hot, ff_cold
     - dead time 1.64 to 1.76, 2.51 to 2.67, 1.83 to 1.92, 1.17 to 1.24 ns;
       sample -0.14, -0.08, -0.14, -0.08 ns
     - met
   * - fire_timing
     - ss_cold, ss_hot, ff_hot, ff_cold
     - FIRE_HV earliest and latest change 8.72 and 11.09, 9.44 and 12.52,
       6.42 and 8.80, 5.50 and 7.39 ns after the edge; 0 errors in 32 edges
     - met, 5.6 ns of hold at ff_cold
   * - brownout
     - ss_cold
     - VOUT pulled to 0.252 V, RSTN low at 0.679 us, back at 1.14 V 0.62 us
       after the pull, peak 1.223 V, final 1.207 V
     - recovers
   * - divstep
     - ss_cold, ff_hot
     - 20.76 mV and 20.79 mV at 2 ns, drift -0.35 mV and -0.30 mV (five
       bent units, ``signoff sim`` on 1ae6646; before, forty segments gave
       -0.58 mV at ss_cold)
     - met
   * - cmp_supply
     - tt, ss_cold, ss_hot, ff_hot, ff_cold
     - 3.16, 2.41, 3.04, 4.40, 3.43 uA; decision 1.39, 1.67, 2.15, 1.37,
       0.92 ns (comparator of af64b2a)
     - misses 3 uA at tt, ss_hot, ff_hot and ff_cold
   * - cmpofs
     - all five, 40 samples each
     - sigma 2.84, 2.51, 3.19, 4.03, 2.55 mV at tt, ss_cold, ss_hot,
       ff_hot, ff_cold; mean +/- 3 sigma within -12.13 and +12.08 mV at
       ff_hot; every sample finished (comparator of af64b2a, offset bench
       of c15d105)
     - row met (15 mV) at every corner, 0.6 mV over the 11.5 mV budget at
       ff_hot
   * - lvlsh_pulse
     - ss_cold, ff_hot
     - CLKP 5.67 and 5.78 ns, 3.62 and 3.75 ns; FIRE_HV settled 11.37 and
       9.11 ns, earliest 8.78 and 6.41 ns; static 0.72 and 2.26 uA
     - static current over 2 uA at ff_hot, and the CLKP width at ss_cold
       0.2 ns under its ceiling (all five corners after e4ce173 in
       section 7)
   * - sup_release
     - ss_cold
     - V_on 0.978 V up and 0.953 V down, release 45.0 ns
     - met
   * - ov_guard
     - ss_cold, ff_hot
     - 1.449 V, 1.437 V
     - met
   * - cout_leak
     - ss_cold, ss_hot
     - 5.08, 4.99 nF, gate current below 1 pA
     - capacitance 0.01 nF under 5 nF at ss_hot
   * - cout_packet
     - ss_cold, ss_hot, ff_hot, ff_cold
     - peak 2.48, 2.46, 2.33, 2.35 mV above the settled level
     - met (5 mV)

3 Crossings
===========

``make crossings`` runs the block benches at corners where the
specification's ranges cross (``signoff/crossings.toml``): slow devices at
3.6 V and -40 C (ss_cold_3v6), fast devices at 3.0 V and 105 C (ff_hot_3v0),
and each device corner against the other passives, slow devices hot with
res bcs and cap wcs (ss_hot_fastrc) and fast devices cold with res wcs and
cap bcs (ff_cold_slowrc). The figures below come from one such run of every
short block bench, ``cmp_supply`` included, outside CI, on the tree of
0ac6333 with the power stage, the comparator and the divider extracted.
pwr_plates reads the S3 current from the schematic's device names, so its
overlap charge was read in a second run on the schematics
(``--schematic``); its plate voltages are from the extraction. The crossing
run of 77fa164, on schematics, is superseded by this one.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Bench
     - Figures at ss_cold_3v6, ff_hot_3v0, ss_hot_fastrc, ff_cold_slowrc
     - Against the budget
   * - pwr_ron
     - worst switch 50.7, 56.7, 71.9, 28.4 ohm
     - met (90 ohm)
   * - pwr_plates
     - lowest bottom plate -0.165, -0.084, -0.077, -0.194 V, highest top
       plate 3.624, 3.018, 2.994, 3.632 V; no S1 and S3 overlap on the
       schematics
     - met (-0.3 V)
   * - pg_dead
     - dead time 0.86 to 0.98, 1.64 to 1.83, 1.70 to 1.94, 0.83 to 0.93 ns;
       sample -0.11, -0.20, -0.27, +0.02 ns
     - misses 1 ns at the two crossings at 3.6 V and -40 C, listed in
       ``signoff/pending`` (below)
   * - divstep
     - 19.47, 19.74, 19.75, 19.47 mV at 2 ns; drift -0.149, -0.007, +0.002,
       -0.146 mV
     - drift met (0.5 mV); the 2 ns step is 1.0 to 1.3 mV short, as at the
       corners (section 8)
   * - cmp_supply
     - 4.52, 8.30, 6.73, 5.62 uA; decision at 1 mV 2.71 and 4.41 ns at
       ff_hot_3v0 and ss_hot_fastrc, a rising decision missed within the
       4 ns strobe at ss_cold_3v6 and ff_cold_slowrc
     - misses 3 uA everywhere and the strobe at the cold crossings, listed
       in ``signoff/pending`` (section 8)
   * - sup_release
     - V_on 0.978, 0.980, 0.981, 0.978 V up; hysteresis 23.9, 25.2, 25.6,
       23.9 mV; release 41.3, 33.1, 37.7, 36.9 ns
     - met, hysteresis short of about 30 mV as at the corners
   * - lvlsh_pulse
     - CLKP 5.56 to 5.78, 3.67 to 3.69, 4.44 to 4.45, 4.76 to 5.13 ns;
       FIRE_HV settled 11.29, 9.83, 12.55, 8.91 ns; static 0.87, 1.90,
       1.70, 0.92 uA
     - met
   * - ov_guard
     - 1.445, 1.440, 1.442, 1.443 V; guard delay 55.5, 42.7, 48.6, 49.9 ns
     - met (1.38 to 1.48 V)
   * - cout_leak
     - 5.08, 5.63, 5.26, 5.45 nF, gate current below 1 pA
     - met
   * - cout_packet
     - peak 2.48, 2.33, 2.22, 2.59 mV above the settled level
     - met (5 mV)
   * - fire_timing
     - FIRE_HV earliest 9.11, 6.96, 9.16, 7.30 ns after the edge; 0 errors
       in 32 edges
     - met

The dead time at the two cold 3.6 V crossings is 0.86 and 0.83 ns with the
power stage extracted, against 1.29 and 1.17 ns on its schematic in the run
of 77fa164. The phase generator's break-before-make delay was sized on the
schematic, and the extraction's wiring shortens the gap. Which node sets
it was not traced.
At the five corners of the specification the extraction gives 1.12 to
1.94 ns (``signoff sim signoff/cuyama.toml pg_dead`` on 0ac6333, tt,
ss_cold, ss_hot, ff_hot; ff_cold not run). The phase generator is redrawn
with the clock path, and its delay is set again there.

4 Whole converter from a fresh clone
====================================

``make typ`` was run in fresh clones of commit 12faa29, outside CI, with
nothing built: each run built the drawn stage, its merged extraction and the
controller netlist, and then simulated the converter at tt and 3.3 V. The
table gives what each printed, and the CPU time of the whole command (GNU
time, user plus system, other runs sharing the cores).

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 14 12 22

   * - Command
     - Mean output
     - Ripple
     - Efficiency
     - Input current
     - Intervals
     - CPU time
   * - ``make typ LOAD=0.05m``
     - 1.2093 V
     - 20.34 mV
     - 50.13 %
     - 36.6 uA
     - 2
     - 777 s
   * - ``make typ LOAD=0.5m``
     - 1.2049 V
     - 20.23 mV
     - 64.25 %
     - 284.4 uA
     - 6
     - 302 s
   * - ``make typ``
     - 1.1996 V
     - 21.63 mV
     - 65.05 %
     - 559.2 uA
     - 10
     - 314 s
   * - ``make typ LOAD=2m``
     - 1.1964 V
     - 40.89 mV
     - 61.52 %
     - 1179.6 uA
     - 10
     - 204 s

A fresh clone of 3bac768 (``make typ`` with an empty HOME, nothing built,
outside CI) built the drawn power stage, comparator and divider, the merged
extraction and the controller netlist, and read 1.2001 V, 20.96 mV, 64.86 %
and 561.1 uA at tt, 3.3 V and 1 mA, in 261 s of CPU time and 4 min 22 s.

5 Area
======

``make area`` gives the converter's area by block. The power stage, the
comparator and the divider are drawn, and their areas are the ones that
signoff measures on the layouts. The other blocks are estimated from their
netlists: each transistor counts its gate and its source and drain areas,
each rhigh its body, each standard cell its Liberty area, and MIM, which
sits in the top metals over the devices, counts where it is larger than the
devices under it. Wiring and spacing are not counted. The figures come from
``make area`` on the tree of 0ac6333.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Block
     - Area (um2)
     - Source
   * - power
     - 164,964
     - drawn
   * - cout
     - 996,480
     - estimated
   * - divider
     - 15,251
     - drawn
   * - cmp
     - 10,693
     - drawn
   * - lvlsh
     - 2,800
     - estimated
   * - ctrl
     - 180
     - estimated
   * - phasegen
     - 111
     - estimated
   * - total
     - 1,190,479 (1.19 mm2)
     - against 1 mm2 in the plan

The output capacitor's hv MOS array (240 cells of 400u x 10u) sets the total.
The plan's 1 mm2 assumed the flying capacitors over the output capacitor,
while the drawn stage places them beside its switches, and the MOS array is
larger than the 0.8 mm2 the plan gave it. The drawn comparator and divider
take 0.026 mm2 against the 0.006 mm2 estimated from their netlists, because
guard rings, dummies, the routing channel and the divider's shielded
capacitor row were not counted there. The budget is missed by 0.19 mm2.

6 Step with the largest comparator offset
=========================================

The step bench was run at the fast corners with the comparator offset of the
worst of 40 mismatch samples, outside CI. Runs of cmpofs with 40 samples
(``signoff sim signoff/cuyama.toml cmpofs --corner ff_hot --samples 40``)
gave a largest positive offset of 7.09 mV at ff_hot and 4.34 mV at ff_cold,
against 0.09 mV without mismatch. The reference in the step bench was raised
by 0.8 times the difference (``--at vref_shift=5.6m`` and ``3.4m``), which
moves the trip at the output by the same amount. The runs are ``signoff sim``
on 12faa29.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Offset at the output
     - Lowest and highest VOUT
     - Against 1.14 to 1.26 V
   * - ff_hot
     - +7.00 mV
     - 1.1955 V, 1.2329 V
     - met
   * - ff_cold
     - +4.25 mV
     - 1.1926 V, 1.2299 V
     - met

7 Level shifter with the compensated guard tap
==============================================

The level shifter's overvoltage tap was compensated and its strobe delay
chain shortened (commit e4ce173). Its benches were run at all five corners
with ``signoff sim`` on that netlist, outside CI. The table gives the
figures.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - CLKP at rising, falling CLK (ns)
     - 4.67, 4.47
     - 5.78, 5.56
     - 5.23, 5.22
     - 3.69, 3.67
     - 4.03, 3.73
   * - FIRE_HV settled, earliest (ns)
     - 10.18, 7.90
     - 11.53, 9.25
     - 13.33, 9.97
     - 9.48, 6.90
     - 7.90, 6.24
   * - Static current (uA)
     - 1.20
     - 0.72
     - 1.05
     - 2.25
     - 1.51
   * - Guard level (V)
     - 1.443
     - 1.447
     - 1.447
     - 1.439
     - 1.438
   * - Guard delay on 0.7 V/us (ns)
     - 50.1
     - 60.4
     - 61.7
     - 39.6
     - 38.6
   * - V_on up, down (V)
     - 0.979, 0.955
     - 0.978, 0.953
     - 0.980, 0.953
     - 0.981, 0.956
     - 0.978, 0.956
   * - Release delay (ns)
     - 37.8
     - 45.0
     - 44.9
     - 30.6
     - 30.5
   * - fire_timing errors in 32 edges, earliest FIRE_HV (ns)
     - 0, 7.86
     - 0, 9.17
     - 0, 9.93
     - 0, 6.89
     - 0, 6.21
   * - force at 3.6 V, no load, highest VOUT (V)
     - 1.4763
     - 1.4794
     - 1.4864
     - 1.4676
     - 1.4675

Every figure meets its budget but the static current at ff_hot, 0.25 uA over
2 uA as before the change (2.26 uA). The guard's delay is now mostly the
overvoltage comparator's, which runs on 0.2 uA.

8 Comparator and divider drawn
==============================

The comparator and the divider are drawn by ``layout/cmp.tcl`` and
``layout/divider.tcl`` from the kit's generators. The comparator is one row,
mirror-symmetric about the StrongARM's tail device, with each SR latch half
on its own side and the cross-coupled pairs crossing just off the axis. The
preamplifier's pair is split into two fingers a side in common centroid
with a dummy at each end, and its loads stand side by side with dummy ends.
The divider's five serpentine units stand in one row, Xtop in the middle of
the four bottom units and a dummy at each end, over a row of compensation
capacitors whose common plate is VFB, shielded by VSS on every side. Each
block is signed off on its own. The table gives their figures on the
extractions, from the runs named in it, outside CI unless marked.

.. list-table::
   :header-rows: 1
   :widths: 22 46 32

   * - Bench
     - Figure
     - Run
   * - cmpofs, no mismatch
     - Systematic offset at the output 0.090 to 0.096 mV at the five
       corners, in the schematic's 0.125 mV bin. The first drawn version,
       routed through one shared channel, read +1.84 mV at tt.
     - ``signoff run signoff/cmp.toml`` on 0ac6333
   * - cmpofs, 200 samples at ff_hot
     - Sigma 2.99 mV, mean +/- 3 sigma -8.71 to +9.24 mV, every sample
       finished, against 4.13 mV sigma and -12.85 to +11.92 mV before the
       preamplifier was changed (40 samples, CI run of 80fc083).
     - ``signoff sim signoff/cuyama.toml cmpofs --corner ff_hot
       --samples 200`` on 0ac6333
   * - cmp_supply
     - Strobe current at 40 MHz 6.30, 4.52, 5.82, 8.30, 6.78 uA at tt,
       ss_cold, ss_hot, ff_hot, ff_cold (schematic 3.80, 2.82, 3.63, 5.54,
       4.21 uA). Decision at 1 mV 2.92, 4.53, 2.71, 1.90 ns at tt, ss_hot,
       ff_hot, ff_cold (schematic 1.32, 2.03, 1.33, 0.87 ns). At ss_cold one
       rising decision is missed within the bench's 4 ns strobe and comes
       at the next (53.6 ns), against 1.54 ns on the schematic.
     - ``signoff sim signoff/cmp.toml cmp_supply`` on 0ac6333, one corner a
       call, and with ``--schematic``
   * - divstep
     - VFB 19.45 to 19.77 mV 2 ns after a 26 mV step, drift -0.007 to
       -0.149 mV over the next 200 ns, divider current 0.59 to 1.38 uA at
       the five corners
     - ``signoff run signoff/divider.toml`` on 0ac6333

The drawn comparator carries about 11 fF of wiring on each StrongARM output
and 14.6 fF on each of the SR latch's outputs, against a few femtofarads on
the schematic. Its strobe current and its decision time at 1 mV therefore
miss the block budgets, and a compact core with shared guard rings and
local straps is the next step for it. The converter's rows are met on it in
the CI run (README).

9 No-load current by block
==========================

The converter's own draw at no load is split by ``make iq_split
CORNER=tt``. The bench runs the converter at tt and 3.3 V with no load for
1.04 us, from VOUT at the trip, so that one fire comes at the first edges
and about forty skip edges follow. An ammeter sits in each block's supply
pins and in the strobe inputs of the comparator and the controller.
``scripts/iqsplit.py`` gives each meter's static current (the median over
the settled skip edges of its mean in the last 7.5 ns before the next edge)
and its charge per skip edge, and books the VOUT domain's draw to VIN
through the fires, at the fire's extra VIN charge over the charge that it
delivers (58.3 pC for 105.6 pC, 0.551 A/A). The output capacitor's leakage
is what remains of its meter once its capacitance, taken from the fire's
step, times the fall of VOUT is taken out. The table gives the split before
the phase generator's cut (6486e70) and after it (bf3c6c5), both
``signoff sim`` outside CI.

.. list-table::
   :header-rows: 1
   :widths: 34 8 12 16 15 15

   * - Block
     - Domain
     - Static (uA)
     - Per skip edge (fC), before and after
     - At VIN before (uA)
     - At VIN after (uA)
   * - Phase generator
     - VIN
     - 0.001
     - 58.3, 13.0
     - 2.332
     - 0.522
   * - Power stage and final drivers
     - VIN
     - 0.048
     - 2.5, 2.5
     - 0.146
     - 0.146
   * - Level shifter, supervisor and up-shifter latch
     - VIN
     - 0.923
     - 0.0, 0.0
     - 0.923
     - 0.923
   * - Level shifter, clock down-shift and pulse path
     - VOUT
     - 0.306
     - 93.9, 93.8
     - 2.242
     - 2.241
   * - Strobe line into the comparator
     - VOUT
     - 0.000
     - 20.3, 20.3
     - 0.447
     - 0.447
   * - Strobe line into the controller
     - VOUT
     - 0.000
     - 4.7, 4.7
     - 0.104
     - 0.104
   * - Comparator
     - VOUT
     - 1.350
     - 81.1, 81.1
     - 2.538
     - 2.538
   * - Controller registers
     - VOUT
     - 0.002
     - 65.4, 65.5
     - 1.452
     - 1.454
   * - Divider
     - VOUT
     - 0.845
     - -0.4, -0.4
     - 0.459
     - 0.459
   * - Output capacitor leakage
     - VOUT
     - 0.033
     - 0.0, 0.0
     - 0.018
     - 0.019
   * - Sum
     -
     -
     -
     - 10.66
     - 8.85

The split is within 3.5 % of the iq bench over a whole fire interval, which
reads 10.34 and 8.53 uA on the same trees. The split takes its skip edges
early in the interval, 15 to 20 mV above the trip, where the output domain
draws a little more. Charge moved at every edge is 6.2 of the 8.85 uA: the
phase generator's clock at VIN, the level shifter's pulse path, the strobe
and the controller's registers. The static part is the comparator's
preamplifier, the divider and the supervisor.

The phase generator's toggle stage is now clocked by CLK itself. One minimum
inverter gives ckb, and the latches' and the output mux's transmission
gates are of minimum width, so a skip edge charges only ckb and six minimum
gates from VIN. CLK carries 2.7 um of gate against the 3 um of the
two-stage buffer before. At the five corners the sample of FIRE_HV comes up
to 0.16 ns earlier, the shortest dead time moves by 0.4 ps or less
(pg_dead), fire_timing reads no error, and the drive charge per fire at
3.6 V falls by 0.05 to 0.07 pC (pwr_charge on the schematics). These were
``signoff sim`` runs outside CI on the tree before and after the change.

A cheaper strobe-pulse generator was tried in the level shifter and not
kept, because converter runs stopped on it (design failures, section 3).
With it the iq bench read 7.85 uA at tt.

The comparison runs were made on this machine with the six runs sharing
the cores and little else running (two conv runs of the pulse generator's
trials shared them for the first five minutes). Each ran the deck that
``signoff sim`` writes, with ngspice's ``acct`` option, under GNU time. The
table gives each figure of the tree before (6486e70, with the iq bench of
5b9c590) and after (bf3c6c5). A skip edge is a half period from an edge in
which P1 does not move, a fire edge one in which it does.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - conv, tt, 3.3 V, 1 mA
     - conv, tt, 3.3 V, 0.1 mA
     - iq, tt, 3.3 V
   * - Mean output (V)
     - 1.2001, 1.2001
     - 1.2085, 1.2085
     - 1.2099, 1.2098
   * - Ripple (mV)
     - 20.96, 20.96
     - 20.18, 20.18
     - 20.44, 20.44
   * - Efficiency (%)
     - 64.86, 65.07
     - 55.87, 57.46
     -
   * - Input current (uA)
     - 561.11, 559.31
     - 65.59, 63.78
     - 10.34, 8.53
   * - Accepted points a skip edge
     - 185.4, 178.4
     - 150.0, 143.1
     - 147.6, 140.5
   * - Accepted points a fire edge
     - 509.4, 503.7
     - 513.0, 507.0
     - 526, 512
   * - Newton iterations
     - 77,751, 75,566
     - 115,484, 110,243
     - 253,383, 240,685
   * - CPU time (s)
     - 165.0, 154.9
     - 236.4, 221.7
     - 516.0, 477.1

The no-load input current at every corner comes from ``make iq-corners``
on the tree of a270f12, outside CI, five runs at a time. The table gives each corner at its own input voltage,
with the fire interval of its window and its run's wall time.

.. list-table::
   :header-rows: 1
   :widths: 20 12 22 22 24

   * - Corner
     - VIN
     - No-load current (uA)
     - Fire interval (us)
     - Run (min)
   * - tt
     - 3.3 V
     - 8.53
     - 8.20
     - 7.3
   * - ss_cold
     - 3.0 V
     - 7.29
     - 5.60
     - 5.6
   * - ss_hot
     - 3.0 V
     - 8.34
     - 5.02
     - 4.8
   * - ff_hot
     - 3.6 V
     - 11.17
     - 9.70
     - 8.3
   * - ff_cold
     - 3.6 V
     - 9.45
     - 11.33
     - 10.8

The ff_cold run takes 10.8 minutes against the 10 minutes a run, because
its fire delivers the most charge and its interval is the longest. It is a
make target outside CI, whose run of iq is at tt.
