Drawn core
==========

``tcore`` is the discriminator ``disc`` and the threshold DAC ``tdac`` (with R_TH and the ``vb``
buffer) drawn as one cell. ``xschem/tcore.sch`` places the two schematics, ``layout/tcore.tcl`` draws
the layout in Magic from the PDK's own device generators, and the channel simulates the extracted
netlist in place of the two schematics. ``make layout`` writes ``build/layout/tcore.gds``, runs
``signoff run signoff/tcore.toml`` (DRC, LVS, extraction and the ``core`` bench), redraws
``doc/tcore-layout.png`` and runs ``thr`` on the channel at tt.

.. image:: tcore-layout.png

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 50

   * - port
     - direction
     - metal
     - description
   * - ``inp``
     - in
     - m2, left
     - shaper output ``sh_out``
   * - ``vref``
     - in
     - m2, left
     - shaper baseline ``vref_sh``, copied onto ``vb`` by the buffer
   * - ``iref``
     - in/out
     - m3, right
     - DAC reference current, sunk by the bias block
   * - ``ib``
     - in
     - m2, left
     - discriminator bias current ``ib_disc``, sunk by the bias block
   * - ``c0`` to ``c4``, ``rnd``
     - in
     - m2, left
     - code and rounding bit from the trim register
   * - ``hit``
     - out
     - m2, left
     - hit flag
   * - ``vth``
     - out
     - m3, right
     - threshold, kept as a port so that benches can probe it
   * - ``vdd``, ``vss``
     - supply
     - m4 straps, left
     - every supply rail of the cell runs to these straps

Floor plan
----------

The DAC array fills the middle. It is two rows of columns, the second row turned by 180 degrees about
the array centre and shifted by half a column. Each column holds one unit source (L = 15 um, W = 0.5 um,
turned upright) over its steering pair, and the two rows face each other across the twelve code tracks
(``c0`` to ``c4``, ``rnd`` and their complements). Units of the same bit sit in pairs of columns that are
point-symmetric about the centre, so every even group has its centroid there. The unit of ``c0`` is in
the centre column of the upper row. The two series sources of the half-LSB cell are the next two columns
of the upper row, joined on metal 3, and the ``vb`` buffer's tail source sits beside them in the lower
row. The eleven reference diodes fill the outer pairs. One dummy column closes each end of both rows,
and every spare slot is a dummy. Dummies have every terminal on ``vdd``.

The code inverters sit on the code tracks at the left end of the array inside a p-tap guard ring, and the
comparator's output stages (m9 to m16) sit in a ring of their own at the left of the discriminator,
where the middle bundle of the discriminator passes through them. R_TH stands at the right of the array
between two dummies of the same size in one guard ring, with ``vth`` at its upper end and ``vb`` at the
lower one. The discriminator is above the array, with the input pair drawn as one eight-finger device
in ABBA order and the load as one four-finger device in ABBA order above it. The buffer is below the
array with the 16 um by 16 um Miller capacitor at its right.

Wiring follows one rule: metal 1 runs vertically from a device terminal to its track, metal 2 tracks run
horizontally, and metal 3 joins tracks of one net across rows. The script draws each track once, from the
leftmost to the rightmost terminal that reaches it.

Sizes
-----

The counts and sizes at the top of ``layout/tcore.tcl`` must equal those of ``xschem/disc.sch`` and
``xschem/tdac*.sch``, since LVS compares them: the unit and switch sizes, the units of each bit, the
reference diodes, the dummy columns, the finger counts of the input pair and its load, and R_TH. The
column assignment is derived from the counts, so a change of count needs no other edit.

Two behaviours of the PDK's generators are handled in the script. A MOSFET drawn with its gate contacts
on one side only is not centred on its origin, so the script takes the centre of the gate area. The
resistor and capacitor cells carry a fixed bounding box that Magic uses when it places them, so the
script places by that box where one exists.

Checks
------

``signoff/tcore.toml`` includes the locked ``signoff/tcore.limits.toml``. Its ``core`` bench
(``benches/core.sp``, measured by ``scripts/core.py``) drives the extracted core as the channel does:
``inp`` through 18 kOhm and 60 fF (the shaper's closed-loop output resistance in the signal band,
measured at ``sh_out`` of the channel at tt), ``vref`` and ``iref`` from a 0.71 V bandgap stand-in
across a res_high_po string like R_REF, ``ib`` from an nmos mirror of a PTAT current, the code pins
through 2 kOhm drivers and ``hit`` into 100 fF and an inverter input. The codes count up through every
code with ``rnd`` 0 and 1, one 7 us window each, and a slow ramp (24 mV/us) on ``inp`` rises from 30 mV
below ``vref`` to 90 mV above it in every window. A window is an error when ``hit`` never rises (missed),
rises more than once or is high before the ramp (extra), or rises more than 20 mV from the DAC level
``vth - vref``. A trip point that is not above the one of the window before is out of order.

The planted layout fault ``tests/faults/half_cell_open.patch`` leaves out the ``vth`` via of the
half-LSB cell's steering pair, which LVS must refuse.

Results
-------

From ``signoff run signoff/tcore.toml`` (SIGNOFF PASS) on the extracted layout, four mismatch samples at
each corner, 2026-12-22. The area is 11465 um2.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 20 20

   * - corner
     - ``errors``
     - LSB (mV)
     - median trip above DAC level (mV)
     - DRC, LVS
   * - tt
     - 0
     - 2.09 to 2.20
     - 2.1 to 8.2
     - clean, match
   * - ss_cold
     - 0
     - 2.05 to 2.19
     - 2.7 to 8.8
     - clean, match
   * - ff_hot
     - 0
     - 2.12 to 2.22
     - 1.7 to 7.7
     - clean, match
