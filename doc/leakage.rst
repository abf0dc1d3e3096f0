Sleep leakage
=============

A column sleeps full, with every stage stalled and ``mc`` LO, so the leakage
that counts is that of a stalled stage. ``tclsh orderchain.tcl leak`` measures
it on the extracted parts, next to the kit's ``sky130_fd_sc_hd__dlxtp_1`` and
``sky130_fd_sc_hd__dfxtp_1`` in the same deck. Run it with::

    tclsh orderchain.tcl leak -corner tt
    make leak                  # tt and ss

The numbers it depends on are entries of ``sim/table.tcl``, and the corner
conditions are in ``rules/corners.tcl``. The command runs ``signoff extract``
for the three parts, the latch and the two kit cells, writes one deck for
each ``gmin`` under ``build/sim/CORNER/leak/``, and writes its tables to
``report.txt`` there. The chains hold a latch on every ``fire``, so their
figure is leakage per held bit (see "Leakage per held bit" below).

Method
------

The deck holds chains of 4 and 8 stages, each stalled full and stalled empty,
and each kit cell in its four states (``D`` LO or HI, stored ``Q`` LO or HI)
with ``GATE`` or ``CLK`` LO. Every circuit has its own VPWR, VGND, VPB and VNB
sources, so the split between the supply and the wells is printed. The
parts are wired as in the ring study (``doc/ring.rst``). Each state wire has
its complement, which the ``gasp_and`` of the stage that the wire feeds
drives on ``pred_n``. The ``clears`` entry holds ``mc`` LO and ``mc_n`` HI on
sources of their own, because ``mc_n`` comes from the column's
``gasp_source``, which is not drawn yet.

A chain's first wire (head) and last wire (tail) are held by sources. No
stage follows the tail to drive its complement, so the tail's complement is
held by a source of its own (``tail_n``) at the level opposite to the tail. A
full chain has its head EMPTY and every other wire FULL, so no stage can
fire. An empty chain has every wire EMPTY.

ngspice ignores ``.ic`` in an operating point, and from a poor start a
stalled chain can settle in another state. The command therefore solves each
circuit at switch level first: the supplies, inputs and the state wires meant
are fixed, and every node that a path of conducting devices joins to a fixed
node takes its level. Where a loop is left open, as in a kit latch, the first
open node is set to the level that gives the stored ``Q``. Every node that is
not on a source gets a ``.nodeset`` at its level, and a node that sits
between off devices gets VDD/2. After the operating point, every state wire,
every complement that a stage drives, every ``fire`` and every ``Q`` is
printed, and the command fails where one is more than ``rail_tolerance`` of
VDD from the rail it should be at.

Leakage is the power of every source of a circuit divided by VDD, because
gate-induced drain and junction currents flow from the wells, and VPWR alone
reads a small part of the total. The figure per stage is the difference of the
8- and 4-stage chains divided by 4, so the ends cancel. A kit cell's figure is
its mean over its four states, and every ratio is the stage over that mean in
the same run. The kit's own Liberty values, the mean of the states with
``GATE`` or ``CLK`` LO divided by VDD, are printed as a second source for the
kit cells and do not gate.

The current out of a circuit's sources at VDD and the current into its
sources at 0 V should be equal, and the power figure reads only the first.
For every circuit at each ``gmin`` the command prints both and their
difference, and it fails where the difference is more than
``balance_limit`` (1%) of the larger side. ngspice leaves up to about a
tenth of a pA unbalanced in a chain, and a stage's figure is a quarter of the
difference of two chains that carry about 12 and 8 times as much at ``tt``,
so 1% of each chain would move the stage by up to 5%, the limit of the
``gmin`` rule below. The command also prints the figure per stage read from
the currents into the sources at 0 V.

The operating point is taken at ``gmin`` 1e-16 and 1e-15 with ``abstol``
1e-17, in two runs side by side. The command fails where the full or the
empty stage, or a kit cell's mean, moves by more than ``gmin_agreement``
(5%) between them, measured against the larger of the two figures. Both
values differ from those used for the first drawing, for these reasons:

* The ``gmin`` values are a decade lower than the first drawing's 1e-15 and
  1e-14, because ``gmin`` sits across every junction, and the revised stage
  leaks about 1 pA at ``tt`` across more junctions. A probe of an earlier
  sizing of the revision, on netlists built outside the project from the
  schematics, read 1.027 pA at ``gmin`` 1e-15 and 1.301 pA at 1e-14, 27%
  more, far beyond the agreement rule.
* In the same probes, at ``gmin`` 1e-16 with ``abstol`` 1e-18, the value
  used for the first drawing, ngspice fell back on dynamic ``gmin`` stepping
  and converged with every stored state lost (every full wire and every kit
  latch's ``Q`` LO), which the rail check caught. With ``abstol`` 1e-17 (1e-5 pA, still far
  below the 1 pA being measured) the operating point at 1e-16 converges
  directly and keeps the states.

As a second method, the command takes each device of stage 4 of the full
8-stage chain from the model at the first ``gmin`` (1e-16) and turns its
currents into power:

.. list-table::
   :header-rows: 1

   * - Column
     - Model currents, each times the voltage across it
   * - ``channel``
     - Drain current ``id``
   * - ``gidl``
     - Gate-induced drain and source leakage ``igidl`` and ``igisl``, and
       impact ionisation ``isub``
   * - ``junction``
     - Drain and source junctions ``ibd`` and ``ibs``
   * - ``gate``
     - Gate tunnelling ``igs``, ``igd`` and ``igb``

