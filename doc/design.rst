==============
jetring design
==============

1. Purpose
==========

jetring is a test block for speed on an IHP SG13G2 shuttle. It holds a library of row cells for a supply of 1.2 V, ring oscillators tiled from those cells, TSPC divider chains, and a small die that brings them to pads. The rings compare bicmos_inv, an inverter of one npn13G2 with sg13_lv MOS devices, against CMOS inverters. The dividers bring the ring and prescaler rates down to a rate that an sg13g2_io output pad can carry.

The rings are compared in three ways, and every ratio that the datasheet gives names its comparison. ring7_bicmos is set against ring7_cmos at equal stage count and pitch, against ring7_cmosN at equal input capacitance, and the unloaded rings against ring27_kit, a ring of the kit's sg13g2_inv_1. The datasheet also gives the logical effort and parasitic delay of each inverter, fitted from extracted delays over a range of fanouts with cmos_inv as the reference, because that comparison does not rest on a single load.

The circuits come from the BiMOS driver report and are re-sized for the npn13G2 and sg13_lv devices at 1.2 V. Every layout is drawn by klayout.db scripts from one rule table, with no PCells. Every figure that judges a drawn cell comes from ngspice runs on the netlist that ``signoff extract`` writes from its layout. Every part of this design that is not built yet stands in ``signoff/pending`` (section 12).

2. Supply, corners and device limits
====================================

The library works from one supply, VDD = 1.2 V, with VSS at 0 V. A pull-up npn13G2 has its collector on VDD, so its VCE is VDD less the output voltage and grows when the output undershoots VSS. The pull-down npn13G2 of bicmos_pad_drv has its collector on the output, so its VCE is the output voltage with any overshoot.

The corners carry the kit's Liberty names and are listed in the table below. The library configuration uses the typical and slow corners. The stress, shuttle and reference-ring configurations, of kind analog, add the fast corner.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - temperature (°C)
     - res, cap, hbt
     - role
   * - typ_1p20V_25C
     - tt
     - 1.20
     - 25
     - typ
     - typical
   * - slow_1p08V_125C
     - ss
     - 1.08
     - 125
     - wcs
     - slow
   * - fast_1p32V_m40C
     - ff
     - 1.32
     - −40
     - bcs
     - fast, analog configurations only

The limits of the npn13G2 are listed in the table below. They bound the stress benches of section 9.4.

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - source
   * - VCE, at any node and time
     - below 1.4 V
     - BVCEO, SG13G2 Process Specification, section 3.1
   * - reverse VEB, at any time
     - at most 0.9 V
     - 0.1 V below the minimum BVEBO of 1.0 V, SG13G2 Process Specification, section 3.1
   * - collector current
     - at most 3.5 mA per 0.07 µm × 0.9 µm emitter
     - ICMAX, SG13G2 Process Specification, section 3.1
   * - output undershoot below VSS and overshoot above VDD
     - at most 50 mV
     - design budget that keeps VCE below 1.4 V at the highest VDD
   * - npn13G2 emitters on the chip
     - at most 4000, recommended
     - rule npn13G2.bR, SG13G2 Layout Rules, section 6.1.3
   * - highest VDD judged for stress
     - 1.32 V, at −40 °C and 125 °C
     - typical VDD plus 10%

3. Cells
========

