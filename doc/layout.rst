Core layout
===========

The oscillator core is drawn as one cell, ``vfc_oscillator``, by ``layout/oscillator.py`` (``make layout``). It holds the op-amp, the ramp resistors with the input select and the ramp switch, the trim array and its switches, and the Schmitt trigger with M4. The op-amp is also written on its own as ``vfc_opamp``, which the core places as a subcell. Every device is a kit PCell made through KLayout's Python.

.. image:: vfc_oscillator.png
   :width: 300

Floorplan
---------

The cell is a stack of rows, from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Contents
   * - Schmitt trigger
     - NMOS row, then PMOS row
   * - Resistors
     - R1/R4 as D R1a R4 R1b D, R2/R3 as D R2a R3a R3b R2b D, R5/R6 as D R6a R5 R6b D; rppd units W 1u, 97.04u long for the ramp and 78u for the hysteresis divider; the phase-lead capacitor Cs (cap_cmim 18.4u square, bottom plate on TRI) to the right of R5/R6
   * - Ramp
     - input select, M1 between its two half-size dummies, dummy drive; NMOS row, then PMOS row
   * - VMID decoupling
     - cap_cmim 70u by 24u from VMID to VSS, beside the ramp switch
   * - Trim switches
     - NMOS row, then PMOS row
   * - C1 fixed part, VE bypass
     - cap_cmim 34.1u and 36.5u square
   * - Op-amp
     - tail and second-stage sinks, input pair as ABBA ABBA in units of W 40u, mirror as ABBA in units of W 16u with M6 beside it, Rz and Cc
   * - Trim array
     - 31 units and 5 dummies of cap_cmim 5.13u square, inside a ring of 28 dummies

Each device terminal runs on a vertical stub into a channel below or above its row, where every net has a Metal2 track. A net that stays among the transistor rows has its Metal3 trunk over them, near its pins. Ports and nets that reach the capacitor or op-amp rows have their trunk at the left edge, where V- sits innermost and VSS lies between V- and TRI. VE runs between VDD and VPOS, away from SW, whose edges otherwise kicked it by about 20 mV at each reversal. Every transistor row has a substrate or well tie along each side, which keeps every N+ area within 20 um of a tie (LU.b). Dummy resistors and dummy capacitors have both terminals on VSS. Cs reaches its channels on Metal1 stubs, so that the trunks of X and SW can still cross the resistor row.

The trim units are placed so that bits 1 to 4 share the centre of the inner array:

.. code-block:: text

   D 4 3 3 4 D
   4 2 4 4 2 4
   3 4 0 1 4 3
   3 4 1 D 4 3
   4 2 4 4 2 4
   D 4 3 3 4 D

Results
-------

Figures come from the layout as extracted by ``signoff`` (Magic, capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Core
     - Op-amp
   * - Area (``CELL.area_um2``)
     - 71404 um2 (116.7 by 611.9 um), with SW labelled as a port
     - 7695 um2 (75.9 by 101.4 um)
   * - Wiring on V-
     - 97.5 fF, of which 4.4 fF to TRI
     -
   * - Wiring on TRI
     - 238 fF
     -
   * - Wiring on X, Q, SW
     - 33, 25 and 29 fF
     -

The coupling of V- to TRI adds 0.2% to C1.