The command fails where the sum over the stage's devices differs from the
chain figure by more than ``breakdown_agreement`` (2%).

Results
-------

Revised stage
~~~~~~~~~~~~~

Each table below is from the report of ``make leak-tt`` and ``make leak-ss``
on commit a297d2e, the revised stage as drawn, with the study code of commit
e5d7f20, which a297d2e contains unchanged. Every state wire, complement,
``fire`` and ``Q`` was within ``rail_tolerance`` of its rail in both runs, and
the levels printed at ``gmin`` 1e-16 sit exactly on the rails. The levels and
the raw source currents are in ``report.txt``. The device tables are cut
after the devices that carry some leakage.

The balance of the sources was added at commit 5d00348. ``make leak-tt`` and
``make leak-ss`` on commit b8ba441 gave every figure below again to the last
digit printed, with these balances and figures from the 0 V side. At
``tt``::

    Balance of the sources, pA: out of those at VDD, into those at 0 V, and the difference (limit 1.0% of the larger side)
    circuit          gmin 1e-16                       gmin 1e-15
                           out        in difference         out        in difference
    chain 4 full         7.925     7.962     -0.037       8.057     8.100     -0.044
    chain 4 empty       44.064    44.089     -0.025      44.182    44.216     -0.034
    chain 8 full        11.951    11.912      0.039      12.264    12.197      0.067
    chain 8 empty       88.214    88.178      0.036      88.528    88.432      0.096
    dlxtp D0 Q0          5.448     5.448      0.000       5.461     5.461      0.000
    dlxtp D0 Q1          3.188     3.188     -0.000       3.202     3.202     -0.000
    dlxtp D1 Q0          6.853     6.853     -0.000       6.866     6.866     -0.000
    dlxtp D1 Q1          4.554     4.554     -0.000       4.568     4.568     -0.000
    dfxtp D0 Q0          9.154     9.154      0.000       9.175     9.175     -0.000
    dfxtp D0 Q1          6.890     6.890      0.000       6.912     6.912      0.000
    dfxtp D1 Q0         10.071    10.071      0.001      10.092    10.092     -0.000
    dfxtp D1 Q1          7.721     7.721      0.001       7.743     7.743      0.000

    Leakage per stage, (8-stage chain - 4-stage chain) / 4, pA
    stage full              1.006        1.052
    stage empty            11.038       11.086
    stage full              0.987        1.024   into the sources at 0 V
    stage empty            11.022       11.054   into the sources at 0 V

At ``ss``::

    Balance of the sources, pA: out of those at VDD, into those at 0 V, and the difference (limit 1.0% of the larger side)
    circuit          gmin 1e-16                       gmin 1e-15
                           out        in difference         out        in difference
    chain 4 full        83.148    83.146      0.002      83.280    83.273      0.007
    chain 4 empty      105.610   105.619     -0.009     105.732   105.734     -0.002
    chain 8 full       167.393   167.299      0.094     167.637   167.562      0.075
    chain 8 empty      211.324   211.238      0.086     211.572   211.468      0.104
    dlxtp D0 Q0         12.721    12.720      0.001      12.733    12.733      0.000
    dlxtp D0 Q1         12.816    12.815      0.000      12.828    12.827      0.000
    dlxtp D1 Q0         13.709    13.709      0.000      13.721    13.721      0.000
    dlxtp D1 Q1         13.705    13.704      0.001      13.717    13.716      0.000
    dfxtp D0 Q0         16.456    16.455      0.001      16.475    16.475      0.001
    dfxtp D0 Q1         16.606    16.605      0.001      16.625    16.625      0.001
    dfxtp D1 Q0         18.870    18.870      0.001      18.889    18.889      0.000
    dfxtp D1 Q1         18.243    18.242      0.001      18.262    18.262      0.000

    Leakage per stage, (8-stage chain - 4-stage chain) / 4, pA
    stage full             21.061       21.089
    stage empty            26.428       26.460
    stage full             21.038       21.072   into the sources at 0 V
    stage empty            26.405       26.434   into the sources at 0 V

The tables of commit a297d2e follow.