The cells are listed in the table below. Row cells are slices of the template of section 4 and carry LEF class CORE on the site ``jetring_slice``. Arrays, blocks and the die carry LEF class BLOCK.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - ports
     - kind
   * - cmos_inv
     - Y = !A, the CMOS reference
     - A Y VDD VSS
     - row
   * - bicmos_inv
     - Y = !A, npn13G2 pull-up with a full-swing path
     - A Y VDD VSS
     - row
   * - ring_en
     - Y = !(A & EN), enable stage of the CMOS rings
     - A EN Y VDD VSS
     - row
   * - bicmos_en
     - Y = !(A & EN) in the form of bicmos_inv, enable stage of the BiCMOS rings
     - A EN Y VDD VSS
     - row
   * - cmos_inv_N, ring_en_N
     - cmos_inv and ring_en at N times their widths, with N chosen so that the input capacitance equals that of bicmos_inv within 5%
     - as cmos_inv and ring_en
     - row
   * - tspc_div2
     - Q toggles on each rising edge of CK
     - CK Q VDD VSS
     - row
   * - tspc_div23
     - divides CK by 2 when MC = 0 and by 3 when MC = 1
     - CK MC Q VDD VSS
     - row
   * - tap_fill
     - NWell and substrate ties
     - VDD VSS
     - row, no logic
   * - cap_load
     - 100 fF of cap_cmim from A to VSS
     - A VDD VSS
     - row, no logic
   * - bicmos_pad_drv
     - Y = A, the pad driver
     - A Y VDD VSS
     - block
   * - ring7_bicmos, ring7_cmos, ring7_cmosN
     - 7-stage ring with 100 fF on every stage node, enable and output buffer, ring7_cmosN of ring_en_N and cmos_inv_N
     - EN OUT VDD VSS
     - array
   * - ring27_bicmos, ring27_cmos
     - 27-stage unloaded ring with enable and output buffer
     - EN OUT VDD VSS
     - array
   * - div_chain
     - k cascaded tspc_div2
     - CK Q VDD VSS
     - array
   * - shuttle
     - the die of section 10
     - the pads of section 10
     - die

Cell names are exactly those of the table. A later drive strength adds a suffix, as in bicmos_inv_2. No cell is a copy or a renamed version of a kit cell. ring27_kit is built from the kit's sg13g2_stdcell cells by reference at build time. It is a measurement fixture with a sign-off configuration of its own, never part of the library and never committed as layout.

4. Slice template
=================

Every row cell is a slice of one template, so that slices abut in any order and in every flip. The template is fixed in ``jetring/template.py``, and its values and the reason for each are given in the jetring slice template, ``doc/template.rst``.

A slice is 7.56 µm high on the 0.48 µm site, with a VSS rail at the bottom and a VDD rail at the top on Metal1. The ring signal runs on one horizontal Metal2 track at half height, where the input and output pins sit, and every slice LEF declares a band around that track as obstruction. NWell and N+ Activ keep an inset from every slice edge, so that neighbours keep NW.b and npnG2.d across any shared edge in any flip. The height is set by the npn13G2 with its substrate tie, which a slice holds as one unflattened subcell tied to VSS. Slices connect by abutment of their rails only, and the tiler draws every ring link (section 6.2).

5. Rule table and drawing
=========================

5.1 Rule table
--------------

``jetring/rules.py`` holds every dimension that a generator uses, in integer nanometres on the 5 nm grid. Each entry names the kit's rule and the section of the SG13G2 Layout Rules that states it. Generators never use a bare number for a physical dimension.

The package ``jetring/rulecheck`` recomputes the table against the kit's KLayout DRC decks. For every width, spacing and enclosure rule of the table it draws one structure at the table value and one a grid step below it. One run of the decks must find nothing in the first set and a marker of that rule in each structure of the second. The run is part of ``make test``, and a rule that a deck does not check stands in ``signoff/pending`` with the project's own check that covers it.

5.2 Devices
-----------

The project's own klayout.db functions draw the sg13_lv_nmos and sg13_lv_pmos devices, contacts, vias, ties and cap_cmim from the rule table. ``jetring/layers.py`` reads the layer numbers from the kit's layer map, and the code uses the kit's layer names.

The npn13G2 is drawn differently. The SG13G2 Layout Rules, section 6.1, do not disclose the bipolar rules, forbid any change to the predefined device and allow no shape inside TRANS but connecting metal. ``jetring/devices/npn13g2.py`` therefore draws the Nx = 1 device from a geometry table whose values were read once off the kit's predefined layout. The device stays an unflattened subcell with the kit's TEXT labels, since device recognition uses TRANS together with its label, and ``tests/test_npn13g2.py`` compares it shape for shape with the kit's cell. The slice joins the device at the Metal1 strips of collector and base and at the Metal2 emitter, and adds Cont and Metal1 on the substrate tie at least npnG2.e from TRANS to join it to VSS. Only the Nx = 1 device exists as a predefined layout, so a cell that needs more collector current than section 2 allows one emitter uses several devices in parallel.

