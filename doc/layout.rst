Core layout
===========

The core (the preamplifier addqfe_preamp and the pole-zero network addqfe_pz) is drawn as one
flat cell, addqfe_core, by the Magic Tcl script ``layout/addqfe_core.tcl``. Every device comes
from the kit's own generators (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``cap_cmim`` and ``rppd``), and
the script places them and draws the wires of this cell only. The cell is 90.2 um wide and
290.2 um high (26,182 um2).

.. image:: addqfe_core_layout.png

Floorplan
---------

The capacitors lie on Metal5 and TopMetal1 above the transistors and resistors. The kit's KLayout
deck has no rule that keeps a MIM capacitor off active area or poly. The one rule that the script
has to respect is Magic's MIM.i, so that no Via4 lies within 0.81 um of a capacitor, and every
bottom plate is therefore reached through a Metal5 tab outside its capacitor.

Two capacitor columns share the width:

- The left column holds the filter capacitors, from the bottom CPOR, CCN, CBN, CBP1, CBP2 (each
  50 um square) and CCG (30 um).
- The right column holds CREF (37 um) at the bottom and above it the Cf and Cpz column of eleven
  20 um units.

The width is set by a 50 um filter capacitor (51.2 um of Metal5) beside the 20 um unit column with
its two connection channels, and the trunk spine between the columns. Each filter capacitor stays
one device because LVS merges parallel capacitors by area and by perimeter, so a 50 um square
drawn as smaller units would not match. The generator stops at 30 um a side, and the script raises
that bound to the deck's own limit for one device (5,625 um2, MIM.g).

Under the capacitors the devices are placed in rows:

========================= ============== ==========================================================
region                    y (um)         content
========================= ============== ==========================================================
right, under CREF         2 to 46        MSINK (four rows of ten fingers) and MSINKR
right, nwell              48 to 108      MFOLD (four rows of ten) and MFOLDR, MCAS (two rows of twenty) and MCASR
right                     110 to 136     MSCAS and MNCAS (two rows of twenty each) with their replicas
right                     139 to 162     input array of M1 and M1R
right                     165 to 179     array of MFB, MFD and MPZ
left                      3 to 167       rppd strings in three banks
left                      171 to 217     bias mirrors, power-on switches and their channels
========================= ============== ==========================================================

Matching arrays
---------------

============ ====================================== =============== ===============================
array        pattern (one row a line)               unit            dummies
============ ====================================== =============== ===============================
input        D M M M M M M M M M M R M ... M D      10 um / 0.2 um  both ends, and the centre of the
             D M M M M M M M M M M D M ... M D                      second row, opposite M1R
feedback     D P P F P P D                          5 um / 2 um     both ends of each row
             D P P C P P D
capacitor    D P P P P F P P P P D (a column)       20 um x 20 um   both ends of the column
============ ====================================== =============== ===============================

M is a unit of M1, R of M1R, F is MFB, C is MFD, P a unit of MPZ (on the feedback array) or a
Cpz unit (in the capacitor column), and D a dummy. Each row holds ten M units on either side of
its centre, so M1R sits at the centroid of M1. MFB and MFD sit above each other at the centre of
the feedback array, where the eight Mpz units have their centroid. Cf is the sixth of the eleven
capacitor units, with four Cpz units on either side. Dummy transistors tie gate, source and drain
to vss, and dummy capacitors tie both plates to vss, so that LVS drops them.

The patterns and every device size are set at the top of the script. A replica of several units
is a change of the pattern strings, and a new size of Mf, MFD or Mpz a change of ``mf_unit``.

Coupling of the input
---------------------

Capacitance between ``in`` and ``pre`` adds to Cf one for one and lowers the gain. The top plate of
Cf leaves on the left of the column, where nothing else connects, and drops to the ``in`` trunk.
All connections of ``pre`` and ``sum`` to the Cpz units run on the right of the column. MFB is drawn
mirrored, so that its source (``in``) faces the source of a Mpz unit (``sum``) rather than a drain
(``pre``). The gate straps of the upper input row pass under the bottom plate of Cf, and a grounded
Metal4 sheet lies between them.

Capacitance extracted by ``signoff extract signoff/addqfe_core.toml addqfe_core``, summed from
``build/extracted/addqfe_core.spice`` (wiring only, the devices' own capacitance is in their
models):

================================== ========== ============================================
pair                               C (fF)     note
================================== ========== ============================================
in to pre                          5.4        edge of Cf's own plates, see below
in to vss                          26.0       the ground that the detector sees besides 10 pF
in, all wiring capacitance         44.8
pre to sum                         41.4       5.2 for each Cpz unit
================================== ========== ============================================

Each 20 um unit carries about 5.2 fF between its plates beyond the device that LVS compares, the
edge of the top plate over the rim of the bottom plate. Cf shows the same term as ``in`` to ``pre``,
so Cpz and Cf keep their ratio. The part of ``in`` to ``pre`` beyond that term, which moves the gain,
is about 0.3 fF (0.05% of Cf).

Wiring
------

============== =============================================================================
layer          use
============== =============================================================================
Metal1, Metal2 the generators' source and drain stripes, gate bars, ties, resistor joints
Metal3         horizontal straps over the device rows and the levels of the bias channels
Metal4         vertical trunks, one per net, and the grounded sheet over the input row
Metal5         bottom plates, their tabs, and the islands under each TopVia1
TopMetal1      top plates and their tabs
============== =============================================================================

The trunks of the nets that cross between the columns run under the spine between the capacitor
columns. In the bias region each net takes a Metal3 level of its own between two rows; pins from
the row below climb to it on Metal2 and pins from the row above come down on Metal4.

Every NMOS lies within 20 um of a pSD tie and every PMOS within 20 um of an nwell tie (LU.a, LU.b).
The long rppd resistors are straight generator segments of one length each, joined head to head in
Metal1, and LVS merges them in series:

========== ============= =====================
resistor   segments      length each (um)
========== ============= =====================
RBN        7             55
RBP        7             55
RCG        7             55
RCNF       7             55
RCAS       8             48
RCN        5             48
RPOR       24            50
========== ============= =====================

Ports
-----

Every port is labelled on metal of the top cell.

========= ========= ===============================================
port      layer     where
========= ========= ===============================================
in        Metal4    trunk left of Cf
sum       Metal4    trunk right of the capacitor column
vg_fb     Metal4    trunk beside the spine
vin_ref   Metal4    spine trunk
ib_pre    Metal4    trunk over the left column
ib_fb     Metal3    level of the first bias channel
vdd       Metal4    spine trunk
vss       Metal4    spine trunk
========= ========= ===============================================

Building and rendering
----------------------

``make layout`` runs the script and writes ``build/layout/addqfe_core.gds`` and ``.mag``. Magic
writes rppd cells without the EXTBlock layer (111/0), so ``tools/extblock.py`` adds it to the GDS
afterwards, grown 0.18 um around the resistor body and its heads. ``make all`` includes the layout.
``make layout-plot`` renders ``doc/addqfe_core_layout.png`` with the kit's layer properties.

The layout is judged by ``signoff run signoff/addqfe_core.toml``, whose schematic is
``build/lvs/addqfe_core.spice``, the two leaf netlists with ``spice/addqfe_core.spice``. The
planted fault ``tests/faults/layout_cpz_open.patch`` moves the TopMetal1 tab of the Cpz units off
their top plates, and LVS fails on it.