At ``tt``::

    Power of every source over VDD, pA
    circuit            gmin 1e-16   gmin 1e-15
    chain 4 full            7.925        8.057
    chain 4 empty          44.064       44.182
    chain 8 full           11.951       12.264
    chain 8 empty          88.214       88.528
    dlxtp D0 Q0             5.448        5.461
    dlxtp D0 Q1             3.188        3.202
    dlxtp D1 Q0             6.853        6.866
    dlxtp D1 Q1             4.554        4.568
    dfxtp D0 Q0             9.154        9.175
    dfxtp D0 Q1             6.890        6.912
    dfxtp D1 Q0            10.071       10.092
    dfxtp D1 Q1             7.721        7.743

    Leakage per stage, (8-stage chain - 4-stage chain) / 4, pA
    stage full              1.006        1.052
    stage empty            11.038       11.086
    dlxtp mean              5.010        5.024
    dfxtp mean              8.459        8.481
    dlxtp Liberty           4.412   mean of the 4 states with GATE LO in sky130_fd_sc_hd__tt_025C_1v80.lib
    dfxtp Liberty           4.698   mean of the 4 states with CLK LO in sky130_fd_sc_hd__tt_025C_1v80.lib
    Current out of each source per full stage at gmin 1e-16: vpwr 0.298 pA (1.8 V), vgnd -0.981 pA (0 V), vpb 0.709 pA (1.8 V), vnb -0.006 pA (0 V), mc -0.000 pA (0 V), mc_n -0.000 pA (1.8 V), head -0.000 pA (0 V), tail -0.000 pA (1.8 V), tail_n -0.000 pA (0 V)

    Devices of stage 4 of the full 8-stage chain at gmin 1e-16, power over VDD in pA
    device                 model                      nets                           channel      gidl  junction      gate     total
    gasp_and X18           pfet_01v8_hvt 1/0.2        g=wire4 d=wn4 s=vpwr             0.000     0.134     0.001     0.000     0.136
    gasp_and X0            pfet_01v8_hvt 1/0.2        g=wire4 d=wn4 s=vpwr             0.000     0.134     0.000     0.000     0.135
    gasp_and X17           pfet_01v8_hvt 1/0.2        g=wire4 d=vpwr s=wn4             0.000     0.134     0.000     0.000     0.135
    gasp_and X26           nfet_01v8 0.5/0.17         g=nor d=net_6_345_0_235 s=fire_b     0.062     0.000     0.001     0.000     0.063
    gasp_succ_drv X1       nfet_01v8 0.5/0.17         g=fire4 d=vgnd s=fire_n          0.062     0.000     0.001     0.000     0.063
    gasp_and X8            nfet_01v8 0.5/0.17         g=nor d=fire_b s=net_7_295_0_235     0.062     0.000     0.001     0.000     0.063
    gasp_and X12           nfet_01v8 0.5/0.17         g=nor d=net_8_505_0_235 s=fire_b     0.062     0.000     0.001     0.000     0.063
    gasp_and X19           pfet_01v8_hvt 1/0.15       g=wire5 d=vpwr s=net_2_635_1_485     0.003     0.052     0.000     0.000     0.054
    gasp_and X21           pfet_01v8_hvt 1/0.15       g=wire5 d=net_3_795_1_485 s=vpwr     0.003     0.052     0.000     0.000     0.054
    gasp_and X24           pfet_01v8_hvt 1/0.15       g=wire5 d=vpwr s=net_4_755_1_485     0.003     0.052     0.000     0.000     0.054
    gasp_and X15           pfet_01v8_hvt 1/0.25       g=fire_b d=fire4 s=vpwr          0.000     0.021     0.000     0.000     0.021
    gasp_and X14           pfet_01v8_hvt 1/0.25       g=fire_b d=vpwr s=fire4          0.000     0.021     0.000     0.000     0.021
    gasp_and X11           pfet_01v8_hvt 1/0.25       g=fire_b d=fire4 s=vpwr          0.000     0.021     0.000     0.000     0.021
    gasp_and X1            pfet_01v8_hvt 1/0.25       g=fire_b d=vpwr s=fire4          0.000     0.021     0.000     0.000     0.021
    gasp_and X13           pfet_01v8_hvt 1/0.15       g=wn4 d=net_2_635_1_485 s=nor     0.015     0.000     0.001     0.000     0.016
    gasp_and X20           pfet_01v8_hvt 1/0.15       g=wn4 d=net_4_755_1_485 s=nor     0.015     0.000     0.001     0.000     0.015
    gasp_and X22           pfet_01v8_hvt 1/0.15       g=wn4 d=nor s=net_3_795_1_485     0.015     0.000     0.001     0.000     0.015
    gasp_succ_drv X6       nfet_01v8 0.42/0.17        g=wn5 d=wire5 s=keep             0.006     0.000     0.001     0.000     0.007
    gasp_pred_drv X5       nfet_01v8 0.42/0.17        g=mc d=wire4 s=vgnd              0.006     0.000     0.001    -0.000     0.007
    gasp_pred_drv X2       nfet_01v8 0.42/0.17        g=fire4 d=vgnd s=wire4           0.006     0.000     0.001     0.000     0.007
    gasp_pred_drv X3       nfet_01v8 0.42/0.17        g=fire4 d=wire4 s=vgnd           0.006     0.000     0.001     0.000     0.007
    gasp_pred_drv X6       nfet_01v8 0.42/0.17        g=fire4 d=vgnd s=wire4           0.006     0.000     0.001     0.000     0.007
    ...
    sum of devices 0.987 pA against 1.006 pA from the chains (1.94% apart)
    leak tt: stage 1.006 pA full, 11.038 pA empty, 0.20 x dlxtp (5.010 pA), 0.12 x dfxtp (8.459 pA)

