======================
jetring slice template
======================

1. Design
=========

Every row cell of jetring is a slice of one template, so that slices abut in any order and in every flip. The template is fixed in ``jetring/template.py`` and draws on the rule table ``jetring/rules.py``, whose entries carry integer nanometres on the 5 nm grid and name their rule and section of the SG13G2 Layout Rules.

A slice has a VSS rail at the bottom and a VDD rail at the top, both on Metal1. NMOS devices and the substrate tie sit in the lower half, PMOS devices and the NWell tie in the upper half. The ring signal passes through every slice on one horizontal Metal2 track at half height, with the input pin at the left and the output pin at the right. Each slice carries its own NWell and its own ties, because no well reaches across a slice edge.

2. Template values
==================

The values are listed in the table below with the reason for each. All distances are measured from the slice outline, whose lower left corner is the origin.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - site ``jetring_slice``
     - 0.48 µm × 7.56 µm, symmetry X Y
     - 0.48 µm is the Metal2 pitch of the kit's technology LEF
   * - slice height H
     - 7.56 µm
     - 18 Metal1 pitches of 0.42 µm and two rows of the kit's CoreSite, and room for the npn13G2 of section 4
   * - slice width
     - a whole number of 0.48 µm sites
     - the site
   * - VSS rail
     - Metal1, 0.44 µm wide, centred on y = 0, across the whole width
     - the rail width of the kit's cells, shared by a flipped row below
   * - VDD rail
     - Metal1, 0.44 µm wide, centred on y = H, across the whole width
     - as VSS
   * - ring track
     - Metal2, 0.20 µm wide, centred on y = 3.78 µm
     - M2.a, and a 0.19 µm Via1 fits with M2.c above and below
   * - pin slots
     - Metal2 boxes on the ring track, 0.72 µm long, repeating every 0.96 µm, inputs counted from the left side and outputs from the right side, the first of each at the inner Metal2 inset from its side
     - M2.d sets the length. The pitch is the least whole number of sites that keeps M2.b between slots, so that each slot meets one vertical Metal3 track of the kit's OpenROAD platform (pitch 0.48 µm from offset 0, so on every site edge of a row that starts on that grid) 0.375 µm from its outer end, far enough from both ends of the slot for any Via2 pad of the technology LEF
   * - ring pins
     - each input and output pin fills one slot of its own kind exactly, one pin a slot, and the Metal2 joined to a pin stays within its slot inside the Metal2 band
     - pins in neighbouring slots keep M2.b. An input slot and an output slot in use must keep M2.b too, which one input and one output do from 4 sites and two inputs and one output from 6 sites
   * - Metal2 band
     - the track and 0.21 µm on each side, obstruction in every slice LEF
     - keeps router wires and straps off the ring track (design review finding R8)
   * - NWell and N+ Activ
     - at least 0.31 µm inside every edge
     - half of NW.b between neighbours, and npnG2.d to a neighbour's npn13G2 (section 4)
   * - pSD
     - at least 0.155 µm inside every edge
     - half of pSD.b, so no pSD edge lies on a slice side and neighbours never need to agree
   * - GatPoly
     - at least 0.09 µm inside every edge
     - half of Gat.b between neighbours and between rows that share a rail
   * - inner Metal1, all but the rails
     - at least 0.09 µm from the sides, and 0.13 µm for a part wider than 0.30 µm whose run along that side exceeds 1.0 µm
     - half of M1.b between neighbours. A wide part keeps M1.e of 0.22 µm to a neighbour's narrow line at 0.09 µm, and to a wide one. Half of M1.e would leave 0.20 µm, which the kit's deck flags. At the top and bottom the rails cover both margins
   * - inner Metal2, all but the ring pins
     - at least 0.105 µm inside every edge, and 0.135 µm for a part wider than 0.39 µm whose run along that edge exceeds 1.0 µm
     - half of M2.b, and M2.e of 0.24 µm less the narrow inset, as for Metal1. Metal2 has no rail, so rows that share a rail need the margins at the top and bottom too
   * - inner Metal3, Metal4 and Metal5
     - at least 0.105 µm inside every edge, and 0.135 µm for a part wider than 0.39 µm whose run along that edge exceeds 1.0 µm
     - half of Mn.b, and Mn.e of 0.24 µm less the narrow inset, as for Metal2
   * - TopMetal1
     - at least 0.82 µm inside every edge
     - half of TM1.b, which has no wide-line rule
   * - MIM
     - at least 0.30 µm inside every edge
     - half of MIM.b
   * - TopVia1 and Vmim
     - at least 0.21 µm inside every edge
     - half of TV1.b. Vmim takes the place of TopVia1 inside a MIM (SG13G2 Layout Rules, section 6.11) and keeps its rules
   * - Metal3 link band
     - no Metal3 closer than 0.765 µm to the centre line of the ring track, across the whole width
     - the tiler's links over a slice run on two Metal3 tracks, M3.a wide, 0.455 µm above and below the centre line, and keep M3.b from the Metal3 of every slice. The offset lets a Via2 on a ring pin keep M3.b from a wire of the other track
   * - NWell band of CMOS slices
     - from y = 3.78 µm to y = H − 0.31 µm
     - the ring track divides the NMOS and PMOS halves
   * - ties of CMOS slices
     - a substrate tie of P+ Activ 0.185 µm inside the bottom and the sides, and an NWell tie of N+ Activ NW.e inside the top and sides of the NWell band, each one Cont row high or taller where Act.d needs it and strapped across its length to its rail
     - one template function draws both ties and the NWell band for every CMOS slice. The substrate tie lies at the pSD inset plus pSD.c1
   * - NWell on VDD
     - every NWell region holds an NWell tie, N+ Activ in the NWell outside pSD and GatPoly, joined to the VDD rail through Cont, Metal1, Via1 and Metal2
     - the NWell inset keeps NW.b only between NWell regions of one net. NWell regions on different nets need NW.b1 of 1.80 µm

