.. ---------------------------------------------------------------------------
.. datasheet.rst   Datasheet of the Cuyama-Split converter
.. ---------------------------------------------------------------------------

======================
Cuyama-Split datasheet
======================

1 Description
=============

Cuyama-Split is an on-chip switched-capacitor converter on IHP SG13G2 that
supplies the always-on core domain of a microcontroller with 1.2 V from a
3.0 to 3.6 V input. It holds its mean output within 5 % of 1.2 V at loads up
to 1 mA, with no inductor and no part off the chip.

The power stage is a 2:1 series-parallel cell split into two identical units,
A and B, each with a 60 pF cap_cmim flying capacitor. The units run in
antiphase. The output is regulated by pulse skipping. At both edges of a
20 MHz clock a StrongARM comparator compares 4/5 of VOUT with a 0.96 V
reference, and a controller synthesised from SystemVerilog either fires the
next phase pair or skips it. A level shifter carries the decision into the
input domain. Its supervisor runs from VIN and holds firing on until the
output has come up, and its overvoltage guard stops firing above about
1.44 V, FORCE included. The output capacitor (5.35 nF at tt) is on the chip.

The blocks and their connections are shown below.

::

                 VIN                                                  VOUT
                  |                                                     |
    CLK --+--> [phasegen] --P1,P1B,P2,P2B--> [power: unit A, unit B] ---+--- [cout]
          |        ^  (VIN domain)            (final drivers, 2x Cfly)  |
          |        | FIRE_HV                                            +--> [divider] --VFB--+
          |    [lvlsh] <-- FIRE -- [ctrl] <-- DEC -- [cmp] <---------------------------------+
          |     |  |  ^             ^  ^               ^   ^
          +-----+  |  +-- VREF      |  |               |   +-- VREF (0.96 V)
                   +--- RSTN -------+  |               |
           CLK -> CLKP (VOUT domain, a pulse at each CLK edge)

The function of each block is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Block
     - Domain
     - Function
   * - power
     - VIN
     - Two units of four sg13_hv switches with their final drivers, 60 pF
       flying capacitor each
   * - phasegen
     - VIN
     - Double-edge toggle, break-before-make phases and pre-drivers
   * - lvlsh
     - VIN and VOUT
     - Edge pulse CLKP, FIRE up-shifter, supervisor (V_on) and overvoltage
       guard
   * - cmp
     - VOUT
     - Preamplifier, StrongARM latch and SR latch
   * - divider
     - VOUT
     - Compensated 4/5 feedback divider of rhigh units
   * - ctrl
     - VOUT
     - Pulse-skipping decision, standard cells
   * - cout
     - VOUT
     - Output capacitor, hv MOS cells under MIM

2 Pins
======

The macro has the six pins listed in the table below. The levels of CLK, VREF
and FORCE are those at which every testbench drives them.

.. list-table::
   :header-rows: 1
   :widths: 10 14 18 58

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply in
     - 3.0 to 3.6 V
     - Input supply of the power stage, the phase generator and the level
       shifter's input side, supervisor included
   * - VOUT
     - supply out
     - 1.2 V
     - Regulated output. It also supplies the comparator, the divider, the
       controller and the level shifter's output side.
   * - VSS
     - ground
     - 0 V
     - Ground of both domains
   * - CLK
     - input
     - 0 to VIN, 20 MHz
     - Clock. Each edge is a decision point. The testbenches drive it through
       50 ohm with 1 ns edges.
   * - VREF
     - input
     - 0.96 V
     - Reference of the comparator, the supervisor and the overvoltage guard.
       The testbenches drive it through 10 kohm.
   * - FORCE
     - input
     - 0 V or VOUT
     - Fires at every edge while high. It has no pull-down inside, so it must
       be driven. The testbenches hold it at VSS through 10 kohm, and the
       forced-firing bench ties it to VOUT through 1 kohm.

3 Electrical characteristics
============================

3.1 Corners
-----------

Every characteristic is given over the five corners of the specification,
listed in the table below. Slow corners take the least flying capacitance
(0.9 times the MIM) and the most resistance, and fast corners the most
capacitance and the least resistance.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 16 20 20

   * - Corner
     - Devices
     - Temperature
     - VIN
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 27 C
     - 3.3 V
     - typical
     - typical
   * - ss_cold
     - ss
     - -40 C
     - 3.0 V
     - wcs
     - bcs
   * - ss_hot
     - ss
     - 105 C
     - 3.0 V
     - wcs
     - bcs
   * - ff_hot
     - ff
     - 105 C
     - 3.6 V
     - bcs
     - wcs
   * - ff_cold
     - ff
     - -40 C
     - 3.6 V
     - bcs
     - wcs

Where a characteristic is given from 3.0 to 3.6 V, its bench runs both ends of
the input range at every corner.

3.2 Characteristics
-------------------

