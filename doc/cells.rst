Central cells
=============

A 6-4 GasP stage of the column is three cells in one row, ``gasp_pred_drv``,
``gasp_and`` and ``gasp_succ_drv``, placed left to right and abutted. The fire
strap, which the tiler draws on the fire track, joins their ``fire`` pins.
``gasp_and`` raises ``fire`` when the predecessor state wire ``pred`` is FULL,
the successor state wire ``succ`` is EMPTY and ``mc_n`` is HI. A state wire HI
means FULL and LO means EMPTY. While ``fire`` is HI, the stage's latch is
transparent, ``gasp_pred_drv`` drives ``pred`` LO and ``gasp_succ_drv`` drives
``succ`` HI. Either change brings ``fire`` LO again, so each stage destroys the
state that made it fire.

Each state wire has only one inverter, in the ``gasp_and`` of the stage
that the wire enters. Its output is the output pin ``pred_n`` of ``gasp_and``,
and it feeds three gates. These are the NOR in ``gasp_and``, the half keeper of
``gasp_pred_drv`` in the same stage (input pin ``pred_n``) and the half keeper
of ``gasp_succ_drv`` in the stage before (input pin ``succ_n``). The last one
is reached on a complement track of its own, described in "The slice rule
table", section "Tracks and pins".

Every state wire has two half keepers. The ``gasp_succ_drv`` at one end holds
it LO, and the ``gasp_pred_drv`` at the other end holds it HI. Both take the
wire's state from its complement, and each is switched off while its own stage
drives the wire.

Forward, the stage takes six gate delays from ``pred`` FULL to ``pred`` FULL
of the next stage. These are the NOR, the NAND and the output inverter of
``gasp_and``, the ``fire`` inverter and the pull-up ``E`` of ``gasp_succ_drv``,
and the next stage's inverter on ``pred``. In reverse it takes four, from
``succ`` EMPTY to ``pred`` EMPTY (the three gates of ``gasp_and`` that follow
the inverter, and the pull-down ``X``). Each of the two loops from ``fire``
back to ``fire`` is five gates long, so ``fire`` lasts about five gate delays.
See the orderchain architecture, sections "Cells" and "Stage revision", and A
Six-Four GasP Tutorial, sections "Basic GasP" and "Keepers".

Each cell exposes only static functions of its own pins, keepers included,
and its Verilog model states them. The stage as a whole is judged in the
column.

Master clear
------------

Master clear (``mc`` HI) drives every ``pred`` LO through the master-clear
nfet of ``gasp_pred_drv``, and cuts that cell's half keeper through its ``mc``
pfet. ``gasp_and`` has no ``mc`` pin. It takes ``mc_n``, the complement of
``mc``, as an input pin from the column, and the NAND after its NOR holds
``fire`` LO while ``mc_n`` is LO. The source cell ``gasp_source``, which is not
drawn yet, will make ``mc_n`` once for the whole column. Once ``fire`` is
held LO, the master-clear nfet only has to discharge the wires and does not
fight the pull-up of the stage before.

``mc_n`` lags ``mc``. During the lag, a stage whose NOR output is already HI
can fire once more, and its pull-up then fights the master-clear nfet of the
next stage for that pulse. The master-clear nfet and the keeper's ``mc`` pfet
act on ``mc`` itself, so every wire still ends EMPTY once that ``fire`` pulse
is over. You must therefore hold ``mc`` HI for at least the lag of ``mc_n`` plus
one ``fire`` pulse. When ``mc`` falls, ``fire`` stays held LO for the lag,
which is harmless. The design review of the orderchain plan, section "Review
of the stage revision", found that ``fire`` stays LO from any state while
``mc_n`` is LO.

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
   * - position of every signal pin
     - ``pins`` entry of ``rules/slice.tcl``
   * - x of every vertical track of the column
     - ``tracks`` entry of ``rules/slice.tcl``
   * - y of the ``fire`` pins
     - ``fire_y`` entry of ``rules/slice.tcl``
   * - x of the ``fire`` pins, and every pin shape
     - the committed LEF, ``lef/NAME.lef``
   * - rails, wells and implants
     - ``rules/slice.tcl`` (see "The slice rule table")
   * - finger width, length and finger count of every device
     - ``sizing/sizes.tcl``, which the sizing study writes

The stage is wider than the stage revision allows. See "The slice rule
table", section "Slice order and taps", and "Sizing study"
(``doc/sizing.rst``) for the reason.

