# jetring

## 1. Overview

jetring is a small IHP SG13G2 shuttle test block for speed. Ring oscillators compare a SiGe BiCMOS inverter, an npn13G2 with sg13_lv MOS devices at 1.2 V, against CMOS inverters. TSPC divider chains bring the ring and prescaler outputs down to a rate that an sg13g2_io output pad can carry. The circuits come from an old BiMOS driver report and are re-sized for the kit's devices.

Every cell is a slice of one template, drawn by klayout.db scripts from one rule table with no PCells. The folder doc/ holds the design document (jetring design), the slice template, the datasheet and the design review.

The cells that exist now are listed in the table below. Every other part of the design stands in signoff/pending.

| cell | function | size (um) |
|---|---|---|
| cmos_inv | Y = !A | 2.40 × 7.56 |
| bicmos_inv | Y = !A, npn13G2 follower with a full-swing PMOS | 12.48 × 7.56 |
| ring_en | Y = !(A & EN), the skewed first stage of the CMOS rings | 2.88 × 7.56 |
| bicmos_en | Y = !(A & EN), the first stage of the BiCMOS rings in the form of bicmos_inv, with a slow EN buffer | 22.56 × 7.56 |
| tap_fill | NWell and substrate ties | 1.44 × 7.56 |
| cap_load | 100 fF of cap_cmim from A to VSS | 14.40 × 7.56 |
| ring7_bicmos, ring7_cmos | 7-stage folded ring with 100 fF on every stage node, enable and output buffer | 200.64 × 7.56, 120.48 × 7.56 |
| ring27_bicmos, ring27_cmos | 27-stage folded unloaded ring with enable and output buffer | 349.44 × 7.56, 67.68 × 7.56 |
| ringdiv | ring7_bicmos and ring7_cmos placed and routed by OpenROAD in six rows, with columns of tap_fill under the power straps | 106.56 × 60.48 |

The ring arrays are abutted rows of slices, folded and wired by the tiler. ringdiv holds the slices and links of two of them as a routed block. ring27_kit, a ring of the kit's sg13g2_inv_1 built in stage order at build time, is a measurement fixture and not part of the library.

## 2. Set-up

The project runs on a machine with the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) and the tools of section 4 on the path. One command makes the Python environment in build/venv, from `$PYTHON_EXE` (the Python that carries the klayout module) with pytest added.

    make setup

## 3. Use

The main job draws every cell, writes its views, routes the block ringdiv, characterises the library, runs the three sign-off configurations of section 5 and writes the measured table.

    make

It took about 32 minutes on 8 cores and about 55 minutes on 2 in the CI runs of this version. After the abutment check of each configuration it prints nothing while the benches run, up to about 25 minutes in the library's run on 2 cores, where ring27_bicmos at the slow corner is the longest bench. The Liberty step of `make lib` takes about 5 minutes on 2 cores. The kit's reference ring runs first, then the stress configuration and then the library, and the job ends with one verdict line for each, the library's last. Today every verdict but the reference ring's is SIGNOFF OPEN, with every open item on signoff/pending.

The results land in the places listed in the table below.

| result | place |
|---|---|
| drawn cells and arrays | build/gds/CELL.gds |
| the routed block's Verilog, schematic, database, DEF, GDS and OpenROAD log | build/block/ringdiv.{v,spice,odb,def,gds,log} |
| LEF written from the drawings | build/lef/CELL.lef |
| Liberty and Verilog models with specify delays | build/lib/jetring_CORNER.lib, build/verilog/CELL.v |
| verdict, figures and every check's items | build/signoff/NAME/report.json |
| each bench's deck, ngspice log and printed figures | build/signoff/NAME/spec/BENCH/CORNER/ (run.sp, run.log, post.log) |
| netlists extracted with resistance | build/signoff/NAME/netlists/CELL.spice |
| measured table of swing, supply current, delay, period and maximum rate | build/table.md |

The project's own tests, which include the rule-table recomputation against the kit's DRC decks, the template checks and the characteriser's cases, run with one command in about 2.5 minutes on 8 cores.

    make test

Further targets are listed in the table below.

