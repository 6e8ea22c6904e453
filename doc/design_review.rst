=====================
jetring design review
=====================

1. Scope
========

This table follows the findings of the design review of the jetring plan (R1 to R13), the cases of the second review of the plan (C1 to C3), the findings of the review of the changed plan (D1 to D4), the findings on the measurements after the rings (E1 to E6) and the findings on the plan changed for them (F1 to F5). For each it gives the failing case in brief, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose cover is not built yet reads "open", with the part that will cover it. Every open part also stands in ``signoff/pending``.

2. Findings
===========

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The pull-up npn13G2 base discharged to VSS while the load holds the emitter high reverses VEB beyond BVEBO of 1.0 V.
     - high
     - The base discharges into Y, and a locked stress row bounds reverse VEB at 0.9 V.
     - bicmos_inv discharges the base into Y through XMND (``cells/bicmos_inv.spice``). The row bicmos_inv_veb of ``signoff/stress.toml`` is met at all three corners, with reverse VEB below 0.05 V on the netlist extracted with resistance (jetring datasheet, section 3.6). pad_drv_veb is open until bicmos_pad_drv exists.
   * - R2
     - Gate-drain coupling pushes the output below VSS so that VCE exceeds 1.4 V at 1.32 V, and the verdict depends on the input edge.
     - high
     - Stress benches drive each cell from a preceding cell of its kind with its real load, and undershoot is budgeted at 50 mV.
     - ``benches/bicmos_inv_stress.sp`` drives bicmos_inv from a bicmos_inv with its real load, unloaded and at 100 fF. On the netlist extracted with resistance the row bicmos_inv_vce fails at −40 °C on the slow process with 1.413 V, where Y dips 0.09 V below VSS in the light case, and stands on ``signoff/pending`` with the value. The typical process at −40 °C gives 1.3997 V. The 50 mV budget held with 100 fF only (jetring datasheet, section 3.6). pad_drv_vce is open until bicmos_pad_drv exists.
   * - R3
     - Collector current reaches 3.6 mA at the fast corner, which a cells configuration never runs.
     - high
     - The stress rows live in signoff/stress.toml with typical, slow and fast corners.
     - ``signoff/stress.toml`` judges the stress rows at the typical, slow and fast corners, at 1.32 V and at −40 °C and 125 °C. The collector current of bicmos_inv peaks at 2.82 mA per emitter at the fast process and 125 °C, and the row bicmos_inv_ic_hand compares it with C dV/dt of the load.
   * - R4
     - With EN low the divider output drifts to mid-rail and both pad-driver paths conduct.
     - high
     - A static NAND gates the chain output with EN, and an idle bench bounds current and level for 200 µs.
     - open, the shuttle idle bench
   * - R5
     - No binding row can make the rate bench fail, so the cut-node fault catches nothing.
     - high
     - Binding rate rows, and a sweep that fails at its first step or passes at its last prints no maximum.
     - open, rows tspc_div2_rate and tspc_div23_rate with the cut-node fault
   * - R6
     - Mid-swing edge counting and a rail-level sequence check disagree by eight steps as Q loses swing.
     - high
     - Counting correctly means Q within 10% of both rails while driving a second tspc_div2, with a 2% sweep step.
     - open, the rate bench and its tests
   * - R7
     - An edge counter that reads the wrong clock edge gives the same counts.
     - medium
     - Each Q edge is tied to the preceding rising CK edge with clock-to-Q below half a period.
     - open, the wrong-edge fault
   * - R8
     - Metal2 power straps short to the ring track and to the pins on it.
     - high
     - Metal1 rails with upper-metal straps whose via stacks land on the rails only, and a Metal2 band obstruction in every slice LEF.
     - The band obstruction is written by ``jetring/lef.py`` and tested in ``tests/test_lef.py``. The grid of the routed block ringdiv, built by ``flow/ringdiv.tcl``, has Metal1 follow-pin rails, one VDD and one VSS strap on TopMetal1 and on TopMetal2, and no strap below TopMetal1. Each via stack from Metal1 to TopMetal1 stands on a rail under a strap, over a column of tap_fill that keeps cap_load, the only slice with metal above Metal2, out of the strap's spacing (jetring datasheet, section 11.2). The routed check of ``signoff run signoff/jetring.toml`` passes the kit's DRC deck and LVS on the block.
   * - R9
     - The shuttle block cannot be powered or observed through an unbroken seal ring.
     - high
     - The shuttle is a complete die with pad cells, bond pads and a seal ring.
     - open, signoff/shuttle.toml
   * - R10
     - The shuttle and kit_ring configurations lack a fast corner, and the pad cannot carry the undivided rate.
     - medium
     - Both configurations get fast_1p32V_m40C, the divider has at least three stages and the pad load is stated.
     - ``signoff/kit_ring.toml`` runs ring27_kit at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C (jetring datasheet, section 7.4). The shuttle part is open until the shuttle benches exist.
   * - R11
     - A neighbour's NWell or N+ Activ beside a shared rail lands 1.20 µm from TRANS, short of npnG2.d.
     - medium
     - Every slice keeps NWell and N+ Activ at least 0.31 µm inside every edge, which holds H at 7.56 µm.
     - The inset of every slice is checked by ``jetring/slicecheck.py`` in ``tests/test_template.py``, with TRANS at least 0.90 µm inside every edge, and npnG2.d itself by the package ``jetring/rulecheck``. bicmos_inv holds an npn13G2 in a 7.56 µm slice and passes drc, and the abutment check of ``signoff run signoff/jetring.toml`` passes it beside cmos_inv and tap_fill in every pair and flip.
   * - R12
     - Only the Nx = 1 npn13G2 exists as a predefined layout, and the pull-down collector of the pad driver sits on Y.
     - medium
     - More current comes from parallel Nx = 1 devices, and both collector cases are stated.
     - ``jetring/devices/npn13g2.py`` draws only the Nx = 1 device, compared with the kit's by ``tests/test_npn13g2.py``, and ``jetring/measure/stress.py`` judges every npn13G2 of a bench per emitter. bicmos_inv needs one device, whose collector is on VDD. The pad driver's two collector cases are open until bicmos_pad_drv exists.
   * - R13
     - The CI budget held only on 8 cores.
     - high
     - The budget is kept in core-minutes and the longest run, and each issue measures CI on its machine and on two workers.
     - started, CI time of each issue in its closing note, with a pending row where it runs over

