Core layout
===========

The drawn block is ``jalousie_core``: the four switch arms, their gate and body resistors, a pin on each arm's deep n-well, and the antenna bleed resistor. ``layout/jalousie_core.py`` draws it with klayout.db into ``build/gds/jalousie_core.gds`` (``make layout``). The script reads the finger counts and resistor lengths from the core's schematic, so the two cannot drift apart without a schematic change. The same script draws the stacked variant's core from its own schematic (``--core jalousie_hp_core``, described at the end of this page).

.. image:: jalousie_core.png

The picture comes from ``make picture`` (``layout/plot_core.py``) on the built GDS. The core is 257.6 um by 30.9 um.

Floorplan
---------

The arms sit in one row. From left to right they are M3 (TX shunt), M1 (TX series), M2 (RX series) and M4 (RX shunt), so each RF node joins two neighbours:

.. list-table::
   :header-rows: 1

   * - Net
     - Drawn as
     - Pin
   * - TX
     - Drain plates of M3 and M1 and the bus between them, along the top
     - ``tx`` on met4, over M1
   * - RX
     - Drain plates of M2 and M4 and the bus between them, along the top
     - ``rx`` on met4, over M2
   * - ANT
     - Source plates of M1 and M2 and the bus between them, along the bottom
     - ``ant`` on met4, in the middle
   * - TX and RX shunt returns
     - Source plates of M3 and M4, along the bottom
     - ``tx_return``, ``rx_return`` on met4
   * - VSS
     - met1 rail over a p-tap strip along the top edge, the only substrate tap
     - ``vss`` on met1
   * - Deep n-wells
     - met1 pad on each arm's n-tap ring, beside its resistor bank
     - ``dnw_m1`` to ``dnw_m4`` on met1
   * - Gate controls
     - met3 stubs at the top edge, one per arm
     - ``g_tx_series``, ``g_tx_shunt``, ``g_rx_series``, ``g_rx_shunt`` on met3

The shunt arms return through pins of their own, not through VSS, so that the top level can put the drawn return resistance in series with them (below). They are joined to VSS outside the core. The deep n-well pins are likewise tied to VDD outside the core, so the core has no supply pin of its own.

Each arm has its resistor bank beside it: M3's on its left, M1's on its right, M2's on its left and M4's on its right. A bank always sits on the side of the node that its arm shares along the bottom, so no top bus passes over its verticals. Two banks that face each other are 8 um apart, and two arms with no bank between them sit at the deep n-well spacing. The antenna bleed resistor lies under the ANT bus between the two inner banks.

The labels ``xm1/gate`` to ``xm4/gate`` (the gate behind Rg) and ``body_m1`` to ``body_m4`` sit on the met1 stubs from each arm to its bank, so that benches can probe them on the extraction and under a layout fault.

Arms
----

Each device is one row of 5 um fingers at L 0.15 um on a 0.46 um pitch, with 0.31 um source and drain stripes. The sources are the even stripes, the two ends included, and the drains are the odd ones. In the shunt arms every stripe carries 0.25 um of li1 and 0.26 um of met1 over its full length. The drains take via1 in the upper half of the finger and the sources in the lower half, so a met2, met3 and met4 plate over each half, joined by via arrays, collects one terminal and runs straight to its bus. The plates of a shunt arm meet 0.4 um apart, at 2.3 and 2.7 um. The series arms are drawn tighter on capacitance, as described in the next section. The gates join a poly bus above the fingers, strapped in li1, which leaves on met1 to Rg.

Going outwards from the device:

.. list-table::
   :header-rows: 1

   * - Ring or well
     - Place
   * - Body p-tap ring, 0.41 um wide, li1 over it
     - 0.6 um from the diffusion, 0.43 um above the gate bus
   * - Edge of the isolated p-well (hole in the n-well)
     - 0.5 um outside the p-tap ring
   * - n-well ring, 2.4 um wide, with its n-tap ring 1.0 um in
     - from the p-well edge outwards
   * - Deep n-well edge
     - 1.5 um outside the p-well edge, 0.9 um inside the n-well's outer edge

The body ring leaves on one met1 stub to Rb, and the n-tap ring carries the met1 pad of the deep n-well's pin below it. Neighbouring deep n-wells are 6.8 um apart, against the 6.3 um rule, and no two arms share a well.

Series arms
-----------

The off capacitance of M1 sets the isolation in RX mode and that of M2 the isolation in TX mode, so the drain and source metal of the series arms should face each other no more than the current needs. Almost all of the wiring that Magic finds across a series arm lies over its fingers. Neighbouring drain and source stripes run side by side for the whole finger, 0.20 um apart on met1 and 0.21 um apart on li1, and each plate covers the other terminal's stripes in its half of the device. The buses and pins add little. The series arms (M1 and M2, and M2A to M2D of the stacked core) therefore differ from the shunt arms in three ways:

.. list-table::
   :header-rows: 1

   * - Feature
     - Shunt arms
     - Series arms
   * - Plate edges at the split, met2 to met4
     - 2.3 and 2.7 um
     - 2.1 and 2.8 um, 0.075 um beyond the via1 arrays
   * - li1 stripe width
     - 0.25 um
     - 0.17 um, the width of the licons
   * - met1 over a stripe
     - 0.15 to 4.85 um
     - from the via1 end to 0.3 um short of the far end (drains from 0.45 um, sources up to 4.55 um)

