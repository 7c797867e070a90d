# weskit-trigger

weskit-trigger is a hard-macro hit-trigger channel on SKY130 for industrial radiation monitoring. It reads a
100 pF silicon strip or PIN detector carrying 0 to 10 nA of leakage and raises one hit flag when a charge
pulse exceeds a threshold of 4 fC. The threshold is trimmed once, at 27 C and 1.8 V, by a binary search in
on-chip logic, and is specified to stay within 0.5 fC of 4 fC from -40 to 125 C and 1.62 to 1.98 V.

The DAC step current is the bandgap voltage over a res_high_po resistor R_REF, and it develops the
threshold across R_TH, a res_high_po resistor of the same width, on top of the servo-held shaper baseline,
so the threshold in fC depends on one bandgap voltage and one MIM capacitance. The search runs with the
rounding bit off and switches a half-LSB cell on when it ends, which centres the quantisation error of the
trim.

```
            vdd
             |
 detector  +-----+   csa_out  +--------+  sh_out  +------+  hit   +------+
 100 pF ---| csa |------------| shaper |----------| disc |--------| trim |--- code, rnd, done
 0-10 nA   +-----+            +--------+          +------+        +------+
   in  |      |  ^                 | vref_sh          | vth        |  tp (to the tester's pulser)
       |    +-----+                |                  |            |
       +----| lcc |   bias ---- currents and references to every block
            +-----+               +------+ code, rnd  |
                                  | tdac |------------+
                                  +------+
```

## Results

Figures from `signoff run signoff/channel.toml` as `.ci/run` ran it on a clean clone with an empty
HOME and the specification's lock beside it on 2026-12-25 (commit 05e6551, the same circuit, model and
logic as now; the whole of CI took 35 min 55 s on 8 cores), at the three corners of the specification, with the drawn core `tcore` as its
extracted netlist and every other block as its schematic, with estimated wire loads. The verdict was
SIGNOFF PASS for `channel` and for `tcore`. The model row compares the model with those transistors, the
logic rows come from RTL simulation and the flow rows from the routed trim logic. The worst value over
corners, temperatures and mismatch samples is given.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function at typical (`typ.errors`) | 0 | 0 | tt | met |
| function at every corner (`func.errors`), with the 3.5, 20 and 200 fC load trains and the ff_hot spacings | 0 | 0 | all three | met |
| threshold after trim (`thr.err_fc`), 48 runs, extracted core | at most 0.5 fC | 0.285 fC | ss_cold, -40 C, sample 7 | met |
| threshold after trim, stretch | at most 0.3 fC | 0.285 fC | ss_cold, -40 C, sample 7 | met (stretch) |
| ENC (`noise.enc_e`) | at most 2500 e | 2476 e | ff_hot | met |
| ENC, stretch | at most 1800 e | 2476 e | all three above | missed (stretch) |
| leakage shift at 125 C (`leak.shift_fc`) | at most 0.5 fC | 0 fC | all three | met |
| flags after a large pulse (`recov.extra_flags`) | 0 | 0 | all three | met |
| baseline 10 us after 200 fC (`recov.baseline_fc`) | at most 1 fC | 0.333 fC | ss_cold | met |
| CSA input current (`noise.input_ua`) | at least 80 uA | 100.4 uA | ss_cold | met |
| CSA phase margin, 0 pF | at least 55 deg | 83.85 deg | ff_hot | met |
| CSA phase margin, 100 pF | at least 55 deg | 93.0 deg | tt | met |
| bias start-up (`startup.settle_us`) | at most 50 us | 27.3 us | ss_cold, 1 ms ramp | met |
| power at typical (`power.uw`) | at most 600 uW | 410 uW | tt | met |
| other loops (`loops.min_pm_deg`) | at least 45 deg | 70.7 deg | ff_hot | met |
| model against the transistors (`model.err_fc`), code 16, `rnd` 1 | at most 0.3 fC | 0.064 fC | ff_hot | met |
| logic bench failures (`logic.failures`), model | 0 | 0 | no corner | met |
| unknown outputs after reset in Icarus (`logic.reset_unknowns`) | 0 | 0 | no corner | met |
| routing violations of the trim logic (`flow.violations`) | 0 | 0 | no corner | met |
| slack at the slow corner, 5% derate (`flow.slack_slow_ns`) | at least 0 ns | 0.625 ns | ss_100C_1v60 | met |
| slack at the fast corner, 5% derate (`flow.slack_fast_ns`) | at least 0 ns | 0.1546 ns | ff_n40C_1v95 | met |
| derate in the flow's timing (`flow.derate_pct`) | at least 5% | 5% | both | met |

