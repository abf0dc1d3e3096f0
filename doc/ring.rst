Ring study
==========

The ring study measures the GasP stage on its extracted netlists, before any
latch or column exists. It runs an 8-stage ring of the three parts at every
occupancy from 1 to 7 items, and an 8-stage chain for the latency of one item
and of one bubble. Run it with::

    tclsh orderchain.tcl sim ring -corner tt
    make ring                  # tt and ss

Every number that the study depends on (loads, counts, the steady window, the
run margin and the stall rule) is an entry of ``sim/table.tcl``, and the corner
conditions are in ``rules/corners.tcl``. The command first runs ``signoff
extract`` for the three parts, so it simulates the netlists that signoff
judges, with their wiring capacitance. The decks, logs and waveforms are
written under ``build/sim/CORNER/ring/``, and the tables below are also
written to ``report.txt`` there.

Ring
----

A stage is one ``gasp_pred_drv``, one ``gasp_and`` and one ``gasp_succ_drv``
joined by ``fire``. Each state wire is ``succ`` of one stage and ``pred`` of
the next, with ``wire_load_ff`` on it, and each ``fire`` carries
``fire_load_ff`` in place of the latch's ``G``. ``mc`` is held LO. An item is
a FULL (HI) state wire, and the items start evenly spread round the ring by
``.ic`` on the state wires.

The length of each run follows from the latencies below. With forward
latency F and reverse latency R per stage, a ring of N stages with n items is
expected to cycle in the longer of N F / n and N R / (N - n). A run lasts
``run_margin`` times that cycle for the number of rises of stage 0's ``fire``
that the measurement needs: ``settle_periods`` to settle and
``window_periods`` to measure, plus one. The runs go in parallel, one
ngspice thread each, as many at once as ``nproc`` gives, the longest first.

Every time is taken where a node crosses VDD/2. From the rises of stage 0's
``fire``, the study reports:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - ``cycle_ps``
     - Mean period over the last ``window_periods`` periods
   * - ``steady_ps``, ``spread_ps``
     - Mean period over every period after the first ``settle_periods``
       rises, and its longest minus its shortest period
   * - ``GDI/s``
     - Items through one stage per ns, 1 / ``cycle_ps``
   * - ``width_ps``
     - Mean ``fire`` pulse of every stage in the steady window
   * - ``overlap_ps``
     - Greatest time in which a ``fire`` pulse and the nearest pulse of the
       stage before are both above VDD/2; a gap between them counts as
       negative
   * - ``wire_max``, ``wire_min``
     - Highest and lowest level of any state wire in the steady window

The steady window runs from the rise after the first ``settle_periods``
periods to the last rise. A ring with fewer rises than the run needs, or with
no rise in the last ``stall_gap_cycles`` cycles of the run, has stalled. Its
occupancy is given a throughput of 0, and the command prints its tables and
then fails. The headline is the throughput at the best occupancy, and a tie
goes to the fewer items.

Latency chain
-------------

The latency chain has 8 measured stages between a head stage and a tail stage
of the same three parts, so every measured stage sees a real edge at its
input and the real load at its output. The head stage's ``pred`` and the tail
stage's ``succ`` have nothing beyond them but their own keepers and their
``.ic``.

* Forward, the head stage's ``pred`` starts FULL and every other wire EMPTY
  except the tail stage's ``succ``, which starts FULL so that the item stops
  at the last measured wire. For each stage, the latency is split into
  ``pred`` rising to ``fire`` rising (``input_to_fire``) and ``fire`` rising
  to ``succ`` rising (``fire_to_wire``).
* Reverse, every wire starts FULL except the tail stage's ``succ``. The tail
  stage fires at once and sends one bubble back through the chain. The split
  is ``succ`` falling to ``fire`` rising and ``fire`` rising to ``pred``
  falling.

The table gives the mean over the 8 stages, then the least and the greatest.

Results
-------

Each table is the report of ``make ring`` on commit 9460040, the commit that
added the command, for the stage as drawn before the revision. The per-wire
table of ``report.txt`` is left out here, because at every occupancy the
eight state wires peak and dip within 2 mV of each other, so the last two
columns stand for every wire.

At ``tt``::

    Ring of 8 stages at tt (VDD 1.80 V), 1 fF on each state wire and 3 fF on each fire
    items   run_ns     rises  cycle_ps steady_ps spread_ps    GDI/s   width_ps overlap_ps  wire_max  wire_min
      width is the mean fire pulse, overlap the greatest of neighbouring fire pulses (a gap is negative)
        1    64.26        15    4118.7    4118.7       0.1    0.243      363.8     -150.9     1.933    -0.036
        2    32.13        15    2059.2    2059.2       0.1    0.486      363.7     -151.0     1.933    -0.036
        3    21.42        15    1348.7    1377.0     443.7    0.741      363.3     -151.4     1.935    -0.035
        4    16.07        15    1054.3    1054.3       0.1    0.948      362.3     -164.8     1.939    -0.020
        5    21.07        16    1346.0    1344.5     436.0    0.743      361.6     -139.0     1.941    -0.016
        6    31.61        16    2003.8    2003.8       0.1    0.499      361.2     -139.7     1.887    -0.016
        7    63.22        16    4014.6    4014.6       0.1    0.249      361.1     -140.6     1.887    -0.016

    Latency per stage over 8 stages, ps (mean, least, greatest)
    direction input_to_fire          fire_to_wire           stage
    forward  366.7/366.6/366.8      148.2/148.2/148.3      514.9/514.8/515.1
    reverse  388.6/384.6/389.2      118.0/118.0/118.0      506.6/502.6/507.1
      forward input is pred rising, reverse input is succ falling

    fire0 rises 5181.6 ps and 15724.7 ps, 10 periods apart
    ring tt: best occupancy 4 items, cycle 1054.3 ps, 0.948 GDI/s

