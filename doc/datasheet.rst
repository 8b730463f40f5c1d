Serstep datasheet
=================

Serstep is an 8-bit segmented current-steering DAC macro on SKY130 with a 5-bit full-scale trim and an on-chip self-test that measures every segment step through a switched-current sample-and-difference circuit, a current-controlled ring oscillator and an up/down counter. This sheet gives the figures of the first transistor cut. Every analog figure is from the schematic (no layout yet), simulated by ``signoff run signoff/serstep.toml``; the run and corner are named with each figure.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD (analog and logic)
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current IREF
     -
     - 10
     -
     - uA
   * - Clock
     -
     - 10
     -
     - MHz
   * - Load, each output
     -
     - 2
     -
     - kOhm (res_high_po, on chip)

Corners of the sign-off run: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high), ff (1.98 V, 85 C, low).

Results
-------

RESULTS_TABLE

Main curves
-----------

.. image:: dnl_inl.png

DNL and INL of one mismatch sample, from the dac_sweep bench. The plot is made by ``scripts/plots.py`` from the run folder named in its title.

.. image:: ico_startup.png

ICO period after STEN rises, from the ico_startup bench at tt, made by the same script.

Trim
----

The trim scales the unit as 0.845 + 0.01 x TRIM (TRIM from 0 to 31), so full scale moves by 1 % a code around its reset value of 16. The production procedure (``serstep.trim``) measures full scale at 27 C, sets the code one bit at a time from the MSB, keeping each bit while full scale stays at or below 255 uA, then keeps whichever of the result and the next code up lies nearer 255 uA. The trim bench logs every code it tried in ``trim.log``.

Power
-----

In test mode the analog supply current at tt is given by the chain row test_current. With STEN low the self-test blocks draw only leakage (powerdown row, ff, 85 C).