Under load (`func`, same run), each train runs from the loops' periodic steady state and then fires
probes 0.5 fC either side of the threshold. At that fixed point the two integrators' share of the
baseline is -0.017 to -0.0002 fC for the 3.5 fC trains (every 10 us at each corner and every 11 to 30 us
at ff_hot), with hold duties of 0.18 to 0.75, -0.021 to +0.018 fC for the 20 fC trains and -0.043 fC at tt
and -0.026 fC at ff_hot for the 200 fC trains every 10 us, while at ss_cold these hold the loops for good
(duty 1.000) and the held integrators drift 0.0010 fC per ms. No probe fired wrongly or was missed. After
a 200 fC burst the baseline is back within 0.068 fC of its quiet level from 50 us after the burst on, and
within 0.051 fC 1 ms later. The hold engages 140 to 161 ns after `sh_out` crosses 1 fC, and its release
edge moves the baseline by at most 0.0013 fC. The baseline
holder is described in `doc/baseline_holder.rst`, and how its servo was sized for short tracking
windows in the failure note "Baseline moved in short tracking windows". `make hold-level`
(`results/hold_level.txt`, schematic of the hold cell) finds the comparator's level spread by 1.12 to
1.22 mV over 40 samples a corner with no sample at rest, and `make powerup-seeds`
(`results/powerup_seeds.txt`) finds the seven samples that once had no operating point tracking after a
1 us supply ramp at tt and ff_hot.

`make sustained` (`results/sustained.txt`, schematic channel, extracted core) fires 300 pulses of 200 fC
every 10 us from the quiet state and a 4.6 fC pulse 100 us after the last, on the present circuit. The
baseline before each next pulse stays within 0.45 fC of its quiet level at tt, 0.40 fC at ss_cold and
0.50 fC at ff_hot, against the recovery row's 1 fC, so the threshold of each pulse in the train moves by
at most as much, a lower baseline raising it. Every pulse raises exactly one flag, and the 4.6 fC pulse
after the train is flagged at every corner at the searched code, with the baseline 0.19 fC below its
quiet level at tt, 0.01 fC above it at ss_cold and 0.42 fC below it at ff_hot. Sustained trains of
smaller pulses were not run on the present circuit. The shifts of `func` above are the two integrators'
shares at the shooting bench's fixed point, in which every other node starts each shot from its quiet
value, and not the threshold's shift under a sustained train from the quiet state.

On the circuit before the servo's own sample `make drift` (`results/drift.txt`, schematic channel, extracted core) moves the
trimmed threshold of the typical sample from 27 C by +0.094 and -0.031 fC at tt, +0.133 and -0.063 fC at
ss_cold and +0.070 and +0.016 fC at ff_hot, within the budget's temperature term of 0.15 fC at every
corner (+0.156 fC at ss_cold and -40 C with the former servo). The shaper's gain at the threshold's own
pulse carries most of it at -40 C (+0.112 fC at ss_cold), and the CSA's at ff_hot and 125 C (+0.053 fC).
On the channel before the rebuilt holder, 8 mismatch samples at tt reached 0.055 to 0.258 fC, and
0.375 fC on a sample whose hold comparator sat on its level at rest, the fault of the failure note "Hold
comparator on its level at rest" that the rebuilt comparator mends.

