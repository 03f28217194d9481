Core layout
===========

The core (the preamplifier addqfe_preamp and the pole-zero network addqfe_pz) is drawn as one
flat cell, addqfe_core, by the Magic Tcl script ``layout/addqfe_core.tcl``. Every device comes
from the kit's own generators (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``cap_cmim`` and ``rppd``), and
the script places them and draws the wires of this cell only. The cell is 90.2 um wide and
319.4 um high (28,816 um2).

.. image:: addqfe_core_layout.png

Floorplan
---------

The capacitors lie on Metal5 and TopMetal1 above the transistors and resistors. The kit's KLayout
deck has no rule that keeps a MIM capacitor off active area or poly. The one rule that the script
has to respect is Magic's MIM.i, so that no Via4 lies within 0.81 um of a capacitor, and every
bottom plate is therefore reached through a Metal5 tab outside its capacitor.

Two capacitor columns share the width:

- The left column holds the filter capacitors, from the bottom CPOR, CCN, CBN, CBP1, CBP2 and
  CCG, each 50 um square.
- The right column holds CREF (37 um) at the bottom, above it the Cf and Cpz column of eleven
  20 um units, and CQ (36 um) of the follower at the top. This column sets the height.

The width is set by a 50 um filter capacitor (51.2 um of Metal5) beside the 20 um unit column with
its two connection channels, and the trunk spine between the columns. Each filter capacitor stays
one device because LVS merges parallel capacitors by area and by perimeter, so a 50 um square
drawn as smaller units would not match. The generator stops at 30 um a side, and the script raises
that bound to the deck's own limit for one device (5,625 um2, MIM.g). The 20 um long units of Mf,
MFD and Mpz (20.7 um drawn) lie under the unit column and add no width.

The devices under the left column set no width either, but two bounds hold there. The PMOS bias
row must end left of the first trunk over the left column (x = 39.5 um), because its last devices
bring their pins down to the channel below on Metal4. It ends at 38.3 um with gaps of 0.65 um
between its devices. The straps that leave the feedback column for the bias trunks (vg_fb,
fb_source and por) cross the gap between the columns below the first level of the bias channel
above the NMOS row (183.5 um), which bounds how high MFD can sit. The script stops with an error
if either bound is broken.

Both plates of CQ leave on its left, above CCG, where the spine has ended. The tabs of CCG are
brought down to 3 um below CQ so that their vias keep clear of it.

Under the capacitors the devices are placed in rows:

========================= ============== ==========================================================
region                    y (um)         content
========================= ============== ==========================================================
right, under CREF         2 to 46        MSINK (four rows of ten fingers) and MSINKR
right, nwell              48 to 108      MFOLD (four rows of ten) and MFOLDR, MCAS (two rows of twenty) with MCASR above it
right                     110 to 136     MSCAS and MNCAS (two rows of twenty each) with their replicas
right                     139 to 162     input array of M1 and M1R
right                     173 to 193     MRST and the feedback column of MFB, MFD and MPZ
right, nwell on pref      195 to 205     MSF (one row of twenty)
right, nwell              207 to 218     MST and MSTD
right                     219 to 230     MSTN and MSD
right                     232 to 289     RQ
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
feedback     D P P P P C F P P P P D (a column)     0.75 um / 20 um both ends of the column
capacitor    D P P P P F P P P P D (a column)       20 um x 20 um   both ends of the column
============ ====================================== =============== ===============================

M is a unit of M1, R of M1R, F is MFB, C is MFD, P a unit of MPZ (in the feedback column) or a
Cpz unit (in the capacitor column), and D a dummy. Each row holds ten M units on either side of
its centre, so M1R sits at the centroid of M1. The feedback column is listed from the bottom. Each
of its units is one row, with its gate running across the column, and the rows are stacked at
1.48 um, the pitch at which the generator itself stacks rows of a 0.75 um device, so that the
twelve units take 17.8 um. MFD and MFB are the two middle rows, half a pitch below and above the
centroid of the eight Mpz units. Cf is the sixth of the eleven capacitor units, with four Cpz
units on either side. Dummy transistors tie gate, source and drain to vss, and dummy capacitors
tie both plates to vss, so that LVS drops them.

The feedback-bias mirrors are built from one 0.5 um / 4 um finger, so that their ratios do not
depend on the narrow-width shift of the threshold. MNFD and MPFD are five rows of two fingers
each, MPFB is three rows of one finger and MNFB a single finger. Each mirror pair sits side by
side in its bias row.

The patterns and every device size are set at the top of the script. A replica of several units
is a change of the pattern strings, and a new size of Mf, MFD or Mpz a change of ``mf_unit``.
The follower's devices (``follower``), ``cq_side`` and RQ (``resistors``) are set there as well,
and their rows are stacked from the sizes. The script stops with an error if MSF grows into the
follower's trunks, if a strap to the spine would meet a channel level, or if the head of RQ
rises to the level where CQ is reached.

