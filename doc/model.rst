.. ---------------------------------------------------------------------------
.. model.rst   Real-number model, its parameters and its records
.. ---------------------------------------------------------------------------

==============================
Cuyama-Split real-number model
==============================

1 Equations
===========

``model/cuyama.sv`` (module ``cuyama_model``) runs the controller's own RTL
(``rtl/ctrl.sv``) between a comparator, a phase generator and two flying
capacitors. At each CLK edge the comparator decides DEC = (0.8 VOUT < VREF +
OFFSET), CLKP is high for 4.5 ns, and the phase generator picks up FIRE_HV
2 ns after the edge. A fire toggles phi, and both units change state
T_SWITCH after the edge. A unit in series charges towards VIN - VOUT and a
unit in parallel discharges towards VOUT, each through ROUT with the time
constant ROUT CFLY, so that a settled fire moves Q1 = 2 CFLY (VIN - 2 VOUT)
into COUT. T_SWITCH is set so that LANDED of a fire has reached the output
by the next sample:

    T_SWITCH = T_HALF + ROUT CFLY ln(1 - LANDED)

The load, IQ_VOUT and the units' currents move VOUT. VIN supplies the
series unit's current, QDRIVE a fire and IQ_VIN. The supervisor holds RSTN
low and presets firing below 0.95 V (30 mV hysteresis), and the guard blocks
FIRE_HV above 1.44 V. The step is 0.1 ns, with each capacitor's exponential
approach taken exactly over the step.

2 Parameters
============

The model bench (``scripts/model.py compare``) takes every block parameter
from two block runs at the corner of the comparison, through the header and
netlist that signoff gives. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Parameter
     - Block run
     - Figure taken
   * - CFLY
     - ``model_stage``: level shifter, phase generator and power stage with
       VOUT held at the trip (1.2 V), two fires
     - charge into VOUT a fire over 2 (VIN - 2 VOUT)
   * - ROUT
     - same run
     - tail time constant of the first packet (50 to 90 % of its charge)
       over CFLY
   * - LANDED
     - same run
     - share of each packet in VOUT at the next CLKP rise
   * - QDRIVE, IQ_VIN
     - same run
     - VIN charge a fire less Q1/2, and VIN current over two skip periods
   * - OFFSET
     - ``model_sense``: comparator and controller with VFB set by an
       eight-step search
     - trip at VFB less VREF
   * - COUT, IQ_VOUT
     - same run, with the output capacitor charged by 100 pC from 1.19 V
     - capacitance, and the output domain's draw with the level shifter's
       share from ``model_stage``

The divider's ratio is taken as designed (4/5), so a slip in the drawn
divider moves the transistors' output and not the model's. The planted
fault ``divider_bottom_unit_shorted``, now a slip in the divider's layout
script that joins one unit to VSS, gave model_err of 31.5 to 76.0 mV at the
five corners in the CI sign-off run of 3bac768 (30.9 to 75.1 mV as a
schematic fault in the run of 80fc083). In that run model_err itself read
0.86 to 2.03 mV with the comparator and the divider extracted.

3 Agreement with the transistors
================================

The comparison below is from ``make model`` on 06f8639 (model bench at the
five corners, the transistors' conv bench at 1 mA, power stage, comparator
and divider extracted, other blocks schematic), outside CI. The model's
mean output is taken over 40 us after 5 us of settling. Its parameters came
from the block runs of the same tree, so IQ_VIN at tt is 2.63 uA against
4.46 uA before the phase generator's clock was cut, and IQ_VOUT 10.97 uA
against 9.42 uA before the comparator and the divider were drawn (make
model on 7deebd9).

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 13 13 13 13

   * - Corner
     - Model VOUT
     - Transistor VOUT
     - model_err
     - Model ripple
     - Transistor ripple
     - Model efficiency
     - Transistor efficiency
   * - tt
     - 1.2015 V
     - 1.2001 V
     - 1.36 mV
     - 21.1 mV
     - 21.0 mV
     - 65.32 %
     - 65.07 %
   * - ss_cold
     - 1.1994 V
     - 1.2011 V
     - 1.69 mV
     - 21.2 mV
     - 28.8 mV
     - 69.39 %
     - 64.32 %
   * - ss_hot
     - 1.1992 V
     - 1.1984 V
     - 0.87 mV
     - 20.5 mV
     - 24.4 mV
     - 68.83 %
     - 64.12 %
   * - ff_hot
     - 1.2062 V
     - 1.2042 V
     - 2.03 mV
     - 28.6 mV
     - 27.9 mV
     - 60.91 %
     - 60.71 %
   * - ff_cold
     - 1.2062 V
     - 1.2047 V
     - 1.51 mV
     - 29.2 mV
     - 29.8 mV
     - 61.09 %
     - 61.05 %