`make drift-mc SEEDS=40` at ff_hot (`results/drift-mc-ff_hot.txt`, schematic channel, extracted core)
gave all 40 samples: the trimmed threshold moves from 27 C by a mean of +0.069 fC (sd 0.029 fC) at -40 C
and +0.017 fC (sd 0.038 fC) at 125 C, the largest change 0.141 fC, so the temperature term spreads by
less than the aim of 0.05 fC. The servo's share spreads by 0.011 fC at 125 C, where the former servo's
spread by 0.032 fC, since its self-cascoded mirrors hold its offset's change within 0.45 mV at 3 sigma at
every corner (`make servo-offset`, `results/servo_offset.txt`, failure note "Servo offset over
temperature"), and the discriminator's share by 0.010 fC, with its loads sized for the same aim (failure
note "Discriminator offset over temperature"). The CSA's gain now carries the largest spread at 125 C
(0.024 fC).

On the channel before the rebuilt holder, `make trim TARGET_FC=4` at tt and 27 C gave codes 16 and 15 and thresholds of 3.746 and 3.957 fC on two
mismatch samples (`results/trim.txt`, schematic channel, extracted core, 2026-12-23). A detector pulse
0.01 fC below the forced-code threshold, fired right after the search with the code held in the
register, still raised `hit` on both samples. This listed miss comes from the baseline sag left by the
search's own test pulses and is described in the failure note "Searched code reads lower than the
forced code".

`signoff run signoff/tcore.toml` finds the drawn core clean in DRC, matched in LVS and without a missed,
extra or out-of-order decision over every code with `rnd` 0 and 1 at the three corners with four
mismatch samples (extracted layout), and the planted layout fault fails its LVS (`doc/tcore.rst`).

On the channel before the rebuilt holder, `make corners` recorded the threshold before and after trim at -40, 27 and
125 C on the typical sample at the three corners: all nine points are within 0.5 fC, the worst 0.238 fC at ss_cold and -40 C
(`results/corners.txt`, schematic channel, extracted core). `make mc SEEDS=40` at ff_hot
(`results/mc-ff_hot.txt`, `doc/mc-ff_hot-histogram.png`, same netlists) misses the limit at 125 C on 3
of 34 samples, the worst 0.606 fC, and 6 samples give no value (five operating points that do not
converge, one threshold above 12 fC); at -40 and 27 C every sample that ran is within 0.5 fC.
`make mc SEEDS=40` at ss_cold (`results/mc-ss_cold.txt`, `doc/mc-ss_cold-histogram.png`) finds 39 of 40
samples within 0.5 fC at every temperature, the worst 0.441 fC at -40 C, with codes 6 to 16; sample
10018 did not finish within signoff's 30 minutes. `results/mc.txt` and `doc/mc-histogram.png` hold the 58 samples that an earlier run on the same circuit
finished before it was stopped (35 at tt, 23 at ss_cold), all within 0.5 fC with the worst 0.473 fC
(tt, 125 C). Both are listed in `signoff/pending`. `make crossings` finds every block's rows met at all
four crossings (`results/crossings.txt`, schematic channel, extracted core).

The datasheet is `doc/datasheet.md`, written by `make datasheet` from a CI run's table and the records.

![make typ](doc/typ.png)

## Set-up

On a fresh machine with the tools below, from the project's root:

```
make typ     # the whole channel at typical, its figures and doc/typ.png
make test    # builds everything, runs the measurement tests, signoff run, and prints signoff/pending
```

`.ci/run` installs the Python packages, checks the tools and runs `make test`. `make datasheet` after it
writes the datasheet from that run's table.

## Make targets

