=================
jetring datasheet
=================

1. Library
==========

The jetring library holds row cells for IHP SG13G2 at a supply of 1.2 V: cmos_inv, bicmos_inv, ring_en, bicmos_en, tap_fill and cap_load. Each cell is a slice 7.56 µm high on the site ``jetring_slice``, drawn to the jetring slice template, section 2. The tiler abuts them into the ring arrays of section 7, and OpenROAD places and routes two of those rings in the block ringdiv of section 11. The corners are those of the kit's Liberty names, typ_1p20V_25C and slow_1p08V_125C. Section 10 describes the Liberty files of both corners and the specify delays of the Verilog models.

Every extracted figure of this datasheet comes from a netlist that ``signoff extract`` writes from the layout with resistance and capacitance, as ``parasitics = "rc"`` sets in ``signoff/jetring.toml``, ``signoff/stress.toml``, ``signoff/kit_ring.toml`` and ``signoff/kit_inv.toml``. The kit's cells of sections 7.4 and 8 are extracted in the same way. Magic extracts no resistance in the wires to an npn13G2, as the pex check of ``signoff run signoff/jetring.toml`` notes, so those wires carry their capacitance only.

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

On the netlist that ``signoff extract`` writes from the layout, the bench gives the edges and delays of cmos_inv that section 8 lists beside the kit's inverters. Their fall over rise is 1.035 at typ_1p20V_25C and 1.074 at slow_1p08V_125C in the spec check of ``signoff run signoff/jetring.toml``, read from each corner's ``run.log``. The extracted devices carry the kit's post-layout overlap capacitance, which is smaller than the schematic estimate, so the extracted edges are faster than the schematic ones.

The row cmos_inv_balance of ``signoff/jetring.toml`` holds the typical ratio between 0.95 and 1.05.

2.4 Checks of the bench
-----------------------

Three more rows of ``signoff/jetring.toml`` check the bench itself at both corners.

The row cmos_inv_fo4_edge holds the 20% to 80% rise of A over that of Y between 0.9 and 1.1. The two edges are equal when the driver is loaded as the device is. The fault fo4_driver_alone of ``signoff/jetring.toml`` removes the three siblings of the device, so that the driver carries the device alone, and this row must fail on it.

The rows cmos_inv_tphl_hand and cmos_inv_tplh_hand hold each delay over a hand figure between 0.8 and 1.25. For a step input the hand figure is ln2 · R · C. R is the mean of V/I of the conducting device at V = VDD and V = VDD/2, read from copies of the cell whose input is at a rail and whose output is held by a source. C is four times the device's input capacitance plus the charge that the device takes from its own rail on that output edge, beyond the charge that enters its loads, divided by VDD. Half the full swing time of the measured input edge, which is the 20% to 80% time divided by 0.6, is then added in root sum of squares. For both delays of the three inverters of section 8 at typ_1p20V_25C and slow_1p08V_125C, the ratio lies between 0.999 and 1.102. The kit's inverters also run at fast_1p32V_m40C, where cmos_inv does not, and lie between 0.966 and 1.003 there. A delay that is off by a factor of 2 therefore gives a ratio of 1.99 or more, or of 0.56 or less, and fails. A delay measured from the wrong edge of A spans about half a period and fails too. These rows cannot catch the two delays exchanged, because the cell is balanced and they differ by less than the spread of the hand figure. The ratios of cmos_inv in the spec check of ``signoff run signoff/jetring.toml`` are listed in the table below.

.. list-table::
   :header-rows: 1

   * - corner
     - A rise over Y rise
     - A rise to Y fall over hand figure
     - A fall to Y rise over hand figure
   * - typ_1p20V_25C
     - 0.972
     - 1.081
     - 1.000
   * - slow_1p08V_125C
     - 0.972
     - 1.102
     - 1.034

3. bicmos_inv
=============

3.1 Function and ports
----------------------

bicmos_inv is the minimum-area inverter of the BiMOS driver report, sections 4.5 and 5.3, re-sized for the npn13G2 and sg13_lv devices at 1.2 V, with Y = !A. Its ports are those of cmos_inv in section 2.1, in the same places.

3.2 Circuit
-----------

A PMOS XMPB drives the base of the npn13G2 XQ1, whose collector is on VDD and whose emitter drives Y. The NMOS XMNP pulls Y down, and the NMOS XMND discharges the base into Y rather than VSS, so that the base follows the emitter down and the emitter-base junction is not reversed while the load still holds Y high (jetring design review, section 2, finding R1). At 1.2 V the follower alone lifts Y only to VDD less VBE, so the PMOS XMPF from VDD to Y finishes the swing to the rail. The devices are listed in the table below, with L = 0.13 µm for every MOS device.

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - from, to
     - fingers × width (µm)
   * - XQ1
     - npn13G2, Nx = 1
     - collector VDD, base ``base``, emitter Y
     - one 0.07 × 0.90 µm emitter
   * - XMPB
     - sg13_lv_pmos
     - VDD to ``base``
     - 2 × 2.2
   * - XMPF
     - sg13_lv_pmos
     - VDD to Y
     - 4 × 2.2
   * - XMND
     - sg13_lv_nmos
     - ``base`` to Y
     - 1 × 2.4
   * - XMNP
     - sg13_lv_nmos
     - Y to VSS
     - 5 × 2.4

The sizes come from a schematic sweep run while the cell was designed, whose scripts are not kept in the repository. It covered about 340 sizings at 1.32 V on the kit's models within the limits of the layout, one finger width a row, at most 2.4 µm for NMOS and 2.2 µm for PMOS, and six gate columns. Each ran as a 7-stage ring at the typical corner, unloaded and with 100 fF on every stage, and at the slow and fast processes at −40 °C. The finalists ran at all three processes at −40 °C and 125 °C with both loads. In a ring every stage is driven by the one before it with its real load. The chosen sizing gives the shortest period at 100 fF among those whose npn13G2 carries a real share of the current. A sizing with one more finisher finger and one fewer base-drive finger was 7% faster, but its npn13G2 peaked at 0.03 mA and did no work. The finger count of XMPB sets the collector current, which must stay at or below 3.5 mA per emitter at the fast corner, while the finger widths barely move it. With XQ1 removed from the chosen circuit, the rings of section 3.4 took 1000 ps at 100 fF and 403 ps unloaded, so the npn13G2 pays only where the load is heavy. Forward VBC stayed at or below 0.16 V in every run of the chosen sizing, so the npn13G2 does not saturate and the time-step hazard of a saturated npn13G2 does not apply. Near 1.32 V and 125 °C the follower's VDD less VBE lies close to the switching threshold, and the chosen sizing's gain at its mid-point falls to 1.3 at the fast process, against about 15 at the typical corner. It still started at every corner, while sizings with more base drive or a weaker finisher did not. The plain circuit of the report, without XMPF and with XMND to VSS, does not oscillate at 1.2 V, as section 3.5 shows.

3.3 Layout
----------

The slice is 12.48 µm wide (26 sites) and 7.56 µm high, 94.35 µm². Its CMOS part at the left holds one NMOS row and one PMOS row of 2.4 µm and 2.2 µm fingers on a common column pitch of 0.51 µm, with the template's ties and NWell band. The npn13G2 sits at the right, drawn as in the jetring slice template, section 4, with TRANS centred in height. The PMOS row is shifted so that its first base column lies over the NMOS base column, and the base joins the device's base strip on Metal1. Y leaves the CMOS part on Metal2 along the ring track to the emitter, and reaches the output pin on Metal1 below the emitter's Metal2, so that the pin's Metal2 stays in its slot. The collector strip joins the VDD rail on Metal1 across the device's substrate tie, and the lower side of that tie carries Cont and Metal1 to VSS. The generator ``jetring/slices/bicmos_inv.py`` sets the slice width from the finger counts, so a change of size redraws the slice and the LVS check of the sign-off holds it to ``cells/bicmos_inv.spice``.

The table below sets the size of bicmos_inv beside those of cmos_inv and of the kit's sg13g2_inv_1, from the SIZE of each LEF.

.. list-table::
   :header-rows: 1

   * - cell
     - size (µm)
     - area (µm²)
     - input capacitance (fF)
   * - bicmos_inv
     - 12.48 × 7.56
     - 94.35
     - 49.96
   * - cmos_inv
     - 2.40 × 7.56
     - 18.14
     - 6.26
   * - sg13g2_inv_1
     - 1.44 × 3.78
     - 5.44
     - see section 8

The input capacitances of this table are schematic figures of section 3.4, the charge into A over VDD with the Miller charge included. Section 8 gives the extracted figures of cmos_inv and the kit's inverters.

3.4 Schematic ring period
-------------------------

The deck ``benches/ring_schematic.sp``, run by ``make ring-schematic`` at the typical corner (tt, 1.2 V, 25 °C) on the schematics ``cells/bicmos_inv.spice`` and ``cells/cmos_inv.spice``, runs 7-stage rings of each cell, unloaded and with 100 fF on every stage. Each ring holds its first node at VDD until 1 ns, as ring_en will while EN is low. The period is the mean interval between rising crossings of VDD/2 over ten periods after the first five. As a second figure, the deck measures tpHL and tpLH of one stage in an open chain of the same cells with the same loads, each stage driven by one of its own kind, and prints 14 times their mean. The results are listed in the table below.

.. list-table::
   :header-rows: 1

   * - ring
     - period (ps)
     - 14 × stage delay (ps)
     - period over stage figure
   * - bicmos_inv, unloaded
     - 410.8
     - 408.9
     - 1.005
   * - bicmos_inv, 100 fF
     - 946.0
     - 945.0
     - 1.001
   * - cmos_inv, unloaded
     - 375.4
     - 374.3
     - 1.003
   * - cmos_inv, 100 fF
     - 4274.1
     - 4271.6
     - 1.001

The bicmos_inv ring's period is 1.094 times that of the cmos_inv ring unloaded and 0.221 times at 100 fF. These are rings of equal stage count, not of equal input capacitance or area, since bicmos_inv has eight times the input capacitance of cmos_inv and five times its area. The period agrees with the stage figure within 0.5%, so a period taken from the wrong edge or off by a factor of 2 would show. Section 7 compares the tiled rings on extracted netlists.

3.5 The plain inverter, a negative case
---------------------------------------

The report's inverter without the full-swing path, with XMND discharging the base to VSS and the sizes of section 3.2 otherwise, does not oscillate at 1.2 V. The follower cannot lift Y above VDD less VBE, and the ring settles where the plain inverter's transfer curve crosses the diagonal. The test ``tests/test_plain_inverter_ring.py`` runs the deck ``tests/cases/plain_inverter/ring7.sp``, two 7-stage rings of that circuit at the typical corner, one unloaded and one with 100 fF on every stage, each started as in section 3.4. It requires every node of both rings to lie between 0.40 V and 0.60 V and to move by less than 5 mV peak to peak over the last 5 ns of a 20 ns run. In the run every node settled at 0.439 V. The same deck with XMPF added and XMND to Y oscillates from rail to rail, which the test requires too.

3.6 Stress
----------

