Sizing study
============

Draw the three GasP parts with one finger per device, except ``pull_up`` of
``gasp_succ_drv``, which is drawn in three equal fingers. Devices on the
forward and reverse paths, and the halves of their gates that act on the
reset edge, are drawn at the least L. Every other device is drawn at the off
L that the off-current study chose for its type (``sizing/lengths.tcl``).
``sizing/sizes.tcl`` holds every size, and the layout scripts source it. The
schematics must carry the same numbers, and ``tests/schematic.test`` compares
them. The tables below record the run that wrote the committed sizes.

At a step-up of 3 against the stated loads, only two devices that are sized
by logical effort fit the drawing limits at their ideal widths: ``pull_up`` in
its three fingers and ``inv_fire_p``. Every other one is clamped. The small
gates ask for less than 0.42 um and are clamped up. ``pull_down``, ``inv2_p``
and the NOR pfets ask for more than one finger in their row holds and are
clamped down. The clamped-up gates make the forward path faster than a
step-up of 3 would, and ``pull_down`` and ``inv2_p`` make the reverse path
slower.

.. list-table:: Path efforts (``tclsh sizing/size.tcl``, run of 2026-12-19)
   :header-rows: 1

   * - Path
     - Stages
     - Effort at the drawn widths
     - Effort at a step-up of 3
   * - Forward (``pred`` rising to the next ``pred`` rising)
     - 6
     - 14.28
     - 18
   * - Reverse (``succ`` falling to ``pred`` falling)
     - 4
     - 13.25
     - 12
   * - Reset loop through ``pull_down`` and ``pred``
     - 5
     - 11.22
     - 15
   * - Reset loop through ``pull_up`` and ``succ``
     - 5
     - 9.51
     - 15

An effort is the sum of the stage efforts, in units of the delay of an
inverter that drives its own input capacitance. Parasitic delay is left out,
because logical effort takes it as independent of size. The two reset loops
run from ``fire`` rising to ``fire`` falling, so they set the length of the
fire pulse. The first loop to reach the NOR ends the pulse, and at these
efforts that is the loop through ``pull_up``. The column study measures the
real latencies.

Sizing method
-------------

Each gate drives its load with an input capacitance of g times the load
divided by the step-up of 3, where g is the logical effort of the input. The
unit of drive is a reference inverter whose nfet is x um wide and whose pfet
is r times x. The drive ratio r = 477 / 134 = 3.56 is the ratio of the on
currents of ``nfet_01v8`` and ``pfet_01v8_hvt`` at L = 0.15 um and tt, taken
from the table "Off and on current at tt" below. The reference inverter
presents C_ref = Cg_n + r Cg_p = 1.257 + 3.56 × 1.003 = 4.83 fF per um of x,
where Cg_n and Cg_p are the measured gate capacitances per um of width at
L = 0.15 um. A gate that drives a load C is therefore sized at
x = C / (3 C_ref), and each of its devices is drawn at x times a multiplier.

.. list-table:: Device multipliers
   :header-rows: 1

   * - Device
     - Width per um of x
   * - nfet, alone or in parallel
     - 1
   * - pfet, alone or in parallel
     - r
   * - n devices in series
     - n times the above
   * - device at the off L
     - the above times I_on(0.15 um) / I_on(off L)

The last row keeps the drive of a longer device equal to that of a device at
0.15 um. It uses the on currents of the table "Chosen lengths" (432 uA for
``nfet_01v8`` at 0.17 um, 79.2 uA for ``pfet_01v8_hvt`` at 0.25 um). The
logical effort in the device table is the input capacitance of all sized
devices on the same input and output, per um of x, divided by C_ref. An
inverter at 0.15 um has g = 1, the three-input NOR has g = 2.48, and a lone
pull-up or pull-down has g below 1.

Every load counts the drawn widths of the devices that present it, and the
drawn widths depend on the loads. The script therefore starts every device at
its lower width limit and sizes all gates again until no drawn width changes.
The run of 2026-12-19 needed five passes.

Lengths
~~~~~~~

A device takes L = 0.15 um when it is on the forward or reverse path, or when
it is the half of a path gate that acts on the reset edge (``inv_pred_p``,
``nor_pred_n``, ``nor_succ_n``, ``inv1_p`` and ``inv2_n`` in ``gasp_and``, and
``inv_fire_p`` in ``gasp_succ_drv``). These reset-edge devices are part of
the two five-gate loops that end the fire pulse, and a longer L would stretch
the pulse and the cycle. Every other device takes the off L from ``sizing/lengths.tcl``,
which the script reads on every run. These are the keepers, the two keeper
inverters, ``master_clear`` and ``nor_mc_n``, which acts only when ``mc``
rises. Every pull-up is ``pfet_01v8_hvt``.

