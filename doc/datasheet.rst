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

The PMOS is 2.15 times the NMOS so that the 20% to 80% rise and fall times are close to equal when the inverter sits in a fanout-of-four chain of its own kind at the typical corner. In the schematic sweep of section 2.3 the edges are equal at a ratio of 2.10. The ratio of 2.15 was kept, because on the extracted netlist it holds the balance row of section 2.3. The NMOS width of 1.00 µm is the largest round value for which that PMOS still fits in one finger between the NWell edge at the ring track and the NWell tie, where at most 2.29 µm is free.

2.3 Fanout-of-four figures
--------------------------

The bench ``benches/cmos_inv_fo4.sp`` places the device in a chain of its own kind. A first stage shapes the edge of the source and drives the driver and three siblings of the driver. The driver drives the device and three siblings of the device. The device drives four loads. Every sibling and every load drives four cells of its own, so the device sees the input edge of a stage that is loaded as it is itself. The device has its own supply and ground sources. The source toggles with a period of 4 ns, and the second cycle is measured. Edges are taken from 20% to 80% of VDD and delays from 50% of A to 50% of Y.

The ratio was checked with a schematic sweep in the same chain, ``make sizing`` (deck ``benches/cmos_inv_sizing.sp``, tt, 1.2 V, 25 °C). Its results near the chosen ratio are listed in the table below.

.. list-table::
   :header-rows: 1

   * - PMOS over NMOS width
     - rise (ps)
     - fall (ps)
     - fall over rise
   * - 2.10
     - 61.8
     - 61.8
     - 1.000
   * - 2.15
     - 61.6
     - 62.4
     - 1.013
   * - 2.20
     - 61.4
     - 63.0
     - 1.026

On the netlist that ``signoff extract`` writes from the layout, the bench gives the edges and delays of cmos_inv that section 4 lists beside the kit's inverters. Their fall over rise is 1.031 at typ_1p20V_25C and 1.071 at slow_1p08V_125C, printed by ``signoff sim signoff/jetring.toml cmos_inv_fo4 --corner CORNER``. The extracted devices carry the kit's post-layout overlap capacitance, which is smaller than the schematic estimate, so the extracted edges are faster than the schematic ones.

The row cmos_inv_balance of ``signoff/jetring.toml`` holds the typical ratio between 0.95 and 1.05.

2.4 Checks of the bench
-----------------------

Three more rows of ``signoff/jetring.toml`` check the bench itself at both corners.

The row cmos_inv_fo4_edge holds the 20% to 80% rise of A over that of Y between 0.9 and 1.1. The two edges are equal when the driver is loaded as the device is. The fault fo4_driver_alone of ``signoff/jetring.toml`` removes the three siblings of the device, so that the driver carries the device alone, and this row must fail on it.

The rows cmos_inv_tphl_hand and cmos_inv_tplh_hand hold each delay over a hand figure between 0.8 and 1.25. For a step input the hand figure is ln2 · R · C. R is the mean of V/I of the conducting device at V = VDD and V = VDD/2, read from copies of the cell whose input is at a rail and whose output is held by a source. C is four times the device's input capacitance plus the charge that the device takes from its own rail on that output edge, beyond the charge that enters its loads, divided by VDD. Half the full swing time of the measured input edge, which is the 20% to 80% time divided by 0.6, is then added in root sum of squares. For both delays of the three inverters of section 4 at both corners, the ratio lies between 1.00 and 1.10. A delay that is off by a factor of 2 therefore gives a ratio above 2.0 or below 0.55 and fails. A delay measured from the wrong edge of A spans about half a period and fails too. These rows cannot catch the two delays exchanged, because the cell is balanced and they differ by less than the spread of the hand figure. The ratios of cmos_inv are listed in the table below.

.. list-table::
   :header-rows: 1

   * - corner
     - A rise over Y rise
     - A rise to Y fall over hand figure
     - A fall to Y rise over hand figure
   * - typ_1p20V_25C
     - 0.972
     - 1.077
     - 1.001
   * - slow_1p08V_125C
     - 0.972
     - 1.100
     - 1.034

3. tap_fill
===========

tap_fill is a 1.44 µm wide slice (3 sites, 10.89 µm²) with a substrate tie under VSS and an NWell tie in its own NWell under VDD. It has no logic. Its ports are VDD and VSS on the Metal1 rails. Its stated bench, tap_fill_supply, prints the supply current of the extracted cell alone at each corner, and the row tap_fill_idd bounds it at 1 nA. That bench stands in for the logic and arcs checks, which a cell without logic cannot have. The extracted netlist holds only wiring capacitance, so the row shows that the rails are apart and no more.

4. Comparison with the kit's inverters
======================================

The kit's sg13g2_inv_1 and sg13g2_inv_2 run in the bench of section 2.3 beside cmos_inv, each in a chain of its own kind, with the same measurements. signoff extracts them from the kit's layout for each run, as it does for any kit cell that a deck instantiates, so nothing of the kit is copied into the project. The fixture configuration ``signoff/kit_inv.toml`` writes the same netlists to ``build/extracted`` for reading, through ``make extract``.

The figures are defined as follows.

* Input capacitance is the charge that flows into A over the rising edge of A, divided by VDD. The device's output switches at the same time, so the Miller charge through the gate to drain capacitance is included. The falling edge gives the same value within 0.001 fF.
* Leakage is the current drawn from the device's own supply with A held low and with A held high. It is averaged over the last 0.4 ns of each half period, more than 1.2 ns after A switched. With A low, Y is high, and the figure includes the gate current that the four loads draw through the device.
* Energy per cycle is the energy drawn from the device's own supply over one full cycle of A, from 0.3 ns before the source rises to 0.3 ns before it rises again, less each leakage current times half a period and VDD. It includes charging the four loads and the device's own output, and the current that flows through both devices during the edges.

The table below lists the figures printed by ``signoff sim signoff/jetring.toml cmos_inv_fo4 --corner CORNER`` on the extracted netlists at each corner. The area is the SIZE of each cell's LEF, from the kit's ``sg13g2_stdcell.lef`` and from ``lef/cmos_inv.lef``.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - area (µm²)
     - input capacitance (fF)
     - A rise to Y fall (ps)
     - A fall to Y rise (ps)
     - rise (ps)
     - fall (ps)
     - leakage, A low (pA)
     - leakage, A high (pA)
     - energy per cycle (fJ)
   * - cmos_inv
     - typ_1p20V_25C
     - 18.14
     - 5.00
     - 62.0
     - 56.7
     - 51.2
     - 52.8
     - 174
     - 76.9
     - 34.5
   * - sg13g2_inv_1
     - typ_1p20V_25C
     - 5.44
     - 3.10
     - 60.5
     - 59.4
     - 56.8
     - 49.2
     - 113
     - 45.0
     - 21.3
   * - sg13g2_inv_2
     - typ_1p20V_25C
     - 7.26
     - 5.98
     - 57.0
     - 55.9
     - 53.6
     - 46.4
     - 226
     - 90.1
     - 40.2
   * - cmos_inv
     - slow_1p08V_125C
     - 18.14
     - 4.80
     - 98.2
     - 90.5
     - 76.8
     - 82.2
     - 210
     - 820
     - 27.2
   * - sg13g2_inv_1
     - slow_1p08V_125C
     - 5.44
     - 2.98
     - 96.1
     - 94.1
     - 84.1
     - 76.7
     - 138
     - 436
     - 16.7
   * - sg13g2_inv_2
     - slow_1p08V_125C
     - 7.26
     - 5.74
     - 90.0
     - 88.1
     - 78.8
     - 71.9
     - 276
     - 872
     - 31.5
