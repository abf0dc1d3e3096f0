The configuration column
========================

The column is a stack of N stage rows, one slice each. Row ``k`` holds stage
``k`` of the GasP chain (``gasp_pred_drv``, ``gasp_and``, ``gasp_succ_drv``),
its configuration latch ``cfg_latch_hvt`` and a consumer slot. Rows alternate
in orientation, as in a placed block: even rows are upright and odd rows
flipped, so row ``k`` and row ``k+1`` share a rail. State wire ``k`` is
``succ`` of stage ``k-1`` and ``pred`` of stage ``k``, and it crosses the rail
between the two rows. Data moves from ``Q`` of latch ``k-1`` to ``D`` of latch
``k`` the same way.

Until ``gasp_source`` and ``gasp_sink`` are drawn, the column ends in its
first and last state wires, ``head`` and ``tail``, and the benches drive them.
Until ``end_tap`` and ``fill`` are drawn, the kit's ``tapvpwrvgnd_1`` and
fill cells are placed as instances in their slots, and every consumer slot
holds fill (design review row 48).

.. figure:: column_rows.png
   :target: column_rows.png

   Rows 0 and 1 of ``tclsh orderchain.tcl column 2``, drawn from its GDS by
   ``doc/column_picture.py``.

Floorplan of a row
------------------

A row is 69 sites (31.74 um) wide. The x values below are the slice's, from
its left edge.

.. list-table::
   :header-rows: 1

   * - Slot
     - x (um)
     - Holds
   * - ``end_tap``
     - 0 to 0.92
     - the kit's ``tapvpwrvgnd_1`` and ``fill_1``
   * - ``gasp_pred_drv``
     - 0.92 to 4.60
     - the ``pred`` driver and half keeper
   * - ``gasp_and``
     - 4.60 to 16.56
     - the ``pred`` inverter, the NOR, the ``mc`` gate and the ``fire`` driver
   * - ``gasp_succ_drv``
     - 16.56 to 20.70
     - the ``succ`` driver and half keeper
   * - ``cfg_latch_hvt``
     - 20.70 to 25.76
     - the configuration latch, ``G`` on ``fire``
   * - ``tap``
     - 25.76 to 26.22
     - the kit's ``tapvpwrvgnd_1``, so that every diffusion lies within
       15 um of a tap contact (design review row 46)
   * - consumer
     - 26.22 to 30.82
     - the kit's ``fill_8`` and ``fill_2``
   * - ``end_tap``
     - 30.82 to 31.74
     - the kit's ``fill_1`` and ``tapvpwrvgnd_1``

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Meaning
   * - ``head``
     - met3
     - ``pred`` of stage 0, the state wire that the source will fill
   * - ``head_n``
     - met3
     - its complement from stage 0's ``gasp_and``
   * - ``tail``
     - met3
     - ``succ`` of stage ``N-1``, the state wire that the sink will empty
   * - ``tail_n``
     - met3
     - the complement of ``tail``, an input to stage ``N-1``'s half keeper
   * - ``din``
     - met3
     - ``D`` of latch 0
   * - ``dout``
     - met3
     - ``Q`` of latch ``N-1``
   * - ``mc``, ``mc_n``
     - met2
     - master clear and its complement, one straight track each
   * - ``VPWR``, ``VGND``
     - met2
     - the supply straps in the left end slot

Every internal state wire, complement, ``fire`` net and ``Q`` track is
labelled in the top cell with the schematic's net name (``w[5]``, ``w_n[5]``,
``fire[5]``, ``q[5]``), so a bench can probe it on the extracted column. The
column is a block (``CLASS BLOCK`` in its LEF) whose wells the kit's tap
cells tie to the rails, so it has no ``VPB`` or ``VNB`` port.

Tracks
------

Every vertical wire is met2 at an x of its own from the rule table's
``tracks`` entry (see ``doc/slice.rst``), and every jog is met3 at a rail. The
tiler drops from each pin on a via1 and a met2 stub to its net's jog, and
joins the stubs on the jog with via2.