Coupling of the input
---------------------

Capacitance between ``in`` and ``pre`` adds to Cf one for one and lowers the gain. The top plate of
Cf leaves on the left of the column, where nothing else connects, and drops to the ``in`` trunk.
All connections of ``pref`` and ``sum`` to the Cpz units run on the right of the column. In the
feedback column every unit has its ``in``, ``sum`` or ``fb_source`` end on the left and its ``pre``
or ``vg_fb`` end on the right, so the ``in`` end of MFB lies between the ``fb_source`` end of MFD
and the ``sum`` end of a Mpz unit. MFD closes its drain on its own gate contact at the right end.
The gate straps of the upper input row pass under the bottom plate of Cf, and a grounded Metal4
sheet lies between them.

The follower (MSF and MST) drives the top plates of the Cpz units through ``pref``. The plates
are joined by a TopMetal1 trunk right of the column, 3.6 um clear of the top plate of Cf, and
``pref`` leaves that trunk through one TopVia1 beside MSF. Its Metal4 trunk is 13 um long and
runs from the sources of MSF to the drains of MST. ``pref`` and ``in`` meet only in the
capacitor column, where the top plate of Cf faces the Cpz plates beside it. Because ``pref``
follows ``pre``, that coupling adds to Cf as the coupling between ``in`` and ``pre`` does. The well
of MSF is on ``pref`` and lies 2 um from the well of MST and MSTD, which is on ``vdd``.

MRST connects ``in`` to ``pre``, whose connections lie 20 um apart at Cf and at MFB, so one of its
two wires must be long. It is placed beside the ``in`` trunk below the feedback column, so that its
``in`` strap is about 1 um long, and ``pre`` reaches it on Metal2 along the bottom of the column. That feed runs under the grounded bottom
dummy and the ``sum`` plate of a Cpz unit and passes no other ``in`` wire. The gate (``por``)
crosses the ``in`` trunk once on Metal3.

Capacitance extracted by ``signoff extract signoff/addqfe_core.toml addqfe_core`` on commit
c7b95f9, summed from ``build/extracted/addqfe_core.spice`` (wiring only, the devices' own
capacitance is in their models):

================================== ========== ============================================
pair                               C (fF)     note
================================== ========== ============================================
in to pre                          2.8        mostly the rim of Cf's own plates
in to pref                         3.4        Cf's top plate beside the Cpz plates
in to vss                          25.4       the ground that the detector sees besides 10 pF
in to por                          0.14       the gate line of MRST
in, all wiring capacitance         43.9
pref to sum                        23.6       mostly the capacitor column
pre to sum                         15.9       the Mpz units and the pre trunk
pref to pre                        18.6       the gate wiring of MSF and the pre trunk under the plate trunk
pref to follow_drain               28.3       the straps of MSF
pref to vss                        21.5
pref to vdd                        8.9
pref, all wiring capacitance       112.8
================================== ========== ============================================

Cf therefore sees 6.2 fF (1.0%) of wiring in parallel between ``in`` and ``pre`` or ``pref``, and
Cpz sees 39.5 fF (0.8%) between ``pre`` or ``pref`` and ``sum``, so their ratio moves by
0.2%.

Wiring
------

============== =============================================================================
layer          use
============== =============================================================================
Metal1, Metal2 the generators' source and drain stripes, gate bars, ties, resistor joints, the
               gate spine of the feedback column and the ``pre`` feed of MRST
Metal3         horizontal straps over the device rows and the levels of the bias channels
Metal4         vertical trunks, one per net, and the grounded sheet over the input row
Metal5         bottom plates, their tabs, and the islands under each TopVia1
TopMetal1      top plates, their tabs, and the trunk of the Cpz plates (``pref``)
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
RQ         7             55
========== ============= =====================

Ports
-----

Every port is labelled on metal of the top cell. ``pre`` and ``pref`` are named on their Metal4
trunks, not as ports, so that benches can probe them.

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
afterwards, grown 0.18 um around the resistor body and its heads. It and ``tools/plot_layout.py``
run in ``.venv``, which holds the ``klayout`` package from PyPI. ``make all`` includes the layout.
``make layout-plot`` renders ``doc/addqfe_core_layout.png`` with the kit's layer properties.

The layout is judged by ``signoff run signoff/addqfe_core.toml``, whose schematic is
``build/lvs/addqfe_core.spice``, the two leaf netlists with ``spice/addqfe_core.spice``. The
planted fault ``tests/faults/layout_cpz_open.patch`` moves the TopMetal1 tab of the Cpz units off
their top plates, and LVS fails on it.
