Primitives
==========

The package ``primitives`` draws matched structures for IHP SG13G2 in Magic. Each structure is placed as a child
cell of the cell being edited, named ``PARENT_INSTANCE``, and carries the property ``primitive`` that the ring check
reads. The transistors come from the kit's own Magic generators (``sg13_lv_nmos_draw``, ``sg13_lv_pmos_draw``). The
procs cut the generator's gate contacts down to one side per finger, tie the dummies, strap sources and drains on
metal2, join each net on a vertical metal3 trunk to the right of the guard ring, and label the pins.

.. code-block:: tcl

   lappend auto_path /path/to/mismatch-primitives/lib
   package require primitives
   primitives::pair_centroid xpair -w 16 -l 1 -fingers 8 -nets {DA DB GA GB S VSS}

A bad parameter stops the proc with an error that names the parameter, before anything is drawn. The cases are
in ``tests/magic/parameters.tcl``.

Placement and return value
--------------------------

Every proc that draws a child cell takes ``-origin {x y}`` in um (default {0 0}) and places the child so that the
lower left corner of its box lies on that point. The proc returns a dict with ``cell``, ``instance``, ``bbox`` and
``pins``, in um in the parent. The box ``{llx lly urx ury}`` covers every layer as it is written to GDS. This
includes the pSD that the kit's GDS output adds 0.03 um around a p+ tap, 0.18 um around p+ diffusion and 0.3 um
around a PMOS gate, and the SalBlock it adds 0.2 um around an rppd body, so structures placed edge to edge by their
boxes keep their implants apart. ``guard_ring`` and ``via`` draw flat in the cell being edited, around the box or on
the point they are given, and return their box in the same way.

Each pin is returned as net to ``{x1 y1 x2 y2 layer}``, a rectangle of the pin's metal (a trunk, a ring side, a
plate strip or a lead) with the label inside it. Nothing of another net runs over it on the next metal up, so a via
to that metal may land anywhere on it. The pins of each proc are listed in its section.

Every length and position must lie on the 0.005 um grid. An off-grid value stops the proc with an error that names
the parameter, the value and the grid (``pair_centroid: origin = {0.001 0} is off the 0.005 um grid``).
``tests/geometry.test`` checks each of these rules for every proc: it compares every returned box with the GDS
extent of every test cell, places each proc at an origin and reads its box back, and lands a via at the four
corners of every pin of ``pair_centroid_test``, ``res_array_test`` and ``cap_array_test`` before LVS. The pins of
``cap_array_test`` on TopMetal2, which has no metal above, and on TopMetal1, narrower than a TopVia2 with its
enclosure, take no via there.

Differential pairs
------------------

``pair_interdigitated NAME ?options?`` places two-finger units of A and B in one row as ABAB. ``pair_centroid NAME
?options?`` places two rows, ABBA over BAAB, so that both devices share one centroid in x and in y. Both units of a
two-finger group share their drain contact, and the sources of A and B are common. Dummy fingers sit at both ends of
every row, with gate, source and drain tied to the common source. A PMOS pair is drawn in an n-well with an n+ ring;
an NMOS pair gets a p+ ring.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - option
     - default
     - meaning
   * - ``-device``
     - sg13_lv_nmos
     - sg13_lv_nmos or sg13_lv_pmos
   * - ``-w``
     - 16
     - total width of each device in um. Each finger is w/fingers, at least 0.15 um and at least 1.48 um so that
       three metal2 straps fit across it.
   * - ``-l``
     - 1
     - gate length in um, at least 0.13, on the 0.005 um grid
   * - ``-fingers``
     - 8
     - fingers of each device. Even for ``pair_interdigitated`` and a multiple of 8 for ``pair_centroid``.
   * - ``-dummies``
     - 1
     - dummy fingers at each end of every row, 0 or more
   * - ``-ring_spacing``
     - 0.5
     - gap in um between the drawn devices and the inner edge of the guard ring, at least 0.3
   * - ``-nets``
     - {DA DB GA GB S B}
     - six pin names: drain A, drain B, gate A, gate B, common source, body (ring). They must be distinct, except
       that the source may be the body.
   * - ``-origin``
     - {0 0}
     - lower left corner of the box in the parent, um

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - pin
     - layer
     - rectangle
   * - drains, gates, source
     - metal3
     - the net's trunk, 0.3 um wide, right of the ring at 0.6 um pitch
   * - body
     - metal1
     - the ring's left side, 0.36 um wide. A body on the source has no pin of its own.

Source on the body
~~~~~~~~~~~~~~~~~~

The source may be named as the body, for a PMOS pair whose source is its n-well or an NMOS switch pair, or a pair
without a tail, whose source is VSS. The proc then ties the ring to the source itself with a via1 wherever a source
strap crosses the ring's right side, and the strap carries the tie on to the source trunk. The net is pinned on the
trunk only, so a tie that is missing leaves the ring unlabelled and fails LVS. Any other repeated net (a drain on a
gate, the two drains joined, the body on a drain or a gate) stops the proc with an error that names ``nets``. The
cases are listed in ``tests/cases/pairs_body/nets.txt`` and run by ``tests/pairs_body.test``.

The test cell ``pair_body_test`` holds a PMOS ``pair_centroid`` of 16/1 um per device in 8 fingers with its source on
its n-well (S), and beside it an NMOS ``pair_interdigitated`` of 8/0.5 um per device in 4 fingers with its source on
VSS. The NMOS pair's p+ ring is the cell's only substrate tie. Its figures are in the table of test cells.

Guard ring
----------

``guard_ring BBOX ?options?`` draws a closed tap ring around a box ``{llx lly urx ury}`` in um, in the cell being
edited. Type p is p+ substrate tap, type n is n+ tap in an n-well that also covers the inside of the ring, reaching
0.31 um past the tap. Contacts run along all four sides under a full metal1 ring.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - option
     - default
     - meaning
   * - ``-type``
     - p
     - p (p+ in substrate) or n (n+ in n-well)
   * - ``-spacing``
     - 0.5
     - gap in um between BBOX and the inner edge of the ring, at least 0.3
   * - ``-width``
     - 0.36
     - tap width in um, at least 0.36
   * - ``-net``
     - VSS
     - name of the ring's pin
   * - ``-pin``
     - 1
     - 1 to label the pin on metal1 at the ring's lower side, 0 to leave it unlabelled

Every coordinate must lie on the 0.005 um grid. The proc returns ``bbox`` (the box over every layer: the tap's outer
edge grown by 0.03 um of pSD for type p, by the 0.31 um of n-well for type n), ``outer`` and ``inner`` (the tap's
outer and inner edges) and ``pins``, where the ring's left side is pinned on metal1.

Cascode mirror
--------------

``mirror_cascode NAME ?options?`` draws an NMOS or PMOS cascode current mirror with a reference branch and one or
more output branches. Each branch is a bottom (mirror) device with a cascode device stacked on it, both made of
equal units. The bottom devices share one diffusion strip on the common source, in a mirror-symmetric order of
two-finger pairs, so that every branch has its centroid at the middle of the row (1:4 places O O R O O). The
cascode row above repeats the order, with a 0.6 um diffusion break between branches because their cascode sources
are different nodes. Dummy fingers close both ends of each row, and the mirror sits in a guard ring as the pairs
do. In the bottom row the dummies share the outer source contact and have every terminal on the source. A run of
the cascode row ends on its branch's cascode source, so a dummy in the same diffusion would hang on that inner node.
The cascode row's dummies therefore stand in strips of their own, 0.6 um clear of each end, with every terminal on the
body through a Metal1 strap to the ring. LVS drops them as shorted devices, and the schematic holds no dummy.

The source may be the body net (a PMOS mirror on VDD, or a tail), for example ``-nets {REF OUT VDD VDD}``. The
ring's lower right corner is then strapped on Metal2 to the source trunk, and the net is pinned on the trunk only.

