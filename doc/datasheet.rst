quadclk datasheet
=================

``quadclk`` gives you four CML clocks at the frequency of a differential sine, spaced 90 degrees apart, for the four track-and-hold channels of an 8 GS/s time-interleaved ADC. This sheet describes the first cut, simulated as transistors from its schematics with estimated wire loads. No layout is drawn yet.

Operation
---------

You feed INP and INN from a differential sine source of 600 mV peak-to-peak open circuit through 50 ohm per leg. The pins are biased to VCC on chip by 5 kohm each, so you can couple the source by AC or DC at VCC. A three-stage polyphase filter with stage poles of 2.90, 1.30 and 1.94 GHz at typical splits the sine into four phases. Each phase drives one emitter follower, and each buffer amplifies the difference of two followers through three CML pairs (CML1, the middle pair and CML2).

You sink 100 µA from IREF with a source referred to VCC. IREF sits at 1.75 to 2.05 V while running, so your source must work with 0.35 V across it at 2.375 V and -40 C. The current biases a reference that forces a base-emitter voltage, plus a part that rises with temperature, across an rppd resistor, and a mirror copies that current to a 0.94 mA branch that sets every tail current. Every load is rppd as well, so each swing and rail drop is set by a resistor ratio and changes little with the resistor corner or with IREF. Each output drives one track-and-hold clock input, which is a CML pair, through up to 300 µm of line per leg.

.. image:: quad_tt.png

The plot shows P minus N of the four outputs at the track-and-hold inputs at typical and 2 GHz (run ``quad`` at ``tt``, ``fin=2e9``). Both plots are made by ``make plots`` (``doc/plots.py``) from the waveforms of the last whole run.

Electrical characteristics
--------------------------

Every figure below is from the whole run ``signoff run signoff/quadclk.toml`` over the corners tt (2.5 V, 27 C), slow (ss, 2.375 V, 85 C), slow_cold (ss, 2.375 V, -40 C) and fast (ff, 2.625 V, -40 C), with resistors, capacitors and HBTs at their matching corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Adjacent phase
     - 1.6 to 2.4 GHz, every corner
     - 89.62 to 90.36 deg
     - 87 to 93 deg
   * - Duty cycle
     - every output and corner
     - 49.99 to 50.01%
     - 47 to 53%
   * - Edge, 20 to 80% of P minus N at the load
     - slow, 85 C
     - 17.4 to 18.7 ps
     - 25 ps max
   * - Single-ended swing at the load
     - slow, 85 C
     - 285 to 287 mV
     - 250 mV min
   * - Adjacent skew sigma before trim
     - 30 fixed-seed mismatch samples, typical, 2 GHz
     - 2.14 to 2.63 deg
     - 0.7 deg max (not met)
   * - Power
     - typical, 2 GHz
     - 69.0 mW
     - 80 mW max
   * - Loaded signal at each CML1 input
     - every corner and band edge
     - 126 to 142 mV peak differential
     - 90 mV min
   * - Additive jitter, estimate from .noise
     - every corner, one ``signoff sim`` run each
     - 251 to 326 fs
     - 200 fs max (stretch, not met)

Jitter
------

ngspice has no periodic noise analysis, so the additive jitter is an estimate from ``.noise`` at the balanced point, integrated from 1 MHz to 100 GHz, over the slope at the falling crossing in a short transient. All noise ahead of CML1 is taken at the CML1 input, and the own noise of CML1, of the middle pair and of CML2 with its line and load is each taken at that stage's output, where the chain is still linear. Each output's figure is the root sum of squares of the four terms and leaves out the noise of the 50 ohm source. Noise at the load over the load's slope would read about 810 fs at typical, because the limiting stages amplify noise by their small-signal gain and the slope much less.

.. list-table::
   :header-rows: 1

   * - Term at typical, 2 GHz
     - Noise
     - Slope
     - Jitter
   * - Ahead of CML1, at the CML1 input (followers 56 to 58%, polyphase 40 to 42% of the power)
     - 409 to 417 µV
     - 1.62 mV/ps
     - 252 to 257 fs
   * - CML1, at its output
     - 874 to 875 µV
     - 6.32 mV/ps
     - 138 fs
   * - Middle pair, at its output
     - 732 µV
     - 19.8 mV/ps
     - 37 fs
   * - CML2 with line and load, at the load
     - 611 µV
     - 26.5 mV/ps
     - 23 fs
   * - Root sum of squares
     -
     -
     - 291 to 295 fs

The 50 ohm source alone would add 51 fs at the CML1 input. The figures come from ``signoff sim signoff/quadclk.toml jitter --corner tt``, and the corner range above from the same command at each corner. The slow corner gives the most, 322 to 326 fs.

Power-down and wake-up
----------------------

Drive PD high to power the macro down. Within about 0.3 ns the bias block pulls the tail line to VSS, ties IREF to VCC and turns on four hv PMOS switches that hold the follower outputs at VCC. Both legs of every output then rest at VCC, and the supply draws 1.15 µA at fast and 85 C, 20 ns after PD rose (limit 5 µA). Power down the track-and-hold clock inputs with the same PD.

When PD falls, a capacitor kick brings the tail line up within about 2.4 ns, and the hold switches release about 5 ns later, once the tails carry their current. The hold keeps every HBT under 1.5 V of Vce while the currents ramp. The first sampling edge after which every sampling edge stays within 5 degrees of its final phase comes 4.6 to 7.1 ns after PD falls (limit 20 ns, ``signoff sim`` of ``wake`` at each corner), and every HBT stays under 1.41 V of Vce at fast, -40 C, over running, power-down and wake (run ``wake``).

.. image:: wake_tt.png

The plot shows the outputs at typical as PD rises at 3 ns and falls at 23 ns. Note that the outputs toggle at reduced swing before the hold releases, because the follower bases still move a little around VCC. Their phase is only final after the release.

Level plan
----------

The ``levels`` bench gives the base-emitter drops at the balanced point, which replace the plan's estimates.

.. list-table::
   :header-rows: 1

   * - Corner
     - Follower
     - CML1
     - Middle pair
     - CML2
     - CML1 rail drop
   * - tt
     - 811 mV
     - 802 mV
     - 813 mV
     - 830 mV
     - 452 mV
   * - slow
     - 764 mV
     - 754 mV
     - 767 mV
     - 786 mV
     - 465 mV
   * - slow_cold
     - 876 mV
     - 867 mV
     - 877 mV
     - 892 mV
     - 437 mV
   * - fast
     - 867 mV
     - 859 mV
     - 868 mV
     - 881 mV
     - 444 mV

Each pair's rail drop plus swing exceeds the rail drop of the pair driving it by no more than about 0.2 V, so no on device is forward-biased by more than 0.2 V at slow and 85 C.

Open items
----------

The skew sigma rows are not met, because every device is four Nx=1 units. The Python model, the drawn and extracted core, the model's planted fault and the layout's planted fault are not built. ``signoff/pending`` lists each of them with its reason.