Devices held at the minimum
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The series devices of both half keepers and ``master_clear`` are not sized by
logical effort and are drawn at the lower width limit. A half keeper only
holds its wire against leakage and noise. It is drawn as small as the limits
allow to add the least load and leakage, and the ``keeper`` bench judges
whether it is strong enough. The master-clear nfet discharges a state wire
while ``mc`` holds every ``fire`` LO. It has no delay to meet, and the
``start`` bench judges it. The keeper
inverters (``inv_succ_n``, ``inv_succ_p``, ``inv_pred_n`` and ``inv_pred_p``
of ``gasp_pred_drv``) are sized by logical effort against the keeper gate that
they drive.

Drawing limits and clamps
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Drawing limits
   :header-rows: 1

   * - Device
     - Least W per finger (um)
     - Greatest W per finger (um)
     - Reason
   * - ``nfet_01v8``
     - 0.42
     - 0.42
     - one finger fills the n row, which is 0.42 um tall
   * - ``pfet_01v8_hvt``
     - 0.42
     - 0.69
     - the p row is 0.695 um tall, which is 0.69 um on the grid

The lower limit of 0.42 um is also the narrowest width that the kit's model
bins cover for either device. Widths are drawn on a 0.01 um grid. A device
whose ideal width lies outside its limits is drawn at the limit and marked
"clamped" in the device table. A device whose circuit entry in
``sizing/size.tcl`` gives ``fingers`` n is clamped per finger, at its ideal
width divided by n, and drawn at n times the finger width. The script refuses
to run if a greatest width exceeds its row in the slice rule table.

A clamp changes the stage effort f of the edge that the device drives from 3
to 3 times the ideal width divided by the drawn width, which is the column f
in the device table. A device clamped down (too narrow) slows its edge by
f − 3 units. ``inv2_p`` is the worst case at f = 5.83, because it would need
1.341 um to drive ``fire`` at a step-up of 3. A device clamped up (too wide)
is faster than it needs to be, but it loads the gate before it, which the
load of that gate already includes. If it is off in sleep, it also leaks in
proportion to its width.

A device that is too wide for one finger can be drawn in fingers instead of
being clamped. Sleep leakage per held bit is the project's figure of merit,
so the choice depends on whether the device leaks in sleep, which it does
only when it is off with the supply across it.

``pull_up`` is drawn in three fingers of 0.63 um (1.89 um in all) against an
ideal width of 1.881 um, so its f is 2.99. In sleep ``succ`` is HI, so its
source and drain are both at ``VPWR``. Its width therefore costs no sleep
leakage, while the forward path needs its drive. The schematic carries one
device with w=1.89, and signoff's LVS merges the three parallel fingers of the
layout into it.

``pull_down`` (ideal width 0.528 um) and ``inv2_p`` (ideal width 1.341 um)
stay at one finger and are clamped. In sleep each is off with the full supply
across it. ``pred`` is HI, so the drain of ``pull_down`` is at ``VPWR``, and
``fire`` is LO, so the drain of ``inv2_p`` is at ``VGND``. Their sleep leakage
grows with their width, so their stage efforts from the run (f = 3.77 for
``pull_down`` and f = 5.83 for ``inv2_p``) are accepted, and the column study
will measure what they cost in throughput.

Measured device figures
~~~~~~~~~~~~~~~~~~~~~~~

The script measures the gate and drain capacitances in one ngspice session
with the combined sky130A models at tt, 1.80 V and 25 °C, on one thread. The
gate capacitance is the charge drawn from a ramp on the gate from 0 V to
1.80 V, divided by 1.80 V, for a device 1 um wide with source, drain and body
at its own rail. The drain capacitance is measured the same way on the drain
of an off device, with the drain area and perimeter of a contacted drain as
the slice draws it. The drain extends pitch_contact_gate − L/2 + contact/2 +
diff_enclosure from the gate edge (0.395 um at L = 0.15 um, 0.385 um at
0.17 um, 0.345 um at 0.25 um), which is what Magic extracts for an unshared
drain in ``gasp_succ_drv``. Drain capacitance is measured at W = 0.42 um and
W = 1.00 um and taken as linear in W between them. The same session measures
the on currents and stops the script if any differs by more than 1% from the
off-current study.

