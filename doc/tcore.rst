Drawn core
==========

``tcore`` is the discriminator ``disc`` and the threshold DAC ``tdac`` (with R_TH and the ``vb``
buffer) drawn as one cell. ``xschem/tcore.sch`` places the two schematics, ``layout/tcore.tcl`` draws
the layout in Magic from the PDK's own device generators, and the channel simulates the extracted
netlist in place of the two schematics. ``make layout`` writes ``build/layout/tcore.gds``, runs
``signoff run signoff/tcore.toml`` (DRC, LVS, extraction and the ``core`` bench), redraws
``doc/tcore-layout.png`` and runs ``thr`` on the channel at tt.

.. image:: tcore-layout.png

The picture is the layout that ``make layout`` writes, drawn from its GDS by ``scripts/layout_png.py``.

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
turned upright) over its steering pair, and the two rows face each other across fourteen tracks: the
code tracks (``c0`` to ``c4``, ``rnd`` and their complements) and a ``vdd`` and a ``vss`` track for the
pedestal. Units of the same bit sit in pairs of columns that are point-symmetric about the centre, so
every even group has its centroid there. The unit of ``c0`` is in the centre column of the upper row. The
four pedestal units are two such pairs, placed after the units of ``c4``, and their steering gates sit
on ``vss`` (to ``vth``) and ``vdd`` (to the dump), so they are always on. The two series sources of the
half-LSB cell are the next two columns of the upper row, joined on metal 3, and the ``vb`` buffer's tail
source sits beside them in the lower row. The eleven reference diodes fill the outer pairs. One dummy
column closes each end of both rows, and every spare slot is a dummy. Dummies have every terminal on
``vdd``.

The code inverters sit on the code tracks at the left end of the array inside a p-tap guard ring, and the
comparator's output stages (m9 to m16) sit in a ring of their own at the left of the discriminator,
where the middle bundle of the discriminator passes through them. R_TH stands at the right of the array
between two dummies of the same size in one guard ring, with ``vth`` at its upper end and ``vb`` at the
lower one.

The discriminator is above the array. Its input pair (32 fingers of 10 um) is drawn as two devices of
16 fingers, each in ABBA order, with an n-well tap between them and at both ends, so that no p-diffusion
lies more than 15 um from a tap. The load (eight fingers of 4 um a side) is drawn as two devices of
four fingers in ABBA order on either side of the centre of the pair, with a p-tap between them and at
both ends, so that no n-diffusion lies more than 15 um from a tap. The buffer is below the array: its input pair is one four-finger device
in ABBA order (``vb``, ``vref``, ``vref``, ``vb``) in a well of its own on ``t``, tapped at both ends and
along its lower edge, and under it are the mirror and the output device (ten fingers of 17.8 um, L = 5
um) between two p-tap strips. The 32 um by 32 um Miller capacitor is at the right of the buffer.

Wiring follows one rule: metal 1 runs vertically from a device terminal to its track, metal 2 tracks run
horizontally, and metal 3 joins tracks of one net across rows. The script draws each track once, from the
leftmost to the rightmost terminal that reaches it. The ``vdd`` and ``vss`` tracks between the rows run
left to the supply straps.

Sizes
-----