The narrow li1 is flush with the licons across the stripe and encloses them only along it, on two opposite sides, which both the KLayout deck and Magic accept for li.5. Where met1 stops short, li1 alone carries the current of the end of the finger to the first mcon, 0.55 um from the end, and the path resistance counts it (below). That is what keeps the cut short. Each um of cut takes about 18 fF off M1, but the loss in the bare li1 grows with the cube of its length, and at a cut of 0.6 um the TX loss at tt was already 0.001 dB above that of commit 2658af3.

Magic's capacitance between the two nodes of each series arm, in ``build/merged/jalousie_core.spice`` after ``make layout``, with each change added in turn (the middle rows come from the same script with the later changes left out):

.. list-table::
   :header-rows: 1

   * - Drawing
     - M1, TX to ANT, fF
     - M2, RX to ANT, fF
   * - As the shunt arms (commit 2658af3)
     - 91.9
     - 57.6
   * - Plates 0.7 um apart
     - 88.9
     - 55.7
   * - and li1 of 0.17 um
     - 84.5
     - 52.9
   * - and met1 cut by 0.3 um (this drawing)
     - 78.9
     - 49.4

In the stacked core M1 changes the same way, and the capacitance across M2A, M2B, M2C and M2D falls from 127.2, 120.8, 117.1 and 114.9 fF to 111.8, 105.4, 101.7 and 98.6 fF, with the MIM capacitors across the first three included. The shunt arms are unchanged (69.0 fF across M3 and M4, 151.0 fF across M3A). Both cores pass ``signoff run signoff/core.toml`` and ``signoff run signoff/core_hp.toml`` on commit 57cd34a, with DRC clean in both decks and LVS matched.

The S-parameters of the whole switch on the merged extraction of the core, from ``signoff sim signoff/jalousie.toml sp_rx --corner CORNER`` and the same for sp_tx, on the drawing of commit 2658af3 and on this one (commit 57cd34a). The gate driver, the wells and the kit's buffer are on their schematics in both.

.. list-table::
   :header-rows: 1

   * - Corner
     - RX isolation, dB
     - RX-mode antenna match, dB
     - RX loss, dB
     - TX loss, dB
     - TX isolation, dB
   * - tt
     - 41.30 to 41.82
     - -19.65 to -20.09
     - 0.459 to 0.456
     - 0.3405 to 0.3396
     - 45.51 to 46.03
   * - ss_hot
     - 38.15 to 38.63
     - -17.68 to -18.02
     - 0.587 to 0.583
     - 0.4201 to 0.4183
     - 42.39 to 42.89
   * - ss_cold
     - 41.19 to 41.70
     - -18.91 to -19.31
     - 0.464 to 0.461
     - 0.3438 to 0.3426
     - 45.40 to 45.91
   * - ff_hot
     - 39.88 to 40.40
     - -20.24 to -20.70
     - 0.513 to 0.510
     - 0.3744 to 0.3737
     - 44.11 to 44.64
   * - ff_cold
     - 45.42 to 45.96
     - -22.03 to -22.61
     - 0.347 to 0.345
     - 0.2731 to 0.2729
     - 49.60 to 50.15

Every figure improves at every corner, the TX loss included (by 0.0001 to 0.0018 dB), because the lighter M2 loads ANT less in TX mode. RX isolation reaches 40 dB at four corners but stays at 38.6 dB at ss_hot. The design failure notes give the other drawings that we tried and why 40 dB at ss_hot was not reached without TX loss.

jalousie_hp gains as much, from ``signoff sim signoff/jalousie_hp.toml`` at tt on the same two commits:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Commit 2658af3
     - Commit 57cd34a
   * - RX isolation, dB
     - 35.52
     - 36.00
   * - RX-mode antenna match, dB
     - -16.20
     - -16.57
   * - RX loss, dB
     - 0.991
     - 0.982
   * - TX loss, dB
     - 0.5214
     - 0.5211
   * - TX isolation, dB
     - 52.35
     - 52.80
   * - TX-mode antenna match, dB
     - -21.40
     - -21.63

At the other corners its RX isolation rises by 0.44 to 0.51 dB, and its TX loss moves by -0.0009 to +0.0003 dB (it rises at ff_hot and ff_cold only).

Resistors
---------

Rg, Rb and the bleed resistor are res_high_po_0p35. Each is drawn as an odd number of straight rows of at most 16 um, joined end to end on li1, so that it starts at its stub on the arm's side of the bank and ends on the far side. There, met2 verticals take Rg to its control pin and Rb to the VSS rail. The rows of one resistor add up to the schematic's length, which LVS checks after merging them. Note that each row brings its own contact head, about 685 ohm in the kit's model, so a resistor of n rows is (n - 1) heads above the schematic's single device. The arms bench runs on the extraction and sees this. M1's Rb (15.4 um) is the one body resistor drawn in a single row, which is why its length in the schematic is longer than the others' scaling alone gives.

