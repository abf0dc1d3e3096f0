GasP stage cells
================

A 6-4 GasP stage of the column is three cells in one row, ``gasp_pred_drv``,
``gasp_and`` and ``gasp_succ_drv``, placed left to right and abutted. They are
joined by the fire strap, which the tiler draws on the fire track. ``gasp_and`` raises ``fire`` when the predecessor state wire
``pred`` is FULL, the successor state wire ``succ`` is EMPTY and ``mc`` is LO.
A state wire HI means FULL and LO means EMPTY. While ``fire`` is HI, the
stage's latch is transparent, ``gasp_pred_drv`` drives ``pred`` LO and
``gasp_succ_drv`` drives ``succ`` HI. Either change brings ``fire`` LO again,
so each stage destroys the state that made it fire.

Forward, the stage takes six gate delays from ``pred`` FULL to ``pred`` FULL
of the next stage. In reverse it takes four, from ``succ`` EMPTY to ``pred``
EMPTY. Each of the two loops from ``fire`` back to ``fire`` is five gates
long, so ``fire`` lasts about five gate delays. Every state wire has two half
keepers. The ``gasp_succ_drv`` at one end holds it LO, the ``gasp_pred_drv``
at the other end holds it HI, and each half keeper is switched off while its
own stage drives the wire. Master clear (``mc`` HI) holds every ``fire`` LO
through the NOR in ``gasp_and``, so that ``master_clear`` never fights the
pull-up of the stage before, and drives every ``pred`` LO. See the orderchain
architecture, section "Cells", and A Six-Four GasP Tutorial, sections "Basic
GasP" and "Keepers".

Each cell exposes only static functions of its own inputs, and its Verilog
model states them. The stage as a whole is judged in the column.

Pins and conventions
--------------------

Each number of the cells is stated in one place, and this guide points at it:

.. list-table::
   :header-rows: 1

   * - What
     - Where it is stated
   * - width of each cell, in sites
     - ``cell_sites`` entry of ``rules/slice.tcl``
   * - schematic port order
     - ``ports`` entry of ``rules/slice.tcl``
   * - position of ``pred``, ``succ`` and ``mc``
     - ``pins`` entry of ``rules/slice.tcl``
   * - y of the ``fire`` pins
     - ``fire_y`` entry of ``rules/slice.tcl``
   * - x of the ``fire`` pins, and every pin shape
     - the committed LEF, ``lef/NAME.lef``
   * - rails, wells and implants
     - ``rules/slice.tcl`` (see "The slice rule table")
   * - W and L of every device
     - ``sizing/sizes.tcl``, which the sizing study writes

The signal pins ``pred``, ``succ`` and ``mc`` are met1 bars centred on met2
grid lines, so that the tiler can reach them on met2. The ``fire`` pins lie
on the fire track, above the gate or drain that they connect, and the fire
strap joins them on met1. The nets ``pred``, ``succ`` and ``mc`` each have a
pin on two cells of the stage, and the tiler joins them.

``VPWR`` and ``VGND`` are the met1 rails on the top and bottom edges, over
the full cell width, with li1 rails under them. ``VPB`` is the nwell and
``VNB`` the pwell, each labelled in the first site. The cells have no taps of
their own. You must place ``end_tap`` or the kit's tap cells so that no point
of the row is farther from a tap of the same well than the ``tap_distance``
entry of the rule table allows.

The device names below are those of ``sizing/sizes.tcl``. In the schematic
each device is the instance of the same name with an ``X`` prefix
(``Xpull_down``), and ``tests/schematic.test`` holds each schematic to the
W and L of the table. Type nfet is ``sky130_fd_pr__nfet_01v8`` and pfet is
``sky130_fd_pr__pfet_01v8_hvt``. The sizing study explains each size (see
"Sizing study", section "Device table").

gasp_pred_drv
-------------

``gasp_pred_drv`` empties the predecessor state wire. It drives ``pred`` LO
while ``fire`` or ``mc`` is HI, and its half keeper holds ``pred`` HI while
neither is.

.. list-table:: Pins of ``gasp_pred_drv``
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Meaning
   * - ``pred``
     - inout
     - met1
     - predecessor state wire, three-state (see below)
   * - ``mc``
     - input
     - met1
     - master clear, HI drives ``pred`` LO
   * - ``fire``
     - input
     - met1
     - fire pulse from ``gasp_and``, on the fire track
   * - ``VPWR``
     - inout
     - met1
     - supply rail
   * - ``VGND``
     - inout
     - met1
     - ground rail
   * - ``VPB``
     - inout
     - nwell
     - pfet body
   * - ``VNB``
     - inout
     - pwell
     - nfet body