The signal pins are met1, centred on met2 grid lines, so that the tiler can
reach them on met2. On ``gasp_pred_drv`` and ``gasp_succ_drv`` they are bars
along x or y. On ``gasp_and`` they are short boxes in the gap between the
device rows, because no bar fits between the wires there. The ``fire`` pins lie
on the fire track, above the gate or drain that they connect, and the fire
strap joins them on met1. The nets ``pred`` and ``pred_n`` each have a pin on
``gasp_pred_drv`` and on ``gasp_and``, and ``succ`` has one on ``gasp_and`` and
on ``gasp_succ_drv``. The tiler joins them. ``mc`` has a pin on
``gasp_pred_drv`` only and ``mc_n`` on ``gasp_and`` only, and both run the
length of the column on tracks of their own. ``succ_n`` is the ``pred_n`` of
the next stage and arrives from the next row. The ``pred`` pin of
``gasp_pred_drv`` lies at x 1.61 of the cell, 0.46 um left of ``mc``, so that
the two never share a track (see "The configuration column",
``doc/column.rst``).

``VPWR`` and ``VGND`` are the met1 rails on the top and bottom edges, over the
full cell width, with li1 rails under them. ``VPB`` is the nwell and ``VNB``
the pwell, each labelled in the first site. The cells have no taps of their
own. You must place ``end_tap`` or the kit's tap cells so that no point of the
row is farther from a tap of the same well than the ``tap_distance`` entry of
the rule table allows.

The device names below are the schematic's instance names without their
``X`` prefix (``Xpull_down`` is ``pull_down``). Type nfet is
``sky130_fd_pr__nfet_01v8`` and pfet is ``sky130_fd_pr__pfet_01v8_hvt``.
``sizing/sizes.tcl`` gives each device as a finger width, a length and a
finger count F, under the same name. A device of F parallel fingers is one
schematic instance of their total width, and signoff's LVS merges the
parallel fingers of the layout into it. A series pair that the layout draws
as F stacks is F instances in the schematic, ``NAME_1`` to ``NAME_F``, one
finger each, and each stack has a mid node of its own (``nor_mid_N``,
``nand_mid_N``, where N is the stack number), so that LVS matches the layout
stack by stack. ``sizing/sizes.tcl`` keeps one entry ``NAME`` for such a
device, with F the stack count, and ``tests/schematic.test`` accepts ``NAME_1``
to ``NAME_F`` for it and holds every schematic to the table. The sizing study
explains each size (see "Sizing study", ``doc/sizing.rst``).

Each device table gives the device's state in sleep, stalled full and stalled
empty (see "Sleep" below). "on" is a device that conducts, "off, full" one
that is off with the full supply across it, and "off, none" one that is off
with no voltage across it. The states were derived by hand from the
schematics, at the nominal node levels.

gasp_pred_drv
-------------

``gasp_pred_drv`` empties the predecessor state wire. It drives ``pred`` LO
while ``fire`` or ``mc`` is HI. Its half keeper is a stack of three pfets that
holds ``pred`` HI while ``pred_n``, ``fire`` and ``mc`` are all LO.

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
   * - ``pred_n``
     - input
     - met1
     - complement of ``pred`` from ``gasp_and`` of the same stage, LO turns
       the half keeper on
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
     - Gate
     - Between
     - Sleep full
     - Sleep empty
     - Role
   * - ``pull_down``
     - nfet
     - ``fire``
     - ``pred``, ``VGND``
     - off, full
     - off, none
     - pull-down X, drives ``pred`` LO while ``fire`` is HI
   * - ``master_clear``
     - nfet
     - ``mc``
     - ``pred``, ``VGND``
     - off, full
     - off, none
     - drives ``pred`` LO while ``mc`` is HI
   * - ``keep_pred_n``
     - pfet
     - ``pred_n``
     - ``VPWR``, ``keep_a``
     - on
     - off, full
     - keeper stack at ``VPWR``, on while ``pred`` is HI
   * - ``keep_mc``
     - pfet
     - ``mc``
     - ``keep_a``, ``keep_b``
     - on
     - on
     - keeper stack, middle, off while ``mc`` is HI
   * - ``keep_fire``
     - pfet
     - ``fire``
     - ``keep_b``, ``pred``
     - on
     - on
     - keeper stack at ``pred``, off while ``fire`` is HI

``pull_down`` is drawn in as many fingers as ``sizing/sizes.tcl`` gives. Its
first finger shares a gate column with ``keep_fire``, and the others stand to
its left, sharing contact columns whose drains alternate between ``pred`` and
``VGND``. ``master_clear`` shares a gate column with ``keep_mc``. A met1 strap
at ``low_track_y`` joins the ``pred`` drains and carries the ``pred`` pin.
Each ``pull_down`` gate is taken up on met1 to the fire track and joined
along it to the ``fire`` pin.

gasp_and
--------

