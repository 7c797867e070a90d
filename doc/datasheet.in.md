# weskit-trigger datasheet

weskit-trigger is a hit-trigger channel for one silicon strip or PIN detector of about 100 pF, delivered
as a hard macro on SKY130. It integrates the detector's charge, shapes it to a 1 us CR-RC pulse and
raises `hit` while the pulse exceeds a threshold of 4 fC. The threshold is trimmed once, at 27 C and
1.8 V, by an on-chip binary search of a 5-bit DAC code, and is held within 0.5 fC of 4 fC from -40 to
125 C, from 1.62 to 1.98 V and with 0 to 10 nA of detector leakage.

The threshold is a DAC voltage developed across a res_high_po resistor by a current set by the bandgap
voltage over a second res_high_po resistor, so the resistors' temperature coefficient cancels and the
threshold in charge follows one bandgap voltage and one MIM capacitance. A baseline holder keeps the
shaper's baseline where it is between pulses and does not follow the mean of the signal. Under 300
pulses of 200 fC every 10 us from the quiet state the threshold of each next pulse moves by at most
0.45 fC at tt, 0.40 fC at ss_cold and 0.50 fC at ff_hot (see "Baseline under load").

## Block diagram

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

| block | function |
|---|---|
| `csa` | folded-cascode charge-sensitive amplifier, PMOS input in weak inversion, Cf 1 pF with Rf 4 MOhm |
| `lcc` | leakage compensation, a slow transconductor that sinks the detector's DC current at `in` |
| `shaper` | pole-zero network and CR-RC shaper of 1 us peaking, with the baseline holder and the hold logic of both slow loops |
| `disc` | differential preamplifier into a hysteretic comparator and an output buffer |
| `tdac` | 5-bit binary current-steering DAC with a half-LSB rounding cell, into R_TH on top of `vref_sh` |
| `bias` | Banba bandgap with start-up, PTAT currents and the DAC's reference current |
| `trim` | binary search of the code, code register with pin override (SystemVerilog, placed and routed on sky130_fd_sc_hd) |

`disc` and `tdac` form the drawn core `tcore`. The other analog blocks are simulated as schematics.

## Pins

| pin | direction | description |
|---|---|---|
| `in` | in | detector node, DC coupled; positive charge flows in |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `vdd_fe` | supply | source of the CSA input device and the reference of the input charge; needs its own pad and a quiet supply decoupled to the detector's return: a change of 40 uV on it against that return puts 4 fC on the input (0.1 fC per uV on 100 pF) |
| `clk` | in | 10 MHz trim clock; may stop after the trim |
| `rst_n` | in | asynchronous reset of the trim logic, active low |
| `trim_start` | in | starts the search (test mode) |
| `tp` | out | test-pulse strobe, one clock wide, that fires the tester's calibrated charge injector |
| `hit` | out | hit flag, active high, asynchronous |
| `force_en`, `force_code[4:0]` | in | override of the trim register |
| `code[4:0]`, `rnd`, `done` | out | the code and rounding bit applied to the DAC, and end of search |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| detector capacitance | | 100 | | pF |
| detector leakage | 0 | | 10 | nA |
| input charge for function | 0 | | 200 | fC |
| spacing of input pulses | 10 | | | us |
| trim clock | | 10 | | MHz |

## Trim procedure and test mode

After reset the register holds code 15 with `rnd` 1 and `done` 0. The tester holds the channel at 27 C
and 1.8 V, connects its charge injector to `in` and pulses `trim_start`. The logic waits WAIT_CYCLES
clocks for the baseline to settle after power-up, then tests each bit from the top down. For each bit
it raises `tp` N_PULSES times, GAP_CYCLES clocks apart; the tester injects the target charge (4 fC) on
each strobe. The bit is kept when `hit` answered at least half of the strobes. `hit` is synchronised by
two flip-flops and counted at most once a strobe. The search runs with `rnd` 0 and ends on the highest
code whose threshold lies below the target. `rnd` then returns to 1, which adds half a step and centres
the quantisation error, and `done` is asserted.