The configuration ``signoff/stress.toml`` judges the npn13G2 of bicmos_inv against the specification's device limits, the locked rows of ``signoff/stress.limits.toml``, at the typical, slow and fast corners, each at 1.32 V and at −40 °C and 125 °C. Its bench ``benches/bicmos_inv_stress.sp`` drives the cell under test from a bicmos_inv that is itself driven by a bicmos_inv, never from an ideal ramp, in two cases. In the light case the cell under test drives one unloaded bicmos_inv, and in the heavy case it and its driver each carry 100 fF besides the next stage. Five full cycles run at a maximum step of 1 ps. The post script ``jetring/measure/stress.py`` reads the waveforms of the cell under test and prints, for each case, the highest VCE, the highest reverse VEB and the highest collector current per emitter, and then the worst of both cases.

Each run sets its own supply and temperature on the models of one corner of ``signoff/stress.toml``. The tt rows use the models of typ_1p20V_25C, the ss rows those of slow_1p08V_125C with the kit's worst-case models of resistors, capacitors and the npn13G2 (wcs), and the ff rows those of fast_1p32V_m40C with the best-case ones (bcs). The table below lists the worst figures of the spec check of ``signoff run signoff/stress.toml``, read from each run's ``post.log``.

.. list-table::
   :header-rows: 1

   * - process
     - VDD (V)
     - temperature (°C)
     - VCE (V)
     - reverse VEB (V)
     - collector current (mA per emitter)
   * - tt
     - 1.32
     - −40
     - 1.3997
     - 0.045
     - 1.48
   * - tt
     - 1.32
     - 125
     - 1.378
     - 0.038
     - 2.19
   * - ss
     - 1.32
     - −40
     - 1.413
     - 0.046
     - 1.14
   * - ss
     - 1.32
     - 125
     - 1.385
     - 0.039
     - 1.76
   * - ff
     - 1.32
     - −40
     - 1.390
     - 0.046
     - 2.02
   * - ff
     - 1.32
     - 125
     - 1.376
     - 0.039
     - 2.82

The limits are VCE below 1.4 V, reverse VEB at most 0.9 V and 3.5 mA per emitter.

VCE exceeds 1.4 V only at the slow process and −40 °C, with 1.413 V in the light case. The typical process at −40 °C lies just below, at 1.3997 V. The falling edge of A couples through the gate-drain capacitance of the cell's MOS devices into Y, which dips 93 mV below VSS there while the collector sits on VDD. The 50 mV budget for that undershoot holds only with 100 fF on Y. In the schematic sweep of section 3.2 the unloaded ring at the slow process and −40 °C dipped by 71 mV to 133 mV. The sizings that stayed within 80 mV all had three or four base-drive fingers and one finisher finger. Their periods at 100 fF were two to three times that of the chosen sizing, most of them drew more than 3.5 mA per emitter at the fast corner, and the one run at every corner did not start at 125 °C. The row bicmos_inv_vce therefore stands on ``signoff/pending`` with the measured values. Reverse VEB stays below 0.05 V, because XMND ties the base to Y. The collector current peaks in the heavy case.

The row bicmos_inv_ic_hand of ``signoff/stress.toml`` checks the collector current against the load. In the heavy case the post script takes the load capacitance from the charge into the 100 fF and the next stage over each rising edge of Y, divided by the swing, about 145 fF, and prints the peak collector current over that capacitance times the slope of Y at the same instant. XMPF supplies the rest of the load current, so the ratio lies well below one. At each corner's own supply and temperature the spec check of ``signoff run signoff/stress.toml`` gave 0.407 at typ_1p20V_25C, 0.409 at slow_1p08V_125C and 0.482 at fast_1p32V_m40C, and the row bounds it between 0.35 and 0.70. A collector current off by a factor of 2, or taken on the falling edge, where the ratio turns negative, leaves that band at every corner.

4. ring_en
==========

4.1 Function and ports
----------------------

ring_en is the first stage of the CMOS ring oscillators, with Y = !(A & EN). A ring of N stages is an enable stage followed by N − 1 inverters (jetring design, section 6.2). While EN is low, Y is held at VDD and the ring stops with every node at a defined level. While EN is high, ring_en inverts A and the ring runs, so a rising EN starts it. Its ports are listed in the table below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer
     - place
   * - A
     - input
     - Metal2
     - ring track, second input slot from the left
   * - EN
     - input
     - Metal2
     - ring track, first input slot from the left
   * - Y
     - output
     - Metal2
     - ring track, first output slot from the right
   * - VDD
     - supply
     - Metal1
     - top rail
   * - VSS
     - ground
     - Metal1
     - bottom rail

4.2 Circuit and sizes
---------------------

ring_en is a skewed NAND2. Its A devices are sized to cmos_inv, and the EN devices for a signal that does not move while the ring runs. The devices of ``cells/ring_en.spice`` are listed in the table below, with L = 0.13 µm.

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - gate
     - from, to
     - width (µm)
     - fingers
   * - XMNA
     - sg13_lv_nmos
     - A
     - Y to ``stack``
     - 1.30
     - 1
   * - XMNE
     - sg13_lv_nmos
     - EN
     - ``stack`` to VSS
     - 4.00
     - 2
   * - XMPA
     - sg13_lv_pmos
     - A
     - VDD to Y
     - 2.15
     - 1
   * - XMPE
     - sg13_lv_pmos
     - EN
     - VDD to Y
     - 0.30
     - 1

A ring measures its inverter only where the enable stage matches it (jetring design, section 6.2). An ordinary NAND2 cannot have both the drive and the input load of cmos_inv, so ring_en is skewed. The A PMOS is that of cmos_inv. XMNE in series is four times as wide as cmos_inv's NMOS, and XMPE, which holds Y at VDD while EN is low, has the least width that takes a contact, so that it adds little capacitance to Y. With the A NMOS of cmos_inv, 1.0 µm, a ``signoff sim`` run of the ring27_cmos bench on the first layout of this circuit put the extracted enable stage at 1.125 of the settled stage at typ_1p20V_25C, beyond the 1.1 of the match rows, with its falling edge through the series stack the slow one. The A NMOS is therefore 30% wider than cmos_inv's, which brings the extracted figure to 1.082 (section 7.3) and raises the input capacitance of A by 0.3 µm of NMOS gate. The study of section 9.6 compares this sizing with a narrower XMNE and with the earlier ring_en. The skew costs no area, since the slice keeps its 6 sites.

A, the ring signal, drives the NMOS next to Y, and EN the one next to VSS. While the ring runs, EN is high and holds the node ``stack`` at VSS, so an edge of A that arrives late switches Y without first moving that node.

4.3 Layout
----------

The slice is 2.88 µm wide (6 sites) and 7.56 µm high, 21.77 µm² from the SIZE of ``lef/ring_en.lef``. Six sites are the least that hold two inputs and one output on the ring track (jetring slice template, section 2). The NMOS row is one Activ that steps down in height, with the columns ``stack``, EN, VSS, EN, ``stack``, A and Y from the left. It is 2.00 µm tall under the two EN fingers and 1.30 µm under A. The two ``stack`` columns are joined on Metal2 below the ring track. The PMOS row is one stepped Activ with the columns Y, EN, VDD, A and Y, 0.30 µm tall under EN and 2.15 µm under A, and its two Y columns are joined on Metal2 above the ring track. Each step of the Activ keeps Gat.d from the end cap of the narrower gate. Three straight gate columns run up the slice, the first EN finger in the NMOS row only, then EN and A through both rows.

A takes the inner input slot, and EN the outer one, which leaves EN open to a router on Metal3 (section 7.1). The contact of EN sits between the rows above the NMOS VSS column. The Via1 of EN lies on the vertical Metal3 track that crosses its slot, at x = 0.48 µm, so that a router lands on it from above. The contact of A sits just right of the second EN gate between the rows. One Metal1 column at the right end takes Y from both rows to the Via1 of the output pin. The pins hold their slots and Via1 landing pads only, as in every slice.

4.4 Schematic figures
---------------------

The deck ``benches/ring_en_input.sp`` runs on the schematics ``cells/ring_en.spice`` and ``cells/cmos_inv.spice`` at the typical corner (tt, 1.2 V, 25 °C). Each input of ring_en is driven by a cmos_inv after a shaping cmos_inv, with the other input held at VDD, and Y drives one cmos_inv, as the next stage of a CMOS ring. The input capacitance is the mean of the charge into the input over its rising and its falling edge of the second cycle, divided by VDD, with the Miller charge included. The deck runs from the project's root with the following command.

::

    mkdir -p build/ring_en_input && cd build/ring_en_input && \
      cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && \
      PDK=ihp-sg13g2 ngspice -b ../../benches/ring_en_input.sp

The input capacitances are listed in the table below. A carries 6.94 fF, 11% more than the 6.26 fF of cmos_inv in section 3.3, through its wider NMOS. EN carries more, through its 4.00 µm NMOS.

.. list-table::
   :header-rows: 1

   * - input
     - input capacitance (fF)
   * - A
     - 6.94
   * - EN
     - 7.76

The same deck drives ring_en from A and cmos_inv side by side, each through a shaping cmos_inv and a driving cmos_inv and each carrying 100 fF beside its next stage. Delays run from 50% of the input to 50% of the output on the second cycle. They are listed in the table below. The rising output is 1.3% slower than that of cmos_inv and the falling output 6% faster at 100 fF, where the wider A NMOS outweighs the series XMNE. In the rings the mean of both edges matters, and section 7.3 gives it against the settled stage.

.. list-table::
   :header-rows: 1

   * - cell
     - A rise to Y fall (ps)
     - A fall to Y rise (ps)
   * - ring_en
     - 178.1
     - 175.5
   * - cmos_inv
     - 189.5
     - 173.3

The Liberty of ring_en, and with it the logic and arcs checks, follows with the characteriser.

5. tap_fill
===========

tap_fill is a 1.44 µm wide slice (3 sites, 10.89 µm²) with a substrate tie under VSS and an NWell tie in its own NWell under VDD. It has no logic. Its ports are VDD and VSS on the Metal1 rails. Its stated bench, tap_fill_supply, prints the supply current of the extracted cell alone at each corner, and the row tap_fill_idd bounds it at 1 nA. That bench stands in for the logic and arcs checks, which a cell without logic cannot have. The extracted netlist holds only wiring capacitance, so the row shows that the rails are apart and no more.

6. cap_load
===========

6.1 Function and ports
----------------------

cap_load is the load of RING7 in the BiMOS driver report, section 5.3, scaled to 100 fF, about ten times the capacitance of an unloaded stage node. It holds one cap_cmim from A to VSS and has no logic. A loaded ring places one cap_load on every stage node. Its ports are listed in the table below.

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
   * - VDD
     - supply
     - Metal1
     - top rail
   * - VSS
     - ground
     - Metal1
     - bottom rail

In a ring the tiler's Metal2 link goes on from A along the ring track to the next stage. The slice therefore has no Metal2 on the ring track beyond its A pin, and no Metal3 in the link band of the template.

6.2 Design
----------