``gasp_and`` makes the fire pulse. ``fire`` is HI while ``pred`` is FULL,
``succ`` is EMPTY and ``mc_n`` is HI, which the Verilog model states as
``fire = pred & ~succ & mc_n``. The cell inverts ``pred`` to ``pred_n``, takes
the two-input NOR of ``pred_n`` and ``succ``, and passes the result through a
NAND with ``mc_n`` and an output inverter to ``fire``. The NOR is two pfets
high and the NAND two nfets. Each of these series pairs is drawn as three
stacks in parallel, ordered ``VPWR``, ``succ``, mid node, ``pred_n``, ``nor``
in the NOR and ``fire_b``, ``nor``, mid node, ``mc_n``, ``VGND`` in the NAND.
``fire`` drives the latch, both drivers and their keepers, and ``pred_n``
drives the NOR and both half keepers of the wire.

.. list-table:: Pins of ``gasp_and``
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Meaning
   * - ``mc_n``
     - input
     - met1
     - complement of master clear from the column, LO holds ``fire`` LO
   * - ``pred``
     - input
     - met1
     - predecessor state wire
   * - ``succ``
     - input
     - met1
     - successor state wire
   * - ``fire``
     - output
     - met1
     - fire pulse, on the fire track
   * - ``pred_n``
     - output
     - met1
     - complement of ``pred``, to ``gasp_pred_drv`` of this stage and
       ``gasp_succ_drv`` of the stage before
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
     - Gate
     - Between
     - Sleep full
     - Sleep empty
     - Role
   * - ``inv_pred_n``
     - nfet
     - ``pred``
     - ``pred_n``, ``VGND``
     - on
     - off, full
     - ``pred`` inverter, pulls ``pred_n`` LO (forward edge)
   * - ``inv_pred_p``
     - pfet
     - ``pred``
     - ``pred_n``, ``VPWR``
     - off, full
     - on
     - ``pred`` inverter, raises ``pred_n`` (reset edge)
   * - ``nor_pred_n``
     - nfet
     - ``pred_n``
     - ``nor``, ``VGND``
     - off, none
     - on
     - NOR, pulls ``nor`` LO when ``pred`` empties
   * - ``nor_succ_n``
     - nfet
     - ``succ``
     - ``nor``, ``VGND``
     - on
     - off, none
     - NOR, pulls ``nor`` LO when ``succ`` fills
   * - ``nor_succ_p_1``, ``nor_succ_p_2``, ``nor_succ_p_3``
     - pfet
     - ``succ``
     - ``VPWR``, ``nor_mid_N``
     - off, full
     - on
     - NOR pull-up stack N at ``VPWR``
   * - ``nor_pred_p_1``, ``nor_pred_p_2``, ``nor_pred_p_3``
     - pfet
     - ``pred_n``
     - ``nor_mid_N``, ``nor``
     - on
     - off, full
     - NOR pull-up stack N at ``nor``
   * - ``nand_nor_n_1``, ``nand_nor_n_2``, ``nand_nor_n_3``
     - nfet
     - ``nor``
     - ``fire_b``, ``nand_mid_N``
     - off, full
     - off, full
     - NAND pull-down stack N at ``fire_b``
   * - ``nand_mc_n_1``, ``nand_mc_n_2``, ``nand_mc_n_3``
     - nfet
     - ``mc_n``
     - ``nand_mid_N``, ``VGND``
     - on
     - on
     - NAND pull-down stack N at ``VGND``
   * - ``nand_nor_p``
     - pfet
     - ``nor``
     - ``fire_b``, ``VPWR``
     - on
     - on
     - NAND, raises ``fire_b`` when ``nor`` falls
   * - ``nand_mc_p``
     - pfet
     - ``mc_n``
     - ``fire_b``, ``VPWR``
     - off, none
     - off, none
     - NAND, holds ``fire_b`` HI while ``mc_n`` is LO
   * - ``out_n``
     - nfet
     - ``fire_b``
     - ``fire``, ``VGND``
     - on
     - on
     - output inverter, pulls ``fire`` LO
   * - ``out_p``
     - pfet
     - ``fire_b``
     - ``fire``, ``VPWR``
     - off, full
     - off, full
     - output inverter, raises ``fire``

The columns run from left to right as the ``pred`` inverter with its extra
pfet fingers first, the three NOR stacks with the two NOR nfets under the
first two NOR gates, the three NAND stacks with ``nand_nor_p`` and
``nand_mc_p`` above their gates, and the output inverter on the last ground
of the NAND, with its extra pfet fingers last. The script draws
``inv_pred_p`` and ``out_p`` in any finger count, ``nand_nor_p`` in two or
three fingers, three stacks of each series pair and one finger of every other
device, and refuses other counts.

The nets are joined as follows:

* The ``pred`` gates are joined on li1 at the middle poly-contact level, and
  the ``pred_n`` drains of the inverter by a met1 strap at ``top_track_y``.
* ``pred_n`` reaches the first NOR stack on li1 at the middle level, the
  second on met1 at ``upper_track_y`` and the third on li1 again.
* ``succ`` reaches the second NOR stack on li1 over the shared supply
  contact and the third on met1 at ``low_track_y``.