At ``ss``::

    Power of every source over VDD, pA
    circuit            gmin 1e-16   gmin 1e-15
    chain 4 full           83.148       83.280
    chain 4 empty         105.610      105.732
    chain 8 full          167.393      167.637
    chain 8 empty         211.324      211.572
    dlxtp D0 Q0            12.721       12.733
    dlxtp D0 Q1            12.816       12.828
    dlxtp D1 Q0            13.709       13.721
    dlxtp D1 Q1            13.705       13.717
    dfxtp D0 Q0            16.456       16.475
    dfxtp D0 Q1            16.606       16.625
    dfxtp D1 Q0            18.870       18.889
    dfxtp D1 Q1            18.243       18.262

    Leakage per stage, (8-stage chain - 4-stage chain) / 4, pA
    stage full             21.061       21.089
    stage empty            26.428       26.460
    dlxtp mean             13.238       13.250
    dfxtp mean             17.544       17.563
    dlxtp Liberty        8061.445   mean of the 4 states with GATE LO in sky130_fd_sc_hd__ss_100C_1v60.lib
    dfxtp Liberty        9233.642   mean of the 4 states with CLK LO in sky130_fd_sc_hd__ss_100C_1v60.lib
    Current out of each source per full stage at gmin 1e-16: vpwr 11.646 pA (1.6 V), vgnd -12.229 pA (0 V), vpb 9.415 pA (1.6 V), vnb -8.809 pA (0 V), mc -0.000 pA (0 V), mc_n -0.000 pA (1.6 V), head 0.000 pA (0 V), tail -0.000 pA (1.6 V), tail_n -0.000 pA (0 V)

    Devices of stage 4 of the full 8-stage chain at gmin 1e-16, power over VDD in pA
    device                 model                      nets                           channel      gidl  junction      gate     total
    gasp_and X13           pfet_01v8_hvt 1/0.15       g=wn4 d=net_2_635_1_485 s=nor     0.328     0.000     2.223     0.000     2.551
    gasp_and X18           pfet_01v8_hvt 1/0.2        g=wire4 d=wn4 s=vpwr             0.076     0.016     1.923     0.000     2.015
    gasp_and X26           nfet_01v8 0.5/0.17         g=nor d=net_6_345_0_235 s=fire_b     0.351     0.000     1.400     0.000     1.751
    gasp_succ_drv X1       nfet_01v8 0.5/0.17         g=fire4 d=vgnd s=fire_n          0.351     0.000     1.400     0.000     1.751
    gasp_succ_drv X6       nfet_01v8 0.42/0.17        g=wn5 d=wire5 s=keep             0.008     0.000     1.256     0.000     1.264
    gasp_and X8            nfet_01v8 0.5/0.17         g=nor d=fire_b s=net_7_295_0_235     0.351     0.000     0.719     0.000     1.070
    gasp_and X12           nfet_01v8 0.5/0.17         g=nor d=net_8_505_0_235 s=fire_b     0.351     0.000     0.719     0.000     1.070
    gasp_pred_drv X5       nfet_01v8 0.42/0.17        g=mc d=wire4 s=vgnd              0.008     0.000     0.998    -0.000     1.006
    gasp_pred_drv X2       nfet_01v8 0.42/0.17        g=fire4 d=vgnd s=wire4           0.008     0.000     0.998     0.000     1.006
    gasp_and X20           pfet_01v8_hvt 1/0.15       g=wn4 d=net_4_755_1_485 s=nor     0.227     0.000     0.664     0.000     0.891
    gasp_and X22           pfet_01v8_hvt 1/0.15       g=wn4 d=nor s=net_3_795_1_485     0.227     0.000     0.664     0.000     0.891
    gasp_and X19           pfet_01v8_hvt 1/0.15       g=wire5 d=vpwr s=net_2_635_1_485     0.283     0.006     0.468     0.000     0.758
    gasp_pred_drv X3       nfet_01v8 0.42/0.17        g=fire4 d=wire4 s=vgnd           0.008     0.000     0.658     0.000     0.666
    gasp_pred_drv X6       nfet_01v8 0.42/0.17        g=fire4 d=vgnd s=wire4           0.008     0.000     0.658     0.000     0.666
    gasp_and X21           pfet_01v8_hvt 1/0.15       g=wire5 d=net_3_795_1_485 s=vpwr     0.288     0.007     0.294     0.000     0.589
    gasp_and X24           pfet_01v8_hvt 1/0.15       g=wire5 d=vpwr s=net_4_755_1_485     0.288     0.007     0.294     0.000     0.589
    gasp_and X15           pfet_01v8_hvt 1/0.25       g=fire_b d=fire4 s=vpwr          0.021     0.004     0.482     0.000     0.507
    gasp_and X14           pfet_01v8_hvt 1/0.25       g=fire_b d=vpwr s=fire4          0.021     0.004     0.482     0.000     0.507
    gasp_and X0            pfet_01v8_hvt 1/0.2        g=wire4 d=wn4 s=vpwr             0.076     0.016     0.314     0.000     0.406
    gasp_and X17           pfet_01v8_hvt 1/0.2        g=wire4 d=vpwr s=wn4             0.076     0.016     0.314     0.000     0.406
    gasp_and X11           pfet_01v8_hvt 1/0.25       g=fire_b d=fire4 s=vpwr          0.021     0.004     0.314     0.000     0.339
    gasp_and X1            pfet_01v8_hvt 1/0.25       g=fire_b d=vpwr s=fire4          0.021     0.004     0.314     0.000     0.339
    ...
    sum of devices 21.038 pA against 21.061 pA from the chains (0.11% apart)
    leak ss: stage 21.061 pA full, 26.428 pA empty, 1.59 x dlxtp (13.238 pA), 1.20 x dfxtp (17.544 pA)

Both runs also print that 14 nodes start at VDD/2: the three mid nodes of
the NOR's pull-up in stage 0 of each full chain, where ``pred_n`` is HI
beside the EMPTY head and ``succ`` is HI, and one node in each kit cell
state.

First drawing
~~~~~~~~~~~~~

Each table below is from the report of ``make leak`` on commit 9460040, the
commit that added the command, for the stage as drawn before the revision.
That stage had no complement pins and took ``mc`` into ``gasp_and``, and the
operating points were taken at ``gmin`` 1e-15 and 1e-14 with ``abstol``
1e-18. The levels of every state wire, ``fire`` and ``Q`` were on their rails
in both runs.