The two rails are the only shapes that reach beyond the outline, by half their width. A single row therefore has rails of the full 0.44 µm width, and two rows that share a rail draw it twice in the same place.

3. Pins
=======

The LEF abstract of a slice gives each signal pin all the drawn metal of its net on the pin's layer, which is the labelled pin shape and every shape joined to it on that layer. The input and output pins of a CMOS slice therefore hold the ring pin on the track and the 0.29 µm × 0.29 µm Metal2 landing pad of the Via1 beside it. The rails keep their labelled Metal1 shapes.

All other Metal1 and Metal2 of the slice is written as obstruction, and so is the Metal2 band of section 2, both less the pins. No obstruction overlaps a pin, so a router may land anywhere on a pin.

A router reaches a signal pin from Metal3 through a Via2, whose Metal2 pad must lie inside the pin. The smallest Via2 Metal2 pad of the kit's technology LEF is 0.29 µm × 0.21 µm. It does not fit on the ring track, so the router lands on the Via1 landing pad. The LEF writer ``jetring/lef.py`` reads the pad sizes from the technology LEF each time it runs. It stops with an error if an obstruction overlaps a pin, if two pins share metal, or if a signal pin has no place for the smallest pad in either orientation.

4. Slice height and the npn13G2
===============================

4.1 The drawn device
--------------------

The SG13G2 Layout Rules, section 6.1, keep the bipolar rules undisclosed, forbid any change to a predefined device and any flattening of it, and allow no shape in TRANS but metal for connections. jetring therefore draws the npn13G2 (Nx = 1) itself, with ``jetring/devices/npn13g2.py``, from a geometry table in ``jetring/rules.py`` whose values were read once off the kit's predefined device (library sg13g2_pr). The device is a cell ``npn13g2_device`` over a core cell ``npn13g2_core``, placed mirrored about the x axis, as in the kit's layout. Both cells carry the kit's layers and TEXT labels, since device recognition uses TRANS together with the label npn13G2.