.. list-table:: Device figures (``tclsh sizing/size.tcl``, run of 2026-12-19)
   :header-rows: 1

   * - Device
     - L (um)
     - Gate (fF per um)
     - Drain at W = 0.42 um (fF)
     - Drain at W = 1.00 um (fF)
     - On current (uA)
   * - ``nfet_01v8``
     - 0.15
     - 1.257
     - 0.373
     - 0.849
     - 476.9
   * - ``nfet_01v8``
     - 0.17
     - 1.383
     - 0.368
     - 0.838
     - 431.6
   * - ``pfet_01v8_hvt``
     - 0.15
     - 1.003
     - 0.294
     - 0.616
     - 133.7
   * - ``pfet_01v8_hvt``
     - 0.25
     - 1.400
     - 0.274
     - 0.580
     - 79.2

Stated loads
~~~~~~~~~~~~

The column and the latch are not drawn yet, so the two column nets carry
stated loads in addition to the gates and drains of the three parts. Replace
them with extracted figures once the column exists.

.. list-table:: Stated loads (named values in ``sizing/size.tcl``, used by the run of 2026-12-19)
   :header-rows: 1

   * - Net
     - Item
     - Load (fF)
     - Reason
   * - state wire (``succ`` of one stage, ``pred`` of the next)
     - wire
     - 1.0
     - met2 over about two rows, the jog at the shared rail and the pins
   * - ``fire``
     - strap
     - 1.2
     - met1 strap along the fire track, about 8 um across the slice
   * - ``fire``
     - latch ``G``
     - 2.0
     - the ``G`` input of ``cfg_latch_hvt``, assumed until the latch is drawn

The state wire counts every gate and drain on it. The gates are the ``pred``
inverters of ``gasp_and`` and ``gasp_pred_drv`` in the next stage, and the
``succ`` inverter of ``gasp_succ_drv`` and the ``succ`` input of the NOR
(``nor_succ_n``, ``nor_succ_p``) in this stage. The drains are those of
``pull_up`` and of ``keep_succ_n`` (at the ``succ`` end of its keeper), and
those of ``pull_down``, ``master_clear`` and ``keep_fire`` (at the ``pred``
end of its keeper, as the schematic draws it) in the next stage. Each driver's
own drain is counted as load, which overstates the load by 0.76 fF for
``pull_up`` and 0.37 fF for ``pull_down``. The other nets count only the gates
that they drive, and the wiring inside a cell is not counted.

The drain of a device drawn in n fingers is taken as ceil(n/2) strips of one
finger's width, because the slice draws fingers that alternate source and
drain. ``pull_up`` therefore counts as one contacted drain 1.26 um wide (two
strips of 0.63 um), extrapolated beyond the two measured widths. Magic
extracts 0.589 um² of ``succ`` diffusion for the three fingers of
``pull_up`` in ``gasp_succ_drv``, against 0.498 um² in the model
(2 × 0.63 um × 0.395 um). The difference lies in the strip that two fingers
share. It runs from gate to gate and is 0.54 um wide, whereas the model gives
every strip the 0.395 um extent of an unshared drain.

.. list-table:: Net loads (``tclsh sizing/size.tcl``, run of 2026-12-19)
   :header-rows: 1

   * - Net
     - Stated (fF)
     - Gates (fF)
     - Drains (fF)
     - Total (fF)
   * - state wire
     - 1.000
     - 4.507
     - 2.145
     - 7.653
   * - ``fire``
     - 3.200
     - 2.256
     - 0
     - 5.456
   * - ``mc``
     - 0
     - 2.442
     - 0
     - 2.442
   * - ``gasp_succ_drv/fire_n``
     - 0
     - 2.477
     - 0
     - 2.477
   * - ``gasp_succ_drv/succ_n``
     - 0
     - 0.581
     - 0
     - 0.581
   * - ``gasp_pred_drv/pred_k``
     - 0
     - 0.588
     - 0
     - 0.588
   * - ``gasp_and/pred_n``
     - 0
     - 1.220
     - 0
     - 1.220
   * - ``gasp_and/nor``
     - 0
     - 0.949
     - 0
     - 0.949
   * - ``gasp_and/fire_b``
     - 0
     - 1.220
     - 0
     - 1.220

