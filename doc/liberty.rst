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
383 s for both corners on two cores in a clean-clone run of ``.ci/run`` on
2026-12-20, with every edge run until its outputs settle. ``make lib``
copies the two files into ``lib/``, where they are committed. ``make check``
runs ``make char``, and signoff's ``rebuilt`` check fails where the committed
files differ from the ones just built by more than 1% or 0.5 ps.

Conventions
-----------

Delays are taken at 50% of the supply and slews from 20% to 80%. An input is
a straight ramp whose 20% to 80% time is the table's slew, so the whole ramp
lasts the slew over 0.6. Times are in ns, loads in pF, energies in pJ and
leakage in nW. Every free output of the cell carries the table's load in
every run, as signoff's own decks do. The latch drives ``Q`` from ``Q_N``, so
its ``Q`` arcs are valid only where ``Q_N`` carries no more than ``Q``. With
30 fF on ``Q_N`` a falling ``Q`` waits for ``Q_N`` to rise, which the ``D``
to ``Q_N`` table gives as 0.70 ns at ``tt`` and a slew of 0.01 ns, against
0.21 ns for ``D`` to ``Q`` at 0.5 fF.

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
  ``Q`` at the end of the run. The written value is 1 ps beyond the
  boundary, so that the latch works at it. Each search first tries 60 ps
  either side of the boundary of the grid point before. Both outputs carry
  the tables' least load (0.5 fF). The hold gate is fed from ``Q``, so the
  setup grows with the load on ``Q``, and the setup tables hold only up to
  0.5 fF on ``Q``. In the column ``Q`` carries the next latch's ``D``
  (3.81 fF) and the data track (0.87 fF in the travel run), so a timing
  check with these tables can pass a setup that the latch fails there.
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
  While the states are taken, the pin switches close through 1 kohm instead
  of 0.1 ohm, and each pull's rail sits at its output's level. Through
  0.1 ohm a pin's current resolves only to about 7 fA at 1.8 V, and 1.8 V
  across an open pull switch carries 1.8 fA, while the smallest states of
  ``sb_pass`` leak about 18 fA.
- **Energy** is what the supplies give from the edge on, less their static
  power over that time and the supplies' share of the CV2 of the loads that
  rise. That share is taken from how the charges grow with the load along
  the row of loads at one slew and side state. The supplies' charge grows
  by the supply voltage for each farad of load that they charge, and the
  pin and pull sources' charge grows where a pass path or a pull charges
  it. The supplies charge the loads where their charge grows by at least
  0.75 of the supply voltage for each farad, and a pass path or a pull does
  where the supplies' growth is at most 0.25 and the other sources' at
  least 0.75. Any other growth fails the characterisation, so that no arc
  can sit on a threshold. An input's growth alone never takes the loads
  from the supplies, because the latch's ``D`` also grows with the load of
  ``Q`` while it fights the keeper for as long as ``Q`` takes to swing. So a
  load that rises through a pass path (``lut_mux2``'s ``Y``, either side of
  ``sb_pass``) keeps its CV2 in the energy, and one that an inverter
  charges has it taken off, whatever the supplies give to other nodes of
  the cell. A run lasts until every output is within 1% of a rail, so a
  slow output's whole swing is in the energy.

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
no sequence that shows a delay of ``sb_pass``. The signoff bench ``sb_pass``
stands in (see "Central cells", section "Checks"). At every corner that
signoff runs, it times the ``A`` to ``B`` and ``B`` to ``A`` rise and fall
and the ``EN`` to ``A`` and to ``B`` enable and disable at 0.04 ns into
5 fF, each with its slew, in the way that the characteriser takes them. Its post script
(``benches/sb_pass_post.tcl``) looks up the same 24 entries in the corner's
committed Liberty and prints ``liberty_beyond_2ps_pct``, the largest
difference in percent of the bench's figure among those that differ by more
than 2 ps. The row ``sb_pass_liberty`` holds it at 5 or less, so every figure
must lie within 5% or 2 ps of its entry. A measure that finds no edge reads
1 us and fails the row, and a missing figure or table entry fails the run.
The largest difference was 0.14 ps (0.49%) at ``tt`` and 0.11 ps (0.27%) at
``ss`` on 2026-12-20.

The same bench takes the capacitance, leakage and energy of ``sb_pass`` as
the characteriser does (see "How each figure is measured"), and the post
script compares them with the corner's Liberty.

- **Pin capacitance** of ``EN``, ``EN_N``, ``A`` and ``B`` is the mean charge
  of a rise and a fall at 0.04 ns over the swing. Where the characteriser
  averages over every side state, the bench takes one. ``EN`` and ``EN_N``
  are taken with ``A`` LO and ``B`` HI, a state whose charge is 3% to 5%
  above the mean of all four, so the bench reads them that much above the
  Liberty. ``A`` and ``B`` are taken with the switch off and the other side
  LO.
- **Leakage** is taken in the six states of the Liberty. Each state has a
  source of its own on every port, wells included, and a ``.nodeset`` on
  every net, and is solved in an ``.op`` at gmin 1e-15 and abstol 1e-17.
- **Energy** is taken on the ``A`` to ``B`` rise and fall at 0.04 ns into
  5 fF, as the charge that ``VPWR`` and ``VPB`` give from the edge on, less
  their static current, times the supply voltage. ``B`` rises through the switch from
  the source of ``A``, so no CV2 is taken off. The energy is mostly the
  charge of the diffusions' junctions to the nwell, about -10 fJ for the rise
  and +10 fJ for the fall at ``tt``.