Each bank, and the bleed resistor, lies under one rpm, p+ implant and npc window. The contact of a far head ends at its poly's end, so the npc window reaches 0.1 um past the poly on every side, the kit's npc enclosure of a poly contact (rule licon.15). signoff's deck, sky130A_mr.drc, has no licon.15. The kit's sky130A.lydrc has it among its front-end rules, which that deck leaves off as shipped, and ``tests/test_poly_contacts.py`` (run by ``make test``) runs a copy with those rules on over both cores, both gate drivers and both macros and holds their licon.15 markers to none. That deck also marks other rules on the cores, which signoff's deck passes: licon.7 and licon.8 on the resistor heads' contacts, and on the stacked core m2.3ab, m3.3ab and m4.5ab. The test does not read those markers, and they have not been examined.

Path resistance
---------------

Magic extracts capacitance only, so the script computes the resistance of each RF path from its drawn squares and cuts and writes ``circuits/core_wiring.spice``, which ``jalousie.spice`` places in series with the core's pins. ``make generated`` copies the built file there, and signoff's rebuilt check holds the two equal. The model, with the sheet and cut resistances of the kit's Magic technology file:

- A plate on met2, met3 and met4 in parallel, whose current enters spread along its length, counts a third of its end-to-end squares.
- Each via level counts its drawn cuts in parallel, and so do the mcon and licon cuts of the stripes.
- A met1 stripe carries its current over half a finger, also spread, so counts a sixth of a finger's squares, with all stripes of the terminal in parallel.
- From the end of a finger to its first mcon the current is carried by li1 alone. Over that bare length b it enters evenly, so a stripe adds r b^3 / (3 W^2), where r is the stripe's li1 resistance per um (12.8 ohm/sq over its width) and W the 5 um finger. With the series arms' cut, b is 0.55 um on 0.17 um of li1, and about 4 mohm on each side of M1.
- The bus counts its squares from the pin to the arm on met3 and met4 in parallel.

The TX, RX and return pins sit over their arm's plate, so their paths are the plate and the stripes. The ANT pin sits between the two series arms, so its path adds the bus to the farther one. TX and RX are taken to their series arm, because the shunt arm of the same node carries little current when it is off.

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance (ohm)
   * - TX pin to M1
     - 0.125
   * - ANT pin to the farther series arm
     - 0.270
   * - RX pin to M2
     - 0.165
   * - M3 to its return pin
     - 0.144
   * - M4 to its return pin
     - 0.144

These are estimates from the drawing, not an extraction. In series with the 100 ohm of the two ports, the TX and ANT paths together cost 20 log10(1 + 0.40/100), about 0.03 dB of TX loss. Against the drawing of commit 2658af3 the TX path gained 6 mohm and the ANT path 10 mohm, from the narrower plates at the split, the bare li1 and the mcons that the cut met1 no longer covers.

Well junctions
--------------

Magic's sky130 technology writes the p-well to deep n-well junction and the deep n-well to substrate junction as linear capacitors of 0.12 fF/um2 over the drawn areas, between the body and deep n-well nets and between the deep n-well and VSS. Every extract variant of the kit's Magic technology file gives 120 aF/um2 for both, with no perimeter term. The same two capacitors also carry the wiring between those nets, 2.2 to 3.4 fF a pair. The kit's pw2dn card gives 0.38 fF/um2 at zero bias and about 0.24 fF/um2 at the 1.8 V that the junction sees, and its capacitance moves with the swing. So the netlist that the benches simulate takes 0.12 fF/um2 at the drawn areas out of Magic's capacitor on exactly those two pairs of every arm and keeps the rest as wiring (``scripts/merge_fingers.py``, below). ``circuits/wells.spice`` puts the kit's pw2dn and ps2dn diodes there instead, with the drawn areas and perimeters (written by the layout script, and held equal by signoff like the path resistances). The cards that ``scripts/well_diodes.py`` writes are the kit's, area and sidewall capacitance and leakage included, with only the series resistance put into ngspice's units.

The area is the p-well inside the n-well ring for the body pair (pw2dn) and the outline of the n-well ring for the deep n-well pair (ps2dn), as in ``circuits/wells.spice``. On the drawn core (``make layout`` at commit f7a2c20) the split reads:

.. list-table::
   :header-rows: 1

   * - Pair
     - Magic, fF
     - Area, um2
     - Junction taken out, fF
     - Wiring kept, fF
   * - M1 body to deep n-well
     - 45.80
     - 353.9
     - 42.47
     - 3.33
   * - M1 deep n-well to VSS
     - 76.05
     - 611.9
     - 73.43
     - 2.62
   * - M2 body to deep n-well
     - 30.29
     - 232.2
     - 27.86
     - 2.43
   * - M2 deep n-well to VSS
     - 52.79
     - 424.0
     - 50.88
     - 1.91
   * - M3 and M4 body to deep n-well, each
     - 35.46
     - 272.8
     - 32.74
     - 2.72
   * - M3 and M4 deep n-well to VSS, each
     - 60.54
     - 486.6
     - 58.39
     - 2.15

The eight pairs keep 20.0 fF of wiring in all. Before this split the merge dropped Magic's whole capacitor on each pair, wiring included.