| target | what it does |
|---|---|
| `make` | netlists of the leaf cells from xschem, the drawn core, the trim logic for d_cosim, the model's pulse harness under `build/model/` (`make model`), the detector pulse trains |
| `make typ` | the whole channel at tt with the trim and a pulse train up to 200 fC, figures and `doc/typ.png` |
| `make trim TARGET_FC=4` | the trim search at tt and 27 C through d_cosim and Verilator on two mismatch samples (signoff draws at least two), then the threshold by charge bisection and a probe of the register-held code, one line a sample in `results/trim.txt`; a target that is not a number from 0.5 to 8 fC is refused and nothing is written |
| `make layout` | the drawn core from `layout/tcore.tcl`, `signoff run signoff/tcore.toml`, `doc/tcore-layout.png`, and `thr` at tt on the channel with the extracted core |
| `make powerup` | the whole channel from a 1 us supply ramp for 100 ms at every corner, the time until the baseline is ready, in `results/powerup.txt` |
| `make powerup-seeds` | the whole channel for 40 ms from a 1 us supply ramp on the seven mismatch samples that once had no operating point, at tt and ff_hot, whether each ends tracking and when its baseline is ready, in `results/powerup_seeds.txt` |
| `make spacing` | the loops' periodic steady state under 4 fC test pulses 0.5 ms apart at tt, the baseline shift in `results/spacing.txt` |
| `make sustained` | 300 pulses of 200 fC every 10 us from the quiet state and a 4.6 fC pulse 100 us after the last, at every corner, through the `recov` and `func` benches of `benches/sustained.toml`, so that the recovery rows read the baseline before every next slot and the function row every flag; `func` searches the code first; in `results/sustained.txt` |
| `make unit` | the tests of the measurement code |
| `make test` | `make`, `make unit`, the pending list, the `dac` and `hold_level` benches at each corner (no locked row reads them, so `signoff run` leaves them out), `signoff run signoff/tcore.toml` and `signoff run signoff/channel.toml` |
| `make model-check` | the model bench at every corner, one at a time: the model's threshold at code 16 with `rnd` 1 against the transistors' and the fitted parameters, in `results/model_check.txt`, and the tt fit as `model/typical.params` |
| `make model-scurve` | the model's own trim search at `TARGET_FC` from `model/typical.params`, then its S-curve (hit occupancy against charge, noise on) at the trimmed code, in `results/model_scurve.txt` |
| `make drift` | the trimmed threshold's change from 27 C to -40 and 125 C on the typical sample at every corner, split into the shares of the CSA, shaper, DAC, servo and discriminator from a pulse just under each threshold, in `results/drift.txt` |
| `make drift-mc SEEDS=40` | the drift bench over SEEDS mismatch samples at `DRIFT_CORNER` (ff_hot), with each share's mean and spread at -40 and 125 C, in `results/drift-mc-ff_hot.txt` |
| `make hold-level` | the hold comparator's trip level above the held baseline at -40, 27 and 125 C over SEEDS mismatch samples at every corner, with the samples at or below the baseline, in `results/hold_level.txt` |
| `make servo-offset` | the servo transconductor's input offset at 27 C and its change to -40 and 125 C over SEEDS mismatch samples at every corner, its output held at 0.92 V, with each figure's mean, spread and 3-sigma end, in `results/servo_offset.txt` |
| `make corners` | the threshold before and after trim at every corner and at -40, 27 and 125 C on the typical sample, in `results/corners.txt` |
| `make mc SEEDS=40` | the same over SEEDS mismatch samples at every corner, in `results/mc.txt`, with the histogram `doc/mc-histogram.png` |
| `make mc-record` | the record of a `make mc` run that was stopped, from the samples that finished, the others marked NOT RUN |
| `make crossings` | the shortest bench of every block once at each crossing of the specification's ranges, in `results/crossings.txt` |
| `make model-trim` | the trim logic with 64 test pulses a step around the model, 0.5 ms and 20 us apart, with the loops active and frozen, noiseless and on four noise seeds, in `results/model_trim.txt` |
| `make model-rate` | the model's baseline shift under 4, 20 and 200 fC trains from 1 to 100 kHz, split into the previous pulses' tails and the loops' share, and a 3.5 fC train for 200 ms beside the transistors' `func` figure, in `results/model_rate.txt` and `doc/model-rate.png` |
| `make model-burst` | the model's baseline after 100 pulses of 200 fC 10 us apart, over 100 ms of quiet, in `results/model_burst.txt` |
| `make datasheet` | `doc/datasheet.md` from `doc/datasheet.in.md`, the table of the last `signoff run signoff/channel.toml` (from `make test`, or a whole run when there is none), the records in `results/` and its own runs of the `pulse` and `noise` benches at every corner, with its plots |
| `make flow` | the trim logic through the kit's stock OpenROAD flow (`flow/run.sh`, slow and fast Liberty corners, 5% derate), its routing and antenna violations, slack, power and area in `results/flow.txt`, and `doc/trim-flow.png` of the routed block; the flow's `make lvs` fails as installed and is not run |