The characteristics are given in the table below, from the sign-off run
named in its title. Min and Max give the extremes over the conditions, each
with the corner, load and input where it occurred, and Typ gives the tt
value, or the range of tt values where the conditions hold several points at
tt. In the Netlist column "extracted" means that the converter ran with the
capacitance-only extractions of the drawn power stage, comparator and
divider and every other block as its schematic, and "schematic" means
schematics only. The load is a current source but for start-up, which runs
into 1.2 kohm. The limits are those of the specification. Efficiency at
0.1 mA, and at 3.0 V away from tt, are not rows of the specification and are
given as the converter benches print them. The no-load input current is a
row at tt, and its second line gives the same bench at every corner from a
run of its own, named in the tables' sources.

.. include:: datasheet_tables.rst
   :start-after: .. begin characteristics ..
   :end-before: .. end characteristics ..

4 Efficiency and ripple
=======================

Efficiency is the load power over the input power, taken between equal
levels of VOUT just before two fires, so that the output capacitor holds the
same charge at both ends of the window. Ripple is the peak-to-peak output
over the same window. In the plots below the lines are the real-number model
at tt (section 8) from 10 uA to 2 mA, and the markers are the converter runs
of the sign-off run at every corner, with the drawn blocks extracted. Each
plot names the runs behind it.

.. image:: datasheet_efficiency.png
   :alt: Efficiency against load, model curves and transistor points

.. image:: datasheet_ripple.png
   :alt: Ripple and mean output against load, model curves and transistor points

At light load the converter's own draw (IQ_VIN and IQ_VOUT in section 8.2)
sets the efficiency. At 1 mA the transistors can fire several phase pairs in
a row (column "Fires a burst" below), and at ss_cold and ss_hot the model's
ripple is then low and its efficiency high (section 8.3). The curves are
therefore typical only, and the markers are the figures to design with.

The converter runs behind the markers are listed in the table below. "Fires
a burst" is the largest count of fires in a row in the window, and "Landed"
is the mean share of a burst's lift that has reached the output by the
comparator's next sample.

.. include:: datasheet_tables.rst
   :start-after: .. begin converter-runs ..
   :end-before: .. end converter-runs ..

5 Start-up and load steps
=========================

5.1 Start-up
------------

At start-up VIN ramps from 0 V over 1 us into a 1.2 kohm load. The
supervisor holds firing on at every edge until VOUT passes V_on, and the
controller then takes over. V_on read 0.978 to 0.981 V at the five corners
in ``signoff sim`` runs on e4ce173 (Cuyama-Split block results, section 7). The start-up time runs from the
start of the ramp to VOUT first reaching 1.14 V. The sign-off run keeps no
start-up trace, so the start-up is given by the table below.

.. include:: datasheet_tables.rst
   :start-after: .. begin startup ..
   :end-before: .. end startup ..

5.2 Load and line steps
-----------------------

The step bench steps the load from 1 mA to 0.1 mA at 0.5 us and back at
2.5 us, and takes the lowest and highest output from 0.2 to 4.2 us. Its
results are given in the table below.

.. include:: datasheet_tables.rst
   :start-after: .. begin load-steps ..
   :end-before: .. end load-steps ..

With the comparator offset of the worst of 40 mismatch samples applied as a
shift of the reference, the output stayed within 1.1955 and 1.2329 V at
ff_hot (+7.00 mV at the output) and within 1.1926 and 1.2299 V at ff_cold
(+4.25 mV), in ``signoff sim`` runs on 12faa29 outside CI (Cuyama-Split
block results, section 6).

Longer records than CI can carry on transistors come from the real-number
model at tt. The plots below show the load record and the line record, whose
line steps have no edge time, and the lower panel of each is a zoom on one
step. The extremes of both records are given in the table after the plots.

.. image:: datasheet_load_step.png
   :alt: Model output under load steps between 0.1 and 1 mA

.. image:: datasheet_line_step.png
   :alt: Model output under line steps between 3.0 and 3.6 V

.. include:: datasheet_tables.rst
   :start-after: .. begin model-steps ..
   :end-before: .. end model-steps ..

6 Comparator offset
===================

The trip of the comparator and divider is found on the output by successive
approximation, with the kit's mismatch models, in 40 samples at each corner.
The offset is the trip less 1.2 V, so it is referred to the output. The
sensing path runs from the output, so the input supply does not reach it.
There is no trim. The specification holds mean +/- 3 sigma within +/-15 mV.
The histograms below come from the schematics.

.. image:: datasheet_offset.png
   :alt: Histograms of the comparator offset at the output, 40 samples a corner

The statistics of the samples are given in the table below.

.. include:: datasheet_tables.rst
   :start-after: .. begin offset ..
   :end-before: .. end offset ..

7 Area and drawn core
=====================

The power stage, the comparator and the divider are drawn. The other
blocks are estimated from their netlists: each transistor counts its gate
and its source and drain areas, each rhigh its body and each standard cell
its Liberty area, and MIM counts where it is larger than the devices under
it. Wiring and spacing are not counted. The area by block is given in the
table below, from ``make area`` on 0ac6333 (Cuyama-Split block results,
section 5).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Area
     - Source
   * - power
     - 0.165 mm2
     - drawn, as signoff measures it
   * - cout
     - 0.996 mm2
     - estimated, 240 hv MOS cells under MIM
   * - divider
     - 0.015 mm2
     - drawn, as signoff measures it
   * - cmp
     - 0.011 mm2
     - drawn, as signoff measures it
   * - lvlsh, ctrl, phasegen
     - 0.003 mm2
     - estimated
   * - converter
     - 1.190 mm2
     - against 1 mm2 in the plan