The slice is 14.40 µm wide (30 sites), 108.86 µm² by the SIZE of ``lef/cap_load.lef``. The capacitor is drawn from the rule table with no PCell. Its MIM is 10.80 µm wide and 6.09 µm long, w and l of the schematic. The Metal5 bottom plate encloses the MIM by 0.60 µm (MIM.c) and lies the wide-line inset of 0.135 µm inside the top and bottom edges, which sets the MIM length. The TopMetal1 top plate covers the MIM from 0.82 µm above the bottom edge to 0.82 µm below the top edge, the TopMetal1 inset, and reaches its right edge. 72 Vmim cuts of 0.42 µm at a space of 0.42 µm join the top plate to the MIM, at least 0.36 µm inside the MIM (MIM.d) and 0.42 µm inside TopMetal1 (TV1.d).

The top plate is on A and the bottom plate on VSS. The bottom plate lies over the ring track and the Metal3 links and shields them, and its own capacitance to the substrate does not load A.

A reaches the top plate off the ring track. Metal1 runs from the Via1 landing pad of the A pin to a stack of Via1 to Via4 just above the Metal2 band and the link band. The stack ends on a Metal5 island beside the bottom plate, and a TopVia1 on the island lies under the left end of the top plate, outside the MIM. At each end of the bottom plate a stack of Via1 to Via4 in its margin joins it to the substrate tie strap and the VSS rail. The slice carries the template's substrate tie, NWell band and NWell tie, as tap_fill does.

The hand figure of the MIM is 100.01 fF, 1.5 fF/µm² times its area of 65.77 µm² plus 40 aF/µm times its perimeter of 33.78 µm. These are the typical values of the SG13G2 Process Specification, section 2.12. The width of 10.80 µm is the least on the 5 nm grid for which the hand figure reaches 100 fF. The kit's model card computes cap_cmim from the same two figures.

6.3 Capacitance
---------------

The stated bench ``benches/cap_load_charge.sp`` drives A of one extracted cap_load from 0 V to VDD in 0.1 ns and holds it there until 1 ns. It divides the charge drawn from the source by the swing of A and prints that capacitance as c_ff, and c_over_hand, the capacitance over the hand figure of section 6.2. That bench stands in for the logic and arcs checks, which a cell without logic cannot have. The figures of the spec check of ``signoff run signoff/jetring.toml``, read from each corner's ``run.log``, are listed in the table below.

.. list-table::
   :header-rows: 1

   * - corner
     - capacitance (fF)
     - over the hand figure
   * - typ_1p20V_25C
     - 102.87
     - 1.029
   * - slow_1p08V_125C
     - 112.78
     - 1.128

The extracted netlist adds 3.10 fF of wiring capacitance to A, 2.86 fF of it to VSS and 0.23 fF to VDD, and 48.1 Ω of wiring resistance in series with A. At slow_1p08V_125C the kit's model takes an area capacitance 10% above the typical one, the maximum of 1.65 fF/µm² in the Process Specification. The temperature coefficient of 3.6 ppm/K changes the value by less than 0.04% at 125 °C.

The row cap_load_capacitance of ``signoff/jetring.toml`` holds the capacitance between 90 fF and 115 fF. The Process Specification allows the area capacitance 10% either side of the typical value, which gives 90 fF to 110 fF for the drawn MIM, and up to 5 fF of the slice's own wiring is allowed above that. The row cap_load_hand holds the ratio between 0.9 and 1.2. A capacitance off by a factor of 2, or one printed in pF, leaves that band, and so does a hand figure that takes the perimeter figure as 40 fF/µm. The row cannot catch the width and length exchanged, because the hand figure is symmetric in both.

7. Ring oscillators
===================

7.1 Design
----------

A ring of N stages is an enable stage followed by N − 1 inverters of one kind, so that EN low holds the ring at rest and EN rising starts it. The enable stage is bicmos_en (section 9) in the BiCMOS rings and ring_en (section 4) in the CMOS rings, each skewed to match the ring's inverter. One cmos_inv restores full swing and takes the ring's output OUT. The loaded rings place one cap_load on every stage node. The descriptions of the four rings are in ``jetring/arrays/rings.py``, and the tiler ``jetring/arrays/tiler.py`` abuts their slices in one row.

The rings are tiled folded. Along the row the stages run in the order 0, N − 1, 1, N − 2, 2 and so on, and the stage (N − 1)/2 ends the row at the turn of the fold. The stages of the first half face right, and those of the second half are mirrored, so that each stage's output pin faces the next stage across one stage of the other half. A stage's cap_load sits on its output side, mirrored with it. Pins that face each other across a slice edge, and a cap_load's A pin and the pin beyond its free ring track, are joined by Metal2 on the ring track. Every other link runs on Metal3 over the slices between its pins, with a Via2 on each pin, placed at the end of the pin away from its Via1. A link that heads right runs on a Metal3 track 0.455 µm above the ring track and one that heads left on a track 0.455 µm below it, so the two links that cross each slice edge never meet, and a Via2 of either track keeps M3.b from a wire of the other. The template keeps every slice's Metal3 out of the band of both tracks, 0.765 µm either side of the ring track. The output buffer sits at the right end and taps the output of the middle stage, so that stage N − 1, which drives the enable stage, carries the same wiring as every other stage.

The tiler refuses a link whose pins do not exist, a pin with two Via2, and two Metal3 links closer than M3.b. The test ``tests/test_tiler.py`` requires every link to pass over at most two slices that hold none of its node's pins, over no more than twice the width of the widest slice. Each ring has a hand-written schematic in ``cells/``, with its instances in row order, and the same test requires it to join exactly the pins that the tiler joins, its buffer to tap the middle stage, and the ring bench to leave that stage out of the settled stage delay.

The rings are listed in the table below. The size is that of each block LEF in ``lef/``, and the area per stage is the ring's area divided by its stage count, with the enable stage, the loads and the buffer included. The Metal3 links of ring27_bicmos are 12.7 µm to 17.9 µm long and those of ring27_cmos 2.6 µm to 4.0 µm. In the loaded rings a link passes over a cap_load and a stage of the other half, and the longest, from a cap_load's pin over its own load, reaches 45.4 µm in ring7_bicmos.

.. list-table::
   :header-rows: 1

   * - ring
     - slices
     - size (µm)
     - area per stage (µm²)
   * - ring7_bicmos
     - bicmos_en, 6 bicmos_inv, 7 cap_load, cmos_inv
     - 200.64 × 7.56
     - 216.7
   * - ring7_cmos
     - ring_en, 6 cmos_inv, 7 cap_load, cmos_inv
     - 120.48 × 7.56
     - 130.1
   * - ring27_bicmos
     - bicmos_en, 26 bicmos_inv, cmos_inv
     - 349.44 × 7.56
     - 97.8
   * - ring27_cmos
     - ring_en, 26 cmos_inv, cmos_inv
     - 67.68 × 7.56
     - 19.0

Each ring has the ports EN (input, Metal2, the EN pin of the enable stage), OUT (output, Metal2, the Y pin of the buffer), and VDD and VSS on the Metal1 rails. Its LEF has class BLOCK, with all other metal as obstruction. In both enable stages EN takes the outer input slot, where no Metal3 link reaches, so it stays open to a router on Metal3.

7.2 Period bench
----------------

The benches ``benches/ring7_bicmos.sp``, ``ring7_cmos.sp``, ``ring27_bicmos.sp`` and ``ring27_cmos.sp`` run each ring on the netlist that ``signoff extract`` writes from its layout, at both corners. Each ring has a supply of its own, and OUT drives one cmos_inv. The two BiCMOS benches also run the CMOS ring of the same length, from a supply of its own, as the reference of section 7.3. The supplies ramp from zero to VDD in 0.5 ns and EN rises at 3 ns, after the stopped ring has settled. The ramp is needed because at full supply the operating point of ring27_bicmos does not converge. The thermal node of the npn13G2 model turns NaN on the first iteration, and neither gmin nor source stepping recovered at either corner.

Each run lasts 40 expected periods of its corner after EN rises, which hold the start-up, the 36 rising crossings that the post script reads and three to spare. The slow corner, the only one below 1.14 V, has an expected period of its own, and the typical one serves the faster corners. The expected periods that the decks set are listed in the table below, with those of the kit's ring of section 7.4. The greatest time step is 5 ps in every ring bench (section 7.5).

.. list-table::
   :header-rows: 1

   * - deck
     - expected period below 1.14 V (ns)
     - expected period at 1.14 V and above (ns)
   * - ``benches/ring7_bicmos.sp``, ``benches/ring7_cmos.sp``
     - 8.1
     - 4.6
   * - ``benches/ring27_bicmos.sp``
     - 3.1
     - 1.95
   * - ``benches/ring27_cmos.sp``
     - 2.28
     - 1.42
   * - ``benches/ring27_kit.sp``
     - 2.45
     - 1.52

The stages of a ring of N stages are numbered 0 to N − 1 in ring order. Stage 0 is the enable stage, whose input is the node nN and whose output is n1. Stage k has the input nk and the output n(k + 1), so stage N − 1 drives the A input of the enable stage. The output buffer taps the output of the middle stage (N − 1)/2, n4 in the rings of 7 stages and n14 in those of 27. Every deck writes the waveforms of the stage nodes n1 to nN to ``nodes.dat``.

The post script ``jetring/measure/ring.py``, run on the project's Python in ``build/venv``, reads the waveform of the stage node n4 and of OUT. It skips the first five rising crossings and keeps exactly the next 30 periods, and a run with fewer fails. Crossings are taken at mid-swing of the kept window, with a band of 10% of the swing on either side before an edge counts. Over the same 30 periods it then takes the delay of every stage from ``nodes.dat``. Each node's edges are taken at its own mid-swing over the kept window, with the same band. Each edge of a stage's input in the window is paired with the next edge of its output, which must move the other way, and the pairs give the stage's rising and falling delays. The figures it prints are defined as follows.

* period_ps is the mean interval of the kept rising crossings of n4.
* swing_v is the highest less the lowest voltage of n4 over the kept window, over- and undershoot included.
* supply_current_ua is the mean current of the ring's own supply over the kept window, which holds a whole number of periods, the output buffer included.
* fft_error_pct compares the FFT peak of the same window with the zero-crossing frequency. The window is resampled at 64 points a period or more, its mean is removed, and it is weighted by a Hann window and padded with zeros to eight times its length or more. A parabola through the logarithms of the three highest bins places the peak. The figure is the worse of n4 and OUT.
* stageK_rise_ps and stageK_fall_ps are the mean delays of stage K to a rising and to a falling output.
* enable_delay_ps is the mean of the rising and falling delays of stage 0, and driver_delay_ps that of stage N − 1.
* settled_delay_ps is the mean of the same figure over stages 3 to N − 2, leaving out any stage whose output node the buffer taps. enable_over_settled and driver_over_settled are enable_delay_ps and driver_delay_ps over it.
* stage_sum_over_period is the sum of all rising and falling delays over the period. In one period an edge goes twice round the ring and passes every stage once rising and once falling, so the figure is 1 when the edges are paired rightly, and the script fails a run where it lies more than 1% from 1.
* period_ratio_to_cmos, printed by the BiCMOS benches, is the ring's period over that of the CMOS ring of the same length in the same deck.
* chain_period_ps, period_over_chain and settled_over_chain are printed by the benches with an open chain (section 7.5).