## Recorded runs

`make corners`, `make mc`, `make crossings` and `make sustained` are too long for CI. Each writes its record with the
command and the commit that made it, keeps every failing run in the record with its reason, and exits
non-zero after writing when a run failed or missed. `JOBS` sets the number of ngspice runs at once (every
core by default), and `RECORD_CORNERS` and `CROSSINGS` pick some corners for a short run.
`MC_NAME` names a mismatch run's record, folder and histogram, so that a run of one corner keeps the
others. `results/sustained.txt` is made on the present circuit. `results/hold_level.txt`,
`results/powerup_seeds.txt`, `results/model_check.txt` and `results/drift-mc-ff_hot.txt` are made on the
circuit before the servo's own sample and the larger leakage integrator (failure note "Baseline walked
under a sustained train of large pulses") and are not run again on it. `results/corners.txt`,
`results/crossings.txt`, `results/mc-ff_hot.txt`, `results/mc-ss_cold.txt`, `results/drift.txt`,
`results/trim.txt`, `results/powerup.txt`, `results/spacing.txt` and the model's records other than
`results/model_check.txt` come from the channel before the rebuilt baseline holder and are not run again
on it; `results/mc.txt` comes from a stopped run on that channel, as `signoff/pending` says.

The threshold records use the command bench `thr_temps`, which has no row. It runs the trim search once
a sample at 27 C and 1.8 V and then the charge bisection of `thr` at -40, 27 and 125 C at the corner's
supply, all in one ngspice process, so that the mismatch sample stays the same. A run gives exactly the
figures of `thr` at each temperature: on samples 10001 and 10002 at tt, the 125 C figures equal those of
`thr` at 125 C and the 27 C figures those of `make trim` (first channel). With the baseline holder a run
takes near 6.6 CPU minutes alone (`make corners`: 19.7 CPU minutes for its three runs) and near 8 minutes
when 8 run at once, so `make mc SEEDS=40` at one corner took 62 minutes with 6 at once. Each line of `results/mc.txt` is one sample at one temperature.

| column | meaning |
|---|---|
| `code` | searched code at 27 C and 1.8 V |
| `code_ok` | 1 when the code is at least 2 away from 0 and 31 |
| `q_untrimmed_fc` | threshold at the reset code 15 with `rnd` 1 |
| `q_fc`, `err_fc` | threshold at the searched code, and its distance from the target |
| `lsb_fc` | step size from the two thresholds |
| `status` | `met`, `MISSED` (over the limit of the locked row `threshold_trimmed`), `FAILED` with the reason, or `NOT RUN` when the run was stopped first |

The crossings are corners of `benches/crossings.toml`, which includes `signoff/channel.toml` and lies
outside `signoff/`, so the sign-off run of CI never picks them up.

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| `ss_cold_hv` | ss | 1.98 V | -40 C | high |
| `ff_hot_lv` | ff | 1.62 V | 125 C | low |
| `ss_cold_rc_low` | ss | 1.62 V | -40 C | low |
| `ff_hot_rc_high` | ff | 1.98 V | 125 C | high |

The first two move the supply of the locked `ss_cold` and `ff_hot` corners to its other end, and the last
two pair slow transistors with fast passives and fast transistors with slow ones.

| block | bench |
|---|---|
| `csa` | `pm` |
| `lcc`, `shaper` | `loops` |
| `bias` | `startup` and `loops` |
| `tdac` | `dac` |
| `disc` and the whole channel | `func` |