The ``fire`` gates are ``pull_down``, ``keep_fire``, ``inv_fire_n`` and
``inv_fire_p``. The ``mc`` gates are ``master_clear``, ``keep_mc``,
``nor_mc_n`` and ``nor_mc_p``. ``mc`` is driven from outside the column, so no
device of the three parts is sized against it.

Device table
------------

Every device of the three parts follows. Load is the total of the net that the
device drives (for a keeper device, the wire that its stack drives), g is the
logical effort of its input, and f is the stage effort of its edge at the
drawn width. Path "reset" marks the half of a path gate that acts on the
reset edge, and "forward+reverse" a device that both paths use. A device held
at the minimum has no g, ideal W or f. The ideal W and W of ``pull_up`` are
totals over its three fingers.

.. csv-table:: Device sizes (``tclsh sizing/size.tcl``, run of 2026-12-19)
   :header: Cell, Device, Type, Drives, Load (fF), g, Ideal W (um), W (um), L (um), f, Path, Note

   ``gasp_succ_drv``, ``inv_fire_n``, nfet, ``fire_n``, 2.48, 1.00, 0.171, 0.42, 0.15, 1.22, forward, clamped
   ``gasp_succ_drv``, ``inv_fire_p``, pfet, ``fire_n``, 2.48, 1.00, 0.609, 0.61, 0.15, 2.99, reset,
   ``gasp_succ_drv``, ``pull_up``, pfet, state, 7.65, 0.74, 1.881, 1.89, 0.15, 2.99, forward,
   ``gasp_succ_drv``, ``keep_fire_n``, nfet, state, 7.65, ,, 0.42, 0.17, , off, minimum
   ``gasp_succ_drv``, ``keep_succ_n``, nfet, state, 7.65, ,, 0.42, 0.17, , off, minimum
   ``gasp_succ_drv``, ``inv_succ_n``, nfet, ``succ_n``, 0.58, 2.06, 0.044, 0.42, 0.17, 0.32, off, clamped
   ``gasp_succ_drv``, ``inv_succ_p``, pfet, ``succ_n``, 0.58, 2.06, 0.241, 0.42, 0.25, 1.72, off, clamped
   ``gasp_pred_drv``, ``pull_down``, nfet, state, 7.65, 0.26, 0.528, 0.42, 0.15, 3.77, reverse, clamped
   ``gasp_pred_drv``, ``master_clear``, nfet, state, 7.65, ,, 0.42, 0.17, , off, minimum
   ``gasp_pred_drv``, ``inv_pred_n``, nfet, ``pred_k``, 0.59, 2.06, 0.045, 0.42, 0.17, 0.32, off, clamped
   ``gasp_pred_drv``, ``inv_pred_p``, pfet, ``pred_k``, 0.59, 2.06, 0.245, 0.42, 0.25, 1.75, off, clamped
   ``gasp_pred_drv``, ``keep_pred_k``, pfet, state, 7.65, ,, 0.42, 0.25, , off, minimum
   ``gasp_pred_drv``, ``keep_fire``, pfet, state, 7.65, ,, 0.42, 0.25, , off, minimum
   ``gasp_pred_drv``, ``keep_mc``, pfet, state, 7.65, ,, 0.42, 0.25, , off, minimum
   ``gasp_and``, ``inv_pred_n``, nfet, ``pred_n``, 1.22, 1.00, 0.084, 0.42, 0.15, 0.60, forward, clamped
   ``gasp_and``, ``inv_pred_p``, pfet, ``pred_n``, 1.22, 1.00, 0.300, 0.42, 0.15, 2.14, reset, clamped
   ``gasp_and``, ``nor_pred_n``, nfet, ``nor``, 0.95, 2.48, 0.066, 0.42, 0.15, 0.47, reset, clamped
   ``gasp_and``, ``nor_succ_n``, nfet, ``nor``, 0.95, 2.48, 0.066, 0.42, 0.15, 0.47, reset, clamped
   ``gasp_and``, ``nor_mc_n``, nfet, ``nor``, 0.95, 2.54, 0.072, 0.42, 0.17, 0.52, off, clamped
   ``gasp_and``, ``nor_pred_p``, pfet, ``nor``, 0.95, 2.48, 0.700, 0.69, 0.15, 3.04, forward+reverse, clamped
   ``gasp_and``, ``nor_succ_p``, pfet, ``nor``, 0.95, 2.48, 0.700, 0.69, 0.15, 3.04, forward+reverse, clamped
   ``gasp_and``, ``nor_mc_p``, pfet, ``nor``, 0.95, 2.54, 0.700, 0.69, 0.15, 3.04, forward+reverse, clamped
   ``gasp_and``, ``inv1_n``, nfet, ``fire_b``, 1.22, 1.00, 0.084, 0.42, 0.15, 0.60, forward+reverse, clamped
   ``gasp_and``, ``inv1_p``, pfet, ``fire_b``, 1.22, 1.00, 0.300, 0.42, 0.15, 2.14, reset, clamped
   ``gasp_and``, ``inv2_n``, nfet, ``fire``, 5.46, 1.00, 0.377, 0.42, 0.15, 2.69, reset, clamped
   ``gasp_and``, ``inv2_p``, pfet, ``fire``, 5.46, 1.00, 1.341, 0.69, 0.15, 5.83, forward+reverse, clamped