The settled window leaves out the enable stage and the two stages after it, stage N − 1, which drives the enable stage, and the middle stage, whose output the buffer taps. The post script names the tapped stage with ``--tapped``, and ``tests/test_tiler.py`` holds it to the ring's schematic. A mean that took in stage N − 1 would hide a slow driver. In a ring of 7 stages whose stage 6 is 1.138 times as slow as the others, such a mean would give driver_over_settled as 1.100, and a case of ``tests/test_ring_measure.py`` requires the script to give 1.138. In a ring of 7 stages the settled window holds stages 4 and 5, and in a ring of 27 stages 3 to 25 less 13.

7.3 Results
-----------

The table below lists the figures of the spec check of ``signoff run signoff/jetring.toml`` at each corner, read from each run's ``post.log``. The last column is the period over that of the CMOS ring of the same length and pitch that runs in the same deck, ring7_cmos for ring7_bicmos and ring27_cmos for ring27_bicmos. It compares rings of equal stage count and pitch, not of equal input capacitance or equal area.

.. list-table::
   :header-rows: 1

   * - ring
     - corner
     - period (ps)
     - settled stage delay (ps)
     - enable stage delay (ps)
     - driver delay (ps)
     - swing (V)
     - supply current (µA)
     - period over the CMOS ring's
   * - ring7_bicmos
     - typ_1p20V_25C
     - 1116.1
     - 78.78
     - 84.77
     - 77.76
     - 1.241
     - 1420.3
     - 0.246
   * - ring7_cmos
     - typ_1p20V_25C
     - 4545.1
     - 326.1
     - 322.8
     - 324.0
     - 1.207
     - 219.5
     - reference
   * - ring27_bicmos
     - typ_1p20V_25C
     - 1852.7
     - 33.82
     - 38.52
     - 35.22
     - 1.290
     - 1385.7
     - 1.248
   * - ring27_cmos
     - typ_1p20V_25C
     - 1484.4
     - 27.16
     - 29.38
     - 27.05
     - 1.330
     - 227.6
     - reference
   * - ring7_bicmos
     - slow_1p08V_125C
     - 1801.8
     - 127.2
     - 135.8
     - 126.1
     - 1.116
     - 829.7
     - 0.224
   * - ring7_cmos
     - slow_1p08V_125C
     - 8028.3
     - 576.6
     - 567.6
     - 573.5
     - 1.086
     - 121.0
     - reference
   * - ring27_bicmos
     - slow_1p08V_125C
     - 2787.0
     - 50.99
     - 57.11
     - 52.78
     - 1.182
     - 828.1
     - 1.172
   * - ring27_cmos
     - slow_1p08V_125C
     - 2378.6
     - 43.54
     - 46.95
     - 43.32
     - 1.203
     - 126.6
     - reference

The stage of each ring is set beside those figures in the table below, with the schematic input capacitance of section 3.3 and the area of the slice's LEF.

.. list-table::
   :header-rows: 1

   * - ring
     - stage
     - input capacitance (fF)
     - stage area (µm²)
     - enable stage area (µm²)
   * - ring7_bicmos, ring27_bicmos
     - bicmos_inv
     - 49.96
     - 94.35
     - 170.55
   * - ring7_cmos, ring27_cmos
     - cmos_inv
     - 6.26
     - 18.14
     - 21.77

With 100 fF on every stage node the BiCMOS ring is the fastest. Its period is 0.246 times that of ring7_cmos at the typical corner and 0.224 times at the slow corner, which meets the stretch row ring7_bicmos_speed. It draws 6.5 times the supply current, and its area per stage is 1.6 times that of ring7_cmos.

Unloaded, the CMOS ring is the fastest. ring27_bicmos runs at 1.248 times the period of ring27_cmos at the typical corner and 1.171 times at the slow corner, so the stretch row ring27_bicmos_speed is missed and stands in ``signoff/pending``. Each bicmos_inv stage drives the input capacitance of the next, which is eight times that of a cmos_inv, and the npn13G2 conducts over only part of the swing at 1.2 V (jetring design, section 6.1). Stage for stage, the settled stage delay of ring27_bicmos is 1.25 times that of ring27_cmos at the typical corner. bicmos_inv also has five times the area of cmos_inv, so at equal input capacitance or equal area the CMOS ring would lead by more.

The rows ring7_bicmos_enable_match, ring7_cmos_enable_match, ring27_bicmos_enable_match and ring27_cmos_enable_match hold enable_over_settled between 0.9 and 1.1 at both corners, and the four rows named driver_match do the same for driver_over_settled. Their figures are listed in the table below.

.. list-table::
   :header-rows: 1

   * - ring
     - enable stage over settled stage, typ_1p20V_25C
     - enable stage over settled stage, slow_1p08V_125C
     - driver over settled stage, typ_1p20V_25C
     - driver over settled stage, slow_1p08V_125C
   * - ring7_bicmos
     - 1.076
     - 1.067
     - 0.987
     - 0.991
   * - ring7_cmos
     - 0.990
     - 0.984
     - 0.994
     - 0.995
   * - ring27_bicmos
     - 1.139
     - 1.120
     - 1.041
     - 1.035
   * - ring27_cmos
     - 1.082
     - 1.078
     - 0.996
     - 0.995

Every row is met but ring27_bicmos_enable_match, which stands on ``signoff/pending`` with its values. Each enable stage is slower on its falling edge, which runs through the series EN device. In ring27_bicmos at typ_1p20V_25C the falling delay of bicmos_en is 18% over the mean falling delay of the settled stages and its rising delay 11% over the mean rising delay. The slow falling edge also slows the rising edge of stage 1 by 10%, and the node that drives bicmos_en carries the longer Metal3 link over its wider slice and its A wiring (section 9.3). The folded tiling loads the stage that drives the enable stage as it loads every other, within 4.1%.

The enable stage of each ring, and the ring itself, changed with this tiling. The table below lists the figures at typ_1p20V_25C before, with ring_en of two 2.00 µm NMOS and two 2.15 µm PMOS as the enable stage of all four rings and the rings tiled in stage order with a Metal3 return wire, from the spec check of ``signoff run signoff/jetring.toml`` on the commit before the enable stages changed, and after, from the figures above.

.. list-table::
   :header-rows: 1

   * - ring
     - period before (ps)
     - period after (ps)
     - enable stage over settled stage, before
     - enable stage over settled stage, after
     - period over the CMOS ring's, before
     - period over the CMOS ring's, after
   * - ring7_bicmos
     - 1536.0
     - 1116.1
     - 3.17
     - 1.076
     - 0.343
     - 0.246
   * - ring7_cmos
     - 4481.1
     - 4545.1
     - 0.99
     - 0.990
     - reference
     - reference
   * - ring27_bicmos
     - 1899.7
     - 1852.7
     - 2.56
     - 1.139
     - 1.373
     - 1.248
   * - ring27_cmos
     - 1384.1
     - 1484.4
     - 1.55
     - 1.082
     - reference
     - reference

The BiCMOS rings ran faster once their enable stage matched, most of all ring7_bicmos, whose ring_en carried 100 fF and a bicmos_inv input. The CMOS rings ran slower, because every node now carries a Metal3 link over one stage of the other half, where the rings in stage order had short Metal2 links and one long return wire. The settled stage delay of ring27_cmos rose from 24.37 ps to 27.16 ps at the typical corner.

Extraction with resistance lengthens the periods. Runs of ``signoff sim`` on a copy of ``signoff/jetring.toml`` with ``parasitics = "c"``, with the decks of the rings in stage order at typ_1p20V_25C, gave 1454.9 ps for ring7_bicmos with capacitance only against 1536.0 ps with resistance and capacitance, and 1363.6 ps against 1384.1 ps for ring27_cmos.

The swing of the unloaded rings exceeds VDD because each node overshoots VDD and undershoots VSS through the gate-drain capacitance of the next stage's devices. The loaded nodes, slowed by 100 fF, swing less beyond the rails.

7.4 Reference ring of the kit's cells
-------------------------------------

ring27_kit is built by the tiler's kit ring ``jetring/arrays/kit_ring.py`` from the kit's sg13g2_nand2_1, whose B input takes the ring and whose A input is EN, followed by 26 sg13g2_inv_1 and one sg13g2_inv_1 as the output buffer. The cells are read from the kit's GDS at build time, instanced by reference and never copied into the repository. The track links run on Metal2 through one Via1 on each pin, and the return wire on Metal3. The row is 41.04 µm × 3.78 µm, 5.75 µm² per stage. It is a measurement fixture under ``signoff/kit_ring.toml``, which signs off its drawing and runs the bench ``benches/ring27_kit.sp``, the bench of section 7.2 with the kit's cells, at three corners.

The table below lists its figures from the spec check of ``signoff run signoff/kit_ring.toml``, read from each run's ``post.log``, beside the period of ring27_cmos from section 7.3.

.. list-table::
   :header-rows: 1

   * - corner
     - period (ps)
     - settled stage delay (ps)
     - enable stage delay (ps)
     - driver delay (ps)
     - swing (V)
     - supply current (µA)
     - period of ring27_cmos (ps)
   * - typ_1p20V_25C
     - 1466.8
     - 25.60
     - 46.51
     - 40.96
     - 1.352
     - 139.0
     - 1484.4
   * - slow_1p08V_125C
     - 2354.0
     - 41.05
     - 75.61
     - 65.13
     - 1.225
     - 77.2
     - 2378.6
   * - fast_1p32V_m40C
     - 959.5
     - 16.74
     - 30.23
     - 27.03
     - 1.473
     - 237.6
     - not run

ring27_kit runs 1.2% faster than ring27_cmos at the typical corner and 1.0% faster at the slow corner, with 0.61 times its supply current and 0.30 times its area per stage. The settled stage delay of ring27_cmos is 6.1% longer at the typical corner, since its folded links add wiring to every node that the kit's ring, tiled in stage order, does not have. The enable stage of ring27_kit, sg13g2_nand2_1, takes 1.82 times its settled stage delay there, and its return wire runs the length of the row. Of the three unloaded rings of 27 stages, ring27_kit is the fastest, ring27_cmos follows and ring27_bicmos is the slowest.

7.5 Checks of the bench
-----------------------

The four locked rows ring7_bicmos_fft, ring27_bicmos_fft, ring7_cmos_fft and ring27_cmos_fft bound fft_error_pct at 2%, and every run met them with less than 0.0005%, as did ring27_kit_fft of ``signoff/kit_ring.toml``. The FFT window holds exactly 30 periods, so that a strictly periodic waveform puts its peak on the zero-crossing frequency. The row therefore catches miscounted crossings and a period that drifts within the window, not an error that moves both figures together, such as a wrong time axis.