At ``tt``::

    Power of every source over VDD, pA
    circuit            gmin 1e-15   gmin 1e-14
    chain 4 full           27.326       28.062
    chain 4 empty          29.363       30.245
    chain 8 full           57.223       58.693
    chain 8 empty          58.655       60.423
    dlxtp D0 Q0             5.461        5.595
    dlxtp D0 Q1             3.202        3.342
    dlxtp D1 Q0             6.866        7.000
    dlxtp D1 Q1             4.568        4.709
    dfxtp D0 Q0             9.175        9.391
    dfxtp D0 Q1             6.912        7.134
    dfxtp D1 Q0            10.092       10.308
    dfxtp D1 Q1             7.743        7.965

    Leakage per stage, (8-stage chain - 4-stage chain) / 4, pA
    stage full              7.474        7.658
    stage empty             7.323        7.544
    dlxtp mean              5.024        5.161
    dfxtp mean              8.481        8.699
    dlxtp Liberty           4.412   mean of the 4 states with GATE LO in sky130_fd_sc_hd__tt_025C_1v80.lib
    dfxtp Liberty           4.698   mean of the 4 states with CLK LO in sky130_fd_sc_hd__tt_025C_1v80.lib

    Devices of stage 4 of the full 8-stage chain at gmin 1e-15, power over VDD in pA
    device                 model                      nets                           channel      gidl  junction      gate     total
    gasp_and X0            pfet_01v8_hvt 0.42/0.15    g=wire4 d=vpwr s=pred_n          0.002     2.249     0.002     0.000     2.253
    gasp_pred_drv X0       pfet_01v8_hvt 0.42/0.25    g=wire4 d=vpwr s=pred_k          0.000     1.799     0.002     0.000     1.801
    gasp_succ_drv X4       pfet_01v8_hvt 0.42/0.25    g=wire5 d=vpwr s=succ_n          0.000     1.799     0.002     0.000     1.801
    gasp_and X6            pfet_01v8_hvt 0.69/0.15    g=fire_b d=fire4 s=vpwr          0.006     1.437     0.002     0.000     1.445
    gasp_and X7            pfet_01v8_hvt 0.69/0.15    g=wire5 d=nor_b s=nor_a          0.003     0.056     0.001     0.000     0.060
    gasp_succ_drv X5       nfet_01v8 0.42/0.15        g=fire4 d=vgnd s=fire_n          0.030     0.000     0.002     0.000     0.033
    gasp_and X11           nfet_01v8 0.42/0.15        g=nor d=vgnd s=fire_b            0.030     0.000     0.002     0.000     0.033
    gasp_pred_drv X5       nfet_01v8 0.42/0.15        g=fire4 d=vgnd s=wire4           0.030     0.000     0.002     0.000     0.032
    gasp_and X2            pfet_01v8_hvt 0.69/0.15    g=pred_n d=nor s=nor_b           0.016     0.000     0.004     0.000     0.020
    gasp_succ_drv X6       nfet_01v8 0.42/0.17        g=succ_n d=wire5 s=keep          0.006     0.000     0.002     0.000     0.009
    gasp_pred_drv X2       nfet_01v8 0.42/0.17        g=mc d=wire4 s=vgnd              0.006     0.000     0.002    -0.000     0.008
    ...
    sum of devices 7.496 pA against 7.474 pA from the chains (0.29% apart)
    leak tt: stage 7.474 pA full, 7.323 pA empty, 1.49 x dlxtp (5.024 pA), 0.88 x dfxtp (8.481 pA)

At ``ss``::

    Power of every source over VDD, pA
    circuit            gmin 1e-15   gmin 1e-14
    chain 4 full           66.084       66.756
    chain 4 empty          78.862       79.657
    chain 8 full          132.378      133.710
    chain 8 empty         157.691      159.294
    dlxtp D0 Q0            12.733       12.855
    dlxtp D0 Q1            12.828       12.951
    dlxtp D1 Q0            13.721       13.844
    dlxtp D1 Q1            13.717       13.840
    dfxtp D0 Q0            16.475       16.670
    dfxtp D0 Q1            16.625       16.820
    dfxtp D1 Q0            18.889       19.084
    dfxtp D1 Q1            18.262       18.457

    Leakage per stage, (8-stage chain - 4-stage chain) / 4, pA
    stage full             16.574       16.739
    stage empty            19.707       19.909
    dlxtp mean             13.250       13.372
    dfxtp mean             17.563       17.758
    dlxtp Liberty        8061.445   mean of the 4 states with GATE LO in sky130_fd_sc_hd__ss_100C_1v60.lib
    dfxtp Liberty        9233.642   mean of the 4 states with CLK LO in sky130_fd_sc_hd__ss_100C_1v60.lib

    Devices of stage 4 of the full 8-stage chain at gmin 1e-15, power over VDD in pA
    device                 model                      nets                           channel      gidl  junction      gate     total
    gasp_and X2            pfet_01v8_hvt 0.69/0.15    g=pred_n d=nor s=nor_b           0.326     0.000     2.123     0.000     2.448
    gasp_and X6            pfet_01v8_hvt 0.69/0.15    g=fire_b d=fire4 s=vpwr          0.413     0.327     1.645     0.000     2.386
    gasp_and X0            pfet_01v8_hvt 0.42/0.15    g=wire4 d=vpwr s=pred_n          0.068     0.594     1.344     0.000     2.005
    gasp_pred_drv X0       pfet_01v8_hvt 0.42/0.25    g=wire4 d=vpwr s=pred_k          0.022     0.471     1.232     0.000     1.726
    gasp_succ_drv X4       pfet_01v8_hvt 0.42/0.25    g=wire5 d=vpwr s=succ_n          0.022     0.471     1.232     0.000     1.726
    gasp_and X11           nfet_01v8 0.42/0.15        g=nor d=vgnd s=fire_b            0.095     0.000     1.296     0.000     1.391
    gasp_succ_drv X5       nfet_01v8 0.42/0.15        g=fire4 d=vgnd s=fire_n          0.095     0.000     1.296     0.000     1.391
    gasp_succ_drv X6       nfet_01v8 0.42/0.17        g=succ_n d=wire5 s=keep          0.008     0.000     1.271     0.000     1.279
    gasp_pred_drv X5       nfet_01v8 0.42/0.15        g=fire4 d=vgnd s=wire4           0.095     0.000     0.685     0.000     0.780
    gasp_and X7            pfet_01v8_hvt 0.69/0.15    g=wire5 d=nor_b s=nor_a          0.270     0.009     0.477     0.000     0.756
    gasp_pred_drv X2       nfet_01v8 0.42/0.17        g=mc d=wire4 s=vgnd              0.008     0.000     0.685    -0.000     0.693
    ...
    sum of devices 16.582 pA against 16.574 pA from the chains (0.05% apart)
    leak ss: stage 16.574 pA full, 19.707 pA empty, 1.25 x dlxtp (13.250 pA), 0.94 x dfxtp (17.563 pA)