With ``-bias self`` the reference is the classic stacked pair of diodes: the cascode gates tie to REF and the bottom
gates to the node under the reference cascode. With ``-bias external`` the bottom gates tie to REF and the cascode
gates to a pin that an external bias feeds (wide-swing form).

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - option
     - default
     - meaning
   * - ``-device``
     - sg13_lv_nmos
     - sg13_lv_nmos or sg13_lv_pmos
   * - ``-w``
     - 4
     - width of one unit in um, over its fingers. The cascode row needs room for two metal2 straps per branch
       across each finger.
   * - ``-l``
     - 1
     - gate length in um, at least 0.13
   * - ``-fingers``
     - 2
     - fingers of one unit
   * - ``-ratios``
     - {1 4}
     - unit counts, reference first, then each output (for example {1 1 2}). Each branch needs an even number of
       fingers. A branch with an odd number of finger pairs puts its odd pair in the middle of the row; several such
       pairs stand there side by side in branch order, so with k of them the outer ones sit (k - 1) / 2 pairs from
       the centre, and a branch of P pairs has its centroid that distance over P off the middle. The LNA's pmos
       bias array {4 4 7 1} in units of two fingers has two: the 7-unit branch 0.07 pair off and the one-unit
       branch 0.5 pair off.
   * - ``-bias``
     - self
     - self or external, as above
   * - ``-dummies``
     - 1
     - dummy fingers at each end of every row
   * - ``-ring_spacing``
     - 0.5
     - gap in um between the devices and the guard ring, at least 0.3
   * - ``-nets``
     - {REF OUT S B}
     - reference, one name for each output, the cascode gate for ``-bias external`` only, source, body. Every
       name is distinct, except that the source may be the body.
   * - ``-origin``
     - {0 0}
     - lower left corner of the box in the parent, um

The return value is the same dict as for the pairs. REF, the outputs, the cascode gate and the source are pinned on
their metal3 trunks and the body on the ring's left side, as in the pairs. When the source is the body, that net is
pinned on its trunk alone.

Simple mirror
-------------

``mirror_simple NAME ?options?`` draws the same ratio array with one device a branch, for a load or a bias that has
no headroom for a cascode. At 1.2 V the self-biased cascode costs two gate-source drops, the simple mirror one. The
devices share one diffusion strip on the common source in the order of the cascode mirror's bottom row, with the
dummies at the row ends on the source. All gates are strapped to REF, which is joined to the reference drain at its
trunk, so the reference is diode connected. The mirror sits in a guard ring, and the source may be the body net as
above.

The options are those of ``mirror_cascode`` without ``-bias``, with the same defaults and checks. The row holds one
source strap and one drain strap for each branch on Metal2 across each finger, so a 1:4 mirror needs fingers of
1.48 um or more. ``-nets`` gives the reference, one name for each output, the source and the body. The return value
is the same dict, with REF, the outputs and the source pinned on metal3 and the body on metal1 at the ring. The
parameter cases of this proc and the drawn cases of both mirrors are in ``tests/magic/mirror_simple.tcl``.

Multi-finger device
-------------------

``mos_array NAME ?options?`` draws one sg13_lv_nmos or sg13_lv_pmos device of many fingers in a single diffusion
strip, for a wide RF device such as the LNA's input device M1 (199.8/0.13 um in 45 fingers of 4.44 um), its one-finger
bias replica and the stage-2 input device M3 (200/0.13 um in 40 fingers of 5 um). Dummy fingers close both ends of
the strip. Source and drain alternate from the left, so the dummies on the left share the source contact. With an
odd finger count the strip ends on a drain, and the dummies on the right then have every terminal on the drain.
Either way LVS drops them as shorted devices, and the schematic holds no dummy. Source and drain are strapped on
metal2 across every finger, and each net is joined on a metal3 trunk right of the guard ring, as in the pairs. An
NMOS device gets a p+ ring, a PMOS device an n+ ring in its n-well.