.. list-table::
   :header-rows: 1

   * - Net
     - Tracks in the row below the rail
     - Tracks in the row above the rail
     - Jog
   * - state wire ``w[k]``
     - ``succ_out``, ``succ_and``
     - ``pred_in``, ``pred_and``
     - 0.34 um above rail ``k``
   * - complement ``w_n[k]``
     - ``succ_n_in``
     - ``pred_n_in``, ``pred_n_out``
     - 0.68 um below rail ``k``
   * - data ``q[k-1]``
     - ``Q_out``
     - ``D_in``
     - 0.34 um below rail ``k``

``mc`` and ``mc_n`` run straight from the bottom of the column to its top and
take a via1 on their pin in every row. ``fire[k]`` is a met1 strap along the
fire track of row ``k``, from the ``fire`` pin of ``gasp_pred_drv`` to the
``G`` pin of the latch. ``VGND`` and ``VPWR`` are met2 straps at x 0.23 and
0.69 with a via1 on every rail of their net. The jogs at the column's end
rails lie outside its rows, where the source and sink rows will be placed,
so the layout reaches 0.865 um below rail 0 and 0.525 um above rail ``N``.

A via1 cannot always sit at the middle of its pin, because its pad is wider
than the pin's bar. The tiler reads each cell's met1 from its ``.mag`` file
and moves the via along the pin until the pad keeps the met1 spacing from
every piece that it does not touch, its own net's too, because Magic measures
the notch between them. ``succ_n`` takes its via 0.035 um above the pin's
middle, and ``mc`` and ``pred_n`` of ``gasp_pred_drv`` 0.015 um above.

Building a column
-----------------

Run ``tclsh orderchain.tcl column N`` with N a whole number of at least 1. It
makes the plan, checks it, and writes into ``build/column/``:

.. list-table::
   :header-rows: 1

   * - File
     - What it holds
   * - ``cfg_columnN.spice``
     - the column schematic, written from the plan and the cells' schematics,
       never from the layout
   * - ``cfg_columnN.magic.tcl``
     - the Magic Tcl script that places the cells and draws the tracks
   * - ``cfg_columnN.mag``, ``.gds``, ``.lef``
     - the layout, its GDS and its LEF
   * - ``cfg_columnN.layout.spice``, ``.lvs.txt``
     - the extracted netlist and netgen's report

The command prints the column's size, Magic's DRC count in its full rules and
netgen's result, and fails on any problem of the plan, any DRC error or any
LVS mismatch. A missing, zero, negative or garbled N is refused before
anything is written. ``make column`` builds ``column 18`` and copies its LEF
to ``build/lef/``, where signoff's ``rebuilt`` check compares it with
``lef/cfg_column18.lef``.

.. list-table::
   :header-rows: 1

   * - N
     - Size (um)
     - Instances
     - Wall time (two cores)
   * - 1
     - 32.12 by 4.11
     - 11
     - 2.9 s
   * - 16
     - 32.12 by 44.91
     - 176
     - 10.2 s
   * - 18
     - 32.12 by 50.35
     - 198
     - 14.3 s

The sizes are those of the LEF. They reach from the lowest jog to the highest
and take in the nwell's 0.19 um beyond both row ends, so a row of 69 sites is
32.12 um wide there. The times are from runs of 2026-12-21 on this machine
under ``taskset -c 0,1`` while load and ring studies used the other cores,
one Magic and one netgen run each.

The plan's checks
-----------------

``::column::problems`` runs on every plan before Magic does, and
``tests/column.test`` tries each check with planted shapes:

* No two tiler shapes of different nets on one layer touch or come within the
  layer's spacing, diagonally, vertical against horizontal and in either
  orientation of the rows.
* State wire ``k`` joins the via on ``succ`` of stage ``k-1`` to the via on
  ``pred`` of stage ``k``, and every net joins every pin that it serves.
