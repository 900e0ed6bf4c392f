Layout notes
============

The drawn core is 138.8 x 98.8 um inside its prBoundary. The MIM field fills the east, and the transistors sit west of it in three rows (mirror, amplifier and followers, load pair) with the feedback transistor, the element and its adapt switch beside the field's vf and pd lines. A vss plane on met5 covers the whole boundary, and vf stays on met4 and below. The photodiode faces the north edge, where pd and pd_amp leave side by side next to the field's north-west corner.

.. list-table:: Pins
   :header-rows: 1

   * - Edge
     - Pins
   * - North
     - pd (met3), pd_amp (met4), vdd strap on met4 along the west part of the edge
   * - West
     - ibias and iref (met3) beside the mirror row, adapt (met3) at the inverter
   * - South
     - out and ref (met4) at the south-west corner, vss strap on met4 along the rest of the edge

Each entry below is a failure met while drawing the core, with its cause and its fix.

Via4 to the plane did not connect
---------------------------------

The first LVS run reported the amplifier input and the adapt inverter's nfet as reaching ground only through the substrate. Both rows reach vss through via stacks up to the met5 plane, and the GDS held no via4 at all. There were two causes. Painting met5 over a via4 in Magic replaces the cut, so the plane is now painted before any via. And Magic draws the via4 cut 0.19 um inside the contact area, so a 0.8 um square gives no cut. The via4 area is now 1.18 um with 1.6 um pads.

No met5 left for vf in the field
--------------------------------

With the plane on met5, vf's top plates can only be joined on met4 or met3. A met4 wire across a column meets the bottom-plate strips that the kit unit brings up on its east side. We run one met4 bar for vf across the row gap north of C2 and break the vss strip chains where it crosses. Each half of a broken chain still reaches the north or south ring row, which are joined on met3. The two vo lines are joined by a met3 line just outside the east ring instead of met5. That line must stay 0.4 um from the ring's wide bottom plates (met3.3d), not 0.3 um.

pd has to go round C2's vo line
-------------------------------

C2's bottom plate (vo) leaves the centre down the column gap east of it to the south vo line. The east Clead unit lies beyond that line, so its pd connection goes north of C2 instead. Both Clead plates join one met3 pd line on the north side of a 5.6 um row gap, with the vf bar in the same gap 0.4 um to the south of it. The 4.4 um column gaps keep the vo line 2.7 um from the east Clead plate. The Clead units are 8.66 um and sit centred in their slots, so their pair keeps its centroid on C2.

The extracted core has 1.7 fF from vo to vf outside C2 (11.2 fF as extracted, less the 9.5 fF that Magic counts between a unit's own plates) and 0.56 fF from vo to pd.

The plane adds about 135 fF to vf
---------------------------------

Drawn with the plane cut back to the transistor side, the extracted vf to vss capacitance falls from 277 fF to 142 fF. So the plane over the MIM field adds about 135 fF to vf and 63 fF to vo. Of the 277 fF, 114 fF is Magic's count between the twelve C1 units' own plates, and the rest is real. The plane's share raises A' by about 4 %, which the gain row on the extracted core covers.

Switch gate contact too close to the element gate
-------------------------------------------------

The element and the adapt switch are generated without guard rings and flattened, with the switch's drain contacts placed on the element's, so that the two diffusions merge into one vf diffusion. The switch's gate contact pad then came 0.20 um from the corner of the element's gate poly, under the 0.21 um spacing (poly.2). Its west edge is trimmed by 0.02 um in the script, which leaves 0.06 um of poly round the contact.

Smaller drawing rules met on the way
------------------------------------

Magic's full rules flagged four more things, each fixed in the script:

- The two load pfets' wells were 1.2 um apart (nwell.2a), so the pair is now 2 um apart.
- Terminals 0.36 um and 0.62 um apart on one bus each had their own via2, too close for the cuts and their met2 pads (via2.2, met2.2). Terminals closer than 0.8 um now share one via2.
- The element's well tap needs local interconnect 0.08 um past its contact on two sides (li.5).
- A vss line from the field's ring passed 1.3 um from a ring unit's capm (capm.11, 1.34 um).

Half the amplifier bias moved the field onto the strap
------------------------------------------------------

The buses over the mirror row start above its tallest device, and the field is placed so that its south vo line is level with the highest bus. With the planted fault that halves the amplifier's bias device, the mirror row lost 4 um and the field came down onto the south vss strap. The buses now start at least 6.6 um up.
