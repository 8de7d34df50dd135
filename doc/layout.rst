Core layout
===========

The drawn block is ``jalousie_core``: the four switch arms, their gate, body and deep n-well resistors, and the antenna bleed resistor. ``layout/jalousie_core.py`` draws it with klayout.db into ``build/gds/jalousie_core.gds`` (``make layout``). The script reads the finger counts and resistor lengths from the core's schematic, so the two cannot drift apart without a schematic change. It knows this core and nothing else.

.. image:: jalousie_core.png

The picture comes from ``make picture`` (``layout/plot_core.py``) on the built GDS. The core is 260 um by 32.4 um.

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
   * - VDD
     - met2 rail above it
     - ``vdd`` on met2
   * - Gate controls
     - met3 stubs at the top edge, one per arm
     - ``g_tx_series``, ``g_tx_shunt``, ``g_rx_series``, ``g_rx_shunt`` on met3

The shunt arms return through pins of their own, not through VSS, so that the top level can put the drawn return resistance in series with them (below). They are joined to VSS outside the core.

Each arm has its resistor bank beside it: M3's on its left, M1's on its right, M2's on its left and M4's on its right. The antenna bleed resistor lies under the ANT bus between the two inner banks.

The labels ``xm1/gate`` to ``xm4/gate`` (the gate behind Rg), ``body_m1`` to ``body_m4`` and ``dnw_m1`` to ``dnw_m4`` sit on the met1 stubs from each arm to its bank, so that benches can probe them on the extraction and under a layout fault.

Arms
----

Each device is one row of 5 um fingers at L 0.15 um on a 0.46 um pitch, with 0.31 um source and drain stripes. The sources are the even stripes, the two ends included, and the drains are the odd ones. Every stripe carries li1 and met1 over its full length. The drains take via1 in the upper half of the finger and the sources in the lower half, so a met2, met3 and met4 plate over each half, joined by via arrays, collects one terminal and runs straight to its bus. The gates join a poly bus above the fingers, strapped in li1, which leaves on met1 to Rg.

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

The body ring and the n-tap ring each leave on one met1 stub to Rb and Rw. Neighbouring deep n-wells are 6.8 um apart, against the 6.3 um rule, and no two arms share a well.

Resistors
---------

Rg, Rb, Rw and the bleed resistor are res_high_po_0p35. Each is drawn as an odd number of straight rows of at most 14 um, joined end to end on li1, so that it starts at its stub on the arm's side of the bank and ends on the far side. There, met2 verticals take Rg to its control pin, Rb to the VSS rail and Rw to the VDD rail. The rows of one resistor add up to the schematic's length, which LVS checks after merging them. Note that each row brings its own contact head, about 685 ohm in the kit's model, so a resistor of n rows is (n - 1) heads above the schematic's single device (6 to 13 % here). The arms bench runs on the extraction and sees this.

Path resistance
---------------

Magic extracts capacitance only, so the script computes the resistance of each RF path from its drawn squares and cuts and writes ``circuits/core_wiring.spice``, which ``jalousie.spice`` places in series with the core's pins. ``make generated`` copies the built file there, and signoff's rebuilt check holds the two equal. The model, with the sheet and cut resistances of the kit's Magic technology file:

- A plate on met2, met3 and met4 in parallel, whose current enters spread along its length, counts a third of its end-to-end squares.
- Each via level counts its drawn cuts in parallel, and so do the mcon and licon cuts of the stripes.
- A met1 stripe carries its current over half a finger, also spread, so counts a sixth of a finger's squares, with all stripes of the terminal in parallel.
- The bus counts its squares from the pin to the arm on met3 and met4 in parallel.

The TX, RX and return pins sit over their arm's plate, so their paths are the plate and the stripes. The ANT pin sits between the two series arms, so its path adds the bus to the farther one. TX and RX are taken to their series arm, because the shunt arm of the same node carries little current when it is off.

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance (ohm)
   * - TX pin to M1
     - 0.119
   * - ANT pin to the farther series arm
     - 0.289
   * - RX pin to M2
     - 0.156
   * - M3 to its return pin
     - 0.144
   * - M4 to its return pin
     - 0.144

These are estimates from the drawing, not an extraction. In series with the 100 ohm of the two ports, the TX and ANT paths together cost 20 log10(1 + 0.41/100), about 0.04 dB of TX loss.

Well junctions
--------------

Magic's sky130 technology writes the p-well to deep n-well junction and the deep n-well to substrate junction as linear capacitors of 0.12 fF/um2 over the drawn areas, between the body and deep n-well nets and between the deep n-well and VSS. ``circuits/wells.spice`` puts the kit's pw2dn and ps2dn diodes on the same nodes, with the drawn areas and perimeters (written by the layout script, and held equal by signoff like the path resistances). To count the area capacitance once, the diode cards that ``scripts/well_diodes.py`` writes have ``cj = 0``. They keep the sidewall capacitance, which the extraction lacks, and the leakage, which the idd bench needs. Note that the kit's area capacitance of the p-well junction is larger than Magic's figure (0.38 fF/um2 at zero bias, about 0.24 at the 1.8 V it sees), so the extracted body carries less well capacitance than the schematic did.

The arms bench prints the capacitance at M1's body and deep n-well in TX mode (``m1_body_cap_ff``, ``m1_well_cap_ff``). In the CI run of the arms bench at tt they read 551 fF and 221 fF. The deep n-well can be added up by hand from the extracted netlist and the cards at 1.8 V of reverse bias:

.. list-table::
   :header-rows: 1

   * - Part
     - fF
   * - Magic, deep n-well to VSS
     - 76
   * - Magic, deep n-well to the RF nets and stubs
     - 9
   * - Kit, n-well sidewall (117 um of outer edge)
     - 71
   * - To the body: Magic's 46 fF and the kit's p-well sidewall of 26 fF (98 um), in series with the rest of the body's 551 fF
     - 62
   * - Sum
     - 218

With the kit's area capacitance kept as well, the same sum would come to about 296 fF, so the 221 fF that the bench reads shows the area counted once.

Hazards met here
----------------

- signoff renames an inner net such as ``xdut.x1.n`` to its extracted name only where the deck places the extracted cell itself. The core sits inside ``jalousie``, so the bbm deck names the extracted gate nets (``xcore.xm1_gate``) directly.
- LVS compares the merged length of each resistor, but not the source and drain junction areas. A finger pitch drawn wider than the schematic's passes DRC and LVS and adds capacitance to every floating body. The planted layout fault ``tests/faults/finger_pitch_wide.patch`` is this slip, and our row arm_time_constant catches it on the extraction.

Working on the layout
---------------------

``make layout`` draws the core and writes the two generated files into ``build/layout``. ``signoff run signoff/core.toml --only drc,lvs`` judges the drawing in seconds, and ``signoff extract signoff/core.toml jalousie_core`` writes the extracted netlist to ``build/extracted``. After a change that moves the path resistances or the wells, ``make generated`` refreshes the committed copies.
