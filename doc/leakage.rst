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
for the three parts and the two kit cells, writes one deck for each ``gmin``
under ``build/sim/CORNER/leak/``, and writes its tables to ``report.txt``
there. Once ``cfg_latch_hvt`` exists, the chains will hold a latch on every
``fire`` and the figure becomes leakage per held bit.

Method
------

The deck holds chains of 4 and 8 stages, each stalled full and stalled empty,
and each kit cell in its four states (``D`` LO or HI, stored ``Q`` LO or HI)
with ``GATE`` or ``CLK`` LO. Every circuit has its own VPWR, VGND, VPB and VNB
sources, so the split between the supply and the wells is printed. A chain's
first wire (head) and last wire (tail) are held by sources. A full chain has
its head EMPTY and every other wire FULL, so no stage can fire. An empty
chain has every wire EMPTY.

ngspice ignores ``.ic`` in an operating point, and from a poor start a
stalled chain can settle in another state. The command therefore solves each
circuit at switch level first: the supplies, inputs and the state wires meant
are fixed, and every node that a path of conducting devices joins to a fixed
node takes its level. Where a loop is left open, as in a kit latch, the first
open node is set to the level that gives the stored ``Q``. Every node that is
not on a source gets a ``.nodeset`` at its level, and a node that sits
between off devices gets VDD/2. After the operating point, every state wire,
``fire`` and ``Q`` is printed, and the command fails where one is more than
``rail_tolerance`` of VDD from the rail it should be at.

Leakage is the power of every source of a circuit divided by VDD, because
gate-induced drain and junction currents flow from the wells, and VPWR alone
reads a small part of the total. The figure per stage is the difference of the
8- and 4-stage chains divided by 4, so the ends cancel. A kit cell's figure is
its mean over its four states, and every ratio is the stage over that mean in
the same run. The kit's own Liberty values, the mean of the states with
``GATE`` or ``CLK`` LO divided by VDD, are printed as a second source for the
kit cells and do not gate.

The operating point is taken at ``gmin`` 1e-15 and 1e-14 with ``abstol``
1e-18, in two runs side by side. The command fails where the stage or a kit
cell's mean moves by more than ``gmin_agreement`` between them.

As a second method, the command takes each device of stage 4 of the full
8-stage chain from the model at ``gmin`` 1e-15 and turns its currents into
power:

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
chain figure by more than ``breakdown_agreement``.

Results
-------

Each table is from the report of ``make leak`` on commit 9460040, the commit
that added the command, for the stage as drawn before the revision. The
levels of every state wire, ``fire`` and ``Q`` were on their rails in both
runs, and the raw source currents are in ``report.txt``. The device tables
are cut after the devices that carry some leakage.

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

What the figures say
--------------------

At ``tt`` a stalled full stage leaks 7.474 pA, 1.49 times ``dlxtp_1`` and
0.88 times ``dfxtp_1`` in the same run. A stage with a latch like ``dlxtp_1``
would hold a bit for about 2.5 times ``dlxtp_1``, more than a scan chain of
``dfxtp_1`` (1.69 times), which is why the stage is revised before the latch
is drawn. At ``ss`` the stage leaks 16.574 pA, 1.25 times ``dlxtp_1``.

Almost all of the ``tt`` figure flows from the nwell. Per stage, VPB delivers
7.347 pA and VPWR 0.127 pA, so a figure read from VPWR alone would be a
fifty-ninth of the leakage. Four pfets whose gate is HI and whose other
terminal is LO carry 7.300 of the 7.496 pA that the devices sum to, as
gate-induced leakage: the ``pred`` inverter of ``gasp_and`` (X0, 0.42/0.15
um), the keeper inverters of ``gasp_pred_drv`` (X0) and ``gasp_succ_drv``
(X4), both 0.42/0.25 um, and the pfet of the ``fire`` inverter in
``gasp_and`` (X6, 0.69/0.15 um). Channel current is about 0.1 pA, so the
choice of L in the sizing study governs only a small part. Two of the four
pfets sit in inverters that only feed keepers, which is what the stage
revision removes.

At ``ss``, junction leakage is 13.29 of the 16.58 pA that the devices sum
to, spread over every device whose drain sits at the other level from its
well, and it grows with drain area. Gate-induced leakage is 1.87 pA and
channel current 1.42 pA. An empty stage leaks more than a full one at
``ss`` (19.707 pA). The command prints no breakdown of the empty stage.

The two ``gmin`` values move the stage by 2.5% at ``tt`` and 1.0% at ``ss``,
and the sum over the devices of one stage is within 0.3% of the chain
figure at both corners.

The kit's ``tt`` Liberty gives 4.412 pA for ``dlxtp_1``, 12% below this
bench, and 4.698 pA for ``dfxtp_1``, 45% below it. The cause of the
difference for ``dfxtp_1`` was not found. The kit's ``ss`` Liberty reads
about two thousand times its ``tt`` file for the same cells and 600 times
this bench, so it is printed as read and used for nothing.

To check the ``tt`` figure by hand from the printed source currents at
``gmin`` 1e-15, add the currents out of the sources at 1.8 V: 1.003 + 56.212
+ 0.009 = 57.224 pA for 8 stages (VPWR, VPB and the tail) and 0.495 + 26.823
+ 0.009 = 27.327 pA for 4 stages. The difference over 4 stages is 7.474 pA.
``tests/study.test`` repeats the same sum from the printed currents.