``liberty_largest_ratio`` is the largest ratio, greater over lesser, of a
capacitance or leakage figure and its Liberty value, and the row
``sb_pass_liberty_ratio`` holds it at 1.35, the factor of the ``arcs``
check. ``liberty_energy_beyond_fj`` is the largest amount by which an energy
differs from its entry beyond the larger of 10% of the bench's figure and
0.5 fJ, and the row ``sb_pass_liberty_energy`` holds it at 0. The deck sets
every charge and static current to 1 before it measures them, so a measure
that fails also fails its row. The figures of 2026-12-20 are given below, with
capacitance in fF, leakage in nW and energy in fJ.

.. list-table:: sb_pass against the Liberty, 2026-12-20
   :header-rows: 1

   * - Figure
     - Liberty ``tt``
     - Bench ``tt``
     - Liberty ``ss``
     - Bench ``ss``
   * - ``EN`` capacitance
     - 3.562
     - 3.670
     - 3.505
     - 3.602
   * - ``EN_N`` capacitance
     - 4.050
     - 4.239
     - 3.996
     - 4.187
   * - ``A`` capacitance
     - 4.280
     - 4.275
     - 4.567
     - 4.563
   * - ``B`` capacitance
     - 3.439
     - 3.436
     - 3.674
     - 3.671
   * - ``!EN&EN_N&!A&!B``
     - 0.016838
     - 0.016839
     - 0.014028
     - 0.014028
   * - ``!EN&EN_N&!A&B``
     - 0.0084838
     - 0.0084837
     - 0.013606
     - 0.013606
   * - ``!EN&EN_N&A&!B``
     - 0.0084834
     - 0.0084833
     - 0.012330
     - 0.012330
   * - ``!EN&EN_N&A&B``
     - 3.1670e-05
     - 3.1778e-05
     - 0.010355
     - 0.010355
   * - ``EN&!EN_N&!A&!B``
     - 3.0525e-05
     - 3.0526e-05
     - 0.010344
     - 0.010344
   * - ``EN&!EN_N&A&B``
     - 3.1672e-05
     - 3.1928e-05
     - 0.010355
     - 0.010355
   * - ``A`` to ``B`` rise energy
     - -9.975
     - -9.988
     - -8.442
     - -8.452
   * - ``A`` to ``B`` fall energy
     - 9.964
     - 9.979
     - 8.432
     - 8.442

The largest ratio was 1.047 at ``tt`` and 1.048 at ``ss``, both for
``EN_N``, and every energy lay within 0.02 fJ of its entry. The two states
with ``A`` and ``B`` both HI leak about 18 fA at ``tt``. The first Liberty
held 7.68e-05 and 5.76e-05 nW for them, 2.4 and 1.8 times the bench, because
the characteriser read the pins' currents through 0.1 ohm switches and
across open pull switches (see "How each figure is measured", leakage). The
bench found it, and the characteriser was corrected.

A plain deck in ``tests/char_sim.test`` times the ``fire`` to ``succ``
disable arc of ``gasp_succ_drv`` at 0.04 ns into 5 fF, with a 10 kohm pull to
ground that closes as ``fire`` starts to fall, and the test fails outside 5%
or 2 ps of the table (188.91 against 188.97 ps on 2026-12-20).

A second plain deck in the same test takes energy at ``tt`` as the
supplies' energy from the edge to 6 ns, less their power just before the
edge over that time. It runs ``lut_mux2``'s ``S`` to ``Y`` rise from both
sides, keeps the slower side as the table does and takes no CV2 off,
because ``Y`` rises through a pass gate. It runs ``cfg_latch_hvt``'s ``G``
to ``Q`` rise after the latch has stored 0 and takes the CV2 of ``Q`` off,
because an inverter charges it. Each test fails outside 10% or 0.5 fJ of
the table. The second point is one where the earlier rule flipped. The
first Liberty was not made of the latch as it is drawn, whose ``out_p`` is
1.00 um wide.

.. list-table:: Energy against a plain deck, ``tt`` (fJ), the leaf's rows of 2026-12-20 and the latch's of 2026-12-21
   :header-rows: 1

   * - Arc
     - Slew, load
     - First Liberty
     - Liberty now
     - Plain deck
   * - ``lut_mux2`` ``S`` to ``Y`` rise
     - 0.04 ns, 5 fF
     - 8.06
     - 8.06
     - 8.05
   * - ``lut_mux2`` ``S`` to ``Y`` rise
     - 0.01 ns, 5 fF
     - -7.62
     - 8.58
     - 8.55
   * - ``cfg_latch_hvt`` ``G`` to ``Q`` rise
     - 0.04 ns, 5 fF
     - not run
     - 5.63
     - 5.61
   * - ``cfg_latch_hvt`` ``G`` to ``Q`` rise
     - 0.04 ns, 30 fF
     - not run
     - 5.51
     - 5.89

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
- An entry takes the energy of the slowest side state, as it takes its
  delay, and the tables have no ``when`` per side state. Where the slowest
  side changes, the energy steps. ``lut_mux2``'s ``S`` to ``Y`` rise at
  ``ss`` reads about -2.4 to -3.0 fJ at 0.5 fF, where ``S`` rising is the
  slower side, and 6.2 to 6.9 fJ at the other loads, where ``S`` falling is
  (a plain deck at 0.01 ns gave -2.34 fJ and 111.5 ps with ``S`` rising,
  6.85 fJ and 92.2 ps with ``S`` falling). ``gasp_and``'s ``pred`` to
  ``pred_n`` rise drops from about 65 to 42 fJ at the largest slews and
  loads. That step was in the first Liberty too and has not been run in a
  plain deck, so its side states are not confirmed.