* The NOR's nfet drain joins its first pfet drain on li1 at that contact's
  height, and a met1 strap at ``top_track_y`` joins both pfet drains. From
  there ``nor`` runs on met1 at ``upper_track_y`` to the three NAND gates.
* ``mc_n`` reaches the second NAND stack on li1 over the shared ground
  contact and the third on met1 at ``low_track_y``.
* A met1 strap at ``top_track_y`` joins the three ``fire_b`` drains and
  runs on to the first output gate. The second output gate is reached on
  met1 at ``upper_track_y``, because the first ``fire`` drain crosses the gap,
  and the others on li1 at the middle level.
* ``fire`` leaves the cell on the fire track itself. Each ``fire`` drain of
  the output inverter is taken up on li1 to the track, and a met1 bar along
  the track joins them. The ``fire`` pin reaches right from the first drain.

gasp_succ_drv
-------------

``gasp_succ_drv`` fills the successor state wire. It drives ``succ`` HI for the
duration of ``fire``. Its half keeper is a stack of two nfets that holds
``succ`` LO while ``fire`` is LO and ``succ_n`` is HI.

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
   * - ``succ_n``
     - input
     - met1
     - complement of ``succ``, the ``pred_n`` of the next stage, HI turns the
       half keeper on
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
     - Gate
     - Between
     - Sleep full
     - Sleep empty
     - Role
   * - ``inv_fire_n``
     - nfet
     - ``fire``
     - ``fire_n``, ``VGND``
     - off, full
     - off, full
     - ``fire`` inverter, pulls ``fire_n`` LO (forward edge)
   * - ``inv_fire_p``
     - pfet
     - ``fire``
     - ``fire_n``, ``VPWR``
     - on
     - on
     - ``fire`` inverter, weak, raises ``fire_n`` at the end of ``fire``
   * - ``pull_up``
     - pfet
     - ``fire_n``
     - ``succ``, ``VPWR``
     - off, none
     - off, full
     - pull-up E, drives ``succ`` HI while ``fire`` is HI
   * - ``keep_succ_n``
     - nfet
     - ``succ_n``
     - ``succ``, ``keep``
     - off, full
     - on
     - keeper stack at ``succ``, on while ``succ`` is LO
   * - ``keep_fire_n``
     - nfet
     - ``fire_n``
     - ``keep``, ``VGND``
     - on
     - on
     - keeper stack at ``VGND``, off while ``fire`` is HI