Type nfet is ``nfet_01v8`` and pfet is ``pfet_01v8_hvt``. In the NOR,
``nor_mc_p`` is at ``VPWR``, ``nor_succ_p`` in the middle and ``nor_pred_p``
at the output. The logical effort of the ``mc`` input is 2.54 instead of 2.48
because ``nor_mc_n`` is drawn at the off L. The NOR pfets miss their ideal
width by 0.01 um, so their clamp costs little.

Off current against channel length
----------------------------------

Draw every off device at L = 0.17 um for ``nfet_01v8`` and at L = 0.25 um for
``pfet_01v8_hvt``. These two lengths give the least off current summed over
the tt and ss corners, and ``sizing/lengths.tcl`` holds them as
``off_length(nfet_01v8)`` and ``off_length(pfet_01v8_hvt)``. Currents are for
W = 1 um.

.. list-table:: Chosen lengths (``tclsh sizing/leakage.tcl -check``, run of 2026-12-19)
   :header-rows: 1

   * - Device
     - L (um)
     - Off at tt (pA)
     - Off at ss (pA)
     - Sum (pA)
     - On at tt (µA)
     - On at tt, L = 0.15 um (µA)
   * - ``nfet_01v8``
     - 0.17
     - 0.0367
     - 0.444
     - 0.481
     - 432
     - 477
   * - ``pfet_01v8_hvt``
     - 0.25
     - 0.0328
     - 0.0368
     - 0.0696
     - 79.2
     - 134

The longer length costs drive. Against the minimum L of 0.15 um, the
``nfet_01v8`` at 0.17 um loses about 10% of its on current at both corners,
and the ``pfet_01v8_hvt`` at 0.25 um loses 41% at tt and 46% at ss. The sizing
method above widens a device at the off L by the same ratio to keep its drive.

Choice rule
~~~~~~~~~~~

For each device type the chosen L is the one whose off current, summed over
tt and ss, is least. Sums that agree within one part in a million count as a
tie, and a tie goes to the shorter L because it has the higher on current.
Note that the ss figures are 9 to 35 times the tt figures for the
``nfet_01v8``, so in practice the ss corner decides that device.

Conditions
~~~~~~~~~~

.. list-table:: Corners of the off-current study
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (°C)
   * - tt
     - tt
     - 1.80
     - 25
   * - ss
     - ss
     - 1.60
     - 100

Each device is instanced from the combined sky130A library with W = 1 um and
its own drain supply, so its current is read alone. An off device has gate,
source and body tied and \|Vds\| = VDD. An on device has \|Vgs\| = \|Vds\| =
VDD. The analysis is an operating point with ``gmin = 1e-15`` and
``abstol = 1e-18``. At the default gmin of 1e-12 S most of a femtoamp figure
would be simulator conductance. Every length in the sweep has a model bin at
W = 1 um, so none was dropped.