Comparison
~~~~~~~~~~

Each figure is taken at the first ``gmin`` of its run: 1e-15 for the first
drawing and 1e-16 for the revised stage. At 1e-15 the revised stage reads
1.052 pA at ``tt`` and 21.089 pA at ``ss``. The kit cells read the same at
``gmin`` 1e-15 in both runs (``dlxtp_1`` 5.024 pA at ``tt`` and 13.250 pA at
``ss``), so the kit's side of the bench did not move.

.. list-table:: First drawing (``make leak``, commit 9460040) and revised stage (``make leak-tt`` and ``make leak-ss``, commit a297d2e), pA per stage
   :header-rows: 1

   * - Figure
     - First drawing
     - Revised stage
     - Target of the revision
     - Met
   * - Stage full, ``tt``
     - 7.474
     - 1.006
     -
     -
   * - Stage full, ``ss``
     - 16.574
     - 21.061
     -
     -
   * - Stage empty, ``tt``
     - 7.323
     - 11.038
     -
     -
   * - Stage empty, ``ss``
     - 19.707
     - 26.428
     -
     -
   * - ``dlxtp_1`` mean, ``tt``
     - 5.024
     - 5.010
     -
     -
   * - ``dlxtp_1`` mean, ``ss``
     - 13.250
     - 13.238
     -
     -
   * - Full stage over ``dlxtp_1``, ``tt``
     - 1.49
     - 0.20
     - at most 0.5
     - yes
   * - Full stage over ``dlxtp_1``, ``ss``
     - 1.25
     - 1.59
     - at most 0.9
     - no
   * - Full stage over ``dfxtp_1``, ``tt``
     - 0.88
     - 0.12
     -
     -
   * - Full stage over ``dfxtp_1``, ``ss``
     - 0.94
     - 1.20
     -
     -
   * - Full stage, change between the two ``gmin`` values, ``tt``
     - 2.4%
     - 4.4%
     - at most 5%
     - yes
   * - Sum of the devices against the chains, ``tt``
     - 0.29%
     - 1.94%
     - at most 2%
     - yes

What the figures say
--------------------

At ``tt`` a stalled full stage of the revision leaks 1.006 pA, 0.20 times
``dlxtp_1`` and 0.12 times ``dfxtp_1`` in the same run, which meets the
target of 0.5 and is about a seventh of the first drawing's 7.474 pA. At ``ss``
(100 C) it leaks 21.061 pA, 1.59 times ``dlxtp_1``, and misses the target of
0.9. The first drawing read 1.25 times at ``ss``.

At ``tt`` the largest part is gate-induced leakage, 0.64 of the 0.99 pA that
the devices sum to, and channel current is 0.33 pA. Per stage, VPB delivers
0.709 pA and VPWR 0.298 pA, so a figure read from VPWR alone would be about
30% of the leakage. The largest devices are:

