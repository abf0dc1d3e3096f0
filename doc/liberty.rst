Liberty
=======

The six central cells have a Liberty file at each corner that CI runs,
``lib/orderchain_tt.lib`` and ``lib/orderchain_ss.lib``. The project's own
characteriser writes them from the netlists that ``signoff extract`` writes,
which are the netlists that signoff's ``arcs`` check simulates again.

=========  =======  ======  ============  ====================
corner     process  VDD     temperature   operating conditions
=========  =======  ======  ============  ====================
``tt``     tt       1.80 V  25 C          ``tt_025C_1v80``
``ss``     ss       1.60 V  100 C         ``ss_100C_1v60``
=========  =======  ======  ============  ====================

Running it
----------

``make char`` runs ``tclsh orderchain.tcl char -corner tt -corner ss``. It
extracts the cells into ``build/char/CORNER/extracted/``, characterises each
cell at each corner in a child process of its own, as many at a time as
``nproc`` gives (set ``CHAR_JOBS`` to use fewer), and writes
``build/lib/orderchain_CORNER.lib``. Each child holds one ngspice session in
pipe mode, so the kit's models are loaded once a cell and corner. The
session's ``.spiceinit`` sets ``num_threads=1``, because with ngspice's own
OpenMP threads two sessions on two cores ran about 100 times slower. Every
child prints its progress, and the command ends with its wall time, which was
284 s for both corners on two cores in the CI run of 2026-12-20. ``make lib``
copies the two files into ``lib/``, where they are committed. ``make check``
runs ``make char``, and signoff's ``rebuilt`` check fails where the committed
files differ from the ones just built by more than 1% or 0.5 ps.

Conventions
-----------

Delays are taken at 50% of the supply and slews from 20% to 80%. An input is
a straight ramp whose 20% to 80% time is the table's slew, so the whole ramp
lasts the slew over 0.6. Times are in ns, loads in pF, energies in pJ and
leakage in nW. Every free output of the cell carries the table's load in
every run, as signoff's own decks do.

=====================  ==============================================
index                  values
=====================  ==============================================
input slew             0.01, 0.04, 0.12, 0.2, 0.3, 0.5, 0.75 ns
output load            0.0005, 0.002, 0.005, 0.012, 0.03 pF
setup and hold slews   0.01, 0.12, 0.5 ns (enable and data)
=====================  ==============================================

How a cell is described
-----------------------

``char/cells.tcl`` gives each cell's inputs and, for each output, its
direction, function and ``three_state`` expression, in the pin names of the
cell. The latch adds its enable, data and state names, and the pass cell pairs
``EN`` with ``EN_N``, so that the two always hold opposite levels and switch
together. An ``inout`` pin that another function names, as ``A`` and ``B`` of
``sb_pass`` do, is an input of the arcs to the other side.

From this description the characteriser plans every arc. For each input named
in an output's function it walks every level of the other inputs and keeps
the edges that move the output. An edge between 0 and 1 belongs to the
``combinational`` arc, one that leaves high impedance to the
``three_state_enable`` arc, and one that enters it to the
``three_state_disable`` arc. At each grid point a table takes the slowest of
the side states that move the output the same way, with that run's slew and
energy. The latch's ``D`` arcs are taken while ``G`` is HI. Its ``G`` to ``Q``
and ``Q_N`` arcs (``rising_edge``) first store the other level, with ``G``
falling and ``D`` moving, and then raise ``G``.

=================  ====================================================
cell               arcs
=================  ====================================================
``gasp_pred_drv``  ``fire`` and ``mc`` to ``pred`` (keeper rise and
                   pull-down fall, enable and disable), ``pred_n`` to
                   ``pred`` (keeper enable and disable)
``gasp_and``       ``pred``, ``succ`` and ``mc_n`` to ``fire``, ``pred`` to
                   ``pred_n``
``gasp_succ_drv``  ``fire`` to ``succ`` (pull-up rise and keeper fall,
                   enable and disable), ``succ_n`` to ``succ`` (keeper
                   enable and disable)
``cfg_latch_hvt``  ``D`` and ``G`` to ``Q`` and ``Q_N``, setup and hold of
                   ``D`` on the falling ``G``
``lut_mux2``       ``A0``, ``A1`` and ``S`` to ``Y``
``sb_pass``        ``A`` to ``B`` and ``B`` to ``A``, ``EN`` to each side
                   (enable and disable)
=================  ====================================================

``pred`` has function ``!(fire | mc)`` and ``three_state``
``pred_n & !fire & !mc``, and ``succ`` has function ``fire`` and
``three_state`` ``!fire & !succ_n``. Their enabled HI or LO is the half
keeper's, so a keeper arc is as slow as the keeper (about 0.6 ns into 5 fF at
``tt``).

How each figure is measured
---------------------------

Every pin has a PWL source behind a switch and a load capacitor, and every
output a second switch through ``pull_ohm`` (10 kohm) to a rail of its own.
A run alters the sources, switches and loads, runs a transient with steps of
at most 5 ps and reads the waves back. The run lasts the edge plus 0.5 ns at
first. Where the output has not finished its swing it is run again with twice
the time, up to five times, and the next grid point of that edge starts from
the length that sufficed.