.. code-block:: tcl

   primitives::mos_array xm1 -w 199.8 -l 0.13 -fingers 45 -nets {D0 RFIN LS VSS}

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - option
     - default
     - meaning
   * - ``-device``
     - sg13_lv_nmos
     - sg13_lv_nmos or sg13_lv_pmos
   * - ``-w``
     - 20
     - total width in um. Each finger is w/fingers, at least 0.15 um, a multiple of 0.01 um because the generator
       centres the strip, and at least 0.96 um so that the source and drain straps fit across it.
   * - ``-l``
     - 0.13
     - gate length in um, at least 0.13, on the 0.005 um grid
   * - ``-fingers``
     - 4
     - active fingers, 1 or more
   * - ``-dummies``
     - 1
     - dummy fingers at each end, 0 or more
   * - ``-ring_spacing``
     - 0.5
     - gap in um between the strip and the inner edge of the guard ring, at least 0.3
   * - ``-nets``
     - {D G S B}
     - drain, gate, source, body (ring). They must be distinct, except that the gate may be the drain (a diode,
       as the LNA's cascode-gate stack XNC1 and XNC2, whose gate bars then join the drain on its trunk) and the
       source may be the body, which is then tied to the ring as in the pairs.
   * - ``-origin``
     - {0 0}
     - lower left corner of the box in the parent, um

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - pin
     - layer
     - rectangle
   * - drain, gate, source
     - metal3
     - the net's trunk, 0.3 um wide, right of the ring at 0.6 um pitch, in the order source, drain, gate
   * - body
     - metal1
     - the ring's left side, 0.36 um wide. A body on the source has no pin of its own.

The parameter cases, the drawn devices (M1, its replica and M3 among them) and the ring cases are in
``tests/magic/mos_array.tcl``, run by ``tests/mos_array.test``.

Gate resistance
~~~~~~~~~~~~~~~

Every active finger keeps the generator's gate contact at both ends. The contacts of each end are joined by a
metal1 bar under a metal2 strap of the same width (0.3 um), with a via1 over every finger, and both straps run to
the gate trunk. A dummy keeps only its top contact, which ties it to its end column. With both ends contacted the
gate poly of one finger contributes rshg W / (12 L) instead of rshg W / (3 L). The kit's RF models give rshg = 3
ohm/sq for sg13_lv_nmos and 20 ohm/sq for sg13_lv_pmos (``sg13g2_moslv_parm.lib``), and the default models
(rfmode=0) none, so the term is added by hand.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - device
     - one finger
     - fingers in parallel
     - one end contacted
   * - M1, 45 x 4.44/0.13 um
     - 8.54 ohm
     - 0.19 ohm
     - 0.76 ohm
   * - M3, 40 x 5/0.13 um
     - 9.62 ohm
     - 0.24 ohm
     - 0.96 ohm

The bars then dominate. The metal1 bar and its metal2 strap in parallel have about 0.049 ohm/sq (0.11 and 0.088
ohm/sq in Magic's extraction rules). Across M1's 45 fingers at 0.51 um pitch one bar is about 76 squares, 3.7 ohm
end to end, and fed from one end with the current spread along it, it acts as a third of that. The two bars in
parallel give about 0.6 ohm, and M1's gate resistance is about 0.8 ohm, 1.6 % of the 50 ohm source. The wiring part
comes from extraction, and the fixed rgo of the RF model (40 ohm per instance) is not a layout figure.

Steering array
--------------

``steering_array NAME ?options?`` draws the split cascode of an LNA stage: equal units on one common source (the
stage's input drain), each unit a load-side device with its drain on the load net and a dump-side device with its
drain on the dump net. The units form groups, and each group has a load gate and a dump gate of its own, so that a
mode moves a group from one side to the other while the total width on the source stays the same. Every device is
drawn in finger pairs that share a drain contact, in one diffusion strip on the source, in the mirror-symmetric order
of the mirrors, so that both sides of every group have their centroid at the middle of the row. A side with an odd
number of finger pairs puts its last pair at the middle, load left of dump, half a pair from the centroid. Dummy
fingers close both ends of the row with every terminal on the source, and the array sits in a guard ring.

One group may have sides of an odd finger count (units of 3 fingers in a group of one unit, for example). Its lone
load finger then sits at the left end of the row and its lone dump finger at the right end, each with its drain as
the outer contact, so the dummies beyond it have every terminal on that drain. These two fingers are a row's length
away from the centroid: in a group of 3 fingers a side, the side's centroid moves a third of the half row towards its
end. A group of one fixed unit, held on or held off in every mode, carries no share that a mode switches, so this
is where the lone fingers belong.

Load gates are contacted above the row and dump gates below it. Each gate net runs on a metal3 track of its own,
the first group's next to the row, and joins its trunk right of the ring on metal2. A gate may be the body net (a
dump gate held off on VSS, as in the LNA's fixed group), and is then strapped to the ring's right side. The source
may be the body net, as for the mirrors.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - option
     - default
     - meaning
   * - ``-device``
     - sg13_lv_nmos
     - sg13_lv_nmos or sg13_lv_pmos
   * - ``-w``
     - 4
     - width of one device of a unit in um, over its fingers. Each finger must hold three metal2 straps (1.48 um).
   * - ``-l``
     - 0.13
     - gate length in um, at least 0.13, on the 0.005 um grid
   * - ``-fingers``
     - 2
     - fingers of one device of a unit. Units times fingers may be odd in one group only.
   * - ``-groups``
     - {2 4}
     - unit count of each group, the always-on group first by custom (for example {1 14})
   * - ``-dummies``
     - 1
     - dummy fingers at each end of the row
   * - ``-ring_spacing``
     - 0.5
     - gap in um between the devices with their gate tracks and the guard ring, at least 0.3
   * - ``-nets``
     - {S L D GL1 GD1 GL2 GD2 B}
     - source, load, dump, then the load gate and the dump gate of each group, then the body. Every name is
       distinct, except that the source and any gate may be the body.
   * - ``-origin``
     - {0 0}
     - lower left corner of the box in the parent, um

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - pin
     - layer
     - rectangle
   * - source, load, dump, gates
     - metal3
     - the net's trunk, 0.3 um wide, right of the ring at 0.6 um pitch
   * - body
     - metal1
     - the ring's left side, 0.36 um wide. A body on the source has no pin of its own, and a gate on the body is
       reached through the ring.

The LNA's stage-2 cascode is drawn by

.. code-block:: tcl

   primitives::steering_array xcas2 -w 10 -l 0.13 -fingers 2 -groups {9 11} \
       -nets {D3 D2 VDD VCAS VSS S2A S2D VSS}

and its stage-1 cascode, units of 3 fingers with a fixed group of one unit whose lone fingers go to the row ends, by

.. code-block:: tcl

   primitives::steering_array xcas1 -w 13.32 -l 0.13 -fingers 3 -groups {1 14} \
       -nets {D0 D1 VDD VCAS VSS S1A S1D VSS}

Both arrays are drawn, checked by Magic's rules and extracted as cases in ``tests/magic/steering.tcl``
(``drawn_steering_lna_stage1`` and ``drawn_steering_lna_stage2``, with the parameter cases).

Resistor array
--------------

``res_array NAME ?options?`` draws rppd units of one length side by side in a single row, with ``bar 0`` contacts,
in a mirror-symmetric order that interleaves the groups (two groups of eight give DABABABABBABABABAD, with a dummy D
at each end tied to the body). The units of each group are joined in series, alternately at the top and bottom
heads, or in parallel. A p+ ring around the row ties the substrate to the body net. Groups that share an end net are
joined, so ``-nets {{T M} {M B}}`` is a divider tapped at M.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - option
     - default
     - meaning
   * - ``-w``
     - 2
     - width of one unit in um, at least 0.5, a multiple of 0.01
   * - ``-l``
     - 10
     - length of one unit in um, at least 0.5, a multiple of 0.01
   * - ``-ratios``
     - {4 4}
     - unit count of each group. At most one group may have an odd count.
   * - ``-join``
     - series
     - series or parallel
   * - ``-nets``
     - {{T M} {M B}}
     - the two end nets of each group. An end may not be the body net.
   * - ``-body``
     - VSS
     - net of the dummies and the ring
   * - ``-dummies``
     - 1
     - dummy units at each end of the row
   * - ``-ring_spacing``
     - 0.7
     - gap in um between the row and the ring, at least 0.7
   * - ``-origin``
     - {0 0}
     - lower left corner of the box in the parent, um

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - pin
     - layer
     - rectangle
   * - group ends
     - metal3
     - the net's track, 0.3 um wide, above or below the ring, up to the ring's right edge. Past that edge the
       metal4 risers of other nets cross the track.
   * - body
     - metal1
     - the ring's left side, 0.36 um wide

 Magic writes rppd without the EXTBlock layer
(111/0), so ``make layout`` runs ``flow/extblock.py`` on every GDS. It covers each rppd body (PolyRes, pSD and
SalBlock, without nSD) and its heads with EXTBlock by 0.18 um and fills gaps under 0.31 um, as the kit's rules
require. Magic also needs the layer to read an rppd back from GDS, so LVS depends on this step.

Capacitor array
---------------

``cap_array NAME ?options?`` draws cap_cmim units of one size on a grid in common centroid for a list of ratios, and
closes the grid with a complete ring of dummy units of the same size and pitch. A 1:2:4 array takes a 3 x 3 core
with the LSB in the middle, and the two spare core positions become dummies. Every dummy has both plates on the
dummy net. The active units share one top plate, strapped on TopMetal2 strips that cover every unit alike, and each
group has its own bottom plate, taken down to Metal4 under its row and out on a Metal3 trunk. The top plate is shielded
from the substrate by the bottom plate, so it is the side to put on a sensitive RF node. The array has no substrate
tie of its own; the cell above must provide one.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - option
     - default
     - meaning
   * - ``-w``, ``-l``
     - 6, 6
     - unit plate in um, 2 to 30, a multiple of 0.01
   * - ``-ratios``
     - {1 2 4}
     - unit count of each group. At most one group may have an odd count, and a row holds as many groups as bottom
       plate tracks fit under a unit (5 at l = 2 um).
   * - ``-nets``
     - {T B0 B1 B2}
     - the common top plate, then one bottom plate for each group
   * - ``-dummy_net``
     - VSS
     - net of both plates of every dummy
   * - ``-spacing``
     - 1.1
     - gap between units in um, at least the strap strip plus the Metal5 space
   * - ``-origin``
     - {0 0}
     - lower left corner of the box in the parent, um

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - pin
     - layer
     - rectangle
   * - top plate
     - metal7
     - the TopMetal2 strip across the top of the active units, 2 um high
   * - bottom plates
     - metal3
     - the lower end of the group's trunk right of the ring, 0.3 x 1 um, below every metal4 track. Higher up, the
       tracks of later groups cross the trunks of earlier ones.
   * - dummy net
     - metal6
     - the TopMetal1 tie left of the lower left dummy

Switched capacitor
------------------

``switched_cap NAME ?options?`` draws one bit of a binary switched-capacitor array. A column of N cap_cmim units runs
from the gate-side node G (top plate) to a middle node, and an sg13_lv_nmos switch runs from the middle node to the
source-side node S, its gate on the control pin. The switch is N rows of the unit switch, so every bit has the same
on-state RC. When the bit is off, a weak PMOS pull-up (0.3/6 um by default, gate on the control pin) holds the middle
node at the bias net, which also reverse-biases the switch drain. A resistor was not used there, because a 50 to 100
kohm rppd lost 7 to 15 uS per bit and added 13 to 25 fF of poly capacitance to substrate. The switch sits in a p+
ring and the pull-up in its n-well ring. ``cap_group NAME -units N -w -l -nets {T B} -origin`` draws a fixed column
of units in the same way, without a switch. Its top plate is pinned on the column's metal6 strip and its bottom
plate on the metal5 tab below the column, and it also returns these as ``strip`` and ``tab``.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - option
     - default
     - meaning
   * - ``-units``
     - 1
     - cap units in the bit, 1 or more
   * - ``-w``, ``-l``
     - 6, 6
     - cap unit plate in um, at least 2
   * - ``-switch_w``, ``-switch_l``, ``-switch_fingers``
     - 20, 0.13, 10
     - unit switch. Each finger must be at least 1.25 um wide for the source and drain cuts.
   * - ``-bias_w``, ``-bias_l``
     - 0.3, 6
     - pull-up, width at least 0.3 um
   * - ``-ring_spacing``
     - 0.5
     - gap in um between the devices and their rings
   * - ``-nets``
     - {G S CTRL B VB}
     - gate side, source side, control, body of the switch, bias of the pull-up. They must be distinct, except
       that the source side may be the body, as in the LNA's load array whose switches go to VSS. The source
       trunk then runs on metal3 over the lower left corner of the p+ ring and down to its metal1, and the net is
       pinned on the source trunk only.
   * - ``-origin``
     - {0 0}
     - lower left corner of the box in the parent, um

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - pin
     - layer
     - rectangle
   * - gate side
     - metal6
     - the TopMetal1 strip of the cap column, 3 um wide
   * - source side
     - metal3
     - the source trunk left of the switch ring, 2 um wide for each unit, with metal4 over it on the same net
   * - control
     - metal2
     - the control trunk left of the source trunk, 1 um wide
   * - body, bias
     - metal1
     - the lower side of the switch's p+ ring and of the pull-up's n+ ring

The dict also holds ``boxes``: ``gate`` and ``source`` as above, ``body`` and ``bias`` the outer edges of the two
rings.

CMOS switch
-----------

``cmos_switch NAME ?options?`` draws a static CMOS switch of the kind that drives the LNA's steering gates and code
lines, one sg13_lv_pmos and one sg13_lv_nmos finger for each inverter. The PMOS row stands in an n-well inside its n+
ring and the NMOS row below it inside a p+ ring. Gates, sources and drains are strapped on Metal2 to Metal3 trunks
right of the rings, as in the pairs.

The form ``inverter`` is the schematic's ``lna_inv``. Its PMOS source is the high net and its NMOS source the low net,
and either may differ from the well or the body. The LNA's mode-line inverters hold the PMOS source on the bias VCAS
while the n-well stays on VDD. The form ``buffer`` is ``lna_buf``, two inverters on the same rails, drawn as one
two-finger strip in each row with the source contact shared in the middle. The middle node runs on a Metal3 trunk
left of the rings and has no pin.

A switch holds no matched pair, so it needs only its well and substrate ties. These are drawn as closed rings all the
same, which costs little around two fingers, and the ring check judges the switch as it judges a pair. LVS accepts a
well or a substrate tied anywhere on its net, for example through a neighbour's well, while the check requires a tie
of the right type around the switch's own devices, which is what holds latch-up off next to the LNA's RF devices.

.. code-block:: tcl

   primitives::cmos_switch xi1a -nets {BYP1 S1A VCAS VSS VDD VSS}
   primitives::cmos_switch xbc0 -form buffer -nets {CEX0 B0 VDD VSS VDD VSS}

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - option
     - default
     - meaning
   * - ``-form``
     - inverter
     - inverter or buffer
   * - ``-wn``, ``-wp``
     - 1, 2
     - width of each NMOS and PMOS finger in um, a multiple of 0.01, at least 0.96 so that two Metal2 straps fit
       across it
   * - ``-l``
     - 0.13
     - gate length in um, at least 0.13
   * - ``-ring_spacing``
     - 0.5
     - gap in um between the devices and their rings, at least 0.3
   * - ``-nets``
     - {A Y HI LO VDD VSS}
     - input, output, high (PMOS source), low (NMOS source), well (n+ ring), body (p+ ring). They must be distinct,
       except that the high net may be the well and the low net the body.
   * - ``-origin``
     - {0 0}
     - lower left corner of the box in the parent, um

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - pin
     - layer
     - rectangle
   * - input, output, high, low
     - metal3
     - the net's trunk, 0.3 um wide, right of the rings at 0.6 um pitch
   * - well
     - metal1
     - the top side of the n+ ring, 0.36 um high. A well on the high net has no pin of its own.
   * - body
     - metal1
     - the lower side of the p+ ring, 0.36 um high. A body on the low net has no pin of its own.

A high net on the well, or a low net on the body, is tied to its ring with a via1 where its strap crosses the
ring's right side, and pinned on the trunk only, as in the pairs. The parameter cases and the drawn cases of this
proc and of ``mim_bypass`` are in ``tests/magic/cmos_switch.tcl``, run by ``tests/switch_layout.test``.

MIM bypass
----------

``mim_bypass NAME ?options?`` draws one cap_cmim from a line to its far net, normally VSS, for the bypasses on the
LNA's gate and bias lines. The bottom plate is on the far net, so that its capacitance to the substrate sits on
ground and not on the line. The top plate is pinned on a TopMetal1 strip over the plate and the bottom plate on a
Metal5 tab below it, both returned also as ``strip`` and ``tab``, as for ``cap_group``.

``cap_group -units 1`` draws a single plate with a pin on each side as well, but it keeps to the limits of the kit's
generator, 30 um on a side. That covers the 26 um code-line bypasses (XCB0 to XCB2, XCE0 to XCE2) and the 30 um ones
(XCX1, XCX3), not the 34 to 42 um bypasses on the steering and cascode gates (XCS1A, XCS1D, XCS2A, XCS2D, XCVC).
``mim_bypass`` calls the same generator for any plate up to the 5625 um² of one MiM device (MIM.g), which the kit's
deck accepts. With the model's 1.5 fF/um² and 0.04 fF/um of edge, 26 x 26 um gives 1.018 pF and 42 x 42 um 2.653 pF.

.. code-block:: tcl

   primitives::mim_bypass xcs1a -w 42 -l 42 -nets {S1A VSS}

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - option
     - default
     - meaning
   * - ``-w``, ``-l``
     - 26, 26
     - plate in um, at least 2, a multiple of 0.01, with w times l at most 5625 um²
   * - ``-nets``
     - {LINE VSS}
     - the line (top plate) and the far net (bottom plate), distinct
   * - ``-origin``
     - {0 0}
     - lower left corner of the box in the parent, um

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - pin
     - layer
     - rectangle
   * - line
     - metal6
     - the TopMetal1 strip over the plate, 3 um wide, the full height of the Metal5 plate
   * - far net
     - metal5
     - the tab below the plate, 2 um high and as wide as the plate

A wire to the strip should leave it at an end, because TopMetal1 over the rest of the plate breaks the TopMetal1 space
to MIM (MIM.e). ``cmos_switch_test`` shows both procs together.

Spiral
------

``spiral_octagon NAME ?options?`` draws an octagonal spiral on TopMetal2. The turns run inward, each turn-to-turn
jog passes on TopMetal1 between two TopVia2 arrays, and the inner end leaves on a TopMetal1 underpass. The kit's
inductor marker layers are added, so that the kit's KLayout LVS deck extracts the cell as inductor2 with its w, s, d
and nr_r. Magic has no layer for some of these markers, so ``make layout`` adds them with ``flow/inductor.py`` after
Magic writes the GDS, in the same way as EXTBlock. A keep-out of ``-clearance`` um around the outer turn is kept free
of other metal. The diameter is the inner diameter across the flats, the kit's d.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - option
     - default
     - meaning
   * - ``-turns``
     - 3
     - whole turns, 1 or more
   * - ``-width``
     - 10
     - conductor width in um, at least the TopMetal2 minimum
   * - ``-spacing``
     - 2.1
     - space between turns in um, at least the TopMetal2 minimum
   * - ``-inner``
     - 180
     - inner diameter in um across the flats. It must leave room for the underpass and the jogs.
   * - ``-clearance``
     - 30
     - keep-out around the outer turn, um
   * - ``-nets``
     - {LA LB}
     - outer and inner end
   * - ``-origin``
     - {0 0}
     - lower left corner of the box in the parent, um

LA is pinned on its TopMetal2 lead and LB on its TopMetal1 underpass, each from the lead's end to the keep-out edge,
where no turn runs over it.

Spiral model
~~~~~~~~~~~~

``tclsh analysis/spiral.tcl -turns N -width W -spacing S -inner D ?-freq HZ?`` computes the spiral's lumped model.
The inductance is the current-sheet expression of Mohan, Hershenson, Boyd and Lee (Simple Accurate Expressions for
Planar Spiral Inductances, IEEE JSSC 1999, section II) with the octagon coefficients, and the modified Wheeler
expression of the same paper is the second method. The series resistance is the TopMetal2 sheet resistance of
11 mohm/sq (SG13G2 Process Specification, section 2.13, and the kit's Magic extraction rules) over the centre-line
length, times the skin-effect factor t / (delta (1 - exp(-t/delta))) for 3 um of metal, 1.985 at 2.3 GHz. Each end
carries half the oxide capacitance of the metal area in series with a substrate branch of R and C in parallel from a
50 ohm cm substrate. ``models/inductor2.lib`` is written by the same script and gives the subcircuit inductor2 (ports
LA, LB and the substrate B) for simulation; ``parasitics=0`` leaves only the inductance, for netlists that bring
their own R and C.

The coefficients were read from public texts that quote the paper's tables, and the 3 % accuracy used in the tests is
the paper's typical error as quoted there. No worked numeric example of either expression could be read here, so the
textbook comparison of the model stays a listed miss (``miss:spiral_model:spiral_model-6.1``). The model is held to
the kit PCell's own inductance estimate within 10 % and to the Wheeler expression within 6 %.

Second calculation: Greenhouse's summation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tclsh analysis/greenhouse.tcl -turns N -width W -spacing S -inner D`` computes the inductance a second way, by the
method of Greenhouse (Design of Planar Rectangular Microelectronic Inductors, IEEE Trans. Parts, Hybrids and
Packaging, 1974) carried over to the octagon, and prints it beside the current-sheet value and their ratio. The path
is the centre line of the geometry that ``spiral_shapes`` draws, cut into straight segments at the octagon's
corners. L is the sum of every segment's self inductance as a straight bar of rectangular section and the mutual
inductance of every pair of segments, from Grover's formulas for straight conductors (Inductance Calculations):
parallel filaments of equal or unequal length with any offset, and filaments in one plane at an angle, meeting or
not. Each mutual term takes its sign from the two currents, so opposite sides subtract, and perpendicular pairs give
none. The pairs at 45 and 135 degrees carry about a quarter of the total.

The path includes the TopMetal1 jogs between the turns, the TopMetal1 underpass from the inner turn and the
TopMetal2 lead from the outer turn, both leads out to the keep-out edge of a 30 um clearance, where the ports begin.
The leads and the underpass add 0.07 nH to ``spiral_test``. The thicknesses are those of the kit's stack file, 3 um
for TopMetal2 and 2 um for TopMetal1. The parallel pairs are filaments on the centre lines, without Greenhouse's
geometric mean distance of two strips, and the pairs of TopMetal1 and TopMetal2 at an angle are taken in one plane.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - spiral
     - turns, w, s, d (um)
     - current sheet
     - Greenhouse
     - difference
   * - XL1 of ``lna/lna.spice``, stage 1 load
     - 7, 5, 2.1, 150
     - 14.73 nH
     - 13.95 nH
     - -5.3 %
   * - XL2 of ``lna/lna.spice``, stage 2 tank
     - 3, 12, 2.1, 180
     - 3.378 nH
     - 3.172 nH
     - -6.1 %
   * - ``spiral_test``
     - 3, 15, 2.1, 216
     - 4.043 nH
     - 3.807 nH
     - -5.8 %

Each row is ``tclsh analysis/greenhouse.tcl`` with the row's values, and ``tests/greenhouse.test`` holds every
spiral of the LNA netlist and ``spiral_test`` to 10 % of the current-sheet value.

Sign-off path
~~~~~~~~~~~~~

Magic sees a spiral as one wire from LA to LB, so a cell that holds spirals is signed on the netlist that ``make
extract`` writes to ``build/extract/CELL.spice`` (``extracted =`` in the signoff configuration). ``make extract``
writes it for ``spiral_test`` and for each LNA cell whose own schematic ``lna/CELL.spice`` holds an inductor2
instance, at present ``lna``. A cell may hold any number of spirals beside other devices. Every child cell with the
property ``primitive spiral_octagon`` is a spiral, and its property ``nets`` names the nets on LA and LB. Each
spiral is matched to the schematic's inductor2 instance with the same first two nets. A spiral without such an
instance, or an instance without such a spiral, stops the extraction.

Each spiral cell is extracted alone as a flat copy. Its netlist holds an inductor2 instance with ``parasitics=0`` and
the formula inductance, the resistance that Magic extracts from the spiral's metal and TopVia2 cuts multiplied by the
skin-effect factor at 2.3 GHz, and at each end half of the capacitance that Magic extracts to substrate, in series
with the model's substrate branch. The rest of the cell is a copy of the top cell without its spiral instances,
flattened and extracted with ``ext2spice lvs`` and every parasitic capacitance. Its devices and capacitors enter the
netlist as Magic writes them, with Magic's substrate node under the spirals' substrate net. The labels on the lead
ends in the top cell name the nets where the rest meets each spiral, so a lead end without its label stops the
extraction, as does an inductor keep-out outside the spiral cells. signoff's lvs extracts the inductor2 with the
kit's KLayout deck.

Via stacks and pins
-------------------

``via BOTTOM TOP X Y ?options?`` draws a via stack between any two metals from Metal1 to TopMetal1, centred on the
point X Y (um, on the 0.005 um grid), flat in the cell being edited. The stack is the kit's own generated via
(``sg13g2::via_draw``), drawn in a scratch cell and flattened onto the point. The generator encloses every cut by
0.05 um at its ends, across Metal1, Metal3 and Metal5 and along Metal2 and Metal4, and keeps the inner metals at
their minimum area. It leaves the two end metals as small as the cuts allow because it expects wires on them, so
``via`` extends each end metal along its long side to its minimum area. The stack then passes the kit's KLayout
deck alone, with no wire on it. BOTTOM and TOP take Magic's names (metal1 to metal6) or the kit's (Metal1 to
Metal5, TopMetal1), and BOTTOM must lie below TOP.

.. code-block:: tcl

   primitives::via metal1 metal4 12.5 3.0
   primitives::via Metal2 TopMetal1 20 3 -cuts {2 1}

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - option
     - default
     - meaning
   * - ``-cuts``
     - 1
     - cuts on every via level, N for N x N or {NX NY}, each 1 or more
   * - ``-size``
     - none
     - W or {W H} in um. Every via level takes as many cuts as fit in W x H of via area, and the call fails if one
       level fits none (0.2 um for Via1 to Via4, 0.62 um for TopVia1). Only one of ``-cuts`` and ``-size`` may be
       given.

The proc returns a dict with ``bbox`` (um) and ``metals``, each metal of the stack with its rectangle
``{llx lly urx ury}``. With one cut a stack covers 0.72 x 0.72 um up to Metal5 (0.43 x 0.72 um from Metal1 to
Metal2), and 1.64 x 1.64 um, the least TopMetal1 width, when it reaches TopMetal1. A bad metal name, a BOTTOM that
is not below TOP, a cut count under 1 or an off-grid point stops the proc before anything is drawn, with an error
that names the parameter and its value. The cases are in ``tests/magic/via.tcl``.

``via NAME X Y`` with a via layer (via1 to via6) paints a bare 0.2 um square of that layer and nothing else. The
procs use it inside wires that already enclose the cut and meet the area rules. Alone, or on a wire that ends on
it, it fails the kit's deck: a Metal1 to Metal4 stack of bare squares between a Metal1 wire and a 0.2 um Metal4
wire that ends on it fails M2.d, M3.d, M2.c1, M3.c1, M4.c1, V2.c1 and V3.c1, and the same stack drawn by the first
form passes (``tests/via.test``, through ``signoff run tests/cases/via/stacks.toml --only drc``).

``pin NAME LAYER X Y`` paints a 0.2 um square of LAYER (Magic's name) centred on the point, labels it NAME and
returns ``{X Y LAYER}``. The square is under the minimum area of every metal, so a pin must sit on drawn metal. It
must also be placed clear of the cuts of a stack, because a label over a cut is attached to the via layer and not
to the metal.

The test cell ``via_test`` holds all 15 stacks from Metal1 to TopMetal1, one row for each lowest metal on a
10 x 8 um pitch. Each stack is a net of its own, named after its end metals (M1_M2 to M5_TM1), with a stub of 2 um
to the left on its lowest metal and of 3 um to the right on its highest, each with a pin at its far end. Sign-off
of an analog cell needs a device in the schematic, so a 2 x 2 um cap_cmim unit (``cap_group``) sits apart on pins
CT and CB. In sign-off its lvs matches the one device and 17 ports, and its figures are in the table of test
cells.

The LNA core's parts
--------------------

``lna/lna_parts.tcl`` lists every structure of ``lna_core`` in ``lna/lna.spice`` as the call that draws it: 49 parts,
from the two bias mirrors, M1, M3, their replicas and the two steering arrays to the Cex and load bits, the mode
inverters, the code buffers, the bypass and coupling capacitors and the three rppd resistors. ``tests/lna_parts.test``
checks that the parts name every device of ``lna_core`` once (a device inside ``lna_cex`` or ``lna_cload`` by its
path, as ``XCEX.XS11``), then draws each part alone in one Magic run (``tests/magic/lna_parts.tcl``) and compares its
flat extraction with the schematic's devices of the part: model, nets, finger width, length and finger count, with
the shorted dummies left out and a net inside a subcircuit written ``mid``. Every part is clean in Magic's rules. The
test does not run LVS on a part, and it does not judge the wiring between parts, which the core's own layout and its
sign-off cover.

Four of the parts needed the library to grow. The stage-1 cascode's units of 3 fingers put the fixed group's lone
fingers at the row ends (steering array), the pmos bias array {4 4 7 1} centres two odd branches (mirrors), the
cascode-gate stack XNC1 and XNC2 are diodes (``mos_array`` with the gate on the drain), and the load array's switches
have their source on VSS, the body (``switched_cap``). The schematic uses inverters and series nmos switches only, so
no transmission gate was drawn.

Layout flow
-----------

``make layout`` builds every test cell script ``cells/NAME_test.tcl`` and every layout script ``lna/NAME.tcl``
except the parts list ``lna/lna_parts.tcl`` into ``build/gds/NAME.gds`` and ``build/mag/NAME.mag``. A layout script
``DIR/NAME.tcl`` draws cell NAME into the empty cell that Magic holds open. A script added to ``lna/`` is built with
no change to the Makefile. The folder ``flow/`` holds the steps that ``cells/``, ``lna/`` and the LDO share.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - step
     - role
   * - ``flow/build.tcl``
     - the Magic driver, run as ``CELL=NAME SOURCE=DIR magic -dnull -noconsole -rcfile KIT.magicrc flow/build.tcl``.
       It loads the package ``primitives``, sources ``DIR/NAME.tcl`` and writes the Magic views and the GDS.
   * - ``flow/extblock.py``
     - EXTBlock over every rppd body (see Resistor array), run on each GDS after Magic
   * - ``flow/inductor.py``
     - the kit's inductor markers over every spiral keep-out (see Spiral), run after ``flow/extblock.py``
   * - ``flow/gdsstep.py``
     - reading and writing of a GDS, shared by the KLayout steps
   * - ``flow/extract.tcl``
     - the netlist of a cell that holds spirals and other devices (see Spiral), run by ``make extract`` as ``tclsh
       flow/extract.tcl CELL -schematics cells`` for test cells and with ``-schematics lna`` for LNA cells.
       ``-schematics`` names the folder of ``CELL.spice`` and defaults to ``cells/``.
   * - ``flow/picture.py``
     - a PNG picture of a GDS

``flow/picture.py`` draws the top cell of a GDS with every level of its hierarchy shown and writes it as a PNG. It
is run as ``$PYTHON_EXE flow/picture.py LAYOUT.gds OUT.png ?WIDTH_PX?``. The width defaults to 800 px, and the height
follows the cell's proportions. The colours come from the kit's KLayout layer properties, the ``.lyp`` file nearest
the top of ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`` (``tech/sg13g2.lyp``), or from KLayout's defaults where the
kit has none. A missing or unreadable GDS, a bad width or a wrong argument count stops the step with one line and a
non-zero exit. ``make layout`` does not run it, and ``tests/picture.test`` checks it on ``pair_centroid_test``.

Test cells
----------

Each test cell has a layout script ``cells/NAME.tcl`` and a hand-written schematic ``cells/NAME.spice``.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - cell
     - contents
   * - pair_interdigitated_test
     - NMOS pair, 16/1 um per device, 8 fingers, one dummy at each end, p+ ring
   * - pair_centroid_test
     - NMOS pair, 16/1 um per device in 8 fingers, ABBA over BAAB, one dummy at each row end, p+ ring. This is the
       size of the LDO amplifier's input pair.
   * - pair_body_test
     - PMOS pair_centroid, 16/1 um per device in 8 fingers, and NMOS pair_interdigitated, 8/0.5 um per device in 4
       fingers, each with its source on its body. LVS checks the tie from each ring to its source trunk.
   * - guard_ring_test
     - PMOS interdigitated pair, 4/1 um per device in 2 fingers, in its n-well ring (body VDD), with a p+ ring (VSS)
       drawn around it by ``guard_ring``
   * - mirror_cascode_test
     - NMOS cascode mirror 1:4, self biased, units of 12/8 um in 2 fingers, p+ ring
   * - mirror_cascode_pmos_test
     - PMOS cascode mirror 1:2, self biased, units of 4/1 um in 2 fingers, source and body on VDD, n+ ring in its
       n-well. LVS checks the tie from the ring to the source trunk.
   * - mirror_simple_test
     - PMOS simple mirror 1:4, units of 8/4 um in 2 fingers, source and body on VDD, n+ ring in its n-well
   * - res_array_test
     - rppd divider of two 20 kohm halves, each eight 2/19.08 um units in series, one dummy at each end, p+ ring.
       This is the LDO's feedback divider.
   * - cap_array_test
     - cap_cmim array 1:2:4 of 6 x 6 um units (55 fF) with its ring of 18 dummies on VSS, the Cex array's layout
   * - switched_cap_test
     - 3-bit switched-capacitor array: bits of 1, 2 and 4 units of 6.15 x 6.15 um (57.7 fF), each unit switched by
       20/0.13 um, and a fixed 6.3 um group of 60.5 fF, sized for Cex of about 80 to 470 fF
   * - spiral_test
     - octagonal spiral of 3 turns, 15 um wide at 2.1 um spacing, 216 um inside (314 um outside), with a p+ ring
       (VSS) around its 30 um keep-out, the LNA's stage-2 load
   * - via_test
     - the 15 via stacks between every two metals from Metal1 to TopMetal1, each on its own net with a pin on its
       lowest and highest metal, beside one 2 x 2 um cap_cmim unit
   * - cmos_switch_test
     - mode-line inverter (PMOS 2/0.13 um with its source on VCAS and its n-well on VDD, NMOS 1/0.13 um on VSS) and a
       code buffer of two such inverters on VDD, as in the LNA, with a 42 x 42 um bypass (2.65 pF) from the
       inverter's output and a 26 x 26 um one (1.02 pF) from the buffer's output to VSS
   * - steering_array_test
     - NMOS steering array of 6 units of 4/0.13 um in 2 fingers on source S, groups of 2 and 4 units with load
       gates GLA and GLB and dump gates GDA and GDB, load L, dump D, p+ ring (VSS)
   * - mos_array_test
     - NMOS device of the M1 kind, 44.4/0.13 um in 10 fingers of 4.44 um, one dummy at each end, p+ ring, and beside
       it a PMOS device of 8/0.13 um in 4 fingers with its source on its n-well (VDD)

The figures below come from ``signoff run signoff/primitives.toml`` on commit 9895ccd, which ended SIGNOFF PASS with
drc, lvs and pex passed for all fifteen cells. Area is sign-off's figure CELL.area_um2, and wiring is the capacitance
that pex extracted on the drawn interconnect.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - cell
     - area (um²)
     - wiring (fF)
   * - pair_interdigitated_test
     - 140.4
     - 39.59
   * - pair_centroid_test
     - 149.6
     - 46.06
   * - pair_body_test
     - 295.8
     - 58.93
   * - guard_ring_test
     - 111.3
     - 15.39
   * - mirror_cascode_test
     - 1734
     - 274.4
   * - mirror_cascode_pmos_test
     - 172
     - 36.02
   * - mirror_simple_test
     - 413
     - 63.03
   * - mos_array_test
     - 137.7
     - 23.69
   * - steering_array_test
     - 147.8
     - 33.57
   * - cmos_switch_test
     - 4538
     - 38.45
   * - res_array_test
     - 1025
     - 119.3
   * - cap_array_test
     - 1799
     - 77.38
   * - switched_cap_test
     - 4669
     - 165.1
   * - spiral_test
     - 143396
     - 332.4
   * - via_test
     - 2052
     - 9.09

Pair offset
-----------

The bench ``pair`` (``cells/benches/pair.sp``) holds both drains of ``pair_centroid_test`` at 10 uA each, from a 20 uA
tail at VDD/2 common mode, and prints ``offset_mv``, the gate voltage difference that balances them. It also prints
``id_gm_mv`` from a ±100 nA step of the drain current.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - figure
     - value
     - source
   * - offset without mismatch, worst corner (ff_cold)
     - 5.3e-5 mV
     - signoff spec pair_systematic_offset_mv (limit ±0.1 mV)
   * - offset 3 sigma, 30 samples at tt
     - 4.02 mV
     - signoff stretch row pair_offset_mv (goal 3 mV, missed)
   * - offset sigma, 100 seeds at tt
     - 1.29 mV
     - ``tests/pair_offset.test``, case pair_offset-3.1
   * - offset sigma, Pelgrom estimate at tt
     - 1.39 mV
     - ``tclsh analysis/pelgrom.tcl -device sg13_lv_nmos -w 16 -l 1``
   * - Id/gm at tt
     - 48.5 mV
     - the same estimate, from the bench

The Pelgrom estimate takes the threshold and current-factor terms of the kit's mismatch file
(``sg13g2_moslv_mismatch.lib``) for one device, adds the current-factor term through Id/gm, and multiplies by the
square root of 2 for the pair. The test fails when the simulated sigma and the estimate differ by more than a factor
of 1.4 either way.

At 16/1 um the pair misses the stretch goal of 3 mV (3 sigma), as the estimate predicts (4.17 mV). Reaching it takes
a gate area of about 31 um² per device at L = 1 um (``-target_mv 3`` prints 31.1 um²), for example 32/1 um. The
test cell keeps the LDO's 16/1 um, so the row stays a printed miss.

Mirror ratio
------------

The bench ``mirror`` (``cells/benches/mirror.sp``) feeds 10 uA into REF of ``mirror_cascode_test``, holds OUT at
the voltage of REF, so that both bottom devices see the same drain voltage, and prints ``ratio_error_pct``, the output
current against 4 times the reference. A diode-connected replica of one unit beside the mirror gives ``id_gm_mv``
for the hand estimate. The replica is a kit device in the bench only, which signoff notes.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - figure
     - value
     - source
   * - error without mismatch, worst corner (ff_cold)
     - +0.071 %
     - signoff spec mirror_systematic_error_pct (limit ±0.2 %)
   * - error 3 sigma, 30 samples at tt
     - 1.34 %
     - signoff stretch row mirror_ratio_error_pct (goal 2 %, met)
   * - error sigma, 100 seeds at tt
     - 0.41 %
     - ``tests/mirror.test``
   * - error sigma, Pelgrom estimate at tt
     - 0.43 %
     - ``tclsh analysis/pelgrom.tcl -device sg13_lv_nmos -w 12 -l 8 -ratios "1 4"``
   * - Id/gm of one unit at 10 uA, tt
     - 103.9 mV
     - the same estimate, from the bench

The estimate takes the current sigma of one unit from the threshold term times gm/Id and the current-factor
terms, and scales it by the square root of 1/1 + 1/4 for one reference unit against four output units. The cascode
devices are left out, because their mismatch reaches the output divided by their gain. The threshold term is
0.38 % of the 0.39 % unit sigma. The unit of 96 um² of gate at L = 8 um keeps it in strong inversion at 10 uA
(Id/gm 104 mV), which lowers the weight of that term, and gives 1.30 % at 3 sigma against the 2 % goal. The extracted error of +0.05 to +0.07 %
comes from the wiring, most likely the drop along the 100 um common-source strap, which joins its trunk at one end.

Simple mirror ratio
-------------------

The bench ``mirror_simple`` (``cells/benches/mirror_simple.sp``) draws 10 uA out of REF of ``mirror_simple_test``,
holds OUT at the voltage of REF and prints ``ratio_error_pct`` against 4 times the reference, as the cascode bench
does. A diode-connected PMOS replica of one unit gives ``id_gm_mv``. REF sits at 0.51 V at tt and 0.40 V at ss_hot,
a source-gate drop of 0.69 and 0.74 V.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - figure
     - value
     - source
   * - error without mismatch, tt / ss_hot / ff_cold
     - +0.029 / +0.028 / +0.031 %
     - signoff spec mirror_simple_systematic_error_pct (limit ±0.2 %)
   * - error 3 sigma, 30 samples at tt
     - 0.57 %
     - signoff stretch row mirror_simple_ratio_error_pct (goal 2 %, met)
   * - error sigma, 30 seeds at tt
     - 0.29 %
     - ``tests/mirror_simple.test``
   * - error sigma, Pelgrom estimate at tt
     - 0.26 %
     - ``tclsh analysis/pelgrom.tcl -device sg13_lv_pmos -w 8 -l 4 -ratios "1 4" -id_gm 0.179``
   * - Id/gm of one unit at 10 uA, tt
     - 179 mV
     - the bench

The estimate is that of the cascode mirror with the PMOS terms. The threshold term is 0.22 % of the 0.24 % unit
sigma. The test fails when the 30-seed sigma and the estimate differ by more than a factor of 1.4 either way. With
30 samples a correct estimate passes about 99 times in 100, and a true sigma twice the estimate about 3 times in 1000.
The PMOS terms of the kit are smaller than the NMOS ones, and the high Id/gm of a PMOS at L = 4 um lowers the
threshold term further, so units of 32 um² meet the goal with room.

Steering share
--------------

The bench ``steering`` (``cells/benches/steering.sp``) sinks 600 uA (100 uA a unit) from the source of
``steering_array_test``, holds load and dump at VDD and the active gates at 0.8 V, and prints the load side's share of
the current against its drawn share in two modes. ``load_share_all_error_pct`` has both groups on the load side
(drawn share 1), and ``load_share_fixed_error_pct`` only the group of 2 units, with the group of 4 on the dump side
(drawn share 2/6). A unit beside the array, at the array's source voltage, gives ``id_gm_mv``. The source sits at
0.18 V at tt.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - figure
     - value
     - source
   * - fixed-group error without mismatch, tt / ss_hot / ff_cold
     - +0.072 / +0.072 / +0.067 %
     - signoff spec steering_systematic_error_pct (limit ±0.2 %)
   * - all-groups error, 3 sigma, 30 samples at tt
     - under 1e-5 %
     - signoff stretch row steering_share_all_error_pct (goal 2 %, met)
   * - fixed-group error, mean ± 3 sigma, 30 samples at tt
     - -8.38 to +6.39 %
     - signoff stretch row steering_share_fixed_error_pct (goal 2 %, missed)
   * - fixed-group error sigma, 30 seeds at tt, schematic
     - 3.08 %
     - ``tests/steering.test``
   * - the same, Pelgrom estimate at tt
     - 3.06 %
     - (1 - 2/6) times ``tclsh analysis/pelgrom.tcl -device sg13_lv_nmos -w 4 -l 0.13 -ratios "2 4" -id_gm 0.1075``
   * - Id/gm of one unit at 100 uA, tt
     - 107.5 mV
     - the bench

With every group on the load side the dump devices are off, so the share is 1 up to their leakage and no mismatch
shows. With the fixed group alone, the share p moves by (1 - p) times the error of its 2 units against the 4 units on
the dump side, which the mirror estimate gives. The test fails when the 30-seed sigma and the estimate differ by
more than a factor of 1.4 either way. The threshold term dominates, because a 4/0.13 um unit has 0.52 um² of gate,
so the array misses the 2 % goal by a factor of about 4, as the estimate predicts. The LNA's units are larger
(10/0.13 and 13.32/0.13 um, 9 and 14 units in a group), which brings the share error down, and the gain steps of
the modes are judged on the LNA's own rows. On the extracted netlist the 30 samples spread somewhat less (sigma
about 2.5 %).

Divider ratio
-------------

The bench ``resarray`` (``cells/benches/resarray.sp``) puts VDD across ``res_array_test`` and prints
``ratio_error_pct``, the top half against the bottom half, and both halves in kohm.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - figure
     - value
     - source
   * - error without mismatch, worst corner (ff_cold)
     - +0.012 %
     - signoff spec res_systematic_ratio_error_pct (limit ±0.05 %)
   * - error 3 sigma, 30 samples at tt
     - 0.38 %
     - signoff stretch row res_ratio_error_pct (goal 1 %, met)
   * - error sigma, 100 seeds at tt
     - 0.132 %
     - ``tests/res_ratio.test``
   * - error sigma, hand estimate
     - 0.133 %
     - ``tclsh analysis/resmatch.tcl -w 2 -l 19.08 -counts "8 8"``
   * - each half, extracted, tt / ss_hot / ff_cold
     - 20.09 / 22.29 / 17.96 kohm
     - ``signoff sim signoff/primitives.toml resarray --corner CORNER``

The hand estimate follows the r3_cmc mismatch terms of the kit's rppd (sheet resistance, width and length), each
scaled by the unit's effective size, and divides the unit sigma by the square root of 8 for each half. The kit draws
these terms with a mean of one sigma rather than zero, which shifts every unit alike and cancels in the ratio. The
remaining systematic error of about 0.01 % comes from unequal wiring of the two chains.

Capacitor matching
------------------

The bench ``caparray`` (``cells/benches/caparray.sp``) drives the common top plate of ``cap_array_test`` at 10 MHz
with every bottom plate at AC ground, and prints ``unit_mismatch_pct``, the LSB unit against the mean unit of all
seven active units.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - figure
     - value
     - source
   * - LSB against the mean unit without mismatch, worst corner (ff_cold)
     - +0.130 %
     - signoff spec cap_systematic_mismatch_pct (limit ±0.2 %)
   * - the same, 3 sigma about the mean, 30 samples at tt
     - 0.52 %
     - signoff stretch row cap_unit_mismatch_pct (goal 1 %, met)
   * - sigma, 100 seeds at tt, schematic
     - 0.152 %
     - ``tests/cap_unit.test``
   * - sigma, hand estimate
     - 0.154 %
     - ``analysis/capmatch.tcl``

The kit's cap_cmim has a relative sigma of 1 % over the square root of the plate area in um² (0.167 % for 36 um²),
and the LSB against the mean of seven units leaves sqrt(6/7) of it. The systematic +0.13 % comes from the
surroundings, because the LSB faces active top plates on all four sides while the outer units face dummies on VSS.

Switched-capacitor codes
------------------------

The bench ``switchcap`` (``cells/benches/switchcap.sp``) drives G of ``switched_cap_test`` at 2.3 GHz and holds S,
VSS, VDD and the controls at AC ground, each through its own source, then sets the eight codes with the controls at
VDD or 0. For each code K it prints ``cK_ff``, the gate-source capacitance from the current into S, ``qK``, that
susceptance over the real part of the whole gate admittance (so every loss the array puts on the gate counts), and
``csubK_ff``, the rest of the gate's capacitance, which goes to ground. ``csub_off_ff`` is that shunt with every bit
off, the figure the band plan adds to the gate. The figures below are from the extracted netlist, by ``signoff sim
signoff/primitives.toml switchcap --corner CORNER`` on commit 9231ec7.

.. list-table::
   :header-rows: 1
   :widths: 10 15 10 15 15 10 15 10

   * - code
     - C tt (fF)
     - Q tt
     - shunt tt (fF)
     - C ss_hot
     - Q ss_hot
     - C ff_cold
     - Q ff_cold
   * - 0
     - 80.4
     - 88.6
     - 111.8
     - 86.8
     - 102.7
     - 73.9
     - 74.4
   * - 1
     - 136.5
     - 51.9
     - 95.4
     - 148.4
     - 42.2
     - 124.5
     - 58.8
   * - 2
     - 192.2
     - 40.9
     - 84.2
     - 209.6
     - 32.0
     - 174.6
     - 48.8
   * - 3
     - 248.3
     - 38.6
     - 67.9
     - 271.2
     - 29.4
     - 225.2
     - 47.9
   * - 4
     - 303.7
     - 33.1
     - 62.4
     - 332.1
     - 25.5
     - 275.0
     - 40.5
   * - 5
     - 359.8
     - 33.0
     - 46.1
     - 393.8
     - 25.1
     - 325.6
     - 41.2
   * - 6
     - 415.5
     - 31.5
     - 34.9
     - 454.9
     - 23.9
     - 375.7
     - 39.3
   * - 7
     - 471.6
     - 31.6
     - 18.5
     - 516.5
     - 23.8
     - 426.3
     - 39.9

The own rows hold the least Q over the codes at 20 or more (worst 23.8 at ss_hot) and every step between neighbouring
codes between 40 and 75 fF (49.8 to 61.6 fF). Stretch rows hold code 0 under 95 fF, code 7 over 420 fF and the
all-off shunt under 130 fF (114.9 fF at ss_hot). The gate shunt falls by about 93 fF from code 0 to code 7, so the
band plan must take the shunt of each code, not only ``csub_off_ff``.

On the schematic at tt, code 7 reads 464.0 fF against 464.6 fF by hand from the drawn plate areas with the model's
terms (1.5 fF/um² and 0.04 fF/um of edge, ``analysis/mimcap.tcl``, ``tests/switchcap.test``). Magic's generator table
gives 0.19 fF/um of edge, which would read 6 % high. The Q of code 7 on the schematic (41.7) agrees with an estimate
from the switch's on-resistance (33.3 ohm per unit) within 1 %. The extracted Q is about 25 % lower, from the
diffusion contacts and the four via levels to Metal5, and the larger bits lose more on the shared source trunk
(bit Q 32.6, 29.1 and 26.6 for bits 0, 1 and 2), so the on-state RC is equal on the schematic only.

In a timed Magic run of ``extract all``, ``extresist`` and ``ext2spice`` on the built views, the extraction of
``switched_cap_test`` with resistance takes about 1 s (the whole Magic run 1.6 to 1.8 s), and of
``cap_array_test`` well under 0.1 s after a Magic start of about 0.4 s.

Spiral figures
--------------

The bench ``spiral`` (``cells/benches/spiral.sp``) drives LA of ``spiral_test`` at 2.3 GHz with LB at AC ground and
both ends at VDD, as the LNA's load spiral sits, and prints ``q`` (Im Z over Re Z), ``l_nh`` and ``r_ohm``.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - figure
     - value
     - source
   * - L, current-sheet expression
     - 4.043 nH
     - ``tclsh analysis/spiral.tcl -turns 3 -width 15 -spacing 2.1 -inner 216``
   * - L, modified Wheeler expression
     - 4.069 nH
     - the same
   * - L at the port, extracted, tt to ff_cold
     - 4.141 to 4.149 nH
     - signoff spec spiral_l_nh (limit 3 to 4.5 nH)
   * - Q, extracted, least (ss_hot) and greatest (ff_cold)
     - 8.12, 11.58
     - signoff stretch row spiral_q (goal 8, met)
   * - Q, model alone on the schematic, tt
     - 12.27
     - ``make sim BENCH=spiral``
   * - R at DC from Magic, and at 2.3 GHz
     - 2.37 ohm, 4.71 ohm
     - ``build/extract/spiral_test.spice``

The extracted Q is lower than the model's because Magic finds more capacitance to substrate (264 fF with the fringe,
against 128 fF of plate capacitance in the model) and the vias add resistance. The Q margin at ss_hot is thin, and the kit's
metal resistance follows only temperature across the corners, so a TopMetal2 at the high end of its sheet range
would miss the goal. A wider conductor would raise Q, but the least inner diameter for the underpass then grows.

The model's R, and the extracted R scaled by its skin factor, have the skin effect but no current crowding across the
width, which sets in near 330 MHz for 15 um of TopMetal2 (Kuhn and Ibrahim, Analysis of Current Crowding Effects in
Multiturn Spiral Inductors, IEEE Trans. MTT 2001). The Q figures above are therefore likely overstated
at 2.3 GHz.

Ring check
----------

``tclsh checks/rings.tcl LAYOUT.mag ...`` judges every MOS structure and every capacitor array of a layout, at any
depth, from its devices. Magic loads the layout, lists each cell with its ``primitive`` property, writes the layout as
GDS and extracts a flat copy that keeps only the top cell's labels. A KLayout Python step (``checks/rings.py``, run
by ``$PYTHON_EXE``) then reads the GDS.

A gate is GatPoly over Activ, PMOS where pSD covers it and NMOS elsewhere. Gates of one size whose edges stand within
1 um of each other, in a row or a column, form a structure, and so does any gate of a cell whose property names a MOS
primitive (a pair, a mirror, ``mos_array``, ``steering_array``, ``cmos_switch`` or ``switched_cap``). A lone gate
outside such a cell is no matched structure and is not judged. Each structure must lie in a hole of the merged tap
region of its type: p+ Activ at least 0.24 um from every n-well (the kit's NW.f) for NMOS, and n+ Activ inside the
n-well of the structure's own gates by at least 0.24 um (NW.e) for PMOS. What remains of a tap narrower than 0.15 um
(Act.a) does not count, and taps that touch only at a corner point leave a gap. The innermost such ring is taken, and
its inner edge must be no farther than 5 um (``-max_distance``) from every gate it holds, on each side. One ring around
several structures is judged from all the gates it encloses. Each line names the cells whose placements hold the
gates.

Every cell that carries a property must agree with its devices. A MOS primitive must hold a gate, ``res_array``,
``cap_group``, ``mim_bypass`` and ``spiral_octagon`` must hold none, ``cap_array`` must hold cap units and no gate,
``cap_group`` and ``switched_cap`` hold their cap units in one column and ``mim_bypass`` exactly one. An unknown
value fails.

Capacitor arrays come from the flat extraction. Units of one size whose plates stand within 3 um of each other form
an array, except those placed inside a ``cap_group``, ``switched_cap`` or ``mim_bypass``, which carry no dummies. An
array fails unless every grid position around its active units holds a dummy (a unit with both plates on one net)
and no active unit sits on the outer row or column. A ring dummy whose only core neighbour is a spare dummy may
therefore be missing, since no active unit loses a neighbour (``adv_cap_corner_spare``). The dummies must share one net, which must not be a plate net of
an active unit and must reach a label of the top cell, so a dummy net that the parent leaves unwired fails. A
``cap_array`` cell with fewer than two extracted units fails.

The check reads every mag file of the hierarchy first, because Magic skips a bad or inverted rect without a word.
A missing, empty, garbled or foreign-kit file, a Magic or Python step that fails or ends early, and a GDS with more
than one top cell all fail.

Known limits: a flattened ``cap_group`` column is judged as an array, the dummies' net is not compared with the
``-dummy_net`` that the array was drawn with, and a single transistor outside a MOS primitive needs no ring. The
cases are in ``tests/rings.test`` (planted layouts), ``tests/rings_geometry.test`` (GDS cases written by
``tests/cases/rings/geometry_cases.py``) and ``tests/rings_adversary.test`` (the 21 adversary cases of
``tests/cases/rings/make_adversary.tcl``, all passing).

``make test`` runs the check on every built test cell. The fault ``guard_ring_missing`` draws the pairs without
their rings, and ``dummy_ring_missing`` draws the capacitor array without its dummies, to show that it fails.