5.3 Generated files
-------------------

Generators write GDS into ``build/`` and never into the repository. The LEF writer ``jetring/lef.py`` writes LEF from the same geometry into ``lef/``, where it is committed. Every committed generated file names in its first lines the command that wrote it.

6. Circuits at 1.2 V
====================

6.1 bicmos_inv
--------------

bicmos_inv is the minimum-area inverter of the BiMOS driver report. A PMOS drives the base of the npn13G2, whose emitter follows to Y, a large NMOS pulls Y down and a small NMOS discharges the base. At 1.2 V the follower cannot lift Y above VDD less VBE, and a ring of the plain circuit settles at mid-rail. The plain circuit is therefore a listed negative case and not a cell.

The cell adds a PMOS finisher from VDD to Y, which takes Y to the rail. Its base discharge runs into Y rather than VSS, through an NMOS from base to Y as in circuit 5 of the BiMOS driver report. Discharged to VSS while the load still holds the emitter high, the base would reverse the emitter-base junction towards BVEBO. The npn13G2 conducts over only part of the output swing at 1.2 V, so it pays only where the load is heavy. The sizes and their reasons are given in the datasheet, section 3.2.

With the kit's model card, the transient of a saturated npn13G2 in ngspice depends on the time step. Any bench whose npn13G2 saturates therefore states its figures at two maximum time steps, and a circuit that avoids saturation is preferred. A cell whose swing stays short of a rail states that swing as its ``levels`` in Liberty and in sign-off.

6.2 Enable stages and rings
---------------------------

A ring of N stages is an enable stage followed by N − 1 inverters, so that EN low holds the ring at a defined state and EN rising starts it. Stage 0 is the enable stage, and stage N − 1 drives its A input. The ring's output is taken by one extra cmos_inv that restores full swing and isolates the ring from the divider, as the eighth inverter of RING7 in the BiMOS driver report does. A loaded ring places one cap_load on every stage node. Its 100 fF are about ten times the capacitance of an unloaded stage node, which is where the current gain of the npn13G2 can pay for its turn-on delay.

A ring measures its inverter only where every stage is alike. The enable stage therefore has the drive and the input load of the ring's inverter, with bicmos_en in the BiCMOS rings, ring_en in ring7_cmos and ring27_cmos, and ring_en_N in ring7_cmosN. An ordinary NAND2 cannot have both, so every enable stage is skewed. Its A devices are those of the ring's inverter, the EN device in the series stack is several times wider than the device it is in series with, and the EN pull-up is of minimum size, because EN does not move while the ring runs. bicmos_en drives its EN device through a slow buffer and has a wider EN pull-up driven by EN itself, so that EN may fall at any instant of a running ring without pushing the output below VSS (jetring datasheet, section 9.2).

The settled stage delay is the mean delay over stages 3 to N − 2, leaving out any stage whose output node is tapped. Every ring carries two rows at both corners, the delay of the enable stage over the settled stage delay and the delay of stage N − 1 over the settled stage delay. The specification holds each between 0.9 and 1.1.

The tiler places every ring folded, in the stage order 0, N − 1, 1, N − 2, 2 and so on along the row. No link then passes over more than two slices of other nodes and no return wire runs the length of the row. Such a wire would load only the stage that drives the enable stage and break its match. The stages of the second half are mirrored, so that each link runs from an output pin to the next input pin across one stage of the other half. Links between neighbouring pins stay on the Metal2 ring track, and links over a slice run on Metal3, on a track above the ring track when they head right and on one below it when they head left, with a Via2 on each of their two pins. The output buffer taps the middle stage, (N − 1)/2, at the turn of the fold, which leaves the stage that drives the enable stage loaded as the others are.