.. list-table:: Devices of ``gasp_pred_drv``
   :header-rows: 1

   * - Device
     - Type
     - Fingers
     - Gate
     - Role
   * - ``pull_down``
     - nfet
     - 1
     - ``fire``
     - pull-down X, drives ``pred`` LO while ``fire`` is HI
   * - ``master_clear``
     - nfet
     - 1
     - ``mc``
     - drives ``pred`` LO while ``mc`` is HI
   * - ``inv_pred_n``
     - nfet
     - 1
     - ``pred``
     - keeper inverter, ``pred_k`` is the inverse of ``pred``
   * - ``inv_pred_p``
     - pfet
     - 1
     - ``pred``
     - keeper inverter
   * - ``keep_pred_k``
     - pfet
     - 1
     - ``pred_k``
     - keeper stack at ``VPWR``, on while ``pred`` is HI
   * - ``keep_mc``
     - pfet
     - 1
     - ``mc``
     - keeper stack, middle, off while ``mc`` is HI
   * - ``keep_fire``
     - pfet
     - 1
     - ``fire``
     - keeper stack at ``pred``, off while ``fire`` is HI

gasp_and
--------

``gasp_and`` makes the fire pulse. ``fire`` is HI while ``pred`` is FULL,
``succ`` is EMPTY and ``mc`` is LO. The cell inverts ``pred``, takes the NOR
of the inverted ``pred``, ``succ`` and ``mc``, and amplifies the result
through two inverters. ``fire`` drives the latch, both drivers and their
keepers.

.. list-table:: Pins of ``gasp_and``
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Meaning
   * - ``pred``
     - input
     - met1
     - predecessor state wire
   * - ``mc``
     - input
     - met1
     - master clear, HI holds ``fire`` LO
   * - ``succ``
     - input
     - met1
     - successor state wire
   * - ``fire``
     - output
     - met1
     - fire pulse, on the fire track
   * - ``VPWR``
     - inout
     - met1
     - supply rail
   * - ``VGND``
     - inout
     - met1
     - ground rail
   * - ``VPB``
     - inout
     - nwell
     - pfet body
   * - ``VNB``
     - inout
     - pwell
     - nfet body

.. list-table:: Devices of ``gasp_and``
   :header-rows: 1

   * - Device
     - Type
     - Fingers
     - Gate
     - Role
   * - ``inv_pred_n``
     - nfet
     - 1
     - ``pred``
     - ``pred`` inverter, pulls ``pred_n`` LO (forward edge)
   * - ``inv_pred_p``
     - pfet
     - 1
     - ``pred``
     - ``pred`` inverter, raises ``pred_n`` (reset edge)
   * - ``nor_pred_n``
     - nfet
     - 1
     - ``pred_n``
     - NOR, pulls ``nor`` LO when ``pred`` empties
   * - ``nor_succ_n``
     - nfet
     - 1
     - ``succ``
     - NOR, pulls ``nor`` LO when ``succ`` fills
   * - ``nor_mc_n``
     - nfet
     - 1
     - ``mc``
     - NOR, holds ``nor`` LO while ``mc`` is HI
   * - ``nor_mc_p``
     - pfet
     - 1
     - ``mc``
     - NOR pfet stack at ``VPWR``
   * - ``nor_succ_p``
     - pfet
     - 1
     - ``succ``
     - NOR pfet stack, middle
   * - ``nor_pred_p``
     - pfet
     - 1
     - ``pred_n``
     - NOR pfet stack at ``nor``
   * - ``inv1_n``
     - nfet
     - 1
     - ``nor``
     - first inverter, ``nor`` to ``fire_b``
   * - ``inv1_p``
     - pfet
     - 1
     - ``nor``
     - first inverter
   * - ``inv2_n``
     - nfet
     - 1
     - ``fire_b``
     - second inverter, ``fire_b`` to ``fire``
   * - ``inv2_p``
     - pfet
     - 1
     - ``fire_b``
     - second inverter, raises ``fire``

gasp_succ_drv
-------------

``gasp_succ_drv`` fills the successor state wire. It drives ``succ`` HI for
the duration of ``fire``, and its half keeper holds ``succ`` LO while
``fire`` is LO.

.. list-table:: Pins of ``gasp_succ_drv``
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Meaning
   * - ``succ``
     - inout
     - met1
     - successor state wire, three-state (see below)
   * - ``fire``
     - input
     - met1
     - fire pulse from ``gasp_and``, on the fire track
   * - ``VPWR``
     - inout
     - met1
     - supply rail
   * - ``VGND``
     - inout
     - met1
     - ground rail
   * - ``VPB``
     - inout
     - nwell
     - pfet body
   * - ``VNB``
     - inout
     - pwell
     - nfet body