The period of ring27_cmos is compared with a second simulation in the same deck. An open chain holds ring_en, the cmos_inv that it drives, and a cmos_inv driven by a cmos_inv, which stands for the other 25. A shaping cmos_inv drives the A input of ring_en, whose EN is held at VDD, and one more cmos_inv loads the chain's end, so that each stage is driven and loaded as in the ring but for the track links and the buffer. Each stage's delay is the mean of its rising and falling delays, taken at the mid-swing of each node over the whole run. Twice the sum of the stage delays over the ring, with the counts 1, 1 and 25, gives the chain figure. The row ring27_cmos_chain holds the period over the chain figure between 0.9 and 1.15, and a period off by a factor of 2 on either side leaves the band. The row ring27_cmos_settled_chain holds the settled stage delay over the delay of the chain's last cmos_inv between 0.9 and 1.15. The rows ring27_kit_chain and ring27_kit_settled_chain of ``signoff/kit_ring.toml`` do the same for the kit's ring, with a chain of sg13g2_nand2_1 and sg13g2_inv_1. The figures of both rings, from the spec checks of ``signoff run signoff/jetring.toml`` and ``signoff run signoff/kit_ring.toml``, are listed in the table below.

.. list-table::
   :header-rows: 1

   * - ring
     - corner
     - chain figure (ps)
     - period over chain
     - settled stage delay over the chain's last inverter
   * - ring27_cmos
     - typ_1p20V_25C
     - 1320.3
     - 1.124
     - 1.114
   * - ring27_cmos
     - slow_1p08V_125C
     - 2110.1
     - 1.127
     - 1.118
   * - ring27_kit
     - typ_1p20V_25C
     - 1347.5
     - 1.089
     - 1.045
   * - ring27_kit
     - slow_1p08V_125C
     - 2166.6
     - 1.087
     - 1.043
   * - ring27_kit
     - fast_1p32V_m40C
     - 884.0
     - 1.086
     - 1.043

ring27_cmos runs 12.4% to 12.7% slower than its chain, and its settled stage delay lies 11.4% to 11.8% above the delay of the chain's last inverter, which is the share of the Metal3 link that every node of the folded ring carries. In the ring tiled in stage order the two differed by 3.7% and 0.5% at the typical corner. ring27_kit, still tiled in stage order, runs 8.6% to 8.9% slower than its chain, with its settled stage delay within 4.5% of the chain's last inverter. The share of each kind of wiring in these differences was not examined.

The greatest time step of ngspice moves the period. It was chosen from separate ngspice runs of the ring27_bicmos deck that signoff wrote at typ_1p20V_25C, on the netlists extracted with resistance, with only the greatest step and the stop time, 25 ns, changed. Each run gave the period of both rings of the deck over 8 periods after skipping 2, as listed in the table below with the wall-clock time of each run. The four runs ran at once, one thread each, beside other runs of the machine.

.. list-table::
   :header-rows: 1

   * - greatest step (ps)
     - ring27_bicmos period (ps)
     - ring27_cmos period (ps)
     - run time (s)
   * - 0.5
     - 1898.14
     - 1381.13
     - 1628
   * - 1
     - 1898.19
     - 1381.22
     - 730
   * - 2
     - 1898.38
     - 1381.59
     - 363
   * - 5
     - 1899.72
     - 1384.12
     - 179

At 5 ps the periods lie 0.08% and 0.22% from those at 0.5 ps, within the 0.5% that the jetring design, section 14, allows, in a ninth of the run time. Every ring bench therefore runs at 5 ps.

8. Comparison with the kit's inverters
======================================

The kit's sg13g2_inv_1 and sg13g2_inv_2 run in the bench ``benches/kit_inv_fo4.sp``, each in a chain of its own kind built as that of section 2.3, with the measures of ``benches/cmos_inv_fo4.sp`` under the prefixes ``kit1_`` and ``kit2_``. The test ``tests/test_fo4_bench.py`` holds the measures of the two benches equal. The bench runs under the fixture configuration ``signoff/kit_inv.toml``, which lists both cells, so that signoff extracts them from the kit's layout with resistance and capacitance. A kit cell that a deck of ``signoff/jetring.toml`` instantiates without a listing would be extracted with capacitance only. ``make kit-inv`` runs ``signoff sim signoff/kit_inv.toml kit_inv_fo4`` at the three corners of that configuration, and ``make extract`` writes the netlists to ``build/extracted`` for reading. Nothing of the kit is copied into the project.

The figures are defined as follows.

* Input capacitance is the charge that flows into A over the rising edge of A, divided by VDD. The device's output switches at the same time, so the Miller charge through the gate to drain capacitance is included. The falling edge gives the same value within 0.001 fF.
* Leakage is the current drawn from the device's own supply with A held low and with A held high. It is averaged over the last 0.4 ns of each half period, more than 1.2 ns after A switched. With A low, Y is high, and the figure includes the gate current that the four loads draw through the device.
* Energy per cycle is the energy drawn from the device's own supply over one full cycle of A, from 0.3 ns before the source rises to 0.3 ns before it rises again, less each leakage current times half a period and VDD. It includes charging the four loads and the device's own output, and the current that flows through both devices during the edges.

The table below lists the figures of cmos_inv from the spec check of ``signoff run signoff/jetring.toml`` and those of the kit's inverters printed by ``signoff sim signoff/kit_inv.toml kit_inv_fo4``, each read from the run's ``run.log``, at the two corners of ``signoff/jetring.toml``. The area is the SIZE of each cell's LEF, from the kit's ``sg13g2_stdcell.lef`` and from ``lef/cmos_inv.lef``.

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
     - 62.8
     - 57.4
     - 52.0
     - 53.8
     - 174
     - 76.9
     - 34.5
   * - sg13g2_inv_1
     - typ_1p20V_25C
     - 5.44
     - 3.10
     - 60.9
     - 59.8
     - 57.2
     - 49.7
     - 113
     - 45.0
     - 21.3
   * - sg13g2_inv_2
     - typ_1p20V_25C
     - 7.26
     - 5.98
     - 57.4
     - 56.4
     - 54.1
     - 46.9
     - 226
     - 90.1
     - 40.2
   * - cmos_inv
     - slow_1p08V_125C
     - 18.14
     - 4.80
     - 99.1
     - 91.2
     - 77.5
     - 83.2
     - 210
     - 820
     - 27.2
   * - sg13g2_inv_1
     - slow_1p08V_125C
     - 5.44
     - 2.98
     - 96.6
     - 94.6
     - 84.5
     - 77.2
     - 138
     - 436
     - 16.7
   * - sg13g2_inv_2
     - slow_1p08V_125C
     - 7.26
     - 5.74
     - 90.5
     - 88.6
     - 79.3
     - 72.4
     - 276
     - 872
     - 31.5

9. bicmos_en
============

9.1 Function and ports
----------------------

bicmos_en is the first stage of the BiCMOS rings, with Y = !(A & EN), in the form of bicmos_inv. While EN is low, Y is held at VDD and the ring stops with every node at a defined level. While EN is high, bicmos_en inverts A as a bicmos_inv does, and a rising EN starts the ring. Its ports are those of ring_en in section 4.1, except that A takes the fourth input slot from the left, right of the EN buffer.

9.2 Circuit and sizes
---------------------

The A path holds the devices of bicmos_inv (section 3.2). The pull-down XMNP sources into the node ``stack``, which the EN NMOS XMNE takes to VSS, and the EN PMOS XMPE pulls Y up while EN is low. EN drives XMPE directly and XMNE through a buffer of two inverters, XMPI with XMNI and then XMPG with XMNG, whose output is the node ``gate``. The devices of ``cells/bicmos_en.spice`` are listed in the table below, with L = 0.13 µm for every MOS device but XMPG and XMNG, whose L is 1.0 µm.

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - from, to
     - fingers × width (µm)
   * - XQ1
     - npn13G2, Nx = 1
     - collector VDD, base ``base``, emitter Y
     - one 0.07 × 0.90 µm emitter
   * - XMPB
     - sg13_lv_pmos
     - VDD to ``base``
     - 2 × 2.2
   * - XMPF
     - sg13_lv_pmos
     - VDD to Y
     - 4 × 2.2
   * - XMPE
     - sg13_lv_pmos
     - VDD to Y, gate EN
     - 1 × 1.0
   * - XMND
     - sg13_lv_nmos
     - ``base`` to Y
     - 1 × 2.4
   * - XMNP
     - sg13_lv_nmos
     - Y to ``stack``
     - 5 × 2.4
   * - XMNE
     - sg13_lv_nmos
     - ``stack`` to VSS, gate ``gate``
     - 14 × 2.4
   * - XMPI
     - sg13_lv_pmos
     - VDD to ``enb``, gate EN
     - 1 × 1.0
   * - XMNI
     - sg13_lv_nmos
     - ``enb`` to VSS, gate EN
     - 1 × 0.3
   * - XMPG
     - sg13_lv_pmos
     - VDD to ``gate``, gate ``enb``
     - 1 × 1.0
   * - XMNG
     - sg13_lv_nmos
     - ``gate`` to VSS, gate ``enb``
     - 1 × 0.3

The enable stage must match a bicmos_inv stage in drive and input load, so A sees exactly the devices of bicmos_inv. EN does not move while the ring runs, so its devices are skewed. XMNE is 2.8 times as wide as XMNP, which it slows by a few percent, and the study of section 9.6 chose its width. With EN low and A high, the stopped state of the ring, XMND ties the base to Y and XMPE holds Y at VDD, so the npn13G2 carries no current.

EN may fall at any instant of a running ring, and its fall must not push Y below VSS while the collector sits on VDD. Where EN falls shortly before a falling edge of A, two couplings can do so. A fast fall on the gate of XMNE couples through its gate-drain capacitance into ``stack``, and through XMNP, still on, into Y. Once XMNE is off and Y still low, the falling edge of A draws the channel charge of XMNP out of Y and ``stack`` alone, since neither has a path to a rail. The buffer and XMPE remove both couplings. XMNG, 0.3 µm wide and 1.0 µm long, lets ``gate`` fall over more than a nanosecond, so that XMNE lets go gradually and holds ``stack`` at VSS meanwhile. EN turns XMPE on at once, and XMPE, 1.0 µm wide, takes Y up as XMNE lets go, so that Y no longer waits low with ``stack`` afloat. XMPG is as long as XMNG. The typical Liberty file of section 10 gives 1.19 ns from EN rising to Y falling, which delays the start of a ring, and 1.59 ns from EN falling to Y rising, at 12 fF and 50 ps of input slew. The EN pin sees only the gates of XMPE and the first inverter.

9.3 Layout
----------

The slice is 22.56 µm wide (47 sites) and 7.56 µm high, 170.55 µm² by the SIZE of ``lef/bicmos_en.lef``, 81% more than bicmos_inv. The A devices and the npn13G2 at the right are drawn as in bicmos_inv by the functions of ``jetring/slices/bicmos_inv.py``. The EN buffer stands at the left, in an NMOS row 0.3 µm wide and a PMOS row 1.0 µm wide whose two gates, 0.13 µm and 1.0 µm long, run through both rows. EN reaches the first gate on GatPoly from its contact under the Via1 of the EN pin, on the vertical Metal3 track of its slot at x = 0.48 µm, and ``enb`` reaches the second on Metal1 along the ring track. The buffer's output column crosses the track on Metal1 to the contact of the GatPoly bar that joins the 14 gates of XMNE, which follows at the Activ space with VSS at both ends. A Metal2 bus across the NMOS row makes ``stack`` one net. The pull-down current crosses it twice, so each of the ten ``stack`` straps carries a column of five Via1 under the bus, which keeps the wiring resistance of the stack path to a few ohms. A takes the fourth input slot, the first whose via keeps M1.b from the Metal1 of ``gate``, and reaches its contact over the gap between the two NMOS parts on Metal1 along the ring track, since Metal2 joined to a pin stays in its slot. XMPE stands over the last gate of XMNE, raised clear of the GatPoly bar, with its gate contact above its drain. EN reaches that contact from the landing of its pin on Metal1 up the left side of the slice and on Metal2 across the NWell. The drain of XMPE joins the Y track on Metal2. The slice draws no Metal3.