The enable stage of the CMOS rings keeps the A PMOS of cmos_inv, and its A NMOS is 30% wider than cmos_inv's. With the NMOS of cmos_inv the falling edge through the series stack left the extracted enable stage of ring27_cmos at 1.12 of the settled stage, and the wider NMOS brings it within the rows while adding little to the input load.

6.3 TSPC dividers
-----------------

tspc_div2 is a true single-phase-clock flip-flop with its inverted output fed back to its input. It has no reset, so its power-up state is given to sign-off as ``start``. tspc_div23 is a 2/3 prescaler of two TSPC stages with the modulus gate merged into the first stage. Both need a clock from rail to rail.

A divider counts correctly when Q reaches within 10% of both rails while it drives a second tspc_div2, because a Q that swings less cannot clock the next stage of a div_chain. The specification asks tspc_div2 to count at 2 GHz and tspc_div23 at 1.5 GHz at each corner. Their dynamic nodes lose charge when hot, so the lowest clock rate at which each still counts is measured and stated beside the highest, and the specification asks tspc_div2 to count at 20 MHz or below. Leakage is highest on the fast process, so the lowest rate is also measured at 1.32 V and 125 °C on every process, and the worst result is the one stated.

6.4 bicmos_pad_drv
------------------

bicmos_pad_drv is circuit 2 of the BiMOS driver report, section 2.3. An npn13G2 pull-up is driven by PMOS1 and discharged by NMOS1, and an npn13G2 pull-down is driven by PMOS2 and NMOS2, with the extra inverter PMOS3 and NMOS3 on the pull-down gate. The report's Schottky clamp D1 is not among the kit's allowed devices, so the pull-down is kept out of hard saturation by other means. The datasheet states those means, the full-swing path and the peak collector current against the limit of section 2. As in bicmos_inv, NMOS1 does not discharge the pull-up base to VSS while Y is still high. The driver feeds the c2p input of the output pad and one cap_load.

7. Data flow and build
======================

The data flow from source to signed-off view is shown in the table below.