The output capacitor's MOS array sets the total, and the converter misses
the plan's 1 mm2 by 0.19 mm2. The drawn power stage measures 577 x 286 um
with its flying capacitors beside its switches. The comparator is one
mirror-symmetric row about its tail device, with the preamplifier's pair in
common centroid and its loads side by side above it, and the 2 pF reference
capacitor beside it. The divider's five serpentine units stand in one row
with a dummy at each end and the top unit in the middle, over a shielded
row of compensation capacitors. The characteristics in section 3 come from
the sign-off run named there, in which only the power stage was drawn.

.. image:: power_layout.png
   :alt: Drawn power stage with both flying capacitors

.. image:: cmp_layout.png
   :alt: Drawn comparator with its preamplifier and reference capacitor

.. image:: divider_layout.png
   :alt: Drawn divider with its compensation capacitors

8 Real-number model
===================

8.1 Ports
---------

``cuyama_model`` is a real-number SystemVerilog model of the whole converter.
It contains the controller's RTL, so the decision logic is the one that is
synthesised. Its ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 12 50

   * - Port
     - Direction
     - Type
     - Unit
     - Function
   * - vin
     - input
     - real
     - V
     - Input supply
   * - iload
     - input
     - real
     - A
     - Load current drawn from the output
   * - vref
     - input
     - real
     - V
     - Reference of the comparator
   * - clk
     - input
     - logic
     -
     - Clock, both edges used
   * - force_fire
     - input
     - logic
     -
     - FORCE pin
   * - vout
     - output
     - real
     - V
     - Output voltage
   * - qin
     - output
     - real
     - C
     - Charge drawn from VIN since time zero
   * - clkp
     - output
     - logic
     -
     - Edge pulse in the output domain
   * - dec
     - output
     - logic
     -
     - Comparator decision, high when 4/5 of VOUT is below VREF
   * - fire
     - output
     - logic
     -
     - Controller's fire request
   * - rstn
     - output
     - logic
     -
     - Supervisor release
   * - phi
     - output
     - logic
     -
     - Phase of the units, toggled by every fire

8.2 Parameters
--------------

The model bench (``make model``) runs two block benches at each corner,
``model_stage`` and ``model_sense``, on the netlist that signoff gives it,
with the drawn blocks extracted, and takes the block parameters from them
(Cuyama-Split real-number model, section 2). The parameters at the five
corners are given in the table below.

.. include:: datasheet_tables.rst
   :start-after: .. begin model-parameters ..
   :end-before: .. end model-parameters ..

The remaining parameters are fixed in the model's source and are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Parameter
     - Value
     - Meaning
   * - V_ON, V_HYST
     - 0.95 V, 30 mV
     - Supervisor release and hysteresis
   * - V_GUARD
     - 1.44 V
     - Overvoltage guard on FIRE_HV
   * - T_HALF
     - 25 ns
     - Half period of CLK
   * - T_PULSE
     - 4.5 ns
     - CLKP width
   * - T_PICK
     - 2.0 ns
     - Phase generator's sample of FIRE_HV after the edge

8.3 Agreement with the transistors
----------------------------------

The model bench compares the model with the transistors' own converter run at
1 mA and at each corner's input voltage. The specification holds the
difference of the mean outputs within 15 mV. The comparison is given in the
table below.

.. include:: datasheet_tables.rst
   :start-after: .. begin model-agreement ..
   :end-before: .. end model-agreement ..

In ``make model`` on 06f8639 the mean outputs agree within 2.1 mV at every
corner. At ss_cold and ss_hot the model's ripple is 4 to 8 mV lower and its
efficiency 4.7 to 5.1 points higher than the transistors'. The transistors
fire longer bursts there (section 4), and the output capacitor's series
resistance and the comparator's recovery are not in the model (Cuyama-Split
real-number model, section 3). The model's Monte Carlo of
1000 draws at 3.0 V (CI sign-off run of 80fc083) kept every draw within 1.14
to 1.26 V at ss_cold and ss_hot, from 1.1808 to 1.2268 V (Cuyama-Split
real-number model, section 4).

9 Open items
============

The rows of the specification that the sign-off run did not meet are listed
in the table below with the reason recorded in that run. A row whose bench
came after the run is listed as not measured.

.. include:: datasheet_tables.rst
   :start-after: .. begin open-rows ..
   :end-before: .. end open-rows ..

The items that stand open in the project's pending list are given in the
table below with their reasons.

.. include:: datasheet_tables.rst
   :start-after: .. begin pending ..
   :end-before: .. end pending ..

Block budgets of the plan that are missed, such as the comparator's supply
current and the level shifter's static current at ff_hot, gate no row of the
specification and are given in the block results (Cuyama-Split block
results, sections 2 and 7).