* Every met3 jog lies at one of the ``jog_levels`` of a rail of the column.
* Every diffusion of a row lies within ``tap_distance`` of a contact of a
  placed tap cell of its well.

The first run on the extracted column
-------------------------------------

``tclsh orderchain.tcl sim travel -corner C`` (``make travel-tt`` at ``tt``)
sends one item into the empty extracted ``cfg_column18`` and follows it to
``tail``. It needs ``build/extracted/cfg_column18.spice`` and the parts'
extractions, which ``make column`` and ``signoff extract
signoff/orderchain.toml cfg_column18 gasp_pred_drv gasp_and gasp_succ_drv
cfg_latch_hvt`` write. The bench holds ``mc`` HI for 200 ps, so every state
wire starts EMPTY, closes a switch from ``head`` to VDD for 100 ps, and then
lets stage 0's keeper hold ``head`` until stage 0 drains it. A bench inverter
makes ``tail_n`` from ``tail``, and a switch of 20 kohm holds ``tail`` HI once
the item is there, in place of the sink's half keeper. The sink never takes
the item. The run fails when a ``fire`` does not rise, rises twice or rises
more than 1000 ps after the one before, or when ``tail`` ends more than 10%
of VDD from its HI rail.

At ``tt`` (run of 2026-12-21, about 100 s on one ngspice thread) every
``fire`` rises once, in order, and the item takes 464.2 ps a stage from
``fire[0]`` to ``fire[17]``, 1.147 times the chain's 404.6 ps of the ring
study (commit a297d2e). The stages alternate between about 465 and 463 ps
with the row's orientation. ``tail`` ends at 1.800 V.

The chain carries the loads that the sizing study states. The run also
prints the tiler's own wiring on four nets of row 9, the column net's
capacitance less each part's own on the pins that the net joins (design
review row 47):

.. list-table::
   :header-rows: 1

   * - Net
     - Column (fF)
     - Parts (fF)
     - Tiler (fF)
     - Stated (fF)
   * - ``w[9]``
     - 7.964
     - 3.626
     - 4.337
     - 1.0
   * - ``w_n[9]``
     - 6.629
     - 2.693
     - 3.936
     - 1.0
   * - ``fire[9]``
     - 8.762
     - 4.044
     - 4.718
     - 1.2
   * - ``q[9]``
     - 1.923
     - 1.054
     - 0.869
     - 1.0