| target | does |
|---|---|
| `make draw`, `make lef` | the drawings and their LEF in build/ |
| `make block` | the routed block ringdiv in build/block/, placed and routed by flow/ringdiv.tcl in about 10 seconds |
| `make lef-update` | copies freshly written LEF files into lef/ for a commit |
| `make extract` | writes build/extracted/CELL.spice for the library and for the kit's sg13g2_inv_1 and sg13g2_inv_2 |
| `make lib` | extracts the characterised cells, writes their Liberty to build/lib and the Verilog models with specify delays to build/verilog, and compares one figure of each kind with a second simulation |
| `make lib-update` | copies the Liberty and the Verilog models of `make lib` into lib/ and verilog/ for a commit |
| `make between` | compares every timing table with ngspice at the middle of each grid cell, at both corners |
| `make kit-lib` | characterises the kit's sg13g2_inv_1 and sg13g2_inv_2 in the same way, into build/kit_lib, for comparison |
| `make table` | writes build/table.md again from the last sign-off reports |
| `make kit-inv` | runs the fanout-of-four bench of the kit's inverters, extracted with resistance, at three corners |
| `make slicecheck`, `make rulecheck` | the slice template check and the rule-table recomputation alone |
| `make sizing`, `make ring-schematic` | schematic sizing runs of cmos_inv, and the schematic ring periods of bicmos_inv and cmos_inv |
| `make enable-sizing` | schematic study of the enable stages' EN widths in rings of 7 and 27 stages, at both corners, in about 12 minutes |
| `make enable-phase-cell` | bicmos_en's VCE with EN falling at every phase of A, extracted, at both corners, in about 23 core-minutes on five threads |
| `make enable-phase-rings` | the same as ring7_bicmos and ring27_bicmos stop, in about 320 core-minutes on five threads |

## 4. Tools

The tools below are needed and are found on the path.

| tool | use |
|---|---|
| signoff | the project's sign-off |
| KLayout (klayout and the klayout Python module) | drawing, the kit's DRC decks |
| Magic and Netgen | extraction and LVS inside signoff |
| OpenROAD | placement and routing of ringdiv |
| ngspice | benches |
| GNU Make, Python 3.11 with pytest | build and tests |

## 5. Sign-off

The command `signoff` signs the library off and is needed for it. Two configurations cover the library, `signoff run signoff/jetring.toml` for the cells, arrays and benches at the typical and slow corners, and `signoff run signoff/stress.toml` for the npn13G2 stress rows at three corners. Only a last line of SIGNOFF PASS, from each of the two runs, is signed off. `signoff run signoff/kit_ring.toml` measures the reference ring of the kit's cells at three corners and signs off no part of the library. A last line of SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason, and no release is cut while that list holds a row. Every cell, the kit's reference cells included, is extracted with resistance and capacitance.

The locked specification limits, signoff/jetring.limits.toml and signoff/stress.limits.toml, are kept with the specification in a folder beside the repository, ../shared/lock, and copied in with the command below. They are never edited here. When the lock check fails because locked rows were added, the same command copies them again. A clone without that folder beside it reports the lock as not applicable.

    rsync -rl --exclude pending ../shared/lock/ .

## 6. Repository

The folders are listed in the table below.

| folder | contents |
|---|---|
| jetring/ | rule table, layer names, slice template, devices with the drawn npn13G2, slice generators (slices/), the tiler, its ring arrays and the netlists of ringdiv (arrays/), LEF writer, slice check, rule-table check (rulecheck/), Liberty characteriser and specify generator (characterise/), bench measurements (measure/), measured table (table.py) |
| cells/ | schematics written apart from the layout |
| verilog/ | Verilog models, whose specify blocks `python -m jetring.characterise.specify` writes |
| lef/ | committed LEF, generated by `python -m jetring.lef` |
| lib/ | committed Liberty of both corners, generated by `python -m jetring.characterise` |
| benches/ | ngspice decks, with their post scripts in jetring/measure |
| flow/ | OpenROAD Tcl of ringdiv and the KLayout script that streams its GDS with the drawn slices |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | design document, slice template, datasheet and design review |
| tests/ | pytest tests, hand-written inputs (cases/) and planted faults (faults/) |
