Design review
=============

This table keeps every fault that was found in the plan before design work,
one row per failing case, with its severity, its fix and the test or run that
covers it. Rows 1 to 9 come from the first design review, rows 10 to 13
from the second, which adds rules to benches that are not built yet, rows
14 to 18 from the first measurement of the three drawn GasP parts, rows
19 to 27 from the stage revision and its measurement, and rows 28 to 30 from
a second set of decks, written apart from the project, that ran the revised
stage's ring and leakage. Rows 31 to 35 come from drawing the latch, the LUT
leaf and the pass cell and running the ring and leakage with a latch on every
``fire``, rows 36 to 39 from characterising the six cells, and rows 40 to
44 from judging ``sb_pass`` with a signoff bench and from a second
simulation of the Liberty's energy, written apart from the project. Row 50
comes from loading frames into the extracted column at the slow, cold
corner.

Where a covering test is not built yet, the row says so and names the bench or
check that will cover it. Every such item has its own row in
``signoff/pending`` until it lands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With one met2 x for ``pred`` and ``succ``, the wire from a row to the
       flipped row above overlaps the next wire by 1.12 um and merges with
       it. ``D`` and ``Q`` fail the same way, so column LVS fails.
     - high
     - The rule table gives each handshake an incoming x (``pred``, ``D``)
       and an outgoing x (``succ``, ``Q``), and the tiler joins them with a
       jog at the shared rail.
     - ``tests/column.test``, whose plan checks find every pair of
       tiler shapes of two nets that touch or come within the layer's
       spacing (``plan-clean-1``, ``-2``, ``-18``, ``near-*``), and
       signoff's ``lvs`` of ``cfg_column18``.
   * - 2
     - A ``pred`` inverter inside ``gasp_pred_drv`` follows a three-state
       pin, and a whole-stage cell reads its own three-state pins, so
       signoff's logic check can judge neither. A vector walk over the
       18-stage column would take about 23 minutes per corner.
     - high
     - ``gasp_and`` has its own inverter on ``pred``, so the three GasP parts
       are static cells and the stage is those parts in one row. The
       column's cell entry names the ``load`` bench, and the ``start``,
       ``load``, ``rate`` and ``lut`` rows judge it. A keeper-held pin that
       signoff cannot judge stays open with a 'tool:' reason.
     - The three GasP parts are drawn as static cells, with the ``pred``
       inverter in ``gasp_and``. Signoff's logic check passes on all three
       against their Verilog models at ``tt`` and ``ss``, including the
       keeper-held ``pred`` and ``succ`` pins (run of ``make check``,
       2026-12-19). Their Liberty passes signoff's ``liberty`` and ``arcs``
       checks at both corners, keeper arcs included (``make check``,
       2026-12-20).
   * - 3
     - The LUT comparison ran outside the deck that signoff runs, so
       ``lut.mismatches`` had no figure and failed on the clean copy, and the
       select-swap fault could catch nothing.
     - high
     - The comparison is the ``lut`` bench's ``post`` script, which
       ``sim lut`` calls as well.
     - Not built yet. The ``lut`` rows at ``tt`` and ``ss`` and the
       select-swap fault will cover it.
   * - 4
     - With a level-sensitive request the source fires again about ten gate
       delays later, so a slower clocked loader has its old bit taken twice
       and the frame lands shifted.
     - medium
     - The loader uses a four-phase handshake (``load_req``, ``load_ack``,
       ``din`` bundled), and the source fires once per request.
     - Not built yet. A ``load`` case with a loader slowed by a stated delay
       and the loader-limited scenario of the column study will cover it.
   * - 5
     - ``mc`` did not hold ``fire`` LO, so the master-clear nfet fought ``E``
       of a firing stage and left the wire at 1.09 V at ``ss``, above the
       0.72 V threshold of the inverter that reads it.
     - high
     - ``mc`` is the third input of the NOR in ``gasp_and`` and gates the
       source, so master clear only discharges wires.
     - ``mc`` is the NOR's third input in the drawn ``gasp_and``. The
       ``start`` bench (wires HI, wires alternating, loader offering across
       ``mc``) and the master-clear-cut fault are not built yet.
   * - 6
     - Two planted faults remove events that the latency measures need. The
       column's nets were unlabelled and the failed measures fed other
       lines, so each fault voided its run instead of failing a row.
     - high
     - The tiler labels every state wire, ``fire`` net and ``Q`` track.
       Measures that a fault can remove go in ``may_fail`` (with failing
       values, see row 13), and each fault is tried with
       ``signoff run --only faults`` before it is relied on.
     - The tiler labels the nets (``tests/column.test``,
       ``plan-labels-18``). The faults are not built yet, and signoff's
       ``faults`` check with all four of them will cover the rest.
   * - 7
     - At the default ``gmin`` of 1e-12, ``dlxtp_1`` with ``GATE`` LO reads
       20.7 pA at ``tt``, against 5.5 pA at 1e-15 and 4.4 pA in the kit's
       Liberty. Most of the figure is simulator conductance.
     - medium
     - The ``leak`` bench takes operating points at ``gmin`` 1e-15 and 1e-14
       with ``abstol`` well under 1 pA, accepts the figure only where the two
       agree within 5%, and uses the kit's Liberty value as the second source
       for ``dlxtp_1``.
     - The sizing study's off-current runs already use ``gmin`` 1e-15 (with
       ``abstol`` 1e-18). The ``leak`` bench and its comparison with the
       kit's Liberty value are not built yet.
   * - 8
     - One deck with every column scenario took 4 to 6 minutes per corner and
       ran again for each fault, and the CI table summed to exactly 60
       minutes with nothing for installs.
     - high
     - The gating benches are short and separate, the column study runs
       outside signoff at ``tt`` only, the project's tests read signoff's
       ``report.json``, and the budget has installs and 10 minutes of slack.
     - Not built yet. The step times that ``make check`` prints on a
       two-core machine will cover it.
   * - 9
     - An off hvt pfet with the full supply across it leaks about 4 pA
       whether stacked or long, and the longest nfet L leaks 3 to 12 times
       more than 0.18 um. Stage and latch together leak about twice
       ``dlxtp_1``.
     - medium
     - Every device takes the L of least measured leakage. The leakage goal
       stays a stretch row listed as unmet, and power-gating the GasP control
       in sleep is a later step with its own review.
     - The sizing study's table of off current against L at ``tt`` and
       ``ss`` exists (see "Off current against channel length") and sets the
       off L to 0.17 um for ``nfet_01v8`` and 0.25 um for ``pfet_01v8_hvt``.
       The other corners and the ``leak`` bench's breakdown by device are not
       built yet.
   * - 10
     - A latch slowed for leakage, with a loaded D-to-Q of 375 ps against a
       forward latency of 360 ps, lets the first item in an empty column fall
       15 ps further behind ``fire`` at each stage. The four-stage bench
       reads 215 ps and ``load`` passes, yet latch 17 keeps 5 ps and a
       24-stage column loses data.
     - high
     - ``capture_margin_ps`` is the lesser of the swept result and the
       forward latency per stage minus the latch's loaded D-to-Q delay, both
       taken on the extracted column.
     - Not built yet. The ``latch_margin`` bench will cover it, and is listed
       in ``signoff/pending``.
   * - 11
     - ``mc`` pulsed while ``load_req`` and ``load_ack`` are both HI can make
       the source take the old bit again, so every row gets the next bit and
       every handshake still completes. Without that clear, a power-up with
       ``load_req`` HI acknowledges a bit that was never taken. ``start``
       counts only state wires and passes both.
     - high
     - ``mc`` clears the source and ``load_ack``, and ``load_req`` HI at
       release offers bit N-1 of a new frame. After each ``start`` case a
       frame is loaded and its bits are checked.
     - Not built yet. The ``start`` bench will cover it, judged by the locked
       rows ``mc_full_wires`` and ``start_bit_errors``, and both rows are
       listed in ``signoff/pending``.
   * - 12
     - The race margin depends on traffic. On a restart from full, fire
       pulses of neighbouring stages overlap by one gate delay, but with a
       14-gate loader feeding an empty column they are three gate delays
       apart. The margin then reads 240 ps high at 60 ps per gate, so a latch
       at -20 ps passes.
     - high
     - The race margin is measured while a full column restarts, with an
       item waiting at every stage and alternating data, and the worse of the
       rising and falling data edges is reported.
     - Not built yet. The ``latch_margin`` bench will cover it, and is listed
       in ``signoff/pending``.
   * - 13
     - A figure built from the measures found improves when measures go
       missing. A column that stalls in ``rate`` after six fires 0.8 ns apart
       prints 1.25 GDI/s against a floor of 1.0, and a latch that never
       updates can drop out of ``bit_errors``.
     - high
     - Every missing ``may_fail`` measure takes its failing value (zero
       throughput, one bit error, zero margin), so the figure is still
       printed and its row fails.
     - Not built yet. The ``rate``, ``load``, ``start`` and ``latch_margin``
       benches will cover it, and are listed in ``signoff/pending``.
   * - 14
     - The best occupancy of an 8-stage ring of the extracted parts is below
       the column's throughput floor at ``tt`` before any latch is added. The
       NOR's pull-up is three hvt pfets in series with ``mc`` among them, and
       most devices sit at the least width.
     - high
     - The stage revision takes ``mc`` out of the NOR's pull-up, sizes both
       paths by logical effort and draws fingers where a band is too short.
     - The ring study (``doc/ring.rst``) measures the revised stage at
       1.305 GDI/s at ``tt`` and 0.788 GDI/s at ``ss`` over whole repeats
       of the period (commit 5d00348), above the revision's targets of 1.3
       and 0.75, by 0.4% at ``tt``.
   * - 15
     - One stage leaks about one and a half kit ``dlxtp_1`` in the same
       bench, almost all of it gate-induced drain leakage of pfets with gate
       HI and drain LO, and three inverters sit on every state wire.
     - high
     - One inverter per state wire, and every device chosen from a table of
       off leakage against W and L.
     - ``tclsh orderchain.tcl leak`` (``doc/leakage.rst``) measures the
       revised stage at 0.20 times ``dlxtp_1`` at ``tt``, within its target
       of 0.5, and 1.59 times at ``ss``, beyond its target of 0.9 (row 23).
   * - 16
     - A leakage figure read from VPWR alone reads a small part of the total,
       because gate-induced drain and junction currents flow from the wells.
     - high
     - Every figure is the power of all sources over VDD, with VPWR, VGND,
       VPB and VNB on sources of their own, and it is compared once with the
       sum of the devices' own currents.
     - ``leak`` prints every source's current and fails where the sum over
       the devices of one stage is more than 2% from the chain figure.
   * - 17
     - ngspice 45 ignores ``.ic`` in ``.op``, and with ``.nodeset`` on the
       state wires only, a stalled full chain converged with every wire
       EMPTY.
     - medium
     - Every node gets a ``.nodeset`` for the state meant, and the run fails
       where a state wire, ``fire`` or ``Q`` is not within 10% of its rail.
     - ``leak`` sets every node from a switch-level solution of the state
       and checks the levels. ``tests/study.test`` holds the rail check just
       past its limit.
   * - 18
     - HI state wires overshoot the supply in the ring, and the keepers bleed
       the charge off slowly.
     - low
     - The ring study and the column study report the highest and lowest
       level of every state wire.
     - The ring study prints both levels of every wire and of every
       complement at every occupancy (row 30). The column study is not
       written (``release1:sim_fifo``).
   * - 19
     - With the keepers' complement as an input pin, a keeper drives its
       wire whenever that pin and the control allow, so a model that gives
       ``pred`` only a LO drive enabled by ``fire`` or ``mc`` would call it
       undriven where the cell drives it HI.
     - medium
     - The Verilog gives ``pred`` the function ``!(fire | mc)`` and floats
       it only while ``pred_n & !fire & !mc``, and ``succ`` the function
       ``fire``, floating only while ``!fire & !succ_n``.
     - Signoff's ``logic`` check passes on all three parts at ``tt`` and
       ``ss``, against the Verilog models and against the Liberty files,
       which carry the same functions.
   * - 20
     - Taking two inverters off each state wire and widening the pull-up
       ``E`` raises the state-wire overshoot.
     - medium
     - The ``fire`` inverter of ``gasp_succ_drv`` has a weak pull-up (W 0.42,
       one finger), so ``fire_n`` rises slowly.
     - The ring study reads a highest level of 1.898 V at ``tt``, 98 mV above
       VDD, against 141 mV for the first drawing.
   * - 21
     - In probes of an earlier sizing on netlists built outside the project
       from the schematics, a stage that leaks about 1 pA read 27% more at
       ``gmin`` 1e-14 than at 1e-15, because ``gmin`` sits across every
       junction. At ``gmin`` 1e-16 with ``abstol`` 1e-18, ngspice fell back on
       gmin stepping and lost every stored state, full wires and kit latches
       alike.
     - medium
     - The operating points run at ``gmin`` 1e-16 and 1e-15 with ``abstol``
       1e-17, where ngspice converges at once. The 5% agreement rule is
       unchanged.
     - ``leak`` fails where the two figures differ by more than 5% or any
       level leaves its rail. At ``tt`` the revised stage reads 1.006 and
       1.052 pA, 4.4% apart by the command's measure, close to the limit.
   * - 22
     - A series pair drawn as several stacks has one mid node per stack,
       so a schematic with one device per name does not match the layout.
     - medium
     - The schematic lists one device per stack (``NAME_1`` to ``NAME_F``),
       and the sizing table keeps one entry with the stack count.
     - Signoff's ``lvs`` check, and ``tests/schematic.test``, which accepts
       the stacks and reports a missing or mis-sized one.
   * - 23
     - At ``ss`` (100 C) the revised stage leaks 1.59 times ``dlxtp_1``,
       mostly junction leakage of the wide drains on nodes that sleep at the
       wrong polarity (p drains on ``nor``, ``pred_n`` and ``fire``, n drains
       on ``fire_b``, ``fire_n`` and the state wire).
     - high
     - Not fixed. Smaller drains would need a larger step-up or fewer,
       narrower path devices, and power-gating the control is the later step
       (``later:control_power_gating``).
     - ``release1:stage_revision_leak_ss`` in ``signoff/pending``, measured by
       ``leak -corner ss``.
   * - 24
     - Logical effort at a step-up of 3 with ``pfet_01v8_hvt`` pull-ups, about
       3.6 times weaker per um than the nfets, asks for three NOR and NAND
       stacks and many fingers, so the stage is 43 sites against 24.
     - medium
     - Not fixed. The sizer weighs each finger at two sites of the 24-site
       budget against its leakage, and the layouts share drains between
       fingers. Even so the three NOR stacks carry 401 of the 464 uA asked
       (stage effort 3.47), and a fourth stack, tried in a sizing probe, made
       ``inv_pred_n`` short and the drivers grow in turn.
     - ``release1:stage_revision_width`` and ``release1:stage_revision_nor``
       in ``signoff/pending``.
   * - 25
     - The logical-effort sizes take the cells' wiring from their extraction,
       and the layouts are drawn from the sizes, so either can go stale.
     - low
     - The sizer, the layouts and the schematics are iterated until
       ``sizing/sizes.tcl`` stops changing.
     - ``make sizing-current`` and ``make views-current`` in ``make check``
       fail where a generator writes other sizes or layouts than the
       committed ones.
   * - 26
     - In the kit's models, ``pfet_01v8_hvt`` at W 0.42 um and L 0.40 or
       0.50 um turns on at ``ss`` (it leaks 8.2 uA and 0.44 uA), a bin with a
       negative threshold.
     - medium
     - The off table holds those entries as measured, and the sizer's cost
       never picks them.
     - ``sizing/leakage.tcl`` prints every entry above 100 times its table's
       median.
   * - 27
     - The sizer's sleep figure, a sum of per-device table entries with the
       full supply across each, overstates the stage (5.31 against a
       measured 1.006 pA at ``tt``), because series devices share the supply.
     - low
     - The sizer's figure only ranks choices. The stage's figure is the
       ``leak`` command's.
     - ``doc/sizing.rst`` states both figures.
   * - 28
     - At five items the period of ``fire`` repeats every three periods
       (880.3, 707.3 and 711.0 ps at ``tt``), so a window of 10 periods holds
       three repeats and one short period and read 760.7 ps (1.315 GDI/s)
       against 766.2 ps (1.305 GDI/s) over whole repeats, 0.7% fast at
       ``tt`` and 0.9% at ``ss``. A window of whole ring rotations does not
       help, because the 10 periods were already two rotations.
     - medium
     - The cycle is read over 12 periods, which must hold whole repeats of
       the periods. The repeat is found from the sums of runs of periods,
       and a ring with no repeat, or one that does not divide the window,
       fails like a stalled one.
     - ``tests/study.test`` reads the five-item list over 12 periods and
       refuses it over 10, and refuses repeats of five and seven periods and
       a list with no repeat. The ring study reads 1.305 GDI/s at ``tt`` and
       0.788 GDI/s at ``ss`` (commit 5d00348).
   * - 29
     - In the second set of decks the sources of an 8-stage full chain at
       ``tt`` left 0.25 pA unbalanced, and the stage read 0.987 pA from the
       currents into VGND and VNB against 1.006 pA from the power of the
       sources. The command printed neither side.
     - low
     - The ``leak`` command prints, for every circuit at each ``gmin``, the
       current out of the sources at VDD, the current into the sources at
       0 V and their difference, fails where the difference is more than 1%
       of the larger side, and prints the stage read from the 0 V side.
     - ``tests/study.test`` holds balances just inside and just outside the
       limit with either side larger, and a hand check of the first
       drawing's chains. ``leak`` reads at most 0.55% at ``tt`` and 0.06% at
       ``ss`` (commit b8ba441). The 0.25 pA comes back with ngspice's KLU
       solver, and ``doc/leakage.rst`` says so.
   * - 30
     - The ring reported the state wires' levels but not their complements',
       which overshoot further: ``pred_n`` reaches 1.960 V at ``tt``
       against 1.898 V on the state wires.
     - low
     - The ring tables give the highest and lowest level of every
       complement beside the state wires.
     - The ring study reads 1.960 V and -75 mV at ``tt`` and 1.749 V and
       -69 mV at ``ss`` (commit 5d00348). No target covers the complements.
   * - 31
     - A transmission gate takes its gates in opposite rows, so its pads sit
       at the low and the high level and every device beside it must fit the
       narrow band. In one such finger the latch's and the leaf's pfets give
       51.6 of the 188 to 253 uA that logical effort asks, and the strongest
       choice (L = 0.15 um) leaks 1.43 pA at ``tt`` against 0.58 pA.
     - medium
     - A data device short of its drive keeps its least-cost size. The
       latch leaks 1.171 pA at ``tt``, 0.23 times ``dlxtp_1``, and its
       ``D`` to ``Q`` delay is slower than logical effort would make it.
     - ``release1:latch_drive`` in ``signoff/pending``, then the
       ``latch_margin`` bench.
   * - 32
     - With the latch's ``G`` on ``fire``, two choices of the NAND pull-down
       lay 0.1% apart in drive, and the 0.01 fF by which ``fire_b`` wiring
       moved with the sizes flipped them on every run of the sizer.
     - medium
     - A drive within 1% of the one asked counts as carried, the agreement
       of the sizer's on currents with the off table.
     - ``make sizing-current``: the sizes settle in one run.
   * - 33
     - Signoff's ``logic`` check drives only input pins, so the ``inout``
       ``A`` and ``B`` of ``sb_pass`` never get a level to pass.
     - medium
     - A 'tool:' row keeps the item open, and ``sim pass`` drives each side
       of the extracted cell in eight cases at ``tt`` and ``ss``.
     - Replaced by the signoff bench ``sb_pass`` (row 40).
   * - 34
     - With a latch on every ``fire``, the leak chains' sources at VDD and
       at 0 V disagreed by 2.8% a held bit at ``tt`` (1.988 against
       1.933 pA), and the devices' own currents matched the 0 V side. The
       same pattern, half as large, was there before the latch.
     - medium
     - Every instance of a chain takes its supplies through 0 V sources of
       its own, and each such node starts at its rail. The sides now agree
       within 0.006 pA and the breakdown within 0.01%.
     - The ``leak`` command's balance and breakdown checks at ``tt`` and
       ``ss``.
   * - 35
     - With the latch's ``G`` on every ``fire``, the 3-item ring drifts by
       about 20 ps a repeat of three for about 70 periods, so a window after
       4 periods of settling holds no repeat within 0.5%.
     - medium
     - An occupancy with no repeat runs again with 100 periods of settling.
       Three items then repeat within 0.003% at ``tt`` and 0.008% at
       ``ss``.
     - The ring study at ``tt`` in CI and at ``ss`` by ``make ring-ss``, and
       ``study-ring-stop-1`` and ``-2``.
   * - 36
     - Signoff's ``arcs`` check drives only input pins, so it finds no
       sequence that shows a delay of ``sb_pass``, whose ``A`` and ``B`` are
       ``inout``, and leaves its capacitance, energy and leakage out.
     - medium
     - A 'tool:' row keeps ``orderchain:arcs:sb_pass/*`` open, and a plain
       deck at ``tt`` times the ``A`` to ``B`` rise and its slew against the
       table.
     - Replaced by the signoff bench ``sb_pass`` (row 40).
   * - 37
     - At ngspice's default gmin (1e-12) most of a cell's leakage in an
       ``.op`` is gmin current. One state of ``gasp_pred_drv`` gave
       13.01 pW there and 0.06 pW at gmin 1e-15.
     - medium
     - Each leakage state is taken at gmin 1e-15 and 1e-16, which must agree
       within 5% or what gmin carries across the junctions, and the Liberty
       files hold the 1e-15 value.
     - Signoff's ``arcs`` check, which simulates three states of each cell
       at gmin 1e-15 too, and ``char-agrees-1`` and ``-2``.
   * - 38
     - Signoff's decks load every output of a cell with the table's load. A
       first characterisation that loaded only the measured output gave the
       ``pred`` to ``fire`` fall of ``gasp_and`` 4.1% fast (232.8 against
       242.8 ps at 10 ps and 2 fF), because ``pred_n`` drives a gate of the
       ``fire`` path.
     - medium
     - Every free output carries the table's load in every run.
     - Signoff's ``arcs`` check at both corners.
   * - 39
     - ``lctime`` could not be installed (PyPI offers no version), and its
       source, read in a public copy, supports no latch, no ``inout`` pin and
       no three-state arc, and takes the slew index as the whole ramp.
     - low
     - The characteriser is the project's own Tcl (``char/``).
     - ``doc/liberty.rst``, section "Choice of the characteriser".
   * - 40
     - The stand-ins of rows 33 and 36 ran outside signoff's verdict, and the
       plain deck timed only the ``A`` to ``B`` rise and its slew at ``tt``,
       so 'tool:' rows kept ``logic`` and ``arcs`` open for ``sb_pass``.
     - medium
     - The cell's ``[[cell]]`` entry names the signoff bench ``sb_pass``,
       whose binding rows stand in for ``logic`` and ``arcs`` at ``tt`` and
       ``ss`` on the netlist that ``signoff extract`` writes. The bench
       counts far sides off their rail in the eight level cases of
       ``sim pass``, and times ``A`` to ``B``, ``B`` to ``A`` and the ``EN``
       to ``A`` and to ``B`` enable and disable at 0.04 ns into 5 fF, each
       rise and fall with its slew. Its post script holds every figure within 5% or 2 ps
       of the corner's Liberty. ``sim pass`` and both 'tool:' rows are
       removed.
     - Rows ``sb_pass_levels`` and ``sb_pass_liberty`` and the ``logic``
       item ``sb_pass/bench``, which passed in ``signoff run --only
       logic,arcs,spec`` on 2026-12-20 (0 level errors, at most 0.14 ps off
       at ``tt`` and 0.11 ps at ``ss``). ``tests/bench_post.test`` holds the
       post script just inside and just past both limits. The rows
       ``sb_pass_liberty_ratio`` and ``sb_pass_liberty_energy`` hold the
       pin capacitance, the six leakage states and the ``A`` to ``B``
       energies against the Liberty at both corners.
   * - 41
     - The characteriser took a load's CV2 off an edge's energy where the
       supplies gave at least half of it. On ``lut_mux2``'s ``S`` to ``Y``
       rise the select inverter's own 8.1 fJ sits on that threshold at
       5 fF, so the table read -7.6, +7.8 to +8.1 and -8.0 fJ down one
       column where a second simulation gave +8.2 fJ.
     - medium
     - The supplies' share of the rising loads is taken from how their
       charge grows along the row of loads, 1 at a growth of at least 0.75
       of the supply for each farad and 0 at most 0.25 with the pin and pull
       sources giving the load's charge. A growth in between fails the
       characterisation.
     - ``char-energy-1`` to ``-13``, and ``char-energy-second-1`` and ``-2``
       in ``tests/char_sim.test`` (a plain deck at 0.04 and 0.01 ns into
       5 fF, within 10% or 0.5 fJ).
   * - 42
     - An edge's run ended once its output had crossed 80%, so the latch's
       slow ``Q`` rise into 30 fF was cut short while its whole CV2 came
       off. ``G`` to ``Q`` rise read -0.81 fJ at 0.04 ns and 30 fF where a
       plain deck gives 3.77 fJ, and ``gasp_pred_drv``'s ``mc`` to ``pred``
       rise read -11 fJ at 30 fF against about 9 fJ elsewhere in its row.
     - medium
     - A run is repeated with twice the time until every output is within
       1% of a rail.
     - ``char-settled-1``, and ``char-energy-second-3`` and ``-4`` (the
       latch at 0.04 ns into 5 and 30 fF).
   * - 43
     - The characteriser read a pin's leakage current through the pin
       switch's 0.1 ohm, which resolves only about 7 fA at 1.8 V. The two
       ``sb_pass`` states with ``A`` and ``B`` HI read 2.4 and 1.8 times
       what they leak (about 18 fA).
     - low
     - The pin switches close through 1 kohm while the leakage states are
       taken.
     - The ``sb_pass`` bench's row ``sb_pass_liberty_ratio``, which takes
       both states at ``tt`` and ``ss``.
   * - 44
     - While the leakage states were taken, every open pull switch (1e15 ohm)
       carried 1.8 fA from an output at VDD to its rail at 0 V, which the
       power of the pull sources did not show.
     - low
     - Each pull's rail sits at its output's level while the states are
       taken, and its source's power is counted.
     - The ``sb_pass`` bench's row ``sb_pass_liberty_ratio``.
   * - 45
     - The ``mc`` pin of ``gasp_pred_drv`` shared slice x 2.99 with the
       incoming state wire, and the ``mc_n`` pin of ``gasp_and`` lay inside
       both jogs, so on one layer ``mc_n`` crossed ``w`` and ``w_n`` at every
       shared rail and LVS would find them shorted.
     - high
     - Vertical tracks are met2 and the jogs met3. Every vertical track has
       an x of its own in the rule table (``tracks``, with the pin it serves
       in ``track_pins``), and the ``pred`` pin of ``gasp_pred_drv`` moved
       from x 2.07 to 1.61 of the cell, along its own drain strap, so that
       ``mc`` keeps x 2.07 and ``pred_in`` is slice x 2.53.
     - ``tests/slice.test`` (``track-mc-on-pred``, the first table refused,
       and ``track-misses-pin``), ``tests/column.test``
       (``clash-horizontal-vertical``, a met3 line of ``mc`` across a
       state wire's jog), and signoff's ``lvs`` of ``cfg_column18``.
   * - 46
     - A 69-site slice with the kit's tap cell in both end slots leaves
       p diffusion of ``gasp_and`` more than 15 um from both n-tap
       contacts (LU.3), because the reach was measured from the slots.
     - medium
     - The rule table adds a one-site ``tap`` slot between ``cfg_latch_hvt``
       and the consumer (``tap_slots``), where the kit's
       ``tapvpwrvgnd_1`` is placed until ``end_tap`` is drawn. No track lies
       right of it, so none moved. The plan measures the reach from the
       contacts of the placed tap cells.
     - ``tests/column.test`` (``tap-reach-clean``, and
       ``tap-reach-no-inner-tap``, which puts fill in the slot and finds
       ``gasp_and`` out of reach), ``tests/slice.test``
       (``sites-tap-distance``), Magic's full rules in ``column 18``, and
       signoff's ``drc`` of ``cfg_column18``.
   * - 47
     - The stated 1.0 fF per state wire is the tiler's wiring only, and 2.0
       of the 3.2 fF on ``fire`` is the latch's gate, so a column net's
       whole capacitance would confirm nothing against them.
     - medium
     - The column run prints the tiler's own wiring, the column net's
       wiring capacitance less the parts' own, and the sizing takes the
       ``G`` load from the latch's drawn gates.
     - ``tclsh orderchain.tcl sim travel -corner tt`` (see
       ``doc/column.rst``), and ``tests/travel.test``, which compares the
       extracted wiring of ``q[9]`` with a hand calculation of its met2 and
       met3 to substrate (ratio 1.52, ``travel-hand-2``). The same comparison
       on ``w[9]`` reads 2.09, past its factor of 2, because most of that
       wire's load is coupling to the cells' metal and to its complement,
       and stands as the listed miss ``travel-hand-1``.
   * - 48
     - With ``lut_mux2`` and ``sb_pass`` in the consumer slots but no tree
       ports, every select would float in layout and schematic alike, which
       LVS does not judge.
     - medium
     - Every consumer slot holds the kit's ``fill_8`` and ``fill_2`` until
       the LUT tree and the pass cells join the column with their ports.
     - ``tests/column.test`` (``plan-sizes``, four drawn cells a row) and
       the column schematic. ``cfg_column18`` is signed off again when the
       consumers join.
   * - 49
     - A block has its wells tied inside, so in the extracted column ``VPB``
       is ``VPWR`` and the ``leak`` bench cannot put the wells on sources
       of their own.
     - low
     - On the column the bench counts every source and takes the split
       between supply and wells from the device currents.
     - Not built yet (``release1:bench_leak``). The column has only
       ``VPWR`` and ``VGND`` as supply ports, which ``tests/column.test``
       (``plan-ports-1``) checks.
   * - 50
     - At ss, 1.6 V and -40 C a rising bit through the latch's narrow
       ``out_p`` falls behind ``fire`` at every stage, and 15 of 36 latches
       load wrong.
     - high
     - ``out_p`` at 1.00 / 0.25 um, outside the narrow band.
     - ``make corners`` (``sim load`` at ``ss_cold``).
   * - 51
     - The latch's setup grows with the load on ``Q``, and its ``Q`` arcs
       with that on ``Q_N``, while the tables hold 0.5 fF and equal loads.
     - medium
     - Stated in ``doc/liberty.rst`` and ``doc/cells.rst``.
     - Not covered.
