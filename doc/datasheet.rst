=================
jetring datasheet
=================

1. Library
==========

The jetring library holds row cells for IHP SG13G2 at a supply of 1.2 V. Each cell is a slice of the template in ``doc/template.rst``, 7.56 µm high on the site ``jetring_slice``. The corners are those of the kit's Liberty names, typ_1p20V_25C and slow_1p08V_125C.

2. cmos_inv
===========

2.1 Function and ports
----------------------

cmos_inv is the CMOS inverter of the BiMOS driver report, section 4.2, with Y = !A. It is the CMOS reference of the rings and their output buffer. Its ports are listed in the table below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer
     - place
   * - A
     - input
     - Metal2
     - ring track, left
   * - Y
     - output
     - Metal2
     - ring track, right
   * - VDD
     - supply
     - Metal1
     - top rail
   * - VSS
     - ground
     - Metal1
     - bottom rail

2.2 Design
----------

The slice is 2.40 µm wide (5 sites), 18.14 µm². It holds one sg13_lv_nmos of W = 1.00 µm and one sg13_lv_pmos of W = 2.15 µm, both with L = 0.13 µm and one finger, a substrate tie under VSS and an NWell tie under VDD.

The PMOS is 2.15 times the NMOS so that the 20% to 80% rise and fall times are equal when the inverter is driven by its like and loaded by four of its own inputs at the typical corner. The NMOS width of 1.00 µm is the largest round value for which that PMOS still fits in one finger between the NWell edge at the ring track and the NWell tie, where at most 2.29 µm is free.

2.3 Sizing runs
---------------

The ratio was chosen from a schematic sweep, ``make sizing`` (deck ``benches/cmos_inv_sizing.sp``, tt, 1.2 V, 25 °C), whose results are listed in the table below.

.. list-table::
   :header-rows: 1

   * - PMOS over NMOS width
     - rise (ps)
     - fall (ps)
     - fall over rise
   * - 2.10
     - 65.3
     - 62.3
     - 0.953
   * - 2.15
     - 64.3
     - 63.7
     - 0.990
   * - 2.20
     - 63.4
     - 65.1
     - 1.027

On the netlist that ``signoff extract`` writes from the layout, the same fanout-of-four bench (``benches/cmos_inv_fo4.sp``) gives the figures in the table below. They were printed by ``signoff sim signoff/jetring.toml cmos_inv_fo4`` at each corner. The extracted devices carry the kit's post-layout overlap capacitance, which is smaller than the schematic estimate, so the extracted edges are faster than the schematic ones.

.. list-table::
   :header-rows: 1

   * - corner
     - rise (ps)
     - fall (ps)
     - A rise to Y fall (ps)
     - A fall to Y rise (ps)
     - fall over rise
   * - typ_1p20V_25C
     - 50.2
     - 51.0
     - 42.5
     - 38.3
     - 1.017
   * - slow_1p08V_125C
     - 70.8
     - 78.4
     - 67.8
     - 60.2
     - 1.107

The row cmos_inv_balance of ``signoff/jetring.toml`` holds the typical ratio between 0.95 and 1.05.

3. tap_fill
===========

tap_fill is a 1.44 µm wide slice (3 sites, 10.89 µm²) with a substrate tie under VSS and an NWell tie in its own NWell under VDD. It has no logic. Its ports are VDD and VSS on the Metal1 rails. Its stated bench, tap_fill_supply, prints the supply current of the extracted cell alone at each corner, and the row tap_fill_idd bounds it at 1 nA. That bench stands in for the logic and arcs checks, which a cell without logic cannot have. The extracted netlist holds only wiring capacitance, so the row shows that the rails are apart and no more.