The pex check of ``signoff run signoff/stress.toml`` gives 23.92 fF of wiring capacitance in all, against 9.49 fF for bicmos_inv. Summing every capacitor with a terminal on the net, so that a coupling counts on both of its nets, Y carries 6.32 fF against 5.46 fF in bicmos_inv, and A 3.23 fF against 1.87 fF, most of the difference in the Metal1 of A over the EN part. ``stack`` carries 10.10 fF, ``gate`` 2.75 fF, EN 1.94 fF and ``enb`` 1.21 fF.

9.4 Schematic figures
---------------------

The deck ``benches/bicmos_en_input.sp`` is the deck of section 4.4 for bicmos_en, with bicmos_inv as shaper, driver and next stage and the HBT models of the typical corner. It runs from the project's root with the following command.

::

    mkdir -p build/bicmos_en_input && cd build/bicmos_en_input && \
      cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && \
      PDK=ihp-sg13g2 ngspice -b ../../benches/bicmos_en_input.sp

The input capacitances are listed in the table below. A carries 49.96 fF, the figure of bicmos_inv in section 3.3. EN carries the gates of XMPE and the first inverter alone, and Y swings rail to rail while EN switches with A high.

.. list-table::
   :header-rows: 1

   * - input
     - input capacitance (fF)
   * - A
     - 49.96
   * - EN
     - 4.34

The delays with 100 fF beside the next stage, from 50% of A to 50% of Y on the second cycle, are listed in the table below. The rising output matches bicmos_inv within 0.5%, and the falling output through the series XMNE is 12% slower. In the rings the mean of both edges matters, and section 7.3 gives it against the settled stage.

.. list-table::
   :header-rows: 1

   * - cell
     - A rise to Y fall (ps)
     - A fall to Y rise (ps)
   * - bicmos_en
     - 45.89
     - 63.85
   * - bicmos_inv
     - 40.87
     - 63.54

9.5 Stress
----------

The bench ``benches/bicmos_en_stress.sp`` runs under ``signoff/stress.toml`` as that of bicmos_inv does (section 3.6). bicmos_en is driven by a bicmos_inv after a shaping bicmos_inv and drives a bicmos_inv, alone in the light case and with 100 fF on Y and on A in the heavy case. EN is high in the heavy case. In the light case EN falls in 50 ps from an ideal source a quarter period into the sixth cycle, while A is high and Y low, and the case also takes the stop of the ring. The post script ``jetring/measure/stress.py`` asks for five full cycles in every case. The rows bicmos_en_vce, bicmos_en_veb and bicmos_en_ic hold the limits of section 3.6 at 1.32 V and at −40 °C and 125 °C on each corner's process.

EN may fall at any phase of a running ring, so two benches of the same configuration repeat the light case with EN falling at many phases. Each case starts from rest with A high and Y low, and A falls once. ``benches/bicmos_en_phase.sp`` sweeps EN's mid-rail point from about 215 ps before A's to 65 ps after it in steps of 20 ps, and adds a case whose EN comes from an ideal edge through the kit's sg13g2_inv_1 and sg13g2_inv_2, extracted with resistance as the library's cells are. It runs at a greatest step of 2 ps. Separate ngspice runs of its deck as signoff writes it, at the eight conditions of its rows and with only the greatest step changed, held every case's peak VCE within 0.8 mV of a run at 1 ps. ``benches/bicmos_en_phase_early.sp`` keeps 1 ps, since 2 ps moved one of its peaks by 1.8 mV. That deck lets EN fall 300, 550 and 800 ps before A and at the phase of bicmos_en_stress, about 1.06 ns before. The post script ``jetring/measure/phase.py`` measures each phase from the waveforms and prints the highest VCE over the cases, and it fails a sweep that starts after −200 ps, ends before +50 ps or leaves a gap over 25 ps, and a case whose Y is not high at the end. The rows bicmos_en_phase_vce and bicmos_en_phase_early_vce hold VCE below 1.4 V at typ_1p20V_25C and slow_1p08V_125C, and the rows ending in _hot at the six conditions at 1.32 V.

The table below lists, at each condition, the highest VCE of each bench and the other figures of bicmos_en_stress, from the spec check of ``signoff run signoff/stress.toml``, read from each run's ``post.log``. The phase is that of the worst case, EN's mid-rail crossing less A's.

.. list-table::
   :header-rows: 1

   * - process
     - condition
     - VCE, bicmos_en_stress (V)
     - VCE, bicmos_en_phase (V)
     - phase (ps)
     - VCE, bicmos_en_phase_early (V)
     - reverse VEB (V)
     - collector current (mA per emitter)
   * - tt
     - 1.20 V, 25 °C
     - 1.283
     - 1.284
     - +24
     - 1.273
     - 0.040
     - 0.99
   * - tt
     - 1.32 V, −40 °C
     - 1.408
     - 1.408
     - +6
     - 1.398
     - 0.063
     - 1.57
   * - tt
     - 1.32 V, 125 °C
     - 1.390
     - 1.391
     - +5
     - 1.368
     - 0.037
     - 2.26
   * - ss
     - 1.08 V, 125 °C
     - 1.161
     - 1.162
     - +4
     - 1.132
     - 0.042
     - 0.58
   * - ss
     - 1.32 V, −40 °C
     - 1.419
     - 1.420
     - +18
     - 1.398
     - 0.044
     - 1.21
   * - ss
     - 1.32 V, 125 °C
     - 1.395
     - 1.396
     - +15
     - 1.371
     - 0.039
     - 1.82
   * - ff
     - 1.32 V, −40 °C
     - 1.402
     - 1.403
     - +14
     - 1.389
     - 0.091
     - 2.12
   * - ff
     - 1.32 V, 125 °C
     - 1.390
     - 1.391
     - +13
     - 1.362
     - 0.036
     - 2.91

VCE stays below 1.4 V at typ_1p20V_25C and slow_1p08V_125C at every phase of EN that the benches take, with 1.284 V and 1.162 V. The case whose EN comes through the kit's gates fell 62 ps before A at typ_1p20V_25C and gave 1.249 V. At every condition the worst case is a falling edge of A in a running ring, where EN falls after A or not at all, and EN falling before A only lowers VCE, because XMPE has already started Y up. That edge couples into Y through the gate-drain capacitance of XMNP and XMPF as in bicmos_inv (section 3.6), and at 1.32 V it takes VCE to 1.402 V to 1.420 V at −40 °C on every process, while VCE stays below 1.4 V at 125 °C. The rows bicmos_en_vce and bicmos_en_phase_vce_hot therefore stand on ``signoff/pending`` with these values, while bicmos_en_phase_early_vce_hot is met. Reverse VEB peaks at 0.091 V, well within 0.9 V, because XMND ties the base to Y. The collector current peaks at 2.91 mA per emitter in the heavy case at the fast process and 125 °C, within 3.5 mA. The row bicmos_en_ic_hand bounds the peak collector current over C dV/dt of the load between 0.35 and 0.70 as for bicmos_inv, and it gave 0.424 at typ_1p20V_25C, 0.427 at slow_1p08V_125C and 0.498 at fast_1p32V_m40C.

Two studies outside CI take EN over every phase, on the netlists extracted with resistance. ``make enable-phase-cell`` runs the light case of bicmos_en_stress with A toggling from the start and EN falling once, its mid-rail point swept over one whole period of A in steps of 100 ps, 41 runs at each of typ_1p20V_25C and slow_1p08V_125C. ``make enable-phase-rings`` lets ring7_bicmos and ring27_bicmos run five periods and then drops EN once, swept over one period of the ring in steps of 100 ps and 200 ps. The highest VCE of each set of runs is listed in the table below, over the whole run and from the fall of EN on.

.. list-table::
   :header-rows: 1

   * - study
     - corner
     - runs
     - highest VCE of a run (V)
     - highest VCE after EN falls (V)
   * - bicmos_en, light case
     - typ_1p20V_25C
     - 41
     - 1.283
     - 1.273
   * - bicmos_en, light case
     - slow_1p08V_125C
     - 41
     - 1.161
     - 1.146
   * - ring7_bicmos
     - typ_1p20V_25C
     - 12
     - 1.233
     - 1.222
   * - ring7_bicmos
     - slow_1p08V_125C
     - 19
     - 1.108
     - 1.097
   * - ring27_bicmos
     - typ_1p20V_25C
     - 10
     - 1.268
     - 1.244
   * - ring27_bicmos
     - slow_1p08V_125C
     - 14
     - 1.153
     - 1.150

In every run the highest VCE came from a falling edge of A or from the start of the ring, while EN was high, and the fall of EN never raised VCE above it. Y ended high in every run of the cell. A ring stops more slowly, since it runs on until XMNE lets go, and in 9 of the 55 ring runs n1 had not reached 90% of VDD when the run ended, 2 ns after the window of EN's fall. These are one run of ring7_bicmos at typ_1p20V_25C, two at slow_1p08V_125C and six of ring27_bicmos at slow_1p08V_125C, and they cover the stop only in part. The cell study took about 23 core-minutes and the ring study about 320.

9.6 Sizing of the enable stages
-------------------------------

``make enable-sizing`` runs the schematic study ``benches/enable_sizing.sp`` at the typical corner (tt, 1.2 V, 25 °C) and the slow one (ss, 1.08 V, 125 °C), one ngspice thread a corner, in about 15 minutes. Each ring is an enable stage and N − 1 inverters of the schematics in ``cells/``, with 1 fF on every node of the CMOS rings and 3 fF on the unloaded BiCMOS ones for wiring, and 105 fF on every node of ring7_bicmos. Every ring starts as the period benches do, its buffer taps the middle stage, and the ring post script measures it as in section 7.2. The variants are the cells ring_en and bicmos_en, ring_en_x2 with XMNE twice cmos_inv's NMOS, ring_en_equal, the earlier ring_en of two 2.00 µm NMOS and two 2.15 µm PMOS, and bicmos_en_x1 and bicmos_en_x2 with XMNE as wide as XMNP and twice as wide, each with the EN buffer and XMPE of bicmos_en. The figures that the target printed are listed in the table below.