.. list-table:: Largest leakage of a full stage at ``tt`` (``make leak-tt``, commit a297d2e)
   :header-rows: 1

   * - Devices
     - Model, W/L per finger (um)
     - State in sleep
     - Main part
     - Sum (pA)
   * - ``gasp_and`` X18, X0, X17, the fingers of the ``pred`` inverter's pfet
     - ``pfet_01v8_hvt`` 1/0.2
     - gate HI, drain ``pred_n`` LO
     - gate-induced, 0.134 each
     - 0.406
   * - ``gasp_and`` X26, X8, X12 (the NAND's pull-down on ``nor``) and
       ``gasp_succ_drv`` X1 (the ``fire`` inverter's nfet)
     - ``nfet_01v8`` 0.5/0.17
     - off with the supply across
     - channel, 0.062 each
     - 0.252
   * - ``gasp_and`` X19, X21, X24, the NOR's pfets on ``succ``
     - ``pfet_01v8_hvt`` 1/0.15
     - gate HI, mid node LO
     - gate-induced, 0.052 each
     - 0.162
   * - ``gasp_and`` X15, X14, X11, X1, the output inverter's pfet
     - ``pfet_01v8_hvt`` 1/0.25
     - gate HI, drain ``fire`` LO
     - gate-induced, 0.021 each
     - 0.084

The rest, the NOR's pfets on ``pred_n`` and five nfets of the two drivers,
carry 0.081 pA. In the first drawing, each of four pfets of W 0.42 or
0.69 um with gate HI over a LO terminal carried 1.4 to 2.2 pA of
gate-induced leakage. In the revision each such pfet finger carries 0.021
to 0.134 pA.

At ``ss`` the largest part is junction leakage, 17.56 of the 21.04 pA that
the devices sum to, against 3.40 pA of channel current and 0.08 pA of
gate-induced leakage. It flows in every drain that sleeps at the other level
from its well: p drains on ``nor``, ``pred_n`` and ``fire``, which sit LO,
and n drains on ``fire_b``, ``fire_n`` and the state wire, which sit HI. The
breakdown rows of stage 4 at ``ss`` sum as follows:

.. list-table:: Junction leakage of a full stage at ``ss`` by node (``make leak-ss``, commit a297d2e)
   :header-rows: 1

   * - Node, level
     - Devices
     - Model, W/L per finger (um)
     - Junction (pA)
     - Total (pA)
   * - ``nor`` and the NOR's mid nodes, LO
     - ``gasp_and`` X13, X20, X22, X19, X21, X24
     - ``pfet_01v8_hvt`` 1/0.15
     - 4.607
     - 6.269
   * - ``pred_n``, LO
     - ``gasp_and`` X18, X0, X17
     - ``pfet_01v8_hvt`` 1/0.2
     - 2.551
     - 2.827
   * - ``fire``, LO
     - ``gasp_and`` X15, X14, X11, X1
     - ``pfet_01v8_hvt`` 1/0.25
     - 1.592
     - 1.692
   * - ``fire_b``, HI
     - ``gasp_and`` X26, X8, X12
     - ``nfet_01v8`` 0.5/0.17
     - 2.838
     - 3.891
   * - ``fire_n``, HI
     - ``gasp_succ_drv`` X1
     - ``nfet_01v8`` 0.5/0.17
     - 1.400
     - 1.751
   * - ``pred`` (``wire4``), HI
     - ``gasp_pred_drv`` X5, X2, X3, X6
     - ``nfet_01v8`` 0.42/0.17
     - 3.312
     - 3.344
   * - ``succ`` (``wire5``), HI
     - ``gasp_succ_drv`` X6
     - ``nfet_01v8`` 0.42/0.17
     - 1.256
     - 1.264

The n drains carry 8.806 pA of junction leakage, and the printed split
gives 8.809 pA per stage flowing into VNB. The p drains carry 8.750 pA from
the nwell. Logical effort sizes each pull-up of ``pfet_01v8_hvt``, which
drives about 3.6 times less current per um than ``nfet_01v8`` (see
``doc/sizing.rst``), several times wider than the pull-down beside it, so
the p drains on ``nor``, ``pred_n`` and ``fire`` are wide. The NAND's three
stacks put three drains on ``fire_b``, and ``X`` and the master clear put
four on ``pred``. Against the first drawing at ``ss``, gate-induced leakage
fell by 1.79 pA, while junction leakage rose by 4.27 pA and channel current
by 1.98 pA. Of the channel current, 1.64 pA flows in the NOR's six pfets.

An empty stage now leaks far more than a full one at ``tt``: 11.038 pA
against 1.006 pA. In an empty chain the pull-up ``E`` (gate ``fire_n`` HI,
drain on the LO state wire) and the NOR's pfets on ``pred_n`` (gate HI, drain
``nor`` LO) sit off with gate HI and drain LO, and leak by gate-induced drain
leakage. In a full chain neither has voltage between gate and drain. The
command prints no breakdown of the empty stage, but the source currents agree:
per empty stage VPB delivers (85.020 - 42.466) / 4 = 10.64 pA of the
11.04 pA. The full chain is the column's sleep state, so the empty figure
does not gate. At ``ss`` the empty stage leaks 26.428 pA.

At ``tt`` the two ``gmin`` values give 1.006 and 1.052 pA, so the figure at
1e-15 is 4.6% above the one at 1e-16. Against the larger figure, which is
what the command holds to 5%, they are 4.4% apart. This is close to the
limit. At ``ss`` they are 0.13% apart. The sum over the devices of one stage
is 1.94% below the chain figure at ``tt``, also close to its 2% limit, and
0.11% at ``ss``.

Every circuit's sources balance within the limit, by at most 0.55% at
``tt`` and 0.06% at ``ss``. At ``tt`` and ``gmin`` 1e-16 the 8-stage full
chain gives 0.039 pA (0.33%) more out at VDD than in at 0 V, and the 4-stage
full chain 0.037 pA (0.47%) less, so a full stage reads 1.006 pA from the
power of the sources and 0.987 pA from the 0 V side, 1.9% apart. The 0 V
side equals the sum of the devices' own currents, 0.987 pA, and at ``ss`` it
gives 21.038 pA against the devices' 21.038 pA and the power figure's
21.061 pA. The kit cells balance to 0.001 pA. A probe outside the project,
the ``tt`` deck at ``gmin`` 1e-16 with ``.option klu`` added by hand, read
the 8-stage full chain at 12.160 pA out and 11.912 pA in, 2.0% apart and
over the limit. ngspice's other solver moved the side at VDD by 0.21 pA and
left the 0 V side unchanged to 0.1 fA. The same deck with ``reltol`` 1e-6
and ``vntol`` 1e-12 gave the balance of the default run to 0.1 fA. The
command keeps ngspice's default solver.

The kit's ``tt`` Liberty gives 4.412 pA for ``dlxtp_1``, 12% below this
bench, and 4.698 pA for ``dfxtp_1``, 44% below it. The cause of the
difference for ``dfxtp_1`` was not found. The kit's ``ss`` Liberty reads
about two thousand times its ``tt`` file for the same cells and 500 to 600
times this bench, so it is printed as read and used for nothing.

To check the ``tt`` figure by hand from the printed source currents at
``gmin`` 1e-16, add the currents out of the sources at 1.8 V (VPWR, VPB and
the tail, with ``mc_n`` at 0.000): 2.452 + 9.493 + 0.007 = 11.952 pA for
8 stages and 1.261 + 6.657 + 0.007 = 7.925 pA for 4 stages. The difference
over 4 stages is 1.00675 pA, against 1.006 pA printed, because each printed
current is rounded to 1 fA. From the 0 V side, VGND, VNB and the head take
11.821 + 0.051 + 0.040 = 11.912 pA for 8 stages and 7.898 + 0.025 + 0.040 =
7.963 pA for 4 stages, and (11.912 - 7.963) / 4 = 0.987 pA. At ``ss`` the same sum at 1.6 V gives
91.983 + 74.145 + 1.264 = 167.392 pA and 45.398 + 36.486 + 1.264 =
83.148 pA, and (167.392 - 83.148) / 4 = 21.061 pA. ``tests/study.test``
repeats the sum from the first drawing's printed currents.

At ``tt`` the first drawing's full stage leaked 7.474 pA, 1.49 times
``dlxtp_1`` and 0.88 times ``dfxtp_1``. Almost all of it flowed from the
nwell: per stage VPB delivered 7.347 pA and VPWR 0.127 pA. Four pfets whose
gate was HI and whose other terminal was LO carried 7.300 of the 7.496 pA
that its devices summed to, as gate-induced leakage: the ``pred`` inverter
of ``gasp_and`` (X0), the keeper inverters of ``gasp_pred_drv`` (X0) and
``gasp_succ_drv`` (X4), and the pfet of the ``fire`` inverter in
``gasp_and`` (X6). Two of the four sat in inverters that only fed keepers,
which the revision removed. At ``ss`` junction leakage was 13.29 of the
16.58 pA, gate-induced leakage 1.87 pA and channel current 1.42 pA. The two
``gmin`` values moved the stage by 2.4% at ``tt`` and 1.0% at ``ss``. By
hand, 1.003 + 56.212 + 0.009 = 57.224 pA for 8 stages and 0.495 + 26.823 +
0.009 = 27.327 pA for 4 stages give 7.474 pA per stage.

Leakage per held bit
--------------------

Every stage of the leak chains now carries a ``cfg_latch_hvt`` on its
``fire``, whose ``D`` takes ``Q`` of the latch before (the first latch's
``D`` is on a source). The latches hold a fixed pattern drawn from
``leak_seed`` (11), the same in every chain, and the command refuses a
pattern whose added stages hold one value only. The difference of the two
chains is then the leakage of a held bit, a stage and its latch. The latch
alone is measured beside the kit cells in its four states (``D`` and the
stored value), with ``G`` LO.

Each instance of a chain takes its four supplies through 0 V sources of its
own. With one source feeding the wells of every instance, ngspice's current
in the VPB source of the 8-stage chain came out 0.17 pA above the sum of the
instances' own currents at ``tt``, while the sources at 0 V and the devices'
currents agreed. The two sides of the chain's balance then differed by 0.9%,
the figure per held bit by 2.8% between them, and the command failed its
breakdown check. Lower tolerances, a ``gmin`` of 1e-17 or 1e-18 and a deck
of one chain did not move it. With the 0 V sources every balance agrees
within 0.006 pA and the breakdown within 0.01%. Each metered node gets a
``.nodeset`` at its rail, because without one the operating point at
``gmin`` 1e-16 went through gmin stepping and lost the stored state.

.. list-table:: Leakage per held bit (``leak -corner C``, runs of 2026-12-21)
   :header-rows: 1

   * - Figure
     - ``tt``
     - ``ss``
   * - held bit, chains stalled full
     - 1.795 pA
     - 28.588 pA
   * - held bit over ``dlxtp_1``
     - 0.36
     - 2.16
   * - held bit over ``dfxtp_1``
     - 0.21
     - 1.63
   * - latch, mean of four states
     - 0.894 pA
     - 8.544 pA
   * - latch over ``dlxtp_1``
     - 0.18
     - 0.65

At ``tt`` the latch's four states read 1.189, 1.174, 0.620 and 0.593 pA
(``D`` LO and 0 stored, then ``D`` LO and 1, ``D`` HI and 0, ``D`` HI and 1),
which is one or two terminals of ``pass_p`` and ``inv_x_p`` at 0.576 pA each
by gate-induced drain leakage, while ``out_p``, at 1.00/0.25 um, leaks
0.021 pA where it holds ``Q`` LO (see "cfg_latch_hvt" in ``doc/cells.rst``).
In the device breakdown, the latch of stage 4 stores 0 with ``D`` HI, and
its ``pass_p`` gives 0.576 pA at the ``x`` side and its ``out_p`` 0.022 pA,
as in the bench of one latch.

The figure per held bit is therefore that of the pattern. In the four
stages that the difference of the chains covers, the latches store 0, 1, 1
and 1 with ``D`` at 1, 0, 1 and 1, whose states at ``tt`` average 0.745 pA.
In a frame of all zeros every latch stores 0 with ``D`` LO, the leakiest of
the four states, so by the states above such a frame costs about 0.44 pA a
held bit more than the figure, and a frame of all ones (0.593 pA a latch)
about 0.15 pA less. These two are sums of the latch's states and were not
run as chains.

At ``ss`` the held bit is 1.63 times ``dfxtp_1``, against a target below 1.0,
and junction leakage of the stage dominates as before. It stays open in
``signoff/pending`` as ``release1:per_bit_ss``.