The counts and sizes at the top of ``layout/tcore.tcl`` must equal those of ``xschem/disc.sch`` and
``xschem/tdac*.sch``, since LVS compares them: the unit and switch sizes, the units of each bit, the
pedestal units, the reference diodes, the dummy columns, the input pair and its load, the second stage,
the hysteresis device ``m8``, the buffer's pair, mirror and output device, the Miller capacitor and R_TH.
The column assignment is derived from the counts, so a change of count needs no other edit. Finger
counts that LVS merges (the buffer's pair and output device, and the parts of the discriminator pair and load)
are set below the sizes as layout choices.

Two behaviours of the PDK's generators are handled in the script. A MOSFET drawn with its gate contacts
on one side only is not centred on its origin, so the script takes the centre of the gate area. The
resistor and capacitor cells carry a fixed bounding box that Magic uses when it places them, so the
script places by that box where one exists.

Hysteresis
----------

The hysteresis current of ``m8`` flows into ``out1`` while ``hit`` is high, so the rising trip point is
the comparator's own and only the falling point moves. At code 0 with ``rnd`` 0 the DAC level is the
pedestal alone (8.7 mV), and the falling point of that code lies at the pedestal plus the trip offset
minus the hysteresis. A hysteresis above the pedestal leaves ``hit`` high on the baseline once it has
risen at the lowest codes (failure note "Hit held at low codes"). ``m8`` is therefore sized for about
0.5 fC, half of the plan's 1 fC.

The hysteresis depends on the ramp rate at which it is read. On the ``core`` bench's 24 mV/us ramps the
comparator's delay adds about 5 mV at each trip point on the extracted core, so those windows read
16.5 to 17.9 mV. The static figure comes from a separate ramp at 0.5 mV/us.

Checks
------

``signoff/tcore.toml`` includes the locked ``signoff/tcore.limits.toml``. Its ``core`` bench
(``benches/core.sp``, measured by ``scripts/core.py``) drives the extracted core as the channel does:
``inp`` through 18 kOhm and 60 fF (the shaper's closed-loop output resistance in the signal band,
measured at ``sh_out`` of the channel at tt), ``vref`` and ``iref`` from a 0.71 V bandgap stand-in
across a res_high_po string like R_REF, ``ib`` from an nmos mirror of a PTAT current, the code pins
through 2 kOhm drivers and ``hit`` into 100 fF and an inverter input. The codes count up through every
code with ``rnd`` 0 and 1, one 12 us window each. In every window a ramp on ``inp`` rises at 24 mV/us
from 30 mV below ``vref`` to 90 mV above it, falls at the same rate back to ``vref`` and rests there for
1.75 us.

A window is an error when ``hit`` never rises (missed), rises more than once or is high before the ramp
(extra), rises more than 20 mV from the DAC level ``vth - vref``, or is still high at the end of the
rest on the baseline (held). A trip point that is not above the one of the window before is out of
order. After the code windows, a second transient holds code 0 with ``rnd`` 0 and ramps ``inp`` from
10 mV below ``vref`` to 25 mV above it and back at 0.5 mV/us, which gives the static hysteresis and the
falling point of code 0.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - figure
     - meaning
   * - ``errors``
     - missed, extra, out-of-order and held windows, held by ``core_function`` to 0
   * - ``held``
     - windows whose ``hit`` is high at the end of the rest on the baseline
   * - ``lsb_mv``
     - DAC step, from the levels of the first and last window
   * - ``offset_mv``
     - median rising trip point above the DAC level on the 24 mV/us ramps
   * - ``hysteresis_ramp_mv``
     - median of rising minus falling trip point on the 24 mV/us ramps
   * - ``hysteresis_mv``
     - rising minus falling trip point at code 0 on the 0.5 mV/us ramp
   * - ``rise_code0_mv``, ``fall_code0_mv``
     - trip points of code 0 on the 0.5 mV/us ramp, above ``vref``

The planted layout fault ``tests/faults/half_cell_open.patch`` leaves out the ``vth`` via of the
half-LSB cell's steering pair, which LVS must refuse.

Results
-------

From ``signoff run signoff/tcore.toml`` in the clean-clone CI run of commit e537b10 (SIGNOFF PASS, the
planted fault caught) on the extracted layout with the discriminator's 16/4 loads, four mismatch samples
at each corner. The area is 15277 um2. Ranges run over the four samples.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 16 16 16 18

   * - corner
     - ``errors``
     - LSB (mV)
     - trip above DAC level on the ramps (mV)
     - static hysteresis (mV)
     - falling point of code 0 (mV)
     - DRC, LVS
   * - tt
     - 0
     - 2.09 to 2.19
     - 4.1 to 7.6
     - 5.0 to 5.1
     - 2.2 to 4.8
     - clean, match
   * - ss_cold
     - 0
     - 2.06 to 2.17
     - 4.7 to 8.3
     - 4.3 to 4.5
     - 2.8 to 5.5
     - clean, match
   * - ff_hot
     - 0
     - 2.12 to 2.21
     - 3.7 to 7.1
     - 5.9 to 6.0
     - 1.6 to 4.3
     - clean, match

At 10.2 mV/fC (the shaper's gain at tt) the static hysteresis at tt is 0.49 to 0.50 fC. On the
24 mV/us ramps the hysteresis reads 16.8 to 17.0 mV (tt), 17.4 to 17.9 mV (ss_cold) and 16.5 mV
(ff_hot). The schematic figures that follow were read with the former 8/4 loads: the schematic of the
same core at tt (``signoff sim signoff/tcore.toml core --schematic``, whose mismatch draws differ from
those of the extracted netlist) read 13.4 to 14.4 mV on the ramps, 4.2 to 4.7 mV of static hysteresis
and a trip point 3.4 to 5.6 mV above the DAC level on the ramps. The drawn core's wiring slows the comparator, which raises both ramp figures.
