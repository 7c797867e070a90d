Hold logic pulling the front end's supply
=========================================

With the baseline holder in place, ``drift`` at tt (``signoff sim``, schematic channel, extracted core)
read a trimmed threshold of 3.81 fC at 27 C and 3.56 fC at 125 C on the forced code 13, a change of
-0.25 fC against -0.023 fC before the holder. The temperature term, 0.25 fC, was above the budget's
0.15 fC, and ``thr`` at tt read an error of 0.56 fC on one mismatch sample at 125 C.

Cause
  The CSA's input device has its source on ``vdd_fe``, which the channel bench ties to ``vdd`` behind
  the supply's 0.5 Ohm. A change of the channel's supply current of 1 uA moves ``vdd_fe`` by 0.5 uV,
  which the input device takes as a step of 0.5 uV across the 100 pF detector, 0.05 fC. The hold
  logic's first inverter is driven by the hold comparator's output, which crosses mid-supply in about
  100 ns while the pulse rises, and its crowbar current with the gates after it reached 34 uA on
  average over 100 ns, 0.6 us before the shaper's peak. The leakage loop's freeze inverter did the same
  on the freeze edge (up to 5 uA at 125 C). The timing and size of both moved with temperature. Found
  by splitting the channel's supply current by block (0 V sources in a copy of the channel netlist) on a
  3.5 fC pulse at 27 and 125 C.

Runs
  Bisection of the threshold of the forced code 13 at tt, on the netlist of the ``drift`` run above, in
  fC at -40, 27 and 125 C:

  .. list-table::
     :header-rows: 1

     * - channel
       - -40 C
       - 27 C
       - 125 C
     * - as drawn, bench supply through 0.5 Ohm
       - 3.955
       - 3.812
       - 3.558
     * - as drawn, bench supply through 1 mOhm
       - 3.999
       - 3.898
       - 3.863
     * - hold comparator's first inverter starved
       - 3.970
       - 3.854
       - 3.739
     * - every hold logic gate starved
       - 3.973
       - 3.851
       - 3.753
     * - and the leakage loop's freeze inverter starved
       - 3.976
       - 3.862
       - 3.790
     * - kept: a 2 uA footer on the first inverter only, headers on the timers' inverters and the freeze
         path, the leakage loop's freeze inverter starved
       - 3.964
       - 3.853
       - 3.744

  Neither the hold itself nor the shaper's clamp moved the change to 125 C by more than 0.035 fC
  (hold tied off, clamp at its first width, same bisection).

Fix
  Starving every gate of the hold logic slowed the hold's start by near 90 ns at ff_hot, and ``func``
  at ff_hot then read a baseline shift of -1.225 fC under the 3.5 fC train (``signoff run``, schematic
  channel, extracted core), because the servo saw the leading edge of every pulse. The kept version
  limits only the gates whose inputs are slow. The hold comparator's first inverter has a footer of
  2 uA, so its crowbar current stays within 2 uA, and the starved pull-down moves its trip towards
  ``vdd``, so ``level`` rises earlier and fast on the edge that starts the hold (on a 3.5 fC pulse at
  ff_hot the hold starts 67 ns earlier than with no limit at all, and the servo moves by 1.1 uV a pulse
  against 6.7 uV). The gates after it see fast edges and are left as they were. The inverters on the
  timers' slow ramps and the freeze path take their pull-up current through headers of 0.25 uA (1 uA
  for the freeze driver), and the leakage loop's freeze inverter through one of ib / 28. The bench
  keeps ``vdd_fe`` on the same node as ``vdd``, the harder case.