3. Cases of the second review
=============================

The cases of the second review are listed in the table below. Each was read against the plan, and none has been simulated yet, because the parts it concerns are not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The die holds ring7_bicmos alone, so silicon gives no CMOS frequency from the same die and no prescaler to measure.
     - high
     - The shuttle also carries ring7_cmos with the same loads and a ring-clocked tspc_div23 with an MC pad, each with a divider chain and a gated output.
     - open, the shuttle die, pending row plan:case:shuttle_comparison
   * - C2
     - Raising EN after a long idle feeds a mid-rail level into the pad driver for several ring periods, and no bench raises EN.
     - high
     - The last divider stage rests at a rail while EN is low, and the idle bench raises EN after 200 µs and bounds collector current per emitter.
     - open, the shuttle idle bench, pending row plan:case:restart_after_idle
   * - C3
     - The lowest divider rate is measured hot only on the slow process, which leaks least.
     - medium
     - The lowest-rate sweep and the hot idle bench also run at ff, 1.32 V and 125 °C, and the worst result is reported.
     - open, the rate sweep, pending row plan:case:slowest_rate_fast_hot

4. Findings on the changed plan
===============================

The plan changed for C1 to C3, and a further review of the change gave the findings in the table below. They were read against the plan, and none has been simulated by the project yet, because the parts they concern are not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The locked row tspc_div2_slowest is judged at 25 °C too, where a TSPC stage still counts at 50 kHz, so a list of rates that stops above that ends on a passing step and a linear sweep down to the failure does not fit the CI budget.
     - high
     - The lowest rate is found by bisection on the 2% grid between a stated floor and the maximum rate, confirmed by the edge count, and a divider that counts at the floor reports the floor as a bound.
     - open, the rate sweep and its tests, pending row plan:case:slowest_rate_bisection
   * - D2
     - The prescaler is clocked by ring7_cmos, which only its own enable starts, and with both enables high two sources reach the pad.
     - medium
     - ring7_cmos runs when its own enable or the prescaler's is high, and its chain is gated by its own enable alone. A shuttle bench raises each enable alone and checks the pad rate.
     - open, the shuttle bench, pending row plan:part:prescaler_enable
   * - D3
     - The kit's input pad has no pull resistor, so an open enable or MC pad reads high and starts every source at power-up.
     - medium
     - A pull-down on each input pad net, drawn outside the kit cell, and an idle bench case with every input pad open.
     - open, the shuttle idle bench, pending row plan:part:input_pulldowns
   * - D4
     - A clamp on the storage node of the last divider stage held its output at only 0.41 V after 200 µs idle at ff, 1.32 V and 125 °C, because the stage before it drifts and half turns on its pull-up.
     - low
     - The last stage is a static stage, or its clock is held low while its enable is low, and the idle bench prints each last output's level.
     - open, the shuttle idle bench, pending row plan:part:last_stage_at_rail