At ``ss``::

    Ring of 8 stages at ss (VDD 1.60 V), 1 fF on each state wire and 3 fF on each fire
    items   run_ns     rises  cycle_ps steady_ps spread_ps    GDI/s   width_ps overlap_ps  wire_max  wire_min
      width is the mean fire pulse, overlap the greatest of neighbouring fire pulses (a gap is negative)
        1   106.00        15    6793.6    6793.6       0.1    0.147      621.5     -227.7     1.722    -0.036
        2    53.00        15    3396.6    3396.6       0.1    0.294      621.2     -227.9     1.722    -0.036
        3    35.33        15    2224.1    2271.4     739.3    0.450      620.4     -228.6     1.724    -0.035
        4    26.50        15    1734.8    1734.8       0.0    0.576      618.6     -248.7     1.727    -0.018
        5    34.71        16    2208.4    2207.2     706.5    0.453      617.6     -204.7     1.727    -0.014
        6    52.06        16    3292.9    3292.9       0.1    0.304      617.0     -206.2     1.676    -0.014
        7   104.13        16    6601.8    6601.8       0.0    0.151      616.9     -208.3     1.676    -0.014

    Latency per stage over 8 stages, ps (mean, least, greatest)
    direction input_to_fire          fire_to_wire           stage
    forward  603.8/603.6/603.8      245.6/245.5/245.6      849.4/849.2/849.4
    reverse  633.7/629.2/634.4      200.6/200.6/200.6      834.4/829.8/835.0
      forward input is pred rising, reverse input is succ falling

    fire0 rises 8519.3 ps and 25867.2 ps, 10 periods apart
    ring ss: best occupancy 4 items, cycle 1734.8 ps, 0.576 GDI/s

What the figures say
--------------------

The best occupancy is four items of eight at both corners. The forward and
reverse latencies per stage are within 2% of each other, so the ring is
balanced when it is half full. With fewer items the cycle is close to eight
forward latencies over the number of items (one item at ``tt``: 4118.7 ps
against 8 x 514.9 = 4119.2 ps from the chain, a second simulation of the same
figure), and with more items it is close to eight reverse latencies over the
number of bubbles (seven items: 4014.6 ps against 4052.8 ps). At ``tt`` the
stage runs at 0.948 GDI/s before any latch is added, below the column's
floor of 1.0 GDI/s, as design review entry 10 found.

Forward, 367 of the 515 ps of a stage pass between ``pred`` rising and
``fire`` rising, through four gates of ``gasp_and`` (the inverter on
``pred``, the NOR and two inverters), about 92 ps a gate. The last two gates,
the inverter of ``gasp_succ_drv`` and ``E``, take 148 ps. In reverse, three
gates take 389 ps, about 130 ps a gate, because the NOR's pull-up is three
hvt pfets in series with ``mc`` among them, and ``X`` pulls ``pred`` down in
118 ps. The reverse path is the one to speed up first, and it is why the
stage revision takes ``mc`` out of the NOR's pull-up.

A ``fire`` pulse lasts about 362 ps at ``tt`` and 618 ps at ``ss``, nearly
independent of the occupancy. Neighbouring pulses never overlap: at ``tt``
they are 139 to 165 ps apart, and at ``ss`` 205 to 249 ps. An item therefore
passes one latch per ``fire`` in this ring. The race bound of the latch
depends on the overlap in the column with its real ``G`` load, which the
``latch_margin`` bench will measure.

HI state wires overshoot VDD by up to 141 mV at ``tt`` (1.941 V) and 127 mV
at ``ss`` (1.727 V), and LO wires dip to -36 mV. The overshoot is lower when
the ring is nearly full (six or seven items).

The design review's figures were taken with a finer time step. With
``max_step_ps`` at 5, this command read 1053.8 ps (0.949 GDI/s) at ``tt`` and
1734.5 ps (0.577 GDI/s) at ``ss``, the review's values, and a lowest level of
-38 mV. At 10 ps every cycle is about 0.05% longer.

To check the headline by hand from the printed rises of stage 0's ``fire``,
take (15724.7 - 5181.6) ps / 10 = 1054.31 ps and 1 / 1.05431 ns = 0.9485
items per ns, which the table rounds to 0.948 GDI/s. ``tests/study.test``
repeats the same sum from the printed rises.
