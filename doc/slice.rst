The slice rule table
====================

Every cell of the column is drawn in one slice, a single row of the kit's
``unithd`` site, a whole number of sites wide. The cells therefore abut each
other and the kit's own cells in any flip, and they place and route in an
OpenROAD block on the ``sky130hd`` platform. The numbers of the slice live in
one table, ``rules/slice.tcl``, and every layout script reads them from it.
This guide names the entries and what they fix, and the table holds their
values. A number that a layout script needs and the table lacks is a defect of
the table.

``rules/check.tcl`` holds the table to its own rules (``slice::check``), and
every layout script refuses to draw while the table has a problem. Every entry
that is not a list must be a number, and every length must lie on the
``grid`` entry (an entry whose name ends in ``_area`` is an area and is not
held to it). A new entry is held to both as soon as it is in the table. The
tests in ``tests/slice.test`` try each rule with a case just past its limit
and with garbled or missing entries.

Rails, wells and implants
-------------------------

The edges follow the kit's ``hd`` cells, so that a junction with any kit cell
is clean.

.. list-table::
   :header-rows: 1

   * - Entry
     - What it fixes
   * - ``site_width``, ``row_height``
     - the kit's ``unithd`` site
   * - ``rail_width``
     - ``VGND`` and ``VPWR`` on met1, centred on the bottom and top edges
   * - ``li_rail_width``
     - the li1 rails under them, with an mcon every site
   * - ``nwell_bottom``, ``nwell_top``, ``well_overhang``
     - nwell, which reaches ``well_overhang`` beyond both cell sides
   * - ``pwell_top``
     - the top of the pwell
   * - ``nsdm_bottom``, ``nsdm_top``
     - n+ implant band
   * - ``psdm_bottom``, ``psdm_top``
     - p+ implant band
   * - ``hvtp_bottom``, ``hvtp_top``
     - high-threshold implant over the pfet row

Magic derives implants from the diffusion it finds, so the layout scripts give
the three bands as mask hints (``MASKHINTS_NSDM``, ``MASKHINTS_PSDM`` and
``MASKHINTS_HVTP``), and the GDS that Magic writes carries the bands over the
full cell width.

Device rows and gate columns
----------------------------

The nfets sit in a row from ``ndiff_bottom`` to ``ndiff_top`` and the pfets in
a row from ``pdiff_bottom`` to ``pdiff_top``, so one finger is at most as wide
as its row. Between the rows there are two levels for poly contacts,
``poly_low_y`` and ``poly_high_y``. Two neighbouring gates must use different
levels, and a li1 wire at one level passes over every gate whose contact is at
the other.

A cell is a list of columns from left to right. A contact column carries a
diffusion contact in either row, a gate column carries a gate in either row,
and the pitch between columns is fixed by the table.

.. list-table::
   :header-rows: 1

   * - Entry
     - Between
   * - ``pitch_contact_gate``
     - a contact column and a gate column, wide enough that a li1 strip on
       the contact and a li1 pad on the gate keep their spacing
   * - ``pitch_gate_gate``
     - two gates in series with no contact between them
   * - ``pitch_break``
     - two contact columns of separate diffusion strips
   * - ``gate_length_max``
     - the longest gate that fits these pitches

Inverter outputs cross from the nfet contact to the pfet contact on li1 at
their own column. Signals between columns run on li1 at a contact level or on
met1, and cells use li1 and met1 only, because met2 and above belong to the
tiler and the router.

Tracks and pins
---------------

The fire track is the met1 track at ``fire_y`` that every slice cell keeps
free except for its ``fire`` pin, so the tiler can draw the fire strap along
it. It clears both rails by more than the met1 spacing. The state wires and
the data run on met2 in the column, each handshake with an incoming x and an
outgoing x, so that a wire from row ``k-1`` to row ``k`` and the next wire
from row ``k`` to row ``k+1`` never share an x when the rows alternate in
flip. The ``tracks`` entry gives these x values, measured from the left edge
of the slice.