The state wire, its complement and ``fire`` carry about four times the
stated wiring. Of the tiler's 4.34 fF on ``w[9]``, the extraction puts
2.75 fF on ``VPWR`` and ``VGND`` (the cells' metal under the tracks), 1.77 fF
on its own complement and the rest on the neighbouring wires, ``fire`` and
``mc``. These loads explain most of the 14.7% by which the column is slower
than the chain. A one-off run of the ring study's chain with tiler figures
in place of the stated loads (2026-12-20, in a copy of the tree, not in CI,
with 4.34, 3.94, 4.62 and 0.82 fF, the figures of the column when the latch
was 10 sites wide) gives 445.9 ps a stage, so the loads account for 41.3 of
the 59.6 ps. The rest, 18.3 ps, is not measured apart. The likely part is
the 1.77 fF between the state wire and its complement, which swing apart
while the chain's loads are grounded.

The same one-off run's ring gives 1.208 GDI/s at its best occupancy, under
the stage revision's target of 1.3 GDI/s and above the specification's floor
of 1.0 GDI/s, so the column may run slower than the ring study says until the
sizing takes these loads. The sizing study still takes the stated loads
(``release1:sizing_loads``). The latch's ``G`` load is no wire figure, and
the sizing takes it from the latch's drawn gates.

Loading a frame
---------------

``tclsh orderchain.tcl sim load -corner C`` loads the frame of
``tests/cases/load/frame.txt`` (latch 0 first) into the extracted
``cfg_column18``, and in a second ngspice run its complement. Each run starts
with every latch holding the opposite bit and ``mc`` HI, so every latch must
move. ``make load-C`` extracts the cells with ``signoff extract`` first, and
``make corners`` runs it at two corners that CI does not run, ``ss_cold``
(ss, 1.6 V, -40 C) and ``ff`` (ff, 1.95 V, -40 C). The column is meant to
work from 1.6 to 1.95 V and from -40 to 100 C, the span of the corner table
in the plan.

Real cells drive and load the column's ends:

- A kit ``buf_4`` makes ``mc`` and a kit ``inv_4`` makes ``mc_n`` from it.
  ``mc`` falls 200 ps into the run.
- A source stage of the extracted parts (``gasp_pred_drv``, ``gasp_and``,
  ``gasp_succ_drv`` and a ``cfg_latch_hvt`` whose ``Q`` is ``din``) fills
  ``head``. Its own state wire ``ld`` is filled through a 1 kohm switch
  whenever ``ld`` is EMPTY, the source's ``fire`` is LO, ``mc`` is LO and a
  bit is left.
- A digital loader offers the bits on the source latch's ``D``, the last
  latch's bit first. It moves to the next bit 100 ps after the source's
  ``fire`` falls, and fills ``ld`` 150 ps after that fall, so each bit is
  stable before the source can capture it.
- A sink stage of the same parts, whose successor is held FULL, takes
  ``tail`` and ``dout``.
- The end stages' own nets carry the tiler's wiring of "The first run on the
  extracted column" (state wire 4.34 fF, complement 3.94 fF, ``fire``
  4.72 fF, data 0.87 fF).

A run stops 2 ns after the loader's last bit has left ``head``, and fails
when that never happens within 400 ns or when any state wire from ``w[1]``
to ``tail`` is then below 90% of VDD. The study reads every ``Q`` in the
last time point and counts as ``bit_errors`` each latch that is more than
10% of VDD from its bit's rail. It prints every latch's level in both runs,
and fails when ``bit_errors`` is above 0.

In the runs of 2026-12-21 (``make load-tt`` and ``make corners``) every
latch holds its bit in both runs at ``tt``, ``ss_cold`` and ``ff``. Runs of
the same study on the same extraction at more conditions (one-off, in a copy
of the tree whose corner table held them, with the end stages' ``fire`` and
data wiring at 4.62 and 0.82 fF) also left no latch wrong:

.. list-table::
   :header-rows: 1

   * - Process
     - VDD (V)
     - Temperatures (C)
     - Latches wrong of 36
   * - ss
     - 1.60
     - -40, 0, 25, 100
     - 0
   * - ss
     - 1.95
     - -40, 100
     - 0
   * - tt
     - 1.60
     - -40, 100
     - 0
   * - tt
     - 1.80
     - 25
     - 0
   * - tt
     - 1.95
     - -40, 100
     - 0
   * - ff
     - 1.60
     - -40, 100
     - 0
   * - ff
     - 1.95
     - -40, 100
     - 0
   * - sf, fs
     - 1.80
     - 25
     - 0

The column stalls full 17.2 ns into a run at ``tt`` and 27.6 ns at
``ss_cold``. The margin at ``ss_cold`` is small. At ss, 1.50 V and -40 C,
below the operating range, 6 of 36 latches read 0 where their bit is 1,
because a rising bit through the latch falls behind ``fire`` at every stage.

Signoff
-------

``cfg_column18`` is a ``[[cell]]`` of ``signoff/orderchain.toml`` with
``row = false``. Its layout and schematic are read from ``build/column/``,
so ``make check`` runs ``make column`` before ``signoff run``. Signoff's
``drc``, ``lvs``, ``pex``, ``lef`` and ``original`` checks judge it like the
other cells. Its function is a chain of handshakes that a fixed list of input
vectors cannot follow, so the ``logic`` check takes the ``load`` bench's rows
instead, and stays open in ``signoff/pending`` until that bench is built.