5. Findings on the measurements after the rings
===============================================

After the rings landed, their figures were rerun and split, and the findings in the table below were handed to the project as repairs. E1 to E3 and E6 came from schematic and extracted probes that the project does not hold, and the project's own runs that cover them are named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The BiCMOS ring measures its enable stage. ring_en, a CMOS NAND2, carries 100 fF and a bicmos_inv input in ring7_bicmos, so its period and its ratio to ring7_cmos describe ring_en more than bicmos_inv.
     - high
     - The ring bench prints the delay of every stage, the enable stage's and its driver's, and the settled stage delay over stages 3 to N − 2. An enable stage in the form of bicmos_inv and rows that hold the enable stage and its driver within 10% of the settled stage follow.
     - The post script ``jetring/measure/ring.py`` prints every stage's delay, tested on made rings in ``tests/test_ring_measure.py``. bicmos_en, the enable stage in the form of bicmos_inv with a skewed EN path, starts ring7_bicmos and ring27_bicmos, and ring_en is skewed to cmos_inv (jetring datasheet, sections 4.2 and 9.2). The rows ring7_bicmos_enable_match, ring7_cmos_enable_match, ring27_bicmos_enable_match and ring27_cmos_enable_match, and the four driver_match rows, hold each ring's enable stage and its driver within 0.9 to 1.1 of the settled stage at both corners in the spec check of ``signoff run signoff/jetring.toml``. In ring7_bicmos the enable stage takes 1.076 of the settled stage at typ_1p20V_25C, against 3.17 before. ring27_bicmos_enable_match is missed, with 1.132 at typ_1p20V_25C, and stands on ``signoff/pending`` with its values (jetring datasheet, section 7.3).
   * - E2
     - Extraction with capacitance alone flatters every figure. ring7_bicmos took 1454.9 ps with capacitance alone and about 5.6% more with resistance.
     - medium
     - Every cell, the kit's reference cells included, is extracted with resistance and capacitance.
     - ``parasitics = "rc"`` in ``signoff/jetring.toml``, ``signoff/stress.toml``, ``signoff/kit_ring.toml`` and ``signoff/kit_inv.toml``. The kit's inverters run in a bench of their own under ``signoff/kit_inv.toml``, since a kit cell that a deck of the library instantiates without a listing is extracted with capacitance alone. At typ_1p20V_25C ring7_bicmos takes 1454.9 ps with capacitance alone and 1536.0 ps with resistance, and ring27_cmos 1363.6 ps and 1384.1 ps (jetring datasheet, section 7.3).
   * - E3
     - The CMOS reference has an eighth of bicmos_inv's input capacitance, so the ratio of the loaded rings says little about the npn13G2.
     - high
     - cmos_inv_N, ring_en_N and ring7_cmosN as the equal-input-capacitance reference, and a fit of logical effort and parasitic delay over five fanouts.
     - open, pending rows plan:cell:cmos_inv_N, plan:cell:ring_en_N, plan:cell:ring7_cmosN and plan:study:logical_effort. The datasheet names the ratio of the rings a comparison of equal stage count and pitch.
   * - E4
     - A seeded draw of small code changes left a wrong neighbour index in the stress bench's crossing and two wrong interpolation terms in its value reading uncaught, because every test waveform met its level on a sample.
     - low
     - Test waveforms that cross between samples and read values on a slope, with exact answers.
     - ``tests/test_stress.py`` holds such waveforms, and a missing option of the ring post script exits with status 2 and its name in ``tests/test_ring_measure.py``.
   * - E5
     - The main job ended on the kit ring's verdict, which signs off no part of the library, after a silent wait of up to half an hour.
     - low
     - The library's verdict last, and the README gives run times, the verdict to expect and where results land.
     - The Makefile runs the kit ring first and ends with ``python -m jetring.table``, which writes ``build/table.md`` and prints one verdict line for each configuration, the library's last. The README states the times and places.
   * - E6
     - EN falling just before a falling edge of A took VCE of bicmos_en to 1.485 V at 1.20 V.
     - medium
     - XMPE on EN, XMNE through a slow buffer.
     - ``benches/bicmos_en_phase.sp`` sweeps EN's phase, and its rows are met at both corners.