| parameter | value | time at 10 MHz |
|---|---|---|
| WAIT_CYCLES | 1000000 | 100 ms |
| N_PULSES | 64 | |
| GAP_CYCLES | 5000 | 0.5 ms |
| whole search | | 260 ms |

WAIT_CYCLES covers the time from power-up until the baseline is ready, which `make powerup` gives as
{{powerup}} (schematic channel, extracted core). `force_en` with `force_code` overrides the code at
any time, during and after a search, and the forced code is rounded like a searched one. The code
register keeps its value until the next reset or search. Store the searched code off chip and force
it after each power-up when the search is not to be repeated.

## Electrical characteristics

{{characteristics}}

{{stamp}}

## Threshold against temperature, supply and mismatch

The records of this section come from the channel before its rebuilt baseline holder and are not run
again on the present circuit. The typical sample, searched at 27 C and 1.8 V and then bisected in charge
at each corner's supply and at -40, 27 and 125 C (`make corners`, schematic channel, extracted core):

{{corners}}

![threshold against temperature](threshold-temperature.png)

The mismatch record of `make mc SEEDS=40` is in the histograms below (schematic channel, extracted
core). At ss_cold 39 of 40 samples are within 0.5 fC at every temperature, the worst 0.441 fC at
-40 C, and one sample did not finish. The tt record holds the 35 samples of an earlier run that
finished, all within the limit (the first histogram, with 23 ss_cold samples of the same run). The
ff_hot record misses the limit on 3 of 34 samples at 125 C.

![threshold histogram, tt and part of ss_cold](mc-histogram.png)

![threshold histogram, ss_cold](mc-ss_cold-histogram.png)

![threshold histogram, ff_hot](mc-ff_hot-histogram.png)

On the present circuit the trimmed threshold of the typical sample moves from 27 C by at most +0.133 fC
(ss_cold, -40 C; `make drift`, `results/drift.txt`). Over 40 mismatch samples at ff_hot it moves by a
mean of +0.069 fC (sd 0.029 fC) to -40 C and +0.017 fC (sd 0.038 fC) to 125 C, the largest change
0.141 fC (`make drift-mc`, `results/drift-mc-ff_hot.txt`). Both are schematic channel, extracted core.
The servo's and the discriminator's offsets change by at most 0.45 and 0.34 mV at 3 sigma from 27 C to
either end (`results/servo_offset.txt`, and a DC bench of the discriminator alone).

## Baseline under load

`make sustained` fires 300 pulses of 200 fC every 10 us from the quiet state, then a 4.6 fC pulse 100 us
after the last (`results/sustained.txt`, commit beb2078, schematic channel, extracted core). The
baseline 20 ns before each next pulse, against its quiet level, moves that pulse's threshold by the same
charge, a lower baseline raising it. Its value after the pulses given, and its largest excursion over the
train, in fC:

| pulse | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | -0.162 | -0.341 | +0.177 |
| 100 | -0.325 | -0.355 | -0.407 |
| 300 | -0.449 | -0.348 | -0.493 |
| largest of 300 | 0.449 | 0.396 | 0.501 |
| 4.6 fC pulse after the train | -0.186, flagged | +0.008, flagged | -0.416, flagged |

Every train pulse raised exactly one flag. After 3 ms the loops have not reached their steady state
under the train at tt and ff_hot. Sustained trains of smaller pulses were not run on the present
circuit.

The `func` bench runs each train from the loops' periodic steady state, then probes 0.5 fC either side
of the threshold, once right after a train pulse and once after an empty slot (clean-clone CI run of
commit 05e6551, schematic channel, extracted core). Its figures are the two integrators' share of the
baseline at the shooting bench's fixed point, in which every other node starts each shot from its quiet
value, and not the threshold's shift under a sustained train from the quiet state. In fC, with the share
of each period that the hold covers:

| train | tt | ss_cold | ff_hot |
|---|---|---|---|
| 3.5 fC every 10 us | -0.017 (0.60) | -0.0002 (0.75) | -0.0006 (0.54) |
| 20 fC every 10 us | -0.021 (0.74) | +0.018 (0.90) | -0.010 (0.67) |
| 200 fC every 10 us | -0.043 (0.87) | held for good, 0.0010 fC per ms | -0.026 (0.79) |
| 3.5 fC every 11 to 30 us | not run | not run | -0.007 to -0.005 |
| 20 fC every 11 to 30 us | not run | not run | -0.013 to -0.008 |

No probe fired wrongly or was missed. From the steady state of the 200 fC train the baseline returns
within 0.068 fC of its quiet level from 50 us after the burst on, and within 0.051 fC 1 ms later.

## Pulse response

From the `pulse` bench with code 16 forced, at each corner (schematic channel, extracted core):

{{pulse}}

![pulse response](pulse-response.png)

A pulse above the hold level starts the baseline holder's hold on its rising edge, and the hold's
switching adds a small charge to the CSA input. A 2 fC pulse, whose hold starts near its peak, reads a
higher gain than the 4 and 20 fC pulses for that reason. The threshold's own pulse includes the kick,
so the trim takes it out.

## Noise

ENC shares at each corner, the largest devices alone, from the `noise` bench (`.noise` on the
schematic channel, extracted core):

{{noise}}

![ENC shares](enc-shares.png)

## Model

The real-number model in `model/` is the channel in SystemVerilog, one module a block, with its
parameters fitted at each corner by the `model` bench. Its threshold against the transistors' at
the same corner and code (`make model-check`):

{{model}}

The records below ran on the model with the tt fit of the channel before its rebuilt baseline holder
(13 us extension, 2 nA servo), and are not run again with the present `model/typical.params`. Its
servo, hold timers, leakage loop and clamp take the design values of the schematics, not fits, so the
loops' share in them rests on those values.

### S-curve

The model's own search at 4 fC, then the hit occupancy against charge at the searched code with
`rnd` 1 and the noise on, 200 pulses a point (`make model-scurve`):

{{scurve}}

![S-curve](model-scurve.png)

### Threshold against hit rate

Periodic trains of 4, 20 and 200 fC from the quiet state, 40 ms each, 10 nA leakage (`make model-rate`).
The shift is `sh_out` just before a pulse against the quiet level, over the shaper gain, so a lower
baseline (negative shift) raises the threshold by the same charge. The tail column is the same run with
the loops frozen, the previous pulses' own tails, and the loops column is the rest.

![threshold shift against hit rate](model-rate.png)

{{rate}}

Between 30 and 50 kHz the hold releases for a few microseconds in each period and the loops follow
part of each pulse, so 4 fC pulses at 50 kHz move the baseline by -0.067 fC. Above about 70 kHz the
model's hold does not release. The transistors' held integrators drift by 0.0010 fC/ms where a train
holds them for good (`func`, ss_cold, CI run of 05e6551), which the model leaves out, so trains at these
rates lasting milliseconds can move the threshold by more than the model shows.

### Trim with the loops active and frozen

The trim logic with 64 test pulses a step at 4 fC, 0.5 ms and 20 us apart, around the model with its
loops active and with them frozen (`make model-trim`):

{{trim}}

### Return after a burst

100 pulses of 200 fC, 10 us apart, then quiet (`make model-burst`). Time is counted from the last
pulse.

{{burst}}

## Trim logic

The logic runs through the PDK's stock OpenROAD flow on sky130_fd_sc_hd with the slow and fast corners
and a 5% on-chip variation derate (`make flow`):

{{flow}}

The power is the flow's report at its default input activity, so it is an upper estimate of the
logic's power while it searches. After the search the clock may stop. The flow's own LVS step fails as
installed and is not run.

![routed trim logic](trim-flow.png)

## Layout

![drawn core](tcore-layout.png)

The drawn core `tcore` is clean in DRC and matched in LVS (`signoff run signoff/tcore.toml`).

## Open items

These figures are not met or not yet made. Each stands in the project's pending list with its reason.

{{pending}}
