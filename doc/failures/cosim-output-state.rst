Trim logic outputs lost between runs
====================================

In ``signoff sim signoff/channel.toml thr --corner tt`` (schematic) the first bisection run after the search applied code 0 with ``rnd`` 0 to the DAC, although
``force_en`` was high and ``force_code`` was 18.

Cause
  ngspice's d_cosim sets its output nodes to zero at the start of every run, but the Verilator model
  reports an output only when it differs from the value it had at the end of the previous run in the
  same ngspice process. Outputs that did not change between the runs (``rnd`` and parts of the code)
  therefore stayed at zero.

Fix
  The co-simulation wrapper ``trim_cosim`` inverts its code, ``rnd`` and ``done`` outputs while a bench
  marker is high for the first 20 ns of each run, so every output changes twice and is reported. The
  trim logic itself is unchanged. ``thr`` checks in every run that the forced code and ``rnd`` 1 reach
  the DAC.