6. Findings on the plan changed for E1 to E3
============================================

The findings in the table below were read against the plan. F1, F4 and F5 are built, and the others concern parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The Metal3 return wire loads only the stage that drives the enable stage, which breaks the match of that stage.
     - high
     - Rings are tiled folded, so that every link spans at most two slices.
     - The tiler places every ring folded, with links over a slice on two Metal3 tracks, and ``tests/test_tiler.py`` requires every link to pass over at most two slices of other nodes, over no more than two widths of the widest slice (jetring datasheet, section 7.1). The buffer taps the middle stage. The stage that drives the enable stage takes 0.996 of the settled stage in ring27_cmos at typ_1p20V_25C, against 1.69 before, in the spec check of ``signoff run signoff/jetring.toml``, and every driver_match row is met.
   * - F2
     - Whole-die benches of the shuttle cannot fit the CI budget.
     - high
     - Per-source path benches for the pad rate, and the whole die only for idle and one restart.
     - open, the shuttle benches, pending row plan:study:idle
   * - F3
     - A selector tree of NAND2 alone sticks at 1 whenever a single enable is high.
     - medium
     - A four-input NAND as NAND2 of two AND2, with a logic row over all 16 enable patterns.
     - open, the shuttle die, pending row plan:cell:shuttle
   * - F4
     - An ordinary NAND2 cannot have both the inverter's drive and its input load.
     - medium
     - Every enable stage is skewed, with the A devices of the ring's inverter and a wide EN device in series.
     - bicmos_en and ring_en are skewed, with XMNE 2.8 times the A pull-down of bicmos_en and four times the NMOS of cmos_inv. The A NMOS of ring_en is 30% wider than cmos_inv's, because the extracted enable stage of ring27_cmos took 1.12 of the settled stage with cmos_inv's (jetring datasheet, section 4.2). The enable_match rows of ``signoff/jetring.toml`` cover them, and ring27_bicmos_enable_match stands on ``signoff/pending``.
   * - F5
     - A settled mean over stages 3 to 6 of a 7-stage ring includes stage 6, which drives the enable stage, so a stage 1.138 times slow reads 1.100.
     - low
     - The settled window is stages 3 to N − 2 and leaves out every tapped stage.
     - ``jetring/measure/ring.py`` averages stages 3 to N − 2 less the tapped ones, and ``tests/test_ring_measure.py`` holds a 7-stage ring whose driver is 1.138 times slow to a settled delay equal to the other stages.