.. list-table:: Devices of ``gasp_succ_drv``
   :header-rows: 1

   * - Device
     - Type
     - Fingers
     - Gate
     - Role
   * - ``inv_fire_n``
     - nfet
     - 1
     - ``fire``
     - ``fire`` inverter, pulls ``fire_n`` LO (forward edge)
   * - ``inv_fire_p``
     - pfet
     - 1
     - ``fire``
     - ``fire`` inverter, raises ``fire_n`` (reset edge)
   * - ``pull_up``
     - pfet
     - 3
     - ``fire_n``
     - pull-up E, drives ``succ`` HI while ``fire`` is HI
   * - ``inv_succ_n``
     - nfet
     - 1
     - ``succ``
     - keeper inverter, ``succ_n`` is the inverse of ``succ``
   * - ``inv_succ_p``
     - pfet
     - 1
     - ``succ``
     - keeper inverter
   * - ``keep_succ_n``
     - nfet
     - 1
     - ``succ_n``
     - keeper stack at ``succ``, on while ``succ`` is LO
   * - ``keep_fire_n``
     - nfet
     - 1
     - ``fire_n``
     - keeper stack at ``VGND``, off while ``fire`` is HI

``pull_up`` is drawn in three equal fingers, and its W in
``sizing/sizes.tcl`` is their total. The schematic carries it as one device of
that W, and signoff's LVS merges the three parallel fingers of the layout into
it.

Three-state pins
----------------

``pred`` of ``gasp_pred_drv`` and ``succ`` of ``gasp_succ_drv`` are driven
only part of the time, and each is held by its half keeper in one state only.

.. list-table::
   :header-rows: 1

   * - Pin
     - Driven
     - Held by the cell's half keeper
     - Floating
     - Verilog model
   * - ``pred`` of ``gasp_pred_drv``
     - LO while ``fire`` or ``mc`` is HI
     - HI, while ``pred`` is HI and ``fire`` and ``mc`` are LO
     - while LO and not driven
     - ``bufif1 pull_down (pred, 1'b0, drive)`` with ``drive = fire | mc``
   * - ``succ`` of ``gasp_succ_drv``
     - HI while ``fire`` is HI
     - LO, while ``succ`` is LO and ``fire`` is LO
     - while HI and not driven
     - ``bufif1 pull_up (succ, 1'b1, fire)``

In the column a wire that floats in one cell is held by the half keeper at its
other end, so every state wire is held in both states. The Verilog models
leave the pin at ``z`` whenever it is not driven, because they do not model
the keepers. The Liberty views will describe both pins as three-state outputs,
``pred`` with function 0 enabled by ``fire`` or ``mc`` and ``succ`` with
function 1 enabled by ``fire``, once the characteriser exists (orderchain
architecture, section "Liberty").

Sleep
-----

In sleep the column is full, so every state wire is HI (FULL), every ``fire``
is LO and ``mc`` is LO. A device leaks in sleep when it is off with the full
supply across it. The table lists those devices of one stage. Every other
device is either on or off with both ends at the same rail (``pull_up``, with
``succ`` HI, and ``nor_pred_n`` and ``nor_mc_n``, with ``nor`` LO).

.. list-table:: Devices off with the full supply across them in sleep
   :header-rows: 1

   * - Cell
     - Device
     - Type
     - State in sleep
   * - ``gasp_pred_drv``
     - ``pull_down``
     - nfet
     - gate ``fire`` LO, drain ``pred`` HI
   * - ``gasp_pred_drv``
     - ``master_clear``
     - nfet
     - gate ``mc`` LO, drain ``pred`` HI
   * - ``gasp_pred_drv``
     - ``inv_pred_p``
     - pfet
     - gate ``pred`` HI, drain ``pred_k`` LO
   * - ``gasp_and``
     - ``inv_pred_p``
     - pfet
     - gate ``pred`` HI, drain ``pred_n`` LO
   * - ``gasp_and``
     - ``nor_succ_p``
     - pfet
     - gate ``succ`` HI, the only device of the NOR stack that is off,
       between ``VPWR`` (through ``nor_mc_p``) and ``nor`` LO (through
       ``nor_pred_p``)
   * - ``gasp_and``
     - ``inv1_n``
     - nfet
     - gate ``nor`` LO, drain ``fire_b`` HI
   * - ``gasp_and``
     - ``inv2_p``
     - pfet
     - gate ``fire_b`` HI, drain ``fire`` LO
   * - ``gasp_succ_drv``
     - ``inv_fire_n``
     - nfet
     - gate ``fire`` LO, drain ``fire_n`` HI
   * - ``gasp_succ_drv``
     - ``inv_succ_p``
     - pfet
     - gate ``succ`` HI, drain ``succ_n`` LO
   * - ``gasp_succ_drv``
     - ``keep_succ_n``
     - nfet
     - gate ``succ_n`` LO, between ``succ`` HI and ``VGND`` (through
       ``keep_fire_n``, which is on)

In sleep the ``pred`` keeper of every state wire is on and holds the wire HI,
and the ``succ`` keeper is off. The ``leak`` bench will measure sleep leakage
per held bit. It is not built yet.

Checks
------

These cells pass signoff's ``drc``, ``abutment``, ``lvs``, ``pex``, ``lef``,
``original`` and ``logic`` checks (``logic`` against the Verilog models at
``tt`` and ``ss``) in the run of ``make check`` of 2026-12-19. The
``liberty`` and ``arcs`` checks wait for the characteriser.