- **Enable arcs.** The output's own switch holds it at the other rail until
  the edge begins, and then lets it go.
- **Disable arcs.** The pull switch closes as the edge begins, so the output
  moves to the other rail through 10 kohm once the driver lets go. The delay
  is the time to half the supply. Signoff does not simulate disable arcs
  again, so these tables are the characteriser's own, and
  ``tests/char_sim.test`` compares one of them with a plain deck (see
  "Checks").
- **Setup and hold** of the latch. Bisection to 0.5 ps finds the latest ``D``
  edge before the falling ``G`` that the latch still captures (setup) and the
  earliest edge after it that leaves the stored level (hold), each read from
  ``Q`` at the end of the run. The written value is 1 ps beyond the boundary,
  so that the latch works at it. Each search first tries 60 ps either side of
  the boundary of the grid point before.
- **Pin capacitance** is the charge that the pin's source delivers over its
  swing, at a slew of 0.04 ns, averaged over the levels of the other inputs.
  An ``inout`` pin is taken with its driver off.
- **Leakage** is the power of every source, wells and driven pins included,
  in an ``.op`` with a ``.nodeset`` on every node of the cell at its level in
  the state. The states are every legal level of the inputs, and for the
  latch with ``G`` LO both stored levels. Each state is taken at gmin 1e-15
  and 1e-16, which must agree within 5% or the power that gmin can carry
  across both junctions of every device, and the file holds the 1e-15 value.
  A pass cell state with its switch on and its two sides apart is left out.
- **Energy** is what the supplies give from the edge on, less their static
  power over that time and the CV2 of each load that rises while the supplies
  charge it. A load that rises through a pass path is charged by the input,
  so its CV2 stays in.

Choice of the characteriser
---------------------------

The characteriser is the project's own Tcl. The plan was to try ``lctime``,
the maintained successor of librecell's characteriser, first. PyPI refused
its install at once ("from versions: none") on 2026-12-20, so it was never
run. Its source, read in a public copy (version 0.0.27), stops on latches
("Characterization of latches is not yet supported"), drops ``inout`` pins,
produces no ``three_state_enable`` or ``three_state_disable`` arc, has an empty
leakage step, and applies the slew index as the whole ramp instead of the 20%
to 80% time. So it could not have served the latch, the drivers' state-wire
pins or the pass cell.

Verilog path delays
-------------------

``char/specify.tcl`` writes a ``specify`` block into each cell's Verilog model
from ``lib/orderchain_tt.lib`` (``make specify``). Each delay is the table
entry at 0.04 ns and 5 fF, and the latch's ``$setuphold`` takes the larger of
the rise and fall constraints at 0.12 ns on both pins. ``make check`` fails
where the models differ from what the generator writes.

Checks
------

Signoff's ``liberty`` check reads both files in OpenSTA and Yosys and matches
them with the other views and the ``specify`` blocks. Its ``arcs`` check
simulates every table again at one grid point and at its bends, and the
setup, hold, capacitance, leakage and energy of each cell. The pass cell's
``A`` and ``B`` are ``inout`` and signoff drives only input pins, so it finds
no sequence that shows a delay of ``sb_pass``. That item stays open under a
'tool:' row in ``signoff/pending``, and ``tests/char_sim.test`` stands in. It
runs the ``A`` to ``B`` rise at 0.04 ns into 5 fF in a plain deck at ``tt``
and fails where the table's delay or slew differs by more than 5% or 2 ps
(28.07 against 28.27 ps and 64.48 against 64.51 ps on 2026-12-20).

The same deck times the ``fire`` to ``succ`` disable arc of
``gasp_succ_drv`` at 0.04 ns into 5 fF, with a 10 kohm pull to ground that
closes as ``fire`` starts to fall, and the test fails outside 5% or 2 ps of
the table (188.91 against 188.96 ps on 2026-12-20).

The same test compares the slope of the ``fire`` to ``pred`` fall of
``gasp_pred_drv`` between 12 and 30 fF with a hand figure, 18 fF discharged
through half the supply at the pull-down's current with ``pred`` at 1.35 V
(491.9 uA). The hand figure was 32.9 ps and the table 33.0 ps on 2026-12-20,
and the test fails outside 15%.

The characteriser's measurement code (crossings, slews, energy, the search,
table checks and the Liberty writer) is tested in ``tests/char.test``.

Limits
------

- Signoff compares a cell library's tables at grid points and bends only,
  and no test of the project simulates between them. The slews 0.2 and
  0.5 ns were added after a one-off probe at ``tt`` found the ``fire`` to
  ``pred`` fall of ``gasp_pred_drv`` 5% to 7% off the bilinear value between
  the points of a grid of five slews. On the grid of seven, the same probe
  found 290 points between grid points of four cells within 5% or 2 ps, the
  worst 3.8% off.
- The tables have no ``min_pulse_width`` of ``G`` and no internal power of
  input pins that move no output.
- The energy of an edge is charged to the arc whose run it is. A latch edge
  that moves both ``Q`` and ``Q_N`` shows the same energy on both pins.