.. list-table::
   :header-rows: 1

   * - Track
     - Pin
   * - ``pred_in``
     - ``pred`` of ``gasp_pred_drv``
   * - ``succ_out``
     - ``succ`` of ``gasp_succ_drv``
   * - ``D_in``
     - ``D`` of ``cfg_latch_hvt`` (planned, the latch is not drawn yet)
   * - ``Q_out``
     - ``Q`` of ``cfg_latch_hvt`` (planned)

Every signal pin is a met1 bar of at least ``met1_min_area``, centred on a
met2 grid line (``met2_offset`` plus a whole number of ``met2_pitch``) and on
a met1 track, at the position that the ``pins`` entry gives. The ``ports``
entry gives each cell's ports in schematic order, and a pin label must name
one of them. The tests compare each drawn pin label and each cell width with
the table.

Slice order and taps
--------------------

A slice is ``end_tap``, ``gasp_pred_drv``, ``gasp_and``, ``gasp_succ_drv``,
``cfg_latch_hvt``, the consumer and ``end_tap`` (the ``slice_order`` entry),
and ``cell_sites`` gives the width of each in sites. The drawn cells have no
taps of their own, and the table holds the slice short enough that no point
lies farther than ``tap_distance`` from an end tap. The widths of the cells
that are not drawn yet (``end_tap``, ``cfg_latch_hvt`` and the consumer) are
planned values.

Drawing a cell
--------------

A cell's layout is a Magic Tcl script, ``cells/NAME/layout.tcl``, that sources
``tcl/draw.tcl`` and describes the cell as a stick list: one entry a column,
from left to right. ``place_columns`` spaces the columns at the pitches above,
and ``devices`` paints the diffusion, poly, contacts and their li1 strips of
both rows from the list. Routing, pins and labels follow as calls of their
own.

Each column is a Tcl dict with these keys:

.. list-table::
   :header-rows: 1

   * - Key
     - Column
     - Value
   * - ``name``
     - every column
     - the name by which later calls find the column (``x``,
       ``gate_contact``, ``contact_y``, ``cross``)
   * - ``kind``
     - every column
     - ``c`` for a contact column, ``g`` for a gate column
   * - ``n``, ``p``
     - contact column
     - the net of the contact in the nfet or pfet row. ``=`` continues the
       diffusion through the column without a contact, for a node inside a
       series stack. ``-``, or no key, leaves that row of the column without
       diffusion.
   * - ``n``, ``p``
     - gate column
     - the device in that row, as ``device CELL NAME NET ?FINGERS?`` gives it
       (its gate net, and W and L from ``sizing/sizes.tcl``, W divided by
       FINGERS). No key leaves that row without a device.

Two neighbouring columns of kind ``c`` and ``g`` are ``pitch_contact_gate``
apart, two gate columns ``pitch_gate_gate`` apart (devices in series with no
contact between them), and two contact columns ``pitch_break`` apart
(separate diffusion strips). A contact column is as tall in each row as the
widest gate beside it in that row. A gate column whose two devices share one
gate net gets one poly line through both rows. Where the nets differ, each row
has its own poly, and each half is contacted on its own.

A gate is contacted with ``gate_contact NAME LEVEL ?ROW?``, where LEVEL is
``low`` (``poly_low_y``) or ``high`` (``poly_high_y``). ROW is ``np`` for a
poly line that already crosses both rows, and ``n`` or ``p`` for a gate with a
device in one row only (or one half of a split gate), whose poly the call
bridges to the contact level. Neighbouring gates take different levels, so
that a li1 wire at one level can pass over the other gate.