At the slow corners the mean output agrees within 1.7 mV, but the model's
ripple is 4 to 8 mV low and its efficiency 4.7 to 5.1 points high. The
transistors fire bursts of up to three fires there (conv at ss_cold prints
fires_per_burst = 3 and 88 % landed at the sample), while the stage's block
run, into a held VOUT, lands 92 to 99 % of a fire by the next sample.
The output capacitor's own series resistance and the comparator's
recovery are not in the model. Efficiency and ripple curves from the model
are therefore optimistic at the slow corners, and are quoted at tt only.

4 Monte Carlo
=============

``scripts/model.py mc`` (bench ``model_mc``) takes the nominal parameters
from the block runs at the corner, and spreads from the same block runs with
the kit's mismatch models at fixed seeds: eight offset samples and three
stage samples. It draws 1000 sets with seed 1 and runs each through 1 us of
settling and four 1 us holds alternating 1 mA and 0.1 mA at 3.0 V. A draw is
in window when its output stays within 1.14 to 1.26 V after settling. The
figures below are those of the bench's two runs in the CI sign-off run of
80fc083.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Offset sigma at VFB
     - Lowest VOUT
     - Highest VOUT
     - Yield
   * - ss_cold
     - 1.57 mV
     - 1.1833 V
     - 1.2268 V
     - 100 %
   * - ss_hot
     - 2.06 mV
     - 1.1808 V
     - 1.2255 V
     - 100 %

Eight samples give the offset's sigma to about a quarter of itself. The
flying capacitor's sigma (0.7 fF at ss_cold and 3.4 fF at ss_hot) and the
loop resistance's (0.33 and 0.36 ohm) come from three stage samples each,
and are small against the loop's margins.

5 Long records
==============

``make model`` runs, after the comparison, the records that CI cannot carry
on transistors (``scripts/model.py records``, the tt parameters of the
comparison above, on b52d417). They are model figures only. The load sweep at
each input voltage is given in the table below. Each window holds about 100
fire intervals.

.. list-table::
   :header-rows: 1
   :widths: 13 29 29 29

   * - Load
     - 3.0 V: VOUT, ripple, efficiency
     - 3.3 V: VOUT, ripple, efficiency
     - 3.6 V: VOUT, ripple, efficiency
   * - 10 uA
     - 1.2065 V, 13.2 mV, 25.7 %
     - 1.2098 V, 19.8 mV, 24.2 %
     - 1.2131 V, 26.4 mV, 22.6 %
   * - 100 uA
     - 1.2057 V, 13.2 mV, 59.8 %
     - 1.2091 V, 19.8 mV, 56.8 %
     - 1.2124 V, 26.4 mV, 53.4 %
   * - 500 uA
     - 1.2023 V, 13.9 mV, 67.2 %
     - 1.2057 V, 20.3 mV, 64.3 %
     - 1.2090 V, 26.8 mV, 60.6 %
   * - 1 mA
     - 1.1985 V, 23.4 mV, 68.4 %
     - 1.2015 V, 21.0 mV, 65.3 %
     - 1.2044 V, 27.0 mV, 61.6 %
   * - 2 mA
     - 1.1952 V, 30.1 mV, 68.8 %
     - 1.1990 V, 41.0 mV, 65.6 %
     - 1.1966 V, 46.7 mV, 61.4 %

At light load the static draw (4.5 uA from VIN and 9.4 uA from VOUT at tt)
sets the efficiency. From 1 mA the ripple grows, because the loop fires
two edges in a row more often. Over 1 ms at 3.3 V with the load stepped
between 0.1 and 1 mA every 100 us, VOUT stayed within 1.1899 to 1.2188 V.
With VIN stepped between 3.0 and 3.6 V every 10 us at 1 mA (steps with no
edge time, harsher than any supply), VOUT stayed within 1.1894 to
1.2208 V. The full sweep and both traces are in ``build/model/records``
after ``make model``. No record failed.