``inv_fire_p`` is weak on purpose. It is on neither the forward nor the reverse
path, and it is on in sleep, so it costs no leakage. A slow ``fire_n`` rise
couples less charge through ``pull_up`` into the state wire and keeps its
overshoot down (the design review of the orderchain plan, section "Review of
the stage revision", entry 18).

``pull_up`` is drawn in as many fingers as ``sizing/sizes.tcl`` gives, two at
least. Its first finger shares a gate column with ``keep_fire_n``, and the
others stand right of the keeper, sharing contact columns whose drains
alternate between ``VPWR`` and ``succ``. The keeper gate ``succ_n`` has no
pfet, so the pfet diffusion is split into two strips there. ``fire_n`` runs
from the inverter to the first finger on met1 at ``low_track_y``, on to the
second at ``upper_track_y`` and along the others on li1 at the middle
poly-contact level. A met1 strap at ``top_track_y`` joins the ``succ`` drains
and carries the ``succ`` pin.

The LO keeper is cut by ``fire_n`` while ``pull_up`` drives, and by ``succ_n``
once the next stage has seen ``succ`` FULL. At the end of ``fire`` the two
race. ``succ_n`` falls one gate after ``succ`` rises, while ``keep_fire_n``
turns on again only after the NOR, the NAND and the output inverter of this
stage and the ``fire`` inverter, which leaves about three gate delays of margin
(the design review of the orderchain plan, section "Review of the stage
revision").

cfg_latch_hvt
-------------

The configuration latch holds one bit. ``Q`` follows ``D`` while ``G`` (the
stage's ``fire``) is HI and holds while ``G`` is LO, and ``Q_N`` is its
complement. ``D`` comes from ``Q`` of the latch before on the data track, so
``D`` and ``Q`` sit on the ``D_in`` and ``Q_out`` tracks of the rule table, and
``G`` on the fire track.

.. list-table:: Pins of cfg_latch_hvt
   :header-rows: 1

   * - Pin
     - Direction
     - Place
   * - ``D``
     - input
     - local x 3.45 um, the ``D_in`` track
   * - ``G``
     - input
     - fire track
   * - ``Q``
     - output
     - local x 1.61 um, the ``Q_out`` track
   * - ``Q_N``
     - output
     - local x 0.23 um

A transmission gate (``pass_n``, ``pass_p``) writes ``D`` onto the storage
node ``x`` while ``G`` is HI. ``inv_x`` drives ``Q_N`` from ``x``, ``out``
drives ``Q`` from ``Q_N``, and a second transmission gate (``hold_n``,
``hold_p``) closes the loop from ``Q`` back to ``x`` while ``G`` is LO. The
feedback gate is off whenever the input gate is on, so a write never fights
the loop. A clocked inverter in the loop would add a series pfet that sits
with its gate HI over a LO node in one of the two stored values, and the
transmission gate adds none.

The complement ``g_n`` of ``G`` is made inside the latch by ``inv_g``. In
sleep its nfet is off with the full supply across it and leaks 0.007 pA at
``tt``, and its pfet is on. Taking ``fire_n`` from ``gasp_succ_drv`` instead
would save these two devices but cost a pin and a track across the cell
boundary, and ``fire_n`` rises slowly on purpose (design review entry 18),
which would keep ``pass_p`` open after ``G`` falls and shorten the race
margin of the latch.

The two transmission gates take ``G`` and ``g_n`` in opposite rows, so each
of their gates has a poly pad at the low and the high level. Their fingers
and those of ``inv_x``, whose gate takes a low pad, are drawn in the narrow
band (n at most 0.42 um, p at most 0.695 um). ``g_n`` crosses between the
two gates in li1 and ``G`` in met1, and ``x`` reaches the gate of ``inv_x``
round the left of the cell.

``out_p`` is 1.00 um wide, the full p band, and a high pad cannot sit beside
a finger that wide. The gate of ``out`` therefore takes a middle pad, and
``Q_N`` runs to it in li1 along the high level and drops to the pad. The
drain of ``out`` is a ``Q`` contact column on a diffusion strip of its own,
and a second ``Q`` column carries the drain of the hold gate, which keeps its
high pad and the narrow band beside it. The two ``Q`` columns are joined in
li1 at the middle level. The cell is 11 sites (5.06 um) wide.

In sleep ``G`` is LO and ``g_n`` HI. Every pfet that leaks sits with its gate
HI over a LO terminal. Each such terminal of ``pass_p`` and ``inv_x_p``, at
0.65/0.25 um, leaks 0.576 pA at ``tt`` by gate-induced drain leakage, and
``out_p``, at 1.00/0.25 um, leaks 0.021 pA. The nfets leak about 0.007 pA
each. The table lists the devices off with the full supply across them.

.. list-table:: Leaking devices of cfg_latch_hvt in sleep
   :header-rows: 1

   * - Stored value
     - Devices
     - ``tt``, ``D`` LO
     - ``tt``, ``D`` HI
   * - 1 (``x`` and ``Q`` HI, ``Q_N`` LO)
     - ``inv_x_p``, ``out_n``, ``inv_g_n``, and ``pass_p`` and ``pass_n`` at the ``D`` side while ``D`` is LO
     - 1.174 pA
     - 0.593 pA
   * - 0 (``x`` and ``Q`` LO, ``Q_N`` HI)
     - ``out_p``, ``pass_p`` at the ``x`` side, ``inv_x_n``, ``inv_g_n``, ``pass_n`` while ``D`` is HI, and ``pass_p`` at the ``D`` side while ``D`` is LO
     - 1.189 pA
     - 0.620 pA

The figures are the power of every source over VDD of one extracted latch
in each state, from ``tclsh orderchain.tcl leak -corner tt`` (run of
2026-12-21). Their mean, 0.894 pA, is 0.18 times the kit's ``dlxtp_1`` in the
same bench. Every pfet of the latch is
``pfet_01v8_hvt``.

lut_mux2
--------

The LUT leaf passes ``A0`` to ``Y`` while ``S`` is LO and ``A1`` while ``S``
is HI, through two transmission gates (``pass0``, ``pass1``). ``inv_s`` makes
``s_n`` inside the cell. There is no restoring stage, so a tree of leaves
needs ``out_buf`` after it. As in the latch, the two gates take ``S`` and
``s_n`` in opposite rows, ``s_n`` crosses between them in li1 and ``S`` in
met1, and the two sides of ``Y`` join on a met1 wire at the right of the cell.

.. list-table:: Pins of lut_mux2
   :header-rows: 1

   * - Pin
     - Direction
     - Place (local x, y in um)
   * - ``A0``
     - input
     - 1.15, 0.51
   * - ``A1``
     - input
     - 2.99, 1.53
   * - ``S``
     - input
     - 0.69, 1.53
   * - ``Y``
     - output
     - 2.07, 1.87

In sleep ``S`` and both inputs are static. ``inv_s`` leaks through its off
device, and each pass gate that is off leaks where its two sides differ.

sb_pass
-------

The switch-box pass cell joins ``A`` and ``B`` while ``EN`` is HI and
``EN_N`` LO. It is one transmission gate drawn as F stacked pairs of
fingers, with no inverter, and takes ``Q`` and ``Q_N`` of a latch. ``A`` and
``B`` are ``inout``. The pins keep the first three sites for every F, so one
rule-table entry serves every finger count.

.. list-table:: Pins of sb_pass
   :header-rows: 1

   * - Pin
     - Direction
     - Place (local x, y in um)
   * - ``A``
     - inout
     - 0.23, 0.85
   * - ``B``
     - inout
     - 0.69, 1.87
   * - ``EN``
     - input
     - 0.69, 0.85
   * - ``EN_N``
     - input
     - 0.69, 1.53

In sleep an open switch leaks nothing between equal sides. A closed switch
leaks where its two sides differ, through both devices and by gate-induced
drain leakage of ``pass_p`` at a LO side.

Three-state pins
----------------

``pred`` of ``gasp_pred_drv`` and ``succ`` of ``gasp_succ_drv`` are driven by
the driver during ``fire`` (and ``mc`` for ``pred``), by the half keeper in one
state when the complement pin allows it, and float otherwise.

.. list-table::
   :header-rows: 1

   * - Pin
     - Driven HI while
     - Driven LO while
     - Floats while
   * - ``pred`` of ``gasp_pred_drv``
     - ``!pred_n & !fire & !mc`` (half keeper)
     - ``fire | mc`` (``pull_down``, ``master_clear``)
     - ``pred_n & !fire & !mc``
   * - ``succ`` of ``gasp_succ_drv``
     - ``fire`` (``pull_up``)
     - ``!fire & succ_n`` (half keeper)
     - ``!fire & !succ_n``

The Verilog models state the same functions, and the Liberty views state them
as a function and a ``three_state`` condition (the orderchain architecture,
section "Liberty").

.. list-table::
   :header-rows: 1

   * - Pin
     - Verilog model
     - Liberty ``function``
     - Liberty ``three_state``
   * - ``pred``
     - ``assign pred = drive ? 1'b0 : (pred_n ? 1'bz : 1'b1)``, with
       ``drive = fire | mc``
     - ``!(fire | mc)``
     - ``pred_n & !fire & !mc``
   * - ``succ``
     - ``assign succ = fire ? 1'b1 : (succ_n ? 1'b0 : 1'bz)``
     - ``fire``
     - ``!fire & !succ_n``

In the column ``pred_n`` and ``succ_n`` are the complement of the wire, so a
pin floats only in the state that the half keeper at the other end holds.
``pred`` of ``gasp_pred_drv`` floats while the wire is LO, and
``gasp_succ_drv`` of the stage before holds it there. ``succ`` floats while
the wire is HI, and ``gasp_pred_drv`` of the next stage holds it. Every state
wire is therefore held in both states.

Sleep
-----

In sleep the column is stalled full, so every state wire is HI (FULL), every
``fire`` is LO, ``mc`` is LO and ``mc_n`` is HI. The ``leak`` study also
stalls chains empty, with every state wire LO. The table below gives the
nominal level of every node of one stage in both stalls, and the device
tables above give the state of every device. Both were derived by hand from
the schematics. A device that is off with the full supply across it leaks
through its channel and by gate-induced drain leakage. A device that is on,
or off with no voltage across it, does not. Junction leakage follows the node
levels instead.

.. list-table:: Nodes of one stage in sleep
   :header-rows: 1

   * - Node
     - Stalled full
     - Stalled empty
   * - ``pred``, ``succ``
     - HI
     - LO
   * - ``pred_n``, ``succ_n``
     - LO
     - HI
   * - ``fire``, ``mc``
     - LO
     - LO
   * - ``fire_n``, ``fire_b``, ``mc_n``
     - HI
     - HI
   * - ``nor``, ``nand_mid_1`` to ``nand_mid_3``, ``keep``
     - LO
     - LO
   * - ``nor_mid_1`` to ``nor_mid_3``
     - LO
     - HI
   * - ``keep_a``, ``keep_b``
     - HI
     - LO

Stalled full, the ``pred`` half keeper of every state wire is on and holds the
wire HI, and the ``succ`` half keeper is cut by ``keep_succ_n``. Stalled empty,
the ``succ`` half keeper holds the wire LO, and the ``pred`` half keeper is cut
by ``keep_pred_n``. Stalled full, twelve schematic devices of a stage are off
with the full supply across them, and stalled empty, eleven. Five of them are
the same in both stalls (``nand_nor_n_1`` to ``nand_nor_n_3``, ``out_p`` and
``inv_fire_n``), because ``mc_n``, the NOR's output and every node after it
are at the same level in both stalls.

The levels are nominal. A node that an on pfet joins to a LO node, or an on
nfet to a HI one, does not reach the rail. Stalled full, the ``nor_pred_p``
stacks pass the LO of ``nor`` to the ``nor_mid`` nodes in this way, so the
``nor_succ_p`` stacks above them have less than the full supply across them.
The sizing study counts every "off, full" device at the full supply and so
overstates the stage. The ``leak`` study measures the extracted stage. See
"Sizing study" (``doc/sizing.rst``) and "Sleep leakage" (``doc/leakage.rst``).

Liberty figures at tt
---------------------

The tables give each arc of ``lib/orderchain_tt.lib`` at an input slew of
0.04 ns and a load of 5 fF, the entries that the Verilog models take, from the
characterisation of 2026-12-21 (``make char``). Setup and hold are the entries
at 0.12 ns on both pins, for ``D`` rising and falling, taken with 0.5 fF on
``Q`` and ``Q_N``. An enable arc has the edge that the output takes when it
leaves high impedance, and a disable arc the edge towards which the 10 kohm
pull of the characteriser moves it. See "Liberty" for how each figure is
measured. ``lib/orderchain_ss.lib`` holds the same arcs at ``ss``.

``gasp_pred_drv``
~~~~~~~~~~~~~~~~~

Area 10.01 um2, leakage 2.08 pW (mean of 8 states), pin capacitance in fF: ``fire`` 3.37, ``mc`` 1.58, ``pred_n`` 1.27, ``pred`` 3.43.

.. list-table::
   :header-rows: 1

   * - Arc
     - Type
     - Rise (ps)
     - Fall (ps)
   * - ``fire`` to ``pred``
     - combinational
     - 599.5
     - 32.6
   * - ``fire`` to ``pred``
     - three state enable
     - none
     - 32.7
   * - ``fire`` to ``pred``
     - three state disable
     - 42.6
     - none
   * - ``mc`` to ``pred``
     - combinational
     - 605.6
     - 64.1
   * - ``mc`` to ``pred``
     - three state enable
     - none
     - 64.8
   * - ``mc`` to ``pred``
     - three state disable
     - 30.4
     - none
   * - ``pred_n`` to ``pred``
     - three state enable
     - 616.5
     - none
   * - ``pred_n`` to ``pred``
     - three state disable
     - none
     - 28.8

``gasp_and``
~~~~~~~~~~~~

Area 32.53 um2, leakage 6.69 pW (mean of 8 states), pin capacitance in fF: ``mc_n`` 3.39, ``pred`` 5.78, ``succ`` 4.96.

.. list-table::
   :header-rows: 1

   * - Arc
     - Type
     - Rise (ps)
     - Fall (ps)
   * - ``mc_n`` to ``fire``
     - combinational
     - 108.8
     - 417.6
   * - ``pred`` to ``fire``
     - combinational
     - 265.2
     - 284.9
   * - ``succ`` to ``fire``
     - combinational
     - 211.1
     - 227.5
   * - ``pred`` to ``pred_n``
     - combinational
     - 65.8
     - 61.3

``gasp_succ_drv``
~~~~~~~~~~~~~~~~~

Area 11.26 um2, leakage 4.82 pW (mean of 4 states), pin capacitance in fF: ``fire`` 2.16, ``succ_n`` 0.88, ``succ`` 3.16.

.. list-table::
   :header-rows: 1

   * - Arc
     - Type
     - Rise (ps)
     - Fall (ps)
   * - ``fire`` to ``succ``
     - combinational
     - 91.7
     - 326.6
   * - ``fire`` to ``succ``
     - three state enable
     - 89.1
     - none
   * - ``fire`` to ``succ``
     - three state disable
     - none
     - 188.9
   * - ``succ_n`` to ``succ``
     - three state enable
     - none
     - 93.3
   * - ``succ_n`` to ``succ``
     - three state disable
     - 32.2
     - none

``cfg_latch_hvt``
~~~~~~~~~~~~~~~~~

Area 13.76 um2, leakage 3.49 pW (mean of 6 states), pin capacitance in fF: ``D`` 3.81, ``G`` 4.22.

.. list-table::
   :header-rows: 1

   * - Arc
     - Type
     - Rise (ps)
     - Fall (ps)
   * - ``G`` to ``D``
     - setup falling
     - 81.6
     - 143.3
   * - ``G`` to ``D``
     - hold falling
     - -79.2
     - -140.9
   * - ``D`` to ``Q``
     - combinational
     - 300.2
     - 368.1
   * - ``G`` to ``Q``
     - rising edge
     - 338.2
     - 373.9
   * - ``D`` to ``Q_N``
     - combinational
     - 245.1
     - 150.6
   * - ``G`` to ``Q_N``
     - rising edge
     - 250.9
     - 188.5

The setup grows with the load on ``Q``, which in the column is well above
0.5 fF, and the ``Q`` arcs slow where ``Q_N`` carries more than ``Q`` (see
"Liberty", sections "Conventions" and "How each figure is measured").

``lut_mux2``
~~~~~~~~~~~~

Area 10.01 um2, leakage 2.36 pW (mean of 8 states), pin capacitance in fF: ``A0`` 2.70, ``A1`` 2.51, ``S`` 4.23.

.. list-table::
   :header-rows: 1

   * - Arc
     - Type
     - Rise (ps)
     - Fall (ps)
   * - ``A0`` to ``Y``
     - combinational
     - 57.8
     - 55.8
   * - ``A1`` to ``Y``
     - combinational
     - 65.9
     - 49.8
   * - ``S`` to ``Y``
     - combinational
     - 140.3
     - 129.7

``sb_pass``
~~~~~~~~~~~

Area 10.01 um2, leakage 5.66 pW (mean of 6 states), pin capacitance in fF: ``EN`` 3.56, ``EN_N`` 4.05, ``A`` 4.28, ``B`` 3.44.

.. list-table::
   :header-rows: 1

   * - Arc
     - Type
     - Rise (ps)
     - Fall (ps)
   * - ``EN`` to ``A``
     - three state enable
     - 38.4
     - 29.9
   * - ``EN`` to ``A``
     - three state disable
     - 58.8
     - 42.2
   * - ``B`` to ``A``
     - combinational
     - 29.3
     - 26.4
   * - ``EN`` to ``B``
     - three state enable
     - 37.7
     - 27.5
   * - ``EN`` to ``B``
     - three state disable
     - 49.3
     - 42.3
   * - ``A`` to ``B``
     - combinational
     - 28.1
     - 25.3

Checks
------

Signoff judges these cells with its ``drc``, ``abutment``, ``lvs``, ``pex``,
``lef``, ``original`` and ``logic`` checks. The ``logic`` check compares the
transistors of each cell in ngspice with its Verilog model at ``tt`` and
``ss``. A whole ``signoff run signoff/orderchain.toml`` on the commit that
drew the latch, the leaf and the pass cell (2026-12-20) passed ``drc``,
``abutment``, ``lvs``, ``pex``, ``lef`` and ``original`` on all six cells, and
``logic`` on every cell but ``sb_pass``.

Signoff's ``logic`` check drives only input pins, and its ``vectors`` refuse
a level on ``A`` or ``B``, so it cannot give the ``inout`` pins of ``sb_pass``
a level to pass. The cell's ``[[cell]]`` entry in ``signoff/orderchain.toml``
therefore names the signoff bench ``sb_pass`` (deck ``benches/sb_pass.sp``),
and the bench's binding rows stand in for the ``logic`` and ``arcs`` checks.
Signoff runs the bench at ``tt`` and ``ss`` on the netlist that ``signoff
extract`` writes. In eight cases it ties one side to a rail, with the switch
on and off, and pulls the far side to the other rail through 1 Gohm. The far
side must be within 10% of the supply of the driven level while the switch is
on and of the pulled level while it is off, and ``level_errors`` counts the
cases where it is not. The bench also times the switch and takes the pin
capacitance, the six leakage states and the energy of the ``A`` to ``B`` edges,
each as the characteriser does, and its post script compares them with the
corner's Liberty.

.. list-table:: Rows of the ``sb_pass`` bench
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - What it holds
   * - ``sb_pass_levels``
     - ``sb_pass.level_errors``
     - at most 0
     - the levels of the eight cases
   * - ``sb_pass_liberty``
     - ``sb_pass.liberty_beyond_2ps_pct``
     - at most 5
     - the timing against the Liberty tables (see "Liberty", section
       "Checks")
   * - ``sb_pass_liberty_ratio``
     - ``sb_pass.liberty_largest_ratio``
     - at most 1.35
     - the pin capacitance and leakage against the Liberty, greater over
       lesser (see "Liberty", section "Checks")
   * - ``sb_pass_liberty_energy``
     - ``sb_pass.liberty_energy_beyond_fj``
     - at most 0 fJ
     - the ``A`` to ``B`` energies against the Liberty beyond 10% or 0.5 fJ
       (see "Liberty", section "Checks")

``signoff run signoff/orderchain.toml --only logic,spec -v`` passed all four
rows at both corners on 2026-12-20, with ``level_errors`` 0 at each, and the
``logic`` check's item ``sb_pass/bench`` with them. The ``arcs`` check was
not part of that run. While you work on the cell, ``signoff sim
signoff/orderchain.toml sb_pass`` runs the bench alone and prints every
figure.

Signoff's ``liberty`` and ``arcs`` checks judge ``lib/orderchain_tt.lib`` and
``lib/orderchain_ss.lib`` (see "Liberty"). The ``liberty`` check passes on all
six cells at both corners, and the ``arcs`` check on the other five. For
``sb_pass`` the ``arcs`` check simulates nothing and notes that the bench
stands in.