The test ``tests/test_npn13g2.py`` compares the drawn tree with the kit's cell layer by layer, both flattened and level by level, and requires an empty XOR, equal shape counts and equal labels. A slice places the device unflattened and adds only Metal1 and Metal2 over TRANS, which ``tests/test_bicmos_inv.py`` checks on bicmos_inv. The slice joins the device at the pins of its layout, the Metal1 strips of the collector and the base and the Metal2 of the emitter, and puts Cont and Metal1 on the lower side of the device's substrate tie, at least 0.27 µm from TRANS (npnG2.e), to join it to VSS.

4.2 Height
----------

The device has a TRANS region of 4.90 µm × 5.31 µm inside a substrate tie whose pSD reaches 0.90 µm beyond TRANS on every side, 6.70 µm × 7.11 µm in all. Rule npnG2.d keeps unrelated N+ Activ, NWell, PWell:block, nBuLay and nSD:block 1.21 µm from TRANS.

A slice that holds the device inside its outline therefore needs H ≥ 5.31 µm + 2 × 0.90 µm = 7.11 µm. With H = 7.56 µm and TRANS centred in height, TRANS lies 1.125 µm from the top and bottom edges, and the tie keeps 0.225 µm inside them. A neighbour's NWell or N+ Activ lies at least 0.31 µm beyond a shared edge, so its distance to TRANS is at least 1.435 µm. A slice that holds the device keeps its tie at least the pSD inset of 0.155 µm from a side edge, so TRANS lies at least 1.055 µm from that edge and the neighbour's shapes at least 1.365 µm from TRANS. Both exceed the 1.21 µm of npnG2.d, so H = 7.56 µm is kept and the fallback of 7.98 µm is not needed. The template check holds TRANS at least 0.90 µm inside every edge, which is npnG2.d less the NWell inset.

The generated nBuLay of the kit's DRC deck grows only inside an NWell of 3.0 µm or more. The NWell band of a CMOS slice is 3.47 µm high, so a slice wider than about 3.6 µm would get nBuLay, which still lies 1.0 µm inside its NWell and therefore further from a neighbour's TRANS than the NWell itself.

4.3 A slice with a device beside its CMOS part
----------------------------------------------

A slice that holds an npn13G2 puts its CMOS devices, its NWell band and its ties in a CMOS part at the left and the device at the right. The right end of the CMOS part counts as a slice edge for the insets of section 2, and lies where its NWell and N+ Activ keep npnG2.d from TRANS and its pSD keeps pSD.b from the device's tie. The device's tie sits at the pSD inset from the right edge.

5. Verification
===============

The template is checked by ``jetring/slicecheck.py`` on every drawn slice, including the TRANS inset of section 4.2, and the rule table by the package ``jetring/rulecheck`` against the kit's two KLayout DRC decks. Both run under ``make test``. The sign-off checks drc, lvs, lef and abutment of ``signoff run signoff/jetring.toml`` judge every slice alone and every pair of slices in every flip.

The kit's main deck does not flag two wide lines that come closer than M1.e to M5.e. Two Metal1 lines 0.31 µm wide and 0.18 µm apart, and two lines of Metal2, Metal3, Metal4 or Metal5 0.40 µm wide and 0.21 µm apart, each over a run of 2 µm, gave no marker, while a narrow line at the same space beside a wide one gave one. The wide-line insets of section 2 are therefore held by ``jetring/slicecheck.py`` alone across a slice edge. The structures stay in ``tests/test_rulecheck.py`` as listed misses, and ``signoff/pending`` carries the gap.

The decks also read TV1.a, TV1.b, TV1.d and MIM.d on TopVia1 only, although the SG13G2 Layout Rules, section 6.11, let Vmim stand for TopVia1 inside a MIM. A Vmim one grid step short of each rule gave no marker. ``tests/test_cap_load.py`` therefore holds the Vmim cuts of cap_load to those four rules, and ``signoff/pending`` carries this gap too.