.. list-table::
   :header-rows: 1

   * - step
     - tool
     - output
   * - draw
     - slice generators in klayout.db
     - ``build/gds/CELL.gds``
   * - tile
     - the jetring tiler
     - ``build/gds/ARRAY.gds``
   * - abstract
     - ``jetring/lef.py``
     - ``lef/CELL.lef``, committed
   * - extract
     - ``signoff extract`` with resistance and capacitance, ``parasitics = "rc"``
     - ``build/extracted/CELL.spice``
   * - characterise
     - the jetring characteriser, ngspice
     - ``lib/*.lib``, committed
   * - route
     - OpenROAD Tcl in ``flow/``
     - ``ringdiv`` database, DEF and GDS
   * - assemble
     - klayout.db
     - ``build/gds/shuttle.gds``
   * - measure
     - ngspice through the benches of signoff
     - each run's ``post.log``, the datasheet tables
   * - sign off
     - ``signoff run`` on ``signoff/*.toml``
     - ``build/signoff/NAME/report.json`` and the verdict

Every bench and the characteriser run on netlists extracted with resistance and capacitance, for the project's cells and the kit's reference cells alike, because capacitance alone flatters every figure through the resistance of the signal nets and the rails. Schematics in ``cells/`` are written from the circuits, apart from the layout, and never derived from it. The Verilog models in ``verilog/`` type in no delay, and their specify delays, setup and hold values are generated from Liberty.

Every ngspice run uses one thread, a run folder of its own and a fixed seed. Parallel work is spread over runs, never over threads of one run. Simulation lengths are fixed by counts of cycles, periods and sweep points, never by wall-clock limits. ``make`` builds every cell and view and prints the verdict, and ``make test`` runs the project's own tests.

8. Characterisation
===================

The project's characteriser writes Liberty at each corner for every row cell with logic and for bicmos_pad_drv, from ngspice runs on the extracted netlists. Its tables are indexed by input slew and output load, with enough points that a point between grid points lies within 5% of ngspice. Delays are taken at 50% and slews from 20% to 80%. Sequential cells get clock-to-Q, setup, hold and minimum pulse width. Pin capacitance is the charge over the swing, and leakage and internal energy are taken from the supply.

Every kind of figure that the characteriser or a bench publishes and that ``signoff`` does not simulate again is compared at one point with a hand calculation or a second simulation, closely enough to catch a factor of 2 or an exchanged edge. The characteriser compares a delay, a slew, a pin capacitance, an energy and two leakage states with second simulations at each corner, the ring period is compared with twice the summed stage delays of an open chain, and the FFT frequency with the zero-crossing period. Each input's max_transition is the slowest slew to which its cell's tables hold between their grid points.

9. Benches
==========

9.1 Ring period
---------------

Each ring runs on its extracted netlist at both corners of the library. EN rises at a fixed time, and at least 30 periods after start-up are kept. The period is the mean interval between rising crossings at mid-swing. The FFT of the same waveform, with a Hann window, zero padding and an interpolated peak, gives a second frequency, which the specification requires to agree with the zero-crossing period within 2%.

The bench prints the swing, the mean supply current and the delay of every stage with the period, and with them the delay of the enable stage, of stage N − 1 and the settled stage delay of section 6.2. The datasheet gives each ring's input capacitance and area per stage beside these. The CMOS ring of the same length and ring27_kit run in the same bench and are reported beside the BiCMOS ring, whichever is faster.

9.2 Toggle rate
---------------

A sweep runs tspc_div2 and tspc_div23 at both moduli over a fixed list of clock frequencies in steps of 2%, with a fixed number of clock cycles at each, while Q drives a second tspc_div2. At each frequency the output is compared with the expected divided sequence at the rail levels of section 6.3. The maximum rate is the highest frequency below the first failure. A sweep whose first step fails, or whose last step passes, prints no maximum, and its row fails.

An edge count written apart from the sweep reads the same waveforms. It uses thresholds at 10% and 90% with hysteresis, ties each Q edge to the preceding rising CK edge and requires clock-to-Q below half a clock period. It must find the same step as the sweep or the next one.

The lowest rate is found on the same 2% grid by bisection between a stated floor and the maximum rate, because a failure by leakage only gets worse as the rate falls. The edge count confirms the step found and the one below it. A divider that still counts at the floor reports the floor as a bound. The floor of each corner is given in the datasheet.

9.3 Turn-on delay study
-----------------------

The analytical turn-on delay of the BiMOS driver report, section 1.2.1, and its fall-time expression of section 1.2.2 are derived again with npn13G2 values. Ce, Cc, τF and βF come from the model card at the bias point, and the extracted wiring capacitance is added. The study prints them beside the extracted simulation of the same circuit. Its rows are compared only and gate nothing.

9.4 Stress
----------

A stress bench drives each cell that holds an npn13G2 from a preceding cell of its own kind with its real load, through its worst transitions at VDD up to 1.32 V. It prints the highest VCE, the highest reverse VEB and the highest collector current per emitter of every device, judged against the limits of section 2. The falling edge of EN in bicmos_en is a change of mode and is driven as a case of its own, swept over its phase against the falling edge of A. The collector current peaks at the fast corner, so the stress rows live in a configuration of their own with three corners (section 12).

10. Shuttle die
===============

10.1 Contents
-------------

The shuttle is a complete small die, because nothing may cross a seal ring (SG13G2 Layout Rules, section 6.10). It lets silicon make the comparison that the library makes in simulation. It holds ring7_bicmos, ring7_cmos and ring7_cmosN with equal loads and equal output buffers, and a tspc_div23 clocked by ring7_cmos through a buffer of its own, with MC from an input pad. Each of these four sources feeds a div_chain of at least three tspc_div2.

Each source has its own enable, which starts it and gates its divided output in a static NAND. A static four-input NAND of the gated outputs, built as a NAND2 of two AND2 of ring_en and cmos_inv, drives bicmos_pad_drv, so that exactly the enabled source reaches the pad. A tree of NAND2 alone would stick at 1. ring7_cmos runs when its own enable or the prescaler's is high, while its chain is gated by its own enable alone. A logic row covers all 16 enable patterns.

10.2 Pads
---------

bicmos_pad_drv drives one sg13g2_IOPadOut16mA and one cap_load. The die carries sg13g2_IOPadIn cells for the enables and MC, and sg13g2_IOPadVdd, sg13g2_IOPadVss, sg13g2_IOPadIOVdd and sg13g2_IOPadIOVss for the supplies, and the datasheet states its pad count and area. The pad cells are instanced by reference to the kit's GDS at build time, keep their names and abut with the kit's fillers, so that their supply rails are continuous. The output pad leaves an NWell at its side edge that only an abutting neighbour ties to iovdd, so LVS too needs the closed pad ring. The kit's CDL lists the ports of sg13g2_IOPadOut16mA in the order c2p iovdd iovss pad vdd vss, unlike its SPICE file. Bond pads and the seal ring are drawn from the rule table (SG13G2 Layout Rules, sections 6.9 and 6.10). The kit's DRC deck and the sign-off LVS must be clean on the assembled die, and at least one drawn spacing sits at its rule's minimum, so that the spacing fault of section 12 makes DRC fail.

sg13g2_IOPadIn has no pull resistor, and an open pad reads high, which would start every source at power-up and select division by 3. Each input pad net therefore carries a pull-down drawn by the project outside the kit cell. The pad load is stated, and the number of divider stages is chosen so that the fastest ring rate at the fast corner, divided down, is within what the pad carries into that load at the slow corner.

10.3 Idle and restart
---------------------

A TSPC stage holds its state only dynamically. With its enable low, a chain output drifts to mid-rail, and bicmos_pad_drv would then conduct through both paths. Gating alone is not enough, since the gate inverts that level the moment the enable rises, while the last stage may wait several ring periods for its first valid clock edge. The last stage of each chain therefore rests at a rail while its enable is low. It is a static stage, or its clock is held low while its enable is low. A clamp on its storage node does not suffice, because the stage before it drifts too and half turns on its pull-up.

An idle bench holds every enable low for 200 µs and then raises one, at 25 °C and at 1.32 V and 125 °C on every process. It bounds the supply current and the pad input level while idle, prints the level of each chain's last output, and bounds VCE and the collector current per emitter of bicmos_pad_drv after the restart by the limits of section 2. One case leaves every input pad open. The pad rate of each source is checked by a bench of its own path, from the source through its chain, its selector path and bicmos_pad_drv to the pad. The whole die runs only for the idle case and one restart, because a transient of the whole die does not fit the budget of section 14.

11. Routed block ringdiv
========================

The block ringdiv uses every row cell. Its structural Verilog is generated from the same descriptions as the tiled rings. OpenROAD reads the kit's technology LEF and the project's cell LEF, builds rows of ``jetring_slice``, places, routes, and writes the database, DEF and a GDS that merges the project's cell GDS. The power grid joins the rails with Metal1 follow-pins and with TopMetal1 and TopMetal2 straps whose via stacks land only on the rails. There are no Metal2 straps, which would cross the ring track of every slice. The kit's own OpenROAD platform grid has the same shape. The period of the block's ring is measured on its extracted netlist and reported beside that of the tiled ring.

12. Sign-off configurations
===========================

The sign-off configurations are listed in the table below. ``signoff run`` judges each, and only a last line of SIGNOFF PASS is signed off.

.. list-table::
   :header-rows: 1

   * - file
     - kind
     - holds
   * - ``signoff/jetring.toml``
     - cells
     - every cell of section 3 but the shuttle, the routed block, benches and faults, with kind, kit, corners and the specification rows locked in ``signoff/jetring.limits.toml``
   * - ``signoff/stress.toml``
     - analog
     - bicmos_inv, bicmos_en and bicmos_pad_drv with their stress benches, and the lowest divider rate at 1.32 V and 125 °C, at three corners, with the corners, the limits of section 2 and the hot lowest-rate row locked in ``signoff/stress.limits.toml``
   * - ``signoff/shuttle.toml``
     - analog
     - the shuttle die, its benches and its fault, at three corners
   * - ``signoff/kit_ring.toml``
     - analog
     - ring27_kit and its period bench, at three corners, a fixture
   * - ``signoff/kit_inv.toml``
     - analog
     - the kit's sg13g2_inv_1 and sg13g2_inv_2 for ``make extract``, a fixture never signed off
   * - ``signoff/pending``
     - list
     - every unmet row, and every cell, study and fault not yet built

``signoff/pending`` is empty only when every part is built and every row is met, and no release is cut while it holds a row. The locked limits files are copied from the project's lock and never edited. Cells without logic, among them cap_load, tap_fill, the rings and div_chain, use ``bench`` with a reason, and their stated benches stand in for the logic and arcs checks. Cells with a reduced swing state their ``levels``. ``[[rebuilt]]`` compares the committed LEF and Liberty with freshly built ones.

Each fault that the specification names is a ``[[fault]]`` entry, added with the part that it tests. A clock edge read on the wrong edge, planted in the divider's Verilog model, must fail logic, and planted in the edge count of section 9.2 it must fail that count's own test. The modulus and clock labels of tspc_div23 exchanged must fail lvs. The inner node of its first TSPC stage cut must fail lvs and the rate row of tspc_div23. One spacing of ``jetring/rules.py`` a grid step below its rule must fail drc on the shuttle die.

13. Tests
=========

The project's own tests run under pytest from ``make test``. They cover the rule table of section 5.1 and the template, with the slice height, the width on the 0.48 µm grid, the rail widths, the height of the ring track, the NWell and pSD edges and the npn13G2 inside the slice. They also cover the npn13G2 geometry against the predefined device, the tiler with its pin joins and link lengths, the LEF writer, the characteriser, the period and FFT code, the stress measurement, the sweep and the edge count.

Every measurement function gets a case just past each limit, unequal values in both orders wherever it picks a worst, least or greatest value, and a missing or garbled input, which must fail. Its test waveforms cross their levels between samples and are read on a slope, so that interpolation is tested. Hand-written inputs live in ``tests/cases/``, files taken from elsewhere in ``tests/fixtures/`` and planted faults in ``tests/faults/``.

14. Budgets
===========

CI runs ``.ci/run`` on a clean clone and must end within 60 minutes on a machine with 2 to 8 cores. Parallel work is budgeted in core-minutes together with the longest single run, because a machine with 2 cores takes four times as long as one with 8 for the same core-minutes. Each issue reports the measured time of its CI run on its machine and with two workers. A time over the budget is a row of ``signoff/pending``, and grids, sweep points and fault rebuilds are sized to fit. Extraction with resistance slows the ring benches most. A ring deck therefore stops at a time set by the corner's period and the count of kept periods, and its maximum step is the largest at which the period stays within 0.5% of a run at 0.5 ps. A deck runs one ring, but for the BiCMOS decks, which also run the CMOS ring of the same pitch for the ratio of the two periods that their bench prints. The ``patience`` setting of signoff raises a time-out but not the budget.

The split of the budget is given in the table below.

.. list-table::
   :header-rows: 1

   * - step
     - core-minutes
     - longest single run (minutes)
   * - install with apt and pip
     - 3
     - 3
   * - draw, tile, LEF
     - 2
     - 1
   * - extract with resistance, characterise
     - 25
     - 2
   * - route ringdiv
     - 4
     - 4
   * - rule-table DRC run and pytest
     - 6
     - 3
   * - ``signoff run`` of jetring and stress, on RC netlists, with the lowest rate by bisection
     - 40
     - 5
   * - ``signoff run`` of kit_ring
     - 4
     - 2
   * - ``signoff run`` of shuttle, path benches at three corners, whole die for idle and one restart
     - 16
     - 8
   * - total, 50 minutes on 2 cores and 13 minutes on 8
     - 100
     -