.. list-table::
   :header-rows: 1

   * - Call
     - What it draws
   * - ``begin NAME``
     - opens the cell, after ``slice::check`` finds no problem in the table
   * - ``place_columns COLUMNS``
     - the x of every column, and returns the cell width in whole sites
   * - ``frame NAME WIDTH``
     - rails, wells, implant hints, the fixed bounding box and the LEF
       properties
   * - ``devices COLUMNS``
     - both device rows
   * - ``supply_ties COLUMNS``
     - li1 from every ``VGND`` and ``VPWR`` contact to its rail
   * - ``cross COLUMNS NAME``
     - li1 from the nfet contact to the pfet contact of one column
   * - ``gate_contact NAME LEVEL ?ROW?``
     - a poly contact with its li1 pad, and returns its x and y
   * - ``li POINTS``, ``m1 POINTS``
     - a li1 or met1 wire along a path of x y points
   * - ``mcon X Y ?h|v?``
     - an li1 to met1 contact with its met1 pad, long side horizontal or
       vertical
   * - ``signal_pin NAME X Y ANCHOR ?CLASS?``
     - a met1 pin bar at the table position, which must overlap the met1 pad
       at ANCHOR
   * - ``fire_pin NAME X ?CLASS?``
     - a met1 pin bar on the fire track
   * - ``supply_ports WIDTH``
     - the ``VPWR``, ``VGND``, ``VPB`` and ``VNB`` ports
   * - ``finish NAME``
     - saves ``mag/NAME.mag`` with a fixed timestamp

``x NAME`` gives a column's x, ``contact_y COLUMNS NAME ROW`` the middle of a
row's contacts at a column, ``rule ENTRY`` an entry of the table and ``pin
CELL NAME`` a position from the ``pins`` entry. Every coordinate comes from
these, never from a number typed into the script.

Before a new cell is drawn, give it ``cell_sites``, ``ports`` and ``pins``
entries in the table and its devices in ``sizing/sizes.tcl``. The example
below is an inverter with input ``A`` and output ``Y`` (a ``demo_inv`` with
devices ``inv_n`` and ``inv_p``). It was drawn in a scratch copy of the
project with those entries added, and ``views`` found no DRC error in it
outside the tap rules.

.. code-block:: tcl

   # demo_inv layout

   set cell demo_inv
   source tcl/draw.tcl
   namespace import ::draw::*

   # List the columns from left to right
   set columns [list \
       [dict create name supply kind c n VGND p VPWR] \
       [dict create name in_gate kind g n [device $cell inv_n A] p [device $cell inv_p A]] \
       [dict create name out kind c n Y p Y] \
   ]

   # Draw the frame, the devices and the supply ties
   begin $cell
   set width [place_columns $columns]
   frame $cell $width
   devices $columns
   supply_ties $columns
   cross $columns out

   # Route A from its gate contact to its pin
   set low [rule poly_low_y]
   gate_contact in_gate low
   mcon [x in_gate] $low h
   lassign [pin $cell A] pin_x pin_y
   signal_pin A $pin_x $pin_y [list [x in_gate] $low]

   # Bring Y out on met1
   set high [rule poly_high_y]
   mcon [x out] $high h
   lassign [pin $cell Y] pin_x pin_y
   signal_pin Y $pin_x $pin_y [list [x out] $high] output

   # Label the supplies and save
   supply_ports $width
   finish $cell

Checking a drawing
------------------

``tclsh orderchain.tcl views NAME`` runs the layout script, then Magic in
batch for the DRC count, extraction, CDL, LEF and GDS of the cell. It rewrites
``mag/NAME.mag`` and writes the other views under ``build/``. Because the
saved cell carries a fixed timestamp, an unchanged script writes the committed
file again byte for byte, and ``make check`` fails when a layout script writes
another ``mag/`` file than the committed one.

The DRC count that ``views`` prints leaves out the kit's tap rules
(``nwell.4``, ``LU.2`` and ``LU.3``). A slice cell carries no taps, so on its
own it breaks these rules wherever it has diffusion. ``views`` lists their
errors apart, and signoff's ``drc`` check judges each cell placed between
taps. Every other rule counts, and the command exits with an error when the
count is not 0. After a layout change, ``make lef`` copies the rebuilt LEF
files into ``lef/``, where they are committed. Sign-off is ``signoff run``,
whose last line must read ``SIGNOFF PASS``.