Off and on current at tt
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Off and on current at tt (``tclsh sizing/leakage.tcl -check``, run of 2026-12-19)
   :header-rows: 1

   * - L (um)
     - ``nfet_01v8`` off (pA)
     - ``nfet_01v8`` on (µA)
     - ``pfet_01v8_hvt`` off (pA)
     - ``pfet_01v8_hvt`` on (µA)
   * - 0.15
     - 0.217
     - 477
     - 1.52
     - 134
   * - 0.16
     - 0.0819
     - 453
     - 1.08
     - 129
   * - 0.17
     - 0.0367
     - 432
     - 0.691
     - 124
   * - 0.18
     - 0.0210
     - 413
     - 0.341
     - 120
   * - 0.20
     - 0.0266
     - 387
     - 0.146
     - 105
   * - 0.22
     - 0.0327
     - 364
     - 0.0728
     - 92.7
   * - 0.25
     - 0.0420
     - 335
     - 0.0328
     - 79.2
   * - 0.30
     - 0.0743
     - 307
     - 0.0629
     - 63.6
   * - 0.35
     - 0.103
     - 282
     - 0.106
     - 54.1
   * - 0.40
     - 0.118
     - 258
     - 0.161
     - 47.4
   * - 0.50
     - 0.119
     - 221
     - 0.294
     - 38.7
   * - 0.60
     - 0.0831
     - 190
     - 0.445
     - 32.0
   * - 0.80
     - 0.0537
     - 151
     - 0.638
     - 23.9
   * - 1.00
     - 0.0406
     - 126
     - 0.755
     - 18.9

Off and on current at ss
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Off and on current at ss (``tclsh sizing/leakage.tcl -check``, run of 2026-12-19)
   :header-rows: 1

   * - L (um)
     - ``nfet_01v8`` off (pA)
     - ``nfet_01v8`` on (µA)
     - ``pfet_01v8_hvt`` off (pA)
     - ``pfet_01v8_hvt`` on (µA)
   * - 0.15
     - 1.98
     - 281
     - 0.692
     - 84.9
   * - 0.16
     - 0.920
     - 266
     - 0.427
     - 78.6
   * - 0.17
     - 0.444
     - 254
     - 0.301
     - 74.4
   * - 0.18
     - 0.613
     - 246
     - 0.200
     - 70.5
   * - 0.20
     - 0.874
     - 230
     - 0.104
     - 62.0
   * - 0.22
     - 1.13
     - 216
     - 0.0632
     - 54.5
   * - 0.25
     - 1.47
     - 199
     - 0.0368
     - 45.8
   * - 0.30
     - 2.54
     - 181
     - 0.0301
     - 37.5
   * - 0.35
     - 3.37
     - 163
     - 0.0382
     - 32.2
   * - 0.40
     - 3.73
     - 148
     - 0.0527
     - 28.6
   * - 0.50
     - 3.56
     - 123
     - 0.0941
     - 23.7
   * - 0.60
     - 2.64
     - 107
     - 0.135
     - 19.1
   * - 0.80
     - 1.75
     - 84.4
     - 0.189
     - 14.1
   * - 1.00
     - 1.32
     - 70.0
     - 0.218
     - 10.9

Cross-check
~~~~~~~~~~~

The ``nfet_01v8`` off current at L = 0.18 um and tt was computed a second time
by a DC sweep of the drain from 0 V to VDD, reading the current at VDD. The
study fails if the two figures differ by more than 10%.

.. list-table:: Off-current cross-check (``tclsh sizing/leakage.tcl -check``, run of 2026-12-19)
   :header-rows: 1

   * - Analysis
     - Off current (A)
   * - Operating point
     - 2.1021e-14
   * - DC sweep at VDD
     - 2.1025e-14

The two agree within 0.02%. Both analyses use the same gmin, so the check
confirms the operating point but not the gmin floor described below.

Limits of the figures
~~~~~~~~~~~~~~~~~~~~~

Off current is not monotonic in L for either device. The ``nfet_01v8`` off
current is least near 0.17 to 0.18 um and rises to a peak near 0.40 to
0.50 um before it falls again. The ``pfet_01v8_hvt`` off current is least near
0.25 to 0.30 um and rises on both sides. Do not assume that a longer device
leaks less.

The ``nfet_01v8`` ranking of 0.17 um against 0.18 um is not robust. At tt the
0.18 um device leaks less, while at ss it leaks more, and 0.18 um is the edge
between two model bins. The ss corner shifts the effective length and width
of the devices, and a device simulated just under 0.18 um at ss showed that
the off current steps up at this edge. If you need a firmer choice for this
device, compare L values either side of 0.18 um before you fix the layout.

The ``pfet_01v8_hvt`` model includes gate-induced drain leakage, which
accounts for most of its off current at the short and long ends of the sweep.
This is the most likely reason that its ss figures are below its tt figures
at every length but 0.25 um, because the ss corner runs at the lower supply.
The ``nfet_01v8`` model has no gate-induced drain leakage, and neither model
includes gate tunnelling current.