.. list-table::
   :header-rows: 1

   * - ring
     - enable stage
     - enable over settled stage, typ
     - enable over settled stage, slow
     - driver over settled stage, typ
   * - 27 stages of cmos_inv
     - ring_en
     - 1.017
     - 1.014
     - 1.012
   * - 27 stages of cmos_inv
     - ring_en_x2
     - 1.072
     - 1.067
     - 1.010
   * - 27 stages of cmos_inv
     - ring_en_equal
     - 1.149
     - 1.146
     - 1.069
   * - 27 stages of bicmos_inv
     - bicmos_en
     - 1.048
     - 1.046
     - 0.996
   * - 27 stages of bicmos_inv
     - bicmos_en_x2
     - 1.065
     - 1.062
     - 0.995
   * - 27 stages of bicmos_inv
     - bicmos_en_x1
     - 1.124
     - 1.117
     - 0.991
   * - 7 stages of bicmos_inv at 105 fF
     - bicmos_en
     - 1.035
     - 1.033
     - 0.990
   * - 7 stages of bicmos_inv at 105 fF
     - bicmos_en_x2
     - 1.051
     - 1.048
     - 0.989
   * - 7 stages of bicmos_inv at 105 fF
     - bicmos_en_x1
     - 1.109
     - 1.104
     - 0.989

A series EN device as wide as the A device leaves the schematic enable stage about 12% slow, twice as wide about 6%, and 2.8 times as wide, the XMNE of bicmos_en, about 4% to 5%. The extracted rings add the wiring of the enable stage. A first layout of bicmos_en with XMNE twice XMNP and one Via1 on each ``stack`` strap gave 1.145 in ring27_bicmos and 1.098 in ring7_bicmos at typ_1p20V_25C in the period benches, and the wider XMNE with a column of Via1 on every strap gave the figures of section 7.3, at a cost of 5 more sites. The slow edge of the enable stage also slows the rising edge of the stage after it, and in the unloaded ring27_bicmos the enable stage still misses its row. XMNE of ring_en is four times cmos_inv's NMOS, which fits the slice's 6 sites. The schematic study does not hold the extracted figures, which come from the period benches alone.

10. Liberty views
=================

10.1 Characterisation
---------------------

The files ``lib/jetring_typ_1p20V_25C.lib`` and ``lib/jetring_slow_1p08V_125C.lib`` hold cmos_inv, bicmos_inv, ring_en, bicmos_en and cap_load at the two corners of ``signoff/jetring.limits.toml``. ``make lib`` writes them to ``build/lib`` with ``python -m jetring.characterise``, from ngspice runs on the netlists that ``signoff extract`` writes with resistance and capacitance, and ``make lib-update`` copies them into ``lib/``. Each ngspice run has a folder of its own, one thread, the kit's model sections of its corner as signoff writes them, and a seed of 1. The runs are a fixed list, one for each cell, arc and input slew and one for the leakage of each cell, spread over the cores that the process may use.

The grid of the tables is listed in the table below. Each cell's tables end at its max_transition, so that only cmos_inv runs up to 1.3 ns.

.. list-table::
   :header-rows: 1

   * - index
     - points
   * - input slew, 20% to 80% (ns)
     - 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3, 0.4, 0.55, 0.75, 1.0, 1.3
   * - output load (pF)
     - 0.0005, 0.002, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.4

The figures are taken as follows.

* Each input edge runs from rest, as a straight ramp from rail to rail whose 20% to 80% time is the slew, with the other inputs at the levels that let the pin switch Y. Y and EN of ring_en and bicmos_en are a NAND, so each arc has one such state.
* Delay runs from 50% of the input to 50% of Y, and slew from 20% to 80% of Y.
* Each run lasts the ramp, the lead of the input's own path inside the cell, 50 ps and four time constants of the arc's output resistance into the load and 20 fF, the lead and the resistance taken with margin at the slow corner. Only EN of bicmos_en has a lead, 4 ns, which covers its slow buffer at the slow corner. Y must end within 2% of its rail, or the characterisation fails. The largest time step is 5% of the time constant of that resistance into the load and 5 fF, or 1% of the ramp, within 0.5 ps and 10 ps, and 10 ps for an arc with a lead, whose output moves slowly. Steps of 60 ps sent the self-heating node of the npn13G2 to NaN.
* Internal energy is the energy drawn from VDD over the run, less the leakage of the state after the edge and, for a rising Y, the charge that VDD put on the load.
* Pin capacitance is the charge into the pin over its edge, divided by VDD, at 50 ps of slew and 12 fF on Y, where Y switches. It includes the Miller charge. cap_load's A is charged alone.
* Leakage is the power of all sources at the DC operating point of each input state, the inputs' sources included. The cell's leakage is the mean of its states.

The Liberty files carry the kit's units and thresholds. Each input's max_transition is the slowest slew to which its cell's tables hold between their points, and the last slew of its tables, as the table below gives.

.. list-table::
   :header-rows: 1

   * - cell
     - max_transition (ns)
     - reason
   * - cmos_inv
     - 1.3
     - the grid's last point
   * - bicmos_inv, bicmos_en
     - 0.4
     - above 0.4 ns the fall of Y stops being the NMOS's own edge and follows A, and its slew grows fourfold by 0.75 ns
   * - ring_en
     - 0.4
     - above 0.4 ns the EN to Y fall delay bends down towards zero, too sharply for the grid between 0.75 and 1 ns

10.2 Figures at one point
-------------------------

The table below gives each cell's figures from the committed Liberty files, read at 50 ps of input slew and 12 fF on Y. Energy is rise_power plus fall_power of the arc.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - area (µm²)
     - arc
     - rise (ps)
     - fall (ps)
     - rise slew (ps)
     - fall slew (ps)
     - energy (fJ)
     - input capacitance (fF)
     - leakage (pW)
   * - cmos_inv
     - typ_1p20V_25C
     - 18.14
     - A to Y
     - 46.9
     - 50.8
     - 34.8
     - 34.2
     - 5.60
     - 5.00
     - 96.6
   * - bicmos_inv
     - typ_1p20V_25C
     - 94.35
     - A to Y
     - 37.0
     - 24.2
     - 22.9
     - 14.6
     - 45.2
     - 44.6
     - 907
   * - ring_en
     - typ_1p20V_25C
     - 21.77
     - A to Y
     - 48.8
     - 50.0
     - 36.1
     - 33.4
     - 7.07
     - 5.93
     - 180
   * - ring_en
     - typ_1p20V_25C
     - 21.77
     - EN to Y
     - 258
     - 46.5
     - 269
     - 32.8
     - 12.8
     - 7.69
     - 180
   * - bicmos_en
     - typ_1p20V_25C
     - 170.55
     - A to Y
     - 37.9
     - 26.7
     - 23.4
     - 16.2
     - 47.3
     - 46.0
     - 1752
   * - bicmos_en
     - typ_1p20V_25C
     - 170.55
     - EN to Y
     - 1589
     - 1190
     - 398
     - 249
     - 536
     - 5.44
     - 1752
   * - cap_load
     - typ_1p20V_25C
     - 108.86
     - none
     -
     -
     -
     -
     -
     - 102.9
     - 0.0
   * - cmos_inv
     - slow_1p08V_125C
     - 18.14
     - A to Y
     - 62.8
     - 70.0
     - 50.6
     - 54.2
     - 4.82
     - 4.80
     - 546
   * - bicmos_inv
     - slow_1p08V_125C
     - 94.35
     - A to Y
     - 47.6
     - 32.1
     - 28.2
     - 17.1
     - 38.1
     - 42.8
     - 4435
   * - ring_en
     - slow_1p08V_125C
     - 21.77
     - A to Y
     - 66.0
     - 68.7
     - 53.2
     - 52.3
     - 6.08
     - 5.71
     - 580
   * - ring_en
     - slow_1p08V_125C
     - 21.77
     - EN to Y
     - 409
     - 68.2
     - 431
     - 52.3
     - 10.7
     - 7.35
     - 580
   * - bicmos_en
     - slow_1p08V_125C
     - 170.55
     - A to Y
     - 48.7
     - 35.4
     - 29.3
     - 19.0
     - 39.9
     - 44.1
     - 5524
   * - bicmos_en
     - slow_1p08V_125C
     - 170.55
     - EN to Y
     - 2678
     - 1839
     - 676
     - 382
     - 452
     - 5.30
     - 5524
   * - cap_load
     - slow_1p08V_125C
     - 108.86
     - none
     -
     -
     -
     -
     -
     - 112.8
     - 0.0

EN of ring_en raises Y through its 0.3 µm XMPE alone, so its rising delay is the slow one. EN of bicmos_en moves XMNE through the slow buffer of section 9.2, so both of its delays exceed a nanosecond. EN only starts and stops a ring.

10.3 Checks
-----------

``signoff run signoff/jetring.toml`` reads the files in OpenSTA and Yosys (liberty), simulates each arc again at a grid point and at the sharp bends, with pin capacitance, leakage and energy (arcs), and drives each cell through its states against its Verilog model and Liberty function (logic). All three pass at both corners.

``make between`` reads every timing table at the geometric middle of each grid cell, up to the cell's max_transition, and compares it with ngspice. A reading passes within 5% of ngspice or 1 ps. On this version, 2944 readings in 48 tables passed at both corners, the worst at 0.81 of its allowance (bicmos_en A to Y rise slew at slow_1p08V_125C, 35.4 ps and 3.16 fF, 21.4 ps against 20.6 ps). It was run outside CI. With slew points at 0.4, 0.8 and 1.6 ns only, the fall slew of bicmos_inv read 123 ps against 90 ps at 0.57 ns, which led to the points and limits of section 10.1.

``make lib`` compares one figure of each kind with a second simulation at both corners, with ``python -m jetring.characterise.crosscheck``. Each figure must lie within 0.85 to 1.18 of it, which a factor of 2 or an exchanged rising and falling edge leaves. The figures at typ_1p20V_25C are listed in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - second simulation
     - Liberty
     - second
   * - ring_en EN to Y fall delay (ps)
     - EN driven by two cmos_inv, 100 fF on Y, read at the driver's slew
     - 170.8
     - 172.4
   * - ring_en EN to Y rise delay (ps)
     - the same
     - 1136
     - 1141
   * - ring_en EN to Y fall slew (ps)
     - the same
     - 207.8
     - 207.7
   * - ring_en EN to Y rise slew (ps)
     - the same
     - 1525
     - 1527
   * - bicmos_inv A capacitance, as charge (fC)
     - supply charge of a cmos_inv raising a capacitor of the Liberty figure, against raising the pin
     - 59.24
     - 59.19
   * - cmos_inv rise plus fall energy (fJ)
     - a full cycle of cmos_inv on a supply of its own, 12 fF on Y, less the load's CV²
     - 6.08
     - 6.14
   * - cmos_inv leakage, A low (pW)
     - the extracted devices without wiring, each net on a source
     - 65.08
     - 65.08
   * - cmos_inv leakage, A high (pW)
     - the same
     - 128.2
     - 128.2

Charge over swing overstates the load that bicmos_inv's A puts on a driver's delay. A cmos_inv takes 66.3 ps into the pin and 87.7 ps into a capacitor of the Liberty figure, 44.6 fF, at typ_1p20V_25C, and 103.9 ps against 137.3 ps at slow_1p08V_125C, because the gate capacitance is lower below mid-swing. Timing with these files is pessimistic for a net that drives bicmos_inv or bicmos_en. The crosscheck prints these delays and does not judge them.