Every deep n-well pin is tied to VDD at the top level, so the p-well junction and its wiring load the body straight to AC ground, and the deep n-well junction sits across the supply. The arms bench prints the capacitance at M1's body in TX mode (``m1_body_cap_ff``) and the capacitance of M1's two junctions at the bias that the switch gives them (``m1_pw2dn_cap_ff``, ``m1_ps2dn_cap_ff``), read from the kit's diodes in an operating point of the wells cell alone. In ``signoff sim signoff/jalousie.toml arms --corner tt`` on the merged extraction (commit f7a2c20) they read 617 fF, 110 fF and 94 fF. M1's body adds up as about 504 fF of its own junctions and gate, the 110 fF of the p-well junction and 3 fF of wiring beside it.

When the deep n-wells floated behind Rw, the p-well junction reached the body only in series with the deep n-well, and M1's body read 556 fF at tt. The deep n-well then formed a second pole with the body, and the bodies settled with tails of up to 25 ns at ss_hot. The design failure notes give the three attempts at this and why the wells are now tied.

Merged fingers
--------------

Magic writes every finger as a device of its own, 250 transistors for the core, and in a capacitance-only extraction all fingers of an arm join the same four nets. ``make layout`` therefore takes the drawing through ``signoff extract`` and ``scripts/merge_fingers.py``, which writes the netlist that every bench simulates (``build/merged/jalousie_core.spice``, named by the core's ``extracted`` key). Each group of device lines that agree in every net and size becomes the first of them with ``m`` set to the group's size. A finger that Magic wrote with drain and source the other way round stays in its own group, because the edge fingers have other junction areas. Every other line is copied unchanged, except the well capacitors above, which keep their names and nets and get the wiring as their value. The script also writes the same netlist with every finger kept, for the merge check.

signoff holds a project's own netlist only to the schematic and to half of Magic's capacitance, so the script reads back what it wrote and refuses it unless the capacitance between every pair of nets equals Magic's, the sum of ``m`` over each set of nets equals Magic's device count, and every other line is Magic's, in order. On each well pair, Magic's capacitance less the written one must equal 0.12 fF/um2 times the drawn area within a part in 10^9, and what is kept must not be negative, so a wrong area, a wrong pair or the two areas swapped stops ``make layout``. Its tests hold the same on a small netlist in ``tests/cases``. The merged core holds 16 transistors, four to an arm: the two orientations of the inner fingers and the two edge fingers. The bench merge_check simulates sp_tx and sp_rx at tt on both netlists, and our row merge_difference holds the largest difference of any figure to 0.01 dB. With the core's extracted key set, ``signoff extract`` returns the project's netlist, so the Makefile empties the variable ``core_netlist`` of ``signoff/core.toml`` for its own call and gets Magic's.

The stacked core
----------------

``jalousie_hp_core`` makes M2 and M3 stacks of four members (M2A to M2D, M3A to M3D). Every member is a whole arm as above, with its own device, body ring, n-well ring, deep n-well and bank, and the script draws it with the same functions. The script reads everything from ``circuits/jalousie_hp_core.spice``: each member's finger count, its Rg and Rb, the Rw from its deep n-well to ``vdd``, the Rds across it, the MIM capacitor across it and the MIM capacitor from its body to its drain. It assigns a resistor or capacitor to a member by its nets. It refuses a schematic where one joins no single member, where a body capacitor does not take a member's body on its top plate and one of that member's nodes on its bottom plate, where a stack does not chain, or where its members have different gate lines.

.. image:: jalousie_hp_core.png

The core is 824.0 um by 51.9 um (42,780 um2), against 257.6 um by 30.9 um for jalousie.

Row and nodes
~~~~~~~~~~~~~

The members sit in one row, M3D, M3C, M3B, M3A, M1, M2A, M2B, M2C, M2D and M4. Each member has one node on top and the other at the bottom, and the next member takes the same node on the same side, so every node between two neighbours is one bus in the top or bottom band. This works because drain and source of a member are interchangeable. TX stays on top as in jalousie, and with four members to a stack the other nodes land as follows:

.. list-table::
   :header-rows: 1

   * - Net
     - Drawn as
     - Label
   * - TX
     - Top bus between M3A and M1
     - ``tx`` on met4, over M1
   * - ANT
     - Bottom bus between M1 and M2A, with the bleed resistor under it
     - ``ant`` on met4, in the middle
   * - m3_1, m3_3, m2_2
     - Bottom buses between neighbouring members
     - on met3, over the bus
   * - m3_2, m2_1, m2_3
     - Top buses between neighbouring members
     - on met3, over the bus
   * - RX
     - Bottom bus between M2D and M4, so M4 has RX below and its return above
     - ``rx`` on met4, over M2D
   * - TX and RX shunt returns
     - Top plates of M3D and M4
     - ``tx_return``, ``rx_return`` on met4
   * - Gate lines
     - met3 along the top edge, joining the Rg of every member of a stack
     - ``g_tx_shunt``, ``g_rx_series`` on met3
   * - VDD
     - met1 rail above the VSS rail, for the Rw
     - ``vdd`` on met1

The banks follow the rule of the floorplan above, so M3A and M3B face each other across the m3_1 gap, M3C and M3D across m3_3, and so on. Each member keeps its ``x<member>/gate`` and ``body_<member>`` labels on its stubs. VSS is still the only substrate tap.

Rw and Rds
~~~~~~~~~~

Both are res_high_po_0p35 rows in the member's bank, below Rb, drawn like Rg and Rb in odd numbers of straight rows joined on li1. Every Rds is 3 um long and so takes one row. Each member also draws its own Rb from its ``rb_l``, so the upper members' shorter body resistors (7.01 um on M2A against 9.6 um on M2D) come out as the schematic gives them, and LVS compares each length within 1 %. Rw's first row joins the n-tap ring on a met1 stub, which carries the ``dnw_<member>`` label, and its far end rises on met2 through the VSS rail to the VDD rail. Rds starts 0.3 um below the split, in the source half of the device, and reaches the lower plate on a met2 strap over the rings. Its far end rises in the bank's channel and comes back to the upper plate on a met3 strap 0.8 um above the split (at 3.5 um on M3A to M3D and 3.6 um on the series members M2A to M2D). M1 also has an Rw. M4 has none, and its deep n-well keeps the met1 pad of jalousie.

MIM capacitors
~~~~~~~~~~~~~~

Every member of a stack except the last (M2D, M3D) carries two MIM capacitors, one across it (XC2A to XC3C) and one from its body to its drain (XCB2A to XCB3C). Each is drawn beyond the arm, on the side of its bottom-plate node (the second node in the schematic), with w along x and l along y. The capm starts 1.0 um beyond the n-well ring, where the plate holds met3 alone. On that side the plate stops at met3 and grows 1.0 um around the capacitor past the bus band, so the met3 under the capm is the bottom plate. The capacitor across a member has its bottom plate on the source and the body capacitor has it on the drain, so the two lie on opposite sides of the member and both of its plates stop at met3. Each capm joins its met4 through via3 on a 0.8 um pitch, 0.3 um in from its edge.

The capacitor across the member is centred on it. The drain reaches its top plate through a 4 um met4 strap that runs from the far edge of the drain half of the device, across the source half, to the capm. Where the strap lies over the drain half it drops onto the drain plate through via3, placed exactly on the plate's via2 array. M3A's, M3C's and M2B's capacitors across the member lie below the row, and M3B's, M2A's and M2C's lie above it. The kit's rules are kept with margin: met3 encloses the capm by 1.0 um (capm.3 asks 0.14 um), no via2 lies under a capm (capm.8), and other met3 stays more than 1.34 um away (capm.11).

The strap is narrow because a wide met4 over the bottom plate's met3 adds capacitance across the member, in parallel with the MIM. When M2A's capacitor was 16.8 um, Magic found 213 fF across M2A with the whole width of the member covered and 143 fF with the strap. The rest of the extra capacitance scales with the capacitor's area, about 0.1 fF/um2. On the drawing of commit d411eb4:

.. list-table::
   :header-rows: 1

   * - Member
     - MIM across, um
     - Body capacitor, um
     - Across the member, fF
   * - M3A, M3B, M3C
     - 12.3, 8.7, 5.4
     - 15.3, 12.1, 8.4
     - 151.0, 144.3, 139.3
   * - M3D
     - none
     - none
     - 137.8
   * - M2A, M2B, M2C
     - 11.3, 8.0, 4.9
     - 13.9, 11.0, 7.6
     - 127.2, 120.8, 117.1
   * - M2D
     - none
     - none
     - 114.9

The inner nodes see 28 to 38 fF of Magic's capacitance to VSS, besides their junctions and wells.

Body capacitors
~~~~~~~~~~~~~~~

A body is a high-impedance node, so its capacitor takes the body on the capm and the drain on the met3 bottom plate, whose capacitance to the substrate then falls on the drain. The capacitor sits at the bank's end of the member's column, 1.0 um in from the plate's edge, so its met3 stays inside the column and clear of the bus beside it. The body comes up from the corner of the p-tap ring on the bank's side and the drain's side, which lies just outside the plates. A via stack there rises from the ring's li1 to met4, and a 0.6 um met4 strap turns onto the drain plate and runs straight out to the capm. The stack keeps 0.4 um from the plates, and the strap crosses nothing but the drain's own met3, so the capacitance it adds lies across the body capacitor. The Rb stub with its ``body_<member>`` label stays where it was, on the same ring.

M3A's, M3C's and M2B's body capacitors lie above the row, and M3B's, M2A's and M2C's below it. For M2A, whose drain is ANT, the capacitor sits below the row next to the ANT bus, with the bus's met4 1.0 um from the capm.

The table gives Magic's capacitance from each body in ``build/merged/jalousie_hp_core.spice``, without the body capacitors (the same drawing with the XCB lines taken out of the schematic) and with them:

.. list-table::
   :header-rows: 1

   * - Body
     - Drain
     - Capacitor, um
     - To the drain, fF
     - To VSS, fF
     - To all other nets, fF
   * - M3A
     - TX
     - 15.3
     - 6.48 to 30.40
     - 1.34 to 2.93
     - 27.60 to 27.81
   * - M3B
     - m3_1
     - 12.1
     - 6.96 to 23.22
     - 1.34 to 2.36
     - 27.10 to 27.23
   * - M3C
     - m3_2
     - 8.4
     - 6.48 to 15.24
     - 1.34 to 2.24
     - 27.60 to 27.76
   * - M2A
     - ANT
     - 13.9
     - 5.99 to 26.55
     - 1.19 to 2.39
     - 23.03 to 23.16
   * - M2B
     - m2_1
     - 11.0
     - 5.49 to 19.02
     - 1.19 to 2.35
     - 23.54 to 23.70
   * - M2C
     - m2_2
     - 7.6
     - 5.99 to 13.87
     - 1.19 to 1.75
     - 23.03 to 23.16

The other nets are the member's gate behind Rg, its source and its deep n-well, and for M3A also VDD. Each body gains 0.13 to 0.21 fF there. Most of what is added lies across the capacitor itself, 0.10 to 0.14 fF/um2 of its area, which is 5 to 7 % on top of the MIM's 2 fF/um2. It is in the extracted netlist, so every bench on the extraction sees it. The 0.6 to 1.6 fF to VSS grows with the size of the capacitor, so we take it to be the edge of the capm's met4, not the strap.

Generated files and checks
~~~~~~~~~~~~~~~~~~~~~~~~~~

The script writes ``core_wiring_hp`` and ``wells_hp`` as it does for jalousie, and ``make generated`` copies them to ``circuits/``. ``wells_hp`` has one pw2dn and one ps2dn diode for each of the ten members, at its drawn hole and outline. The path resistances are:

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance (ohm)
   * - TX pin to M1
     - 0.125
   * - ANT pin to the farther of M1 and M2A
     - 0.265
   * - RX pin to M2D
     - 0.124
   * - M3D to its return pin
     - 0.109
   * - M4 to its return pin
     - 0.138

``make layout`` extracts the hp core through ``signoff extract`` of ``signoff/core_hp.toml`` and merges its fingers into ``build/merged/jalousie_hp_core.spice`` (1,094 device lines into 114), with every finger in ``build/merged/jalousie_hp_core_fingers.spice``. The MIM capacitors and the extra resistors pass through the merge unchanged, and its checks hold as for jalousie, with the area junction taken out of 20 well capacitors.

``signoff run signoff/core_hp.toml`` judges the stacked core alone, as ``signoff/core.toml`` does jalousie's, with the sp_tx deck that ``make decks`` writes for jalousie_hp. On the drawing of commit 57cd34a the whole run ends SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - KLayout DRC, the kit's deck
     - no violation
   * - Magic DRC, full rules
     - no violation
   * - netgen LVS
     - 60 devices and 31 ports match, the twelve MIM capacitors at their schematic areas
   * - ``core_wiring_hp`` and ``wells_hp``
     - committed copies equal the drawing's
   * - TX insertion loss at 2.44 GHz, extracted core in the whole jalousie_hp (limit 2.0 dB)
     - 0.521 dB at tt, 0.586 dB at ss_hot, the worst corner

Gate driver
-----------

The gate driver is drawn as a block of its own, to sit above the core with its four outputs facing the core's gate pins. ``layout/gate_driver.py`` draws it with klayout.db and the core script's layer table, and reads every stage from ``circuits/gate_driver.spice``: a stage is the pfet and nfet that share a gate net and a drain net, and its input and output are those two nets. A schematic change therefore moves the drawing. For example, the planted fault ``tx_shunt_gate_polarity`` feeds the TX shunt stage from ``tx_b``, and the redrawn driver then joins that stage's gate to the ``tx_b`` track. The script refuses a device whose source and body are not on its own supply, or a gate and drain net that do not hold exactly one pfet and one nfet of the same l and m.

jalousie_hp's driver is the same function with other multipliers. An extracted cell has no parameters, so ``circuits/gate_driver_hp.spice`` is a wrapper cell ``gate_driver_hp`` that places ``gate_driver series=8 shunt=8`` and nothing else, and ``jalousie_hp_macro.spice`` places the wrapper. ``python3 layout/gate_driver.py --cell gate_driver_hp`` reads the multipliers from that instance. signoff's LVS in Magic and netgen takes the parameterised ``m`` as it is, so it compares the drawing with the wrapper directly: an hp drawing with one finger to each stage fails it, with ``XDRIVER/XPT2`` at W 10.4 um in the schematic against 1.3 um in the layout.

Floor plan
~~~~~~~~~~

The stages sit in one row in the schematic's order, TX input, series and shunt stages, then the same for RX. Each stage is a column like a standard cell, with the nfet above a VSS rail along the bottom edge, the pfet in an n-well strip above it, and an n-tap with the VDD rail above that. The fingers run vertically through both devices and are joined by a poly strap in the gap between them, contacted on the left of the diffusion. Sources run to their rail on li1, and the drains cross the gap on li1, where a met1 bar joins them over the strap. A stage of m fingers shares its diffusion, with the sources on the even stripes, so the hp output stages are eight fingers on a 0.46 um pitch.

Above the VDD rail a channel of met3 tracks carries every net that joins more than one stage (``tx_b``, ``rx_b``, ``g_tx_series`` and ``g_rx_series``). Each gate and each output rises to its track on a met2 vertical. A track takes the lowest row where its first vertical lies at least 0.8 um past the last vertical of the track before it, and in both drivers the four tracks fit in one row. The enables leave on their verticals at the top edge, and every output falls on a 0.5 um met2 vertical to the bottom edge, across the VSS rail. The only substrate tap is the p-tap under the VSS rail, which is the same net as the core's VSS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Outline, um
     - Area, um2
     - Devices
   * - ``gate_driver``
     - 12.82 by 6.20
     - 79.5
     - 12 transistors, one finger each (pfet 1.3 um, nfet 0.65 um, L 0.15 um)
   * - ``gate_driver_hp``
     - 25.70 by 6.20
     - 159.3
     - input stages of one finger, output stages of eight

Pins
~~~~

Coordinates are the label's, in um from the lower left corner of the boundary (235/4). Every output pin reaches the bottom edge, and the enables reach the top edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and shape
     - ``gate_driver``
     - ``gate_driver_hp``
   * - ``en_tx``
     - met2, 0.5 um wide
     - (0.90, 5.95)
     - (0.90, 5.95)
   * - ``en_rx``
     - met2, 0.5 um wide
     - (6.81, 5.95)
     - (13.25, 5.95)
   * - ``g_tx_series``
     - met2, 0.5 um wide
     - (3.935, 0.25)
     - (5.775, 0.25)
   * - ``g_tx_shunt``
     - met2, 0.5 um wide
     - (5.905, 0.25)
     - (10.965, 0.25)
   * - ``g_rx_series``
     - met2, 0.5 um wide
     - (9.845, 0.25)
     - (18.125, 0.25)
   * - ``g_rx_shunt``
     - met2, 0.5 um wide
     - (11.815, 0.25)
     - (23.315, 0.25)
   * - ``vdd``
     - met1 rail, 0.6 um high, full width
     - (0.50, 3.95)
     - (0.50, 3.95)
   * - ``vss``
     - met1 rail, 0.6 um high, full width, bottom edge
     - (0.50, 0.30)
     - (0.50, 0.30)

Edge row
~~~~~~~~

``signoff/gate_driver.toml`` and ``signoff/gate_driver_hp.toml`` (named gate-driver-hp) judge each cell alone: DRC in KLayout and Magic, LVS in netgen and one row, driver_edge, from our own ``signoff/gate_driver.limits.toml`` at the five corners of the core. The row holds the slowest 10 to 90 % edge of the four outputs, both ways, to 12.5 ns. A 12.5 ns edge is a single pole of 5.7 ns, which settles within 1 % in 26 ns, well inside the sequencer's minimum break-before-make gap of two 32 MHz periods (62.5 ns).

The bench ``benches/driver_edge.sp`` places the whole top level with its RF ports grounded, so each output drives exactly its arms' Rg and gates, and the wells are tied as the top level ties them. The configuration lists only the driver, so the driver is its extraction and the core is its schematic. The enables come through the kit's buf_2, as in the other benches, and ``make decks`` writes jalousie_hp's copy. Note that an output's edge is mostly the RC charge of its line through Rg, because the near-minimum inverters are only a few times stronger than Rg, and where an output steps past its 10 % or 90 % level at once its edge reads well under 1 ns. The maximum time step is 5 ps, and halving it to 2.5 ps at ss_hot moved the worst edge by 0.02 %.

Whole runs ``signoff run signoff/gate_driver.toml -j 2`` and ``signoff run signoff/gate_driver_hp.toml -j 2`` on the drawing of commit 45702c1 both end SIGNOFF PASS, with the driver extracted:

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst edge (corner)
     - At tt
     - Slowest output at tt
   * - ``gate_driver``
     - 6.68 ns (ss_cold)
     - 4.85 ns
     - ``g_tx_series`` rising
   * - ``gate_driver_hp``
     - 4.58 ns (ss_cold)
     - 2.92 ns
     - ``g_tx_shunt`` rising

Whole switch
~~~~~~~~~~~~

The whole switch simulates the extracted driver of each variant as well. ``signoff/jalousie.toml`` lists ``gate_driver`` and ``signoff/jalousie_hp.toml`` lists ``gate_driver_hp`` as cells with their layouts, so every deck and command bench of both configurations runs Magic's extraction of the driver beside the merged extraction of the core. Magic finds 0.8 to 2.1 fF of wiring on each signal net of ``gate_driver`` and 1.2 to 5.3 fF on those of ``gate_driver_hp``, the most on the series outputs, whose verticals run the full height of the cell. We ran ``signoff sim CONFIG BENCH --corner tt`` for sp_tx, sp_rx, idd, bbm, arms, top and model on the tree of commit 8c91161 and compared the figures with the last whole runs of both configurations with the schematic driver:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - jalousie, schematic driver
     - jalousie, extracted
     - jalousie_hp, schematic driver
     - jalousie_hp, extracted
   * - TX insertion loss (sp_tx), dB
     - 0.34050
     - 0.34064
     - 0.52137
     - 0.52138
   * - RX insertion loss (sp_rx), dB
     - 0.45902
     - 0.45909
     - 0.99053
     - 0.99062
   * - Settling after a mode edge (top), ns
     - 285
     - 285
     - 285
     - 285
   * - Series gate overlap (bbm), ns
     - 0
     - 0
     - 0
     - 0
   * - Slowest gate tail (arms), ns
     - 9.53
     - 9.48
     - 9.162
     - 9.161
   * - Slowest tail of any node (arms), ns
     - 11.513
     - 11.513
     - 12.976
     - 12.976
   * - Switch P1dB (model), dBm
     - 15.32
     - 15.32
     - 22 (top of the sweep)
     - 22 (top of the sweep)

The largest change is in a single gate tail, M4's as it turns off on jalousie, which moves from 9.29 to 9.38 ns, and no row changes its verdict. The static current, the model's own losses and jalousie_hp's missed row arm_resistor_factor (57.7 at tt) read the same as before.

The planted fault ``tx_shunt_gate_polarity`` patches the driver's schematic, so both of its fault entries in ``signoff/jalousie.toml`` now redraw the driver (``make -s build/gds/gate_driver.gds``) before they run. On a patched copy at tt the extracted driver feeds M3's stage from ``tx_b``, sp_tx reads a TX loss of 20.69 dB and the model bench a model TX loss of 20.69 dB. ``signoff run signoff/jalousie.toml --only faults -j 2`` at commit 9788753 caught all six of jalousie's faults, the two driver faults with a TX loss of 18.3 to 24.0 dB over the five corners.

The analog macro
----------------

The macro is the block that an SoC team places: each variant's core with its gate driver above it, the four gate lines and the supplies joined on metal. ``layout/macro.py`` reads both GDS files, places the core where its script drew it and centres the driver over the outermost gate pins, 12 um above the core's top edge. Each gate line drops from the core's met3 pin and from the driver's met2 pin on met3 to a met4 track of its own in that channel, so the lines cross only on different metals. The driver's rails run out past its left edge on met1, and a met2 drop with via1 at both ends takes each to the core's rail of the same name. jalousie's core has no VDD rail, so its macro's VDD is the driver's rail alone.

Every port of the macro's schematic (``circuits/jalousie_macro.spice``, ``circuits/jalousie_hp_macro.spice``) is labelled again in the macro's own top cell, on the metal that the child labelled. The gate lines are inner nets. The body and deep n-well pins of the core stay ports, because the top level hangs the well diodes on them and ties the deep n-wells that do not float to VDD.

.. list-table::
   :header-rows: 1

   * - Macro
     - Core
     - Driver
     - Outline
   * - ``jalousie_macro``
     - ``jalousie_core``
     - ``gate_driver``
     - 257.6 x 49.1 um, 12,650 um2
   * - ``jalousie_hp_macro``
     - ``jalousie_hp_core``
     - ``gate_driver_hp``
     - 821.7 x 70.1 um, 57,618 um2

``make layout`` draws both macros, extracts each with ``signoff extract`` of its own configuration and merges its fingers as for the cores, into ``build/merged/jalousie_macro.spice`` and ``build/merged/jalousie_hp_macro.spice``. ``signoff/macro.toml`` and ``signoff/macro_hp.toml`` judge the drawing (DRC in KLayout and Magic, netgen LVS, the LEF abstract) and the TX insertion loss through the whole extracted macro at every corner, which the core's row limits to 2.0 dB. The sp_tx deck runs unchanged, because each top level places its macro. The whole-switch configurations keep listing the core and the driver as leaf cells.

In the clean-clone CI run of commit cbab39f both macro configurations end SIGNOFF PASS: DRC clean in both decks, LVS matched, the abstract true of the drawing, and a TX loss through the whole extracted macro of 0.340 dB at tt and 0.419 dB at ss_hot for ``jalousie_macro`` and 0.521 dB and 0.586 dB for ``jalousie_hp_macro``. That is within 0.0003 dB of the same row in the core configurations, so joining the gate lines on metal adds nothing that the RF paths see.

Abstracts
---------

``layout/lef.py`` writes the LEF abstract of a drawn block from its GDS into ``build/lef``: the outline from the boundary layer, each port of the block's schematic as the metal under its label in the top cell, and every other shape on li1 to met5 as obstruction. Shapes keep the cell's own coordinates and ORIGIN moves the outline's lower left corner to the placement point. The enables and, on a core, its gate inputs are INPUT SIGNAL, VDD and VSS are POWER and GROUND, and the RF, body and deep n-well pins are INOUT ANALOG. ``make layout`` writes the abstracts of both cores, both drivers and both macros, and each block's configuration lists its abstract for signoff's lef check.

Hazards met here
----------------

- signoff renames an inner net such as ``xdut.x1.n`` to its extracted name only where the deck places the extracted cell itself. The core sits inside the macro inside ``jalousie``, so the bbm deck names the extracted gate nets (``xmacro.xcore.xm1_gate``) directly.
- LVS compares the merged length of each resistor, but not the source and drain junction areas. A finger pitch drawn wider than the schematic's passes DRC and LVS and adds capacitance to every floating body. The planted layout fault ``tests/faults/finger_pitch_wide.patch`` is this slip, and our row arm_time_constant catches it on the extraction.

Working on the layout
---------------------

``make layout`` draws both cores and both gate drivers into ``build/gds``, writes the cores' generated files into ``build/layout``, extracts the cores with Magic into ``build/extracted`` and writes the merged and per-finger netlists into ``build/merged``. ``signoff run signoff/core.toml --only drc,lvs`` judges jalousie's drawing in seconds, and ``signoff run signoff/core_hp.toml --only drc,lvs`` the stacked core's in under a minute. After a change that moves the path resistances or the wells, ``make generated`` refreshes the committed copies.