Every off figure still contains gmin × VDD of simulator conductance across the
drain junction (1.8 fA at tt, 1.6 fA at ss). This is about 9% of the smallest
tt figure and 5% of the smallest ss figure. The devices have no drain area or
perimeter (``ad`` and ``pd`` are left at zero), so junction leakage of the
drawn diffusion is not included.

Hand-calculation check
----------------------

The measured gate capacitance at L = 0.15 um is compared with Cox W L from the
oxide thickness of the model bin that covers W = 1 um and L = 0.15 um at tt.
Cox is 3.9 × 8.854e-12 F/m divided by ``toxe``. The overlap term is
``cgso`` + ``cgdo`` of the same bin, and the fringe term twice ``cf``. Their
sum is the gate capacitance in strong inversion, which bounds the ramp average
from above.

.. list-table:: Gate capacitance per um at L = 0.15 um (measured figure from ``tclsh sizing/size.tcl``, run of 2026-12-19)
   :header-rows: 1

   * - Figure
     - ``nfet_01v8``
     - ``pfet_01v8_hvt``
   * - ``toxe`` (nm)
     - 4.148
     - 4.23
   * - Cox (fF/um²)
     - 8.325
     - 8.163
   * - Cox W L, W = 1 um, L = 0.15 um (fF)
     - 1.249
     - 1.224
   * - overlap, ``cgso`` + ``cgdo`` (fF)
     - 0.490
     - 0.119
   * - fringe, 2 ``cf`` (fF)
     - 0.003
     - 0.024
   * - strong-inversion bound (fF)
     - 1.741
     - 1.367
   * - measured ramp average (fF)
     - 1.257
     - 1.003
   * - measured / Cox W L
     - 1.01
     - 0.82
   * - measured / bound
     - 0.72
     - 0.73

For the nfet, Cox = 3.9 × 8.854e-12 / 4.148e-9 = 8.325e-3 F/m² =
8.325 fF/um², and 8.325 × 1 × 0.15 = 1.249 fF. Both measured figures lie
about a quarter below the strong-inversion bound, as they should, because the
channel exists only for the part of the ramp beyond the threshold voltage. A
measurement off by a factor of 2 would stand out. Twice the nfet figure
(2.51 fF) exceeds the bound, and half of it (0.63 fF) is barely more than the
overlap term alone.

Reproducing the figures
-----------------------

The figures above come from runs of 2026-12-19, made from the project root
with ngspice 45 and the combined sky130A models under ``$PDK_ROOT``. Run the
study with:

.. code-block:: sh

   make sizing

It runs ``sizing/leakage.tcl -check`` and then ``sizing/size.tcl``, which
rewrite ``sizing/lengths.tcl`` and ``sizing/sizes.tcl``. ``make check`` runs
the same study and fails when either table then differs from the committed
one, so commit both tables with the change that moves them.

``sizing/leakage.tcl`` writes one deck per corner into ``build/sizing``, runs
the two corners side by side, and takes about 10 s, or about 20 s with
``-check``. It writes ``build/sizing/offcurrent_tt.csv`` and
``build/sizing/offcurrent_ss.csv`` and regenerates ``sizing/lengths.tcl``. Use
``-corner tt`` or ``-corner ss`` to run one corner, which leaves
``sizing/lengths.tcl`` unchanged, and ``-dir`` to write elsewhere.

``sizing/size.tcl`` reads ``sizing/lengths.tcl`` and the slice rule table,
writes ``build/sizing/capacitance.spice``, runs it, and takes about 10 s. It
prints the device figures, the net loads, the device table and the path
efforts, and regenerates ``sizing/sizes.tcl``. Use ``-dir`` to put the deck
and its log elsewhere. Run it again whenever ``sizing/lengths.tcl``, a stated
load or the slice rows change, and rebuild the cells afterwards.

Either script stops with a non-zero exit status on any ngspice error or
missing or non-numeric value, and ``sizing/size.tcl`` then leaves
``sizing/sizes.tcl`` as it was. The stated loads, the drawing limits, the
step-up and the on currents of the off-current study are named values at the
top of ``sizing/size.tcl``. If ``sizing/lengths.tcl`` names an off L that is
not among those on currents, the script stops and asks for it.

The parsing, sizing and clamping code is tested without the kit's models by:

.. code-block:: sh

   tclsh tests/leakage.test
   tclsh tests/size.test
