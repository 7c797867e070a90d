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

Figures from `signoff run signoff/channel.toml` (all rows) and `signoff sim signoff/channel.toml dac`
at the three corners of the specification, on 2026-12-22, on the schematic of every block with estimated
wire loads. Nothing here comes from an extracted layout or from the model, neither of which exists yet.
The worst value over corners, temperatures and mismatch samples is given.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function at typical (`typ.errors`) | 0 | 0 | tt | met |
| function at every corner (`func.errors`) | 0 | 0 | all three | met |
| threshold after trim (`thr.err_fc`), 48 runs | at most 0.5 fC | 0.379 fC | tt, -40 C, sample 7 | met |
| threshold after trim, stretch | at most 0.3 fC | 0.379 fC | 6 of 48 runs above | missed (stretch) |
| ENC (`noise.enc_e`) | at most 2500 e | 2409 e | ff_hot | met |
| ENC, stretch | at most 1800 e | 2409 e | all three above | missed (stretch) |
| leakage shift at 125 C (`leak.shift_fc`) | at most 0.5 fC | 0.006 fC, one bisection step | ss_cold | met |
| flags after a large pulse (`recov.extra_flags`) | 0 | 0 | all three | met |
| baseline 10 us after 200 fC (`recov.baseline_fc`) | at most 1 fC | 0.64 fC | ff_hot | met |
| CSA input current (`noise.input_ua`) | at least 80 uA | 85.7 uA | ss_cold | met |
| CSA phase margin, 0 pF | at least 55 deg | 83.8 deg | ff_hot | met |
| CSA phase margin, 100 pF | at least 55 deg | 93.0 deg | tt | met |
| bias start-up (`startup.settle_us`) | at most 50 us | 28.3 us | ss_cold, 1 ms ramp | met |
| power at typical (`power.uw`) | at most 600 uW | 357 uW | tt | met |
| other loops (`loops.min_pm_deg`) | at least 45 deg | 79.0 deg | ff_hot | met |
| model, logic bench, flow | | | | not built |

The table predates the centred DAC and the CSA bias with a third of its current from the bandgap voltage.
With them, the DAC's full-scale step moves by at most 0.26% (tt), 0.16% (ss_cold) and 0.25% (ff_hot) from
its 27 C value between -40 and 125 C (`signoff sim signoff/channel.toml dac`, schematic), and the trimmed
threshold of the typical sample moves by at most 0.055 fC (tt), 0.070 fC (ss_cold) and 0.055 fC (ff_hot)
between 27 C and either end of the range (`signoff sim signoff/channel.toml drift`, schematic). The
shares of that change are given in the failure note "Temperature drift of the trimmed threshold".

`make trim TARGET_FC=4` at tt and 27 C gave codes 17 and 18 and thresholds of 4.090 and 4.004 fC on two mismatch samples (`results/trim.txt`, schematic). A
detector pulse 0.01 fC below the forced-code threshold, fired right after the search with the code held in
the register, still raised `hit` on both samples. This listed miss comes from the baseline sag left by the
search's own test pulses and is described in `doc/failures/trim-probe-sag.rst`.

![make typ](doc/typ.png)

## Set-up

On a fresh machine with the tools below, from the project's root:

```
make typ     # the whole channel at typical, its figures and doc/typ.png
make test    # builds everything, runs the measurement tests, signoff run, and prints signoff/pending
```

`.ci/run` installs the Python packages, checks the tools and runs `make test`.

## Make targets

| target | what it does |
|---|---|
| `make` | netlists of the leaf cells from xschem, the trim logic for d_cosim, the detector pulse trains |
| `make typ` | the whole channel at tt with the trim and a pulse train up to 200 fC, figures and `doc/typ.png` |
| `make trim TARGET_FC=4` | the trim search at tt and 27 C through d_cosim and Verilator on two mismatch samples (signoff draws at least two), then the threshold by charge bisection and a probe of the register-held code, one line a sample in `results/trim.txt`; a target that is not a number from 0.5 to 8 fC is refused and nothing is written |
| `make unit` | the tests of the measurement code |
| `make test` | `make`, `make unit`, the pending list, the `dac` and `drift` benches at each corner (no locked row reads them, so `signoff run` leaves them out) and `signoff run signoff/channel.toml` |

The specification's `make corners`, `make mc`, `make layout`, `make model-check` and `make datasheet` are
not built yet and are listed in `signoff/pending`.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE | every bench |
| xschem | netlists of the leaf cells |
| Verilator (through `ngspice vlnggen`) | the trim logic inside ngspice through d_cosim |
| Python 3 with NumPy, Matplotlib | measurement scripts, the plot of `make typ` |
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to the specification |
| SKY130 PDK under `$PDK_ROOT` | sky130_fd_pr devices and their xschem symbols |

signoff prints a verdict on its last line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on the pending list in `signoff/pending`.

## Where things are

| block | source | function |
|---|---|---|
| `csa` | `xschem/csa.sch` | folded-cascode charge amplifier, PMOS input in weak inversion, Cf 1 pF, Rf 4 MOhm |
| `lcc` | `xschem/lcc.sch` | leakage compensation loop sinking the detector's DC current |
| `shaper` | `xschem/shaper*.sch` | CR-RC shaper with pole-zero cancellation, clamp and baseline servo |
| `disc` | `xschem/disc.sch` | preamplifier, hysteretic comparator and output buffer |
| `tdac` | `xschem/tdac*.sch` | 5-bit current-steering threshold DAC with the half-LSB cell and R_TH |
| `bias` | `xschem/bias*.sch` | Banba bandgap with start-up, PTAT currents, V_BG, `vref_sh` and I_REF |
| `channel` | `spice/channel.spice` | the six blocks, the trim logic and the estimated wire loads |
| `trim` | `rtl/trim.sv` | binary search, rounding bit, pin override; `rtl/trim_cosim.sv` wraps it for d_cosim |

Benches are in `benches/`, their measurement scripts in `scripts/`, the sign-off configuration in
`signoff/channel.toml` (it includes the specification's locked limits), design notes in `doc/`.

## Channel ports

| port | direction | description |
|---|---|---|
| `in` | in | detector node, DC coupled |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `vdd_fe` | supply | source of the CSA input device, tied to `vdd` in the benches |
| `clk` | in | 10 MHz trim clock, may stop after the trim |
| `rst_n` | in | asynchronous reset of the trim logic: code 15, `rnd` 1, `done` 0 |
| `trim_start` | in | starts the search on its rising edge |
| `tp` | out | test-pulse strobe, one clock wide, for the tester's charge injector |
| `hit` | out | hit flag, active high, asynchronous |
| `force_en`, `fc0` to `fc4` | in | override of the trim register by pins |
| `c0` to `c4`, `rnd`, `done` | out | code and rounding bit at the DAC, end of search |

The search waits `WAIT_CYCLES` clock cycles (1.5 s at 10 MHz in silicon) after `trim_start` before its
first test pulse, so that the shaper servo has settled from power-up, and `hit` is valid after the same wait
from power-up. No power-up transient has yet shown that 1.5 s is enough, because the servo integrator slews
slowly, so this wait is listed as open in `signoff/pending`. Test pulses are at least `GAP_CYCLES` cycles
apart (0.5 ms in silicon).