10.4 The kit's inverters
------------------------

``make kit-lib`` characterises the kit's sg13g2_inv_1 and sg13g2_inv_2 in the same way, on the netlists that ``signoff extract signoff/kit_inv.toml`` writes. The table below compares them with cmos_inv and bicmos_inv at typ_1p20V_25C, at 50 ps of input slew and 12 fF, and gives sg13g2_inv_1 as the kit's own Liberty file for that corner has it.

.. list-table::
   :header-rows: 1

   * - cell
     - source
     - area (µm²)
     - rise (ps)
     - fall (ps)
     - input capacitance (fF)
     - leakage (pW)
   * - cmos_inv
     - this characteriser
     - 18.14
     - 46.9
     - 50.8
     - 5.00
     - 96.6
   * - bicmos_inv
     - this characteriser
     - 94.35
     - 37.0
     - 24.2
     - 44.6
     - 907
   * - sg13g2_inv_1
     - this characteriser
     - 5.44
     - 63.8
     - 56.9
     - 3.09
     - 58.0
   * - sg13g2_inv_2
     - this characteriser
     - 7.26
     - 46.0
     - 42.6
     - 5.97
     - 116
   * - sg13g2_inv_1
     - the kit's Liberty
     - 5.44
     - 64.5
     - 58.6
     - 2.87
     - 63.0

The characteriser's delays of sg13g2_inv_1 lie within 3% of the kit's own and its input capacitance 8% above. At 100 fF the same cells take 176 and 192 ps (cmos_inv), 67.7 and 41.5 ps (bicmos_inv) and 308 and 252 ps (sg13g2_inv_1) for the rising and falling output.

10.5 Verilog models
-------------------

The Verilog models of cmos_inv, bicmos_inv, ring_en and bicmos_en carry a specify block with one delay for each arc, the rising and falling output delay of the typical Liberty file at 50 ps of input slew and 12 fF. ``python -m jetring.characterise.specify`` writes it, and a comment above the block names the generator. The model's logic is written apart from it. ``[[rebuilt]]`` compares the committed Liberty files and models with those that ``make lib`` builds.

11. Routed block ringdiv
========================

11.1 Design
-----------

ringdiv is a block of the row cells placed and routed by OpenROAD. It holds the loaded rings ring7_bicmos and ring7_cmos of section 7, each with the slices and links of its description in ``jetring/arrays/rings.py``, and tap_fill as its tap cell, so it uses every row cell of the library. The generator ``python -m jetring.arrays.ringdiv`` writes its structural Verilog ``build/block/ringdiv.v`` and its schematic ``build/block/ringdiv.spice`` from those descriptions. Every node that the links of a ring join becomes one net. Nets and instances take the names of the ring schematics in ``cells/`` with the ring's name before them, so that the node n4 of ring7_bicmos is ``ring7_bicmos_n4`` and the stage that drives it ``ring7_bicmos_stage4``. The generator refuses a ring whose slices or pins do not exist, whose links join a net to itself, or whose links do not close one ring through its enable stage, and ``tests/test_ringdiv.py`` holds both files to the ring descriptions and to the hand-written ring schematics.

The ports of each ring are ports of the block under the ring's name. They are listed in the table below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer
     - place
   * - ring7_bicmos_EN
     - input
     - Metal4
     - bottom edge
   * - ring7_bicmos_OUT
     - output
     - Metal4
     - bottom edge
   * - ring7_cmos_EN
     - input
     - Metal4
     - bottom edge
   * - ring7_cmos_OUT
     - output
     - Metal4
     - bottom edge
   * - VDD
     - supply
     - TopMetal1, TopMetal2
     - both ends of each VDD strap
   * - VSS
     - ground
     - TopMetal1, TopMetal2
     - both ends of each VSS strap

11.2 Floorplan and power grid
-----------------------------

The script ``flow/ringdiv.tcl`` reads the kit's technology LEF and the LEF of the site and the six slices that ``make lef`` writes, and builds six rows of 210 sites of ``jetring_slice``, every other row flipped so that neighbouring rows share a rail. Its sizes are listed in the table below.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - block
     - 106.56 µm × 60.48 µm, 6444.7 µm²
   * - core
     - 100.80 µm × 45.36 µm, 6 rows from y = 7.56 µm
   * - ring slices
     - 30, 2427.6 µm², 53.1% of the core
   * - tap_fill
     - 36, in two columns of three in every row
   * - cells in all
     - 66, 61.7% of the core

The margin above and below the rows is one row high, because ``initialize_floorplan`` moves the core's lower edge up to a whole row.

The power grid has the shape of the kit's own OpenROAD platform grid. Metal1 follow-pins, 0.44 µm wide, lie on the rails of the slices. One VDD strap at x = 28.08 µm and one VSS strap at x = 78.48 µm run up the block on TopMetal1, and one VDD strap at y = 18.90 µm and one VSS strap at y = 41.58 µm run across it on TopMetal2, each 2.2 µm wide. A TopVia2 joins the two straps of each net where they cross. Each TopMetal1 strap takes a via stack down to each rail of its net, three for VDD and four for VSS. A stack holds five cuts each of Via1, Via2, Via3 and Via4 and two TopVia1 cuts. No strap runs on Metal2 to Metal5, because every slice holds Metal2 at the ring track and declares the band around it as an obstruction (jetring design review, finding R8), and the via stacks land on the rails only.

cap_load is the only slice with metal above Metal2. Its TopMetal1 plate lies 0.82 µm inside its sides, its Metal5 plate covers the slice up to the rails, and a strap or a via stack over it would short them. Each strap therefore stands over a column of three tap_fill in every row, 4.32 µm wide and placed before the ring slices. A 2.2 µm strap centred on the column keeps 1.88 µm from any neighbour's TopMetal1 plate, where TM1.b asks 1.64 µm, and the placer puts no slice under it.

The block ports are placed by ``place_pins`` on Metal4, and the global placer, the detailed placer and ``check_placement`` place the 30 ring slices. The global and detailed routers join the signal nets on Metal2 to Metal5, with the Metal2 band of every slice closed to them, and the flow stops if the detailed router leaves a violation. The routed nets hold 114 µm of Metal2, 281 µm of Metal3, 155 µm of Metal4 and 96 vias. The flow writes ``build/block/ringdiv.odb`` and ``ringdiv.def``. The KLayout script ``flow/ringdiv_gds.py`` then reads the DEF with the LEF and places the drawn slices of ``build/gds`` in it, with the block pins on the drawing and pin layers and their labels on the text layers, and writes ``build/block/ringdiv.gds``. It reads the npn13G2 subcells that bicmos_inv and bicmos_en share once, and stops if their copies differ.

11.3 Build and checks
---------------------

One command draws the slices, writes their LEF and builds the block.

::

    make block

The placement and routing take about 10 s of wall time on two threads and give the same DEF on every run. The routed check of ``signoff run signoff/jetring.toml`` holds the block to the slices as now drawn and runs the kit's DRC deck and LVS on its GDS against the database. In the configuration the block is also a cell of its own, with ``row = false``, its GDS and its generated schematic, so that the drc, lvs and pex checks judge it as they judge the rings and the spec check simulates its extracted netlist. Its stated bench, ringdiv_bicmos, stands in for the logic and arcs checks (section 11.4).

The routed check took 15 s to 24 s of wall time in the runs of this version. The bench ran on one core per corner, beside other simulations of the machine, for 1.5 to 2.3 minutes at typ_1p20V_25C and 2.4 to 4.3 minutes at slow_1p08V_125C in three runs.

11.4 Ring period
----------------

The bench ``benches/ringdiv_bicmos.sp`` runs the BiCMOS ring of the extracted ringdiv at both corners with the start and the stop time of section 7.2. EN of ring7_bicmos rises at 3 ns, and EN of ring7_cmos stays low, so that the CMOS ring rests. Each OUT drives one cmos_inv. The block has one supply, so the supply current is that of the BiCMOS ring and its buffer with the leakage of the resting CMOS ring and its buffer. The post script of section 7.2 reads the node ``ring7_bicmos_n4`` and OUT, skips five rising crossings and keeps 30 periods, and takes the stage delays from the nodes ``ring7_bicmos_n1`` to ``ring7_bicmos_n7``. The expected periods of the deck are 1.22 ns at 1.14 V and above and 1.95 ns below.

The period of ringdiv's BiCMOS ring is set beside that of the tiled ring7_bicmos in the table below. Both come from the spec check of ``signoff run signoff/jetring.toml``, bench ringdiv_bicmos and bench ring7_bicmos, read from each run's ``post.log``.

.. list-table::
   :header-rows: 1

   * - ring
     - corner
     - period (ps)
     - settled stage delay (ps)
     - enable stage delay (ps)
     - driver delay (ps)
     - swing (V)
     - supply current (µA)
     - period over the tiled ring's
   * - ring7_bicmos, tiled
     - typ_1p20V_25C
     - 1116.1
     - 78.78
     - 84.77
     - 77.76
     - 1.241
     - 1420.3
     - reference
   * - ringdiv, routed
     - typ_1p20V_25C
     - 1171.1
     - 84.24
     - 87.60
     - 78.97
     - 1.243
     - 1345.9
     - 1.049
   * - ring7_bicmos, tiled
     - slow_1p08V_125C
     - 1801.8
     - 127.2
     - 135.8
     - 126.1
     - 1.116
     - 829.7
     - reference
   * - ringdiv, routed
     - slow_1p08V_125C
     - 1866.9
     - 133.6
     - 138.5
     - 127.6
     - 1.118
     - 797.3
     - 1.036

The routed ring runs 4.9% slower than the tiled one at the typical corner and 3.6% slower at the slow corner. Both rings switch the same charge. The supply current times the period is 1.576 pC in ringdiv against 1.585 pC in ring7_bicmos at typ_1p20V_25C, and 1.488 pC against 1.495 pC at slow_1p08V_125C, within 0.6%. The extracted stage nodes of ringdiv carry 14.8 fF of wiring capacitance on average against 15.6 fF in the tiled ring, counting each coupling on both of its nets. At typ_1p20V_25C its settled stages are 7.1% slower on the rising edge and 6.7% on the falling edge. The routed nodes run 10 µm to 81 µm with 5 to 8 vias each, where the tiled links run on the ring track and on Metal3 with one Via2 at each end. The share of the routed wires' resistance in the slower edges was not examined.

The row ringdiv_bicmos_enable_match of ``signoff/jetring.toml`` holds enable_over_settled between 0.9 and 1.1, and the run gave 1.040 at typ_1p20V_25C and 1.037 at slow_1p08V_125C. The row ringdiv_bicmos_fft bounds fft_error_pct at 2%, and the run gave less than 0.0001%. No row holds the driver of the enable stage. In the tiled rings the fold gives every node the same wiring, which the driver rows of section 7.3 confirm, while the router gives each node of ringdiv a wire of its own, so such a row would judge the router and not the slices. driver_over_settled is 0.937 at typ_1p20V_25C and 0.956 at slow_1p08V_125C, and the cause was not examined. The two rows make the bench binding, so that it stands in for the logic and arcs checks of ringdiv.
