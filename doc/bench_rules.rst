Rules for the gating benches
============================

The ``start``, ``load``, ``rate`` and ``latch_margin`` benches judge the
column at ``tt`` and ``ss``, and signoff runs them again under the planted
faults. None of them is built yet. When you build one, give it the rules
below from its first version, because each rule closes a case in which the
bench as first planned passes a column that fails (rows 10 to 13 of the
design review table). The scenarios and figures of each bench are those of
the architecture, section "Simulation".

Master clear and the start bench
--------------------------------

Master clear clears the source and ``load_ack``, as well as driving every
state wire EMPTY and holding every ``fire`` LO. After ``mc`` falls, the column
expects a new frame. If ``load_req`` is HI at release, the source takes
``din`` as bit N-1 of that frame. A loader that keeps ``load_req`` HI across
``mc`` must therefore put bit N-1 of the new frame on ``din`` before ``mc``
falls, and must treat the fall of ``load_ack`` during ``mc`` as the end of the
old frame.

The ``start`` bench runs these cases:

- power-up with every state wire HI and ``load_req`` HI
- power-up with the state wires alternating HI and LO and ``load_req`` HI
- ``mc`` asserted and released while the loader is offering
- ``mc`` pulsed while ``load_req`` and ``load_ack`` are both HI

After each case the bench loads a frame and compares every latch with it.
Use a frame in which neighbouring bits differ, so that a shift by one row in
either direction changes every row. The bench prints ``mc_full_wires`` and,
summed over the cases, ``bit_errors``. Counting state wires alone is not
enough, because a frame shifted by one bit still completes every handshake.

Latch bounds
------------

The latch must fit the two delay bounds of "A Six-Four GasP Tutorial"
(section "Latches") and of "Third Class Handout: Linear GasP" (sections "The
real GasP circuits" and "What to explore"). The ``latch_margin`` bench checks
each bound in the traffic where it binds.

Capture margin
~~~~~~~~~~~~~~

If the latch's loaded D-to-Q delay exceeds the forward latency, the first item
in an empty column falls further behind ``fire`` at every stage. A four-stage
bench sees only three stages of that lag, while latch 17 of the signed-off
column sees seventeen. ``capture_margin_ps`` is therefore the lesser of two
values:

- the swept result, which is the delay in series with ``Q`` of latch k that
  the column absorbs before data is left behind
- the least forward latency of any stage minus the greater of the rising and
  falling loaded D-to-Q delays of the latch

Take both values on the extracted column at the corner being run. The forward
latency is ``fire[k]`` rise to ``fire[k+1]`` rise for one item in an empty
column. Meeting the bound does not show that the data reaches ``D`` before
``G`` rises, so the column's own traffic can show D-to-Q as well as G-to-Q.
Whether every latch keeps its bit is shown by loading a frame into the
extracted column (see "The configuration column", section "Loading a
frame"). Measure D-to-Q with ``G`` held HI, with ``D`` driven and ``Q``
loaded as in the extracted column (the next latch's ``D`` and the extracted
``Q`` track).

The test case just past the capture bound must include a latch whose D-to-Q
is just above the forward latency, which the four-stage sweep alone passes.

Race margin
~~~~~~~~~~~

The race can only happen when neighbouring fire pulses overlap, which is when
a full column restarts. Measure ``race_margin_ps`` in that traffic:

1. Load alternating data with the sink stopped, and keep the loader offering,
   so that an item waits at every stage.
2. Start the sink. Each stage then fires about four gate delays after its
   successor, and the two pulses overlap by about one gate delay.
3. Sweep the delay on the falling ``G`` of latch k+1 until an item passes two
   latches, once with a rising and once with a falling data edge at its
   ``D``.
4. Report the lesser of the two results.

Note that a loader feeding an empty column spaces the fire pulses about eight
gate delays apart, and the margin then reads about four gate delays high.

Missing measures
----------------

A measure that needs an event that a fault can remove stays in the bench's
``may_fail``, so the run stays valid when the event is missing. Give each
missing measure its failing value before the figure is built, whether the
figure is built in the deck or in its ``post`` script. The figure is then
still printed and its row fails. Never build a figure from the measures that
were found alone. A column that stalls in ``rate`` after six fires 0.8 ns
apart would otherwise read 1.25 GDI/s and pass.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - A missing measure gives
   * - ``rate``
     - ``throughput_gdis``
     - 0 when any crossing of the 20 cycles is missing
   * - ``load``, ``start``
     - ``bit_errors``
     - one error for each latch whose update is missing
   * - ``latch_margin``
     - ``capture_margin_ps``, ``race_margin_ps``
     - 0 for a missing sweep result or data edge
   * - ``lut``
     - ``mismatches``
     - one mismatch for each missing output sample

Master clear does not reset the latches, so a latch whose ``G`` never rises
keeps whatever it held before the load. The ``load`` bench therefore sets
every latch to the complement of its frame bit before ``mc`` (an ``.ic`` on
the latch's storage node), so that a latch that never updates counts as an
error and never matches its bit by chance.

The tcltest cases for each figure include one with a measure missing, which
must give the failing value.