`func` stands for the discriminator and the whole channel because it is the only short bench in which
every block and the trim logic must work together. It drives the discriminator on both sides of the
threshold (1 to 3 fC must stay quiet, 5 to 200 fC must each raise exactly one flag) after a search at
the crossing itself, so a second flag after 200 fC counts as well.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE | every bench |
| xschem | netlists of the leaf cells |
| Magic | the drawn core from the PDK's device generators |
| KLayout (Python module) | the picture of the drawn core |
| Verilator (through `ngspice vlnggen`, and `--binary` for the model) | the trim logic inside ngspice through d_cosim, and the real-number model of the channel |
| Python 3 with NumPy, Matplotlib, Pillow | measurement scripts, the plot of `make typ` |
| Icarus Verilog | the reset test of the trim logic |
| OpenROAD flow scripts under `$FLOW_HOME` with Yosys | the trim logic's synthesis, placement and routing on sky130_fd_sc_hd |
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| SKY130 PDK under `$PDK_ROOT` | sky130_fd_pr devices and their xschem symbols |

signoff prints a verdict on its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on the pending list in `signoff/pending`.

## Where things are

| block | source | function |
|---|---|---|
| `csa` | `xschem/csa.sch` | folded-cascode charge amplifier, PMOS input in weak inversion, Cf 1 pF, Rf 4 MOhm |
| `lcc` | `xschem/lcc.sch` | leakage compensation loop sinking the detector's DC current, frozen by `freeze` |
| `shaper` | `xschem/shaper*.sch` | CR-RC shaper with pole-zero cancellation, clamp, baseline servo and the hold cell `shaper_hold` (`doc/baseline_holder.rst`) |
| `disc` | `xschem/disc.sch` | preamplifier, hysteretic comparator and output buffer |
| `tdac` | `xschem/tdac*.sch` | 5-bit current-steering threshold DAC with the half-LSB cell and R_TH |
| `bias` | `xschem/bias*.sch` | Banba bandgap with start-up, PTAT currents, V_BG, `vref_sh` and I_REF |
| `tcore` | `xschem/tcore.sch`, `layout/tcore.tcl` | `disc` and `tdac` drawn as one cell, simulated extracted in the channel |
| `channel` | `spice/channel.spice` | the blocks with `tcore`, the trim logic and the estimated wire loads |
| model | `model/*.sv` | real-number model of the channel, `channel_model` at its top, with the pulse harness `model/pulse_tb.sv` (`doc/model.rst`) |
| `trim` | `rtl/trim.sv` | binary search, rounding bit, pin override; `rtl/trim_cosim.sv` wraps it for d_cosim |

Benches are in `benches/`, their measurement scripts in `scripts/`, the sign-off configuration in
`signoff/channel.toml` (it includes the specification's locked limits), design notes in `doc/`.

## Channel ports

| port | direction | description |
|---|---|---|
| `in` | in | detector node, DC coupled |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `vdd_fe` | supply | source of the CSA input device and the reference of the input charge; it needs its own pad and a quiet supply decoupled to the detector's return, as in the benches (its own source and 0.5 Ohm bond, 100 pF to the return): a change of 40 uV on it against that return puts 4 fC on the input (0.1 fC per uV on 100 pF) |
| `clk` | in | 10 MHz trim clock, may stop after the trim |
| `rst_n` | in | asynchronous reset of the trim logic: code 15, `rnd` 1, `done` 0 |
| `trim_start` | in | starts the search on its rising edge |
| `tp` | out | test-pulse strobe, one clock wide, for the tester's charge injector |
| `hit` | out | hit flag, active high, asynchronous |
| `force_en`, `fc0` to `fc4` | in | override of the trim register by pins |
| `c0` to `c4`, `rnd`, `done` | out | code and rounding bit at the DAC, end of search |

The search waits `WAIT_CYCLES` clock cycles (1,000,000, 100 ms at 10 MHz) after `trim_start` before its
first test pulse, and `hit` is valid after the same time from power-up. The baseline is ready 17.1 to 18.2
ms after a 1 us supply ramp over the three corners (`make powerup`, `results/powerup.txt`, schematic
channel, extracted core).
Test pulses are at least `GAP_CYCLES` cycles apart (0.5 ms in silicon).
