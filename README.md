# Rutil

Rutil is the sampling-clock generator of a high-speed ADC. It takes a 1.6 to
3.2 GHz input clock and sets the sampler's track time from 20 % to 80 % of the
period in 10 % steps. It is a delay-locked pulse-width control loop on the
ASAP7 PDK's low-threshold FinFETs, at 0.7 V ±5 % from −40 to 125 °C, and this
is its pre-layout transistor design.

A ten-cell current-starved delay line is locked to one input period, so tap
ph_k rises k·T/10 after ph0. The output rises (track) at the selected tap and
falls (hold) at the next reference edge. What sets this design apart is where
the hold edge comes from: the reference reaches the combiner through a replica
of the line's first cell, its tap buffer and a dummy mux matched to the tap
mux, so the sampling instant never passes through the line, and set and rst
reach the combiner with the same edge and the same path. The combiner acts on
the rising edges of both inputs. The charge pump steers a current mirrored from
the control bias's replica, so the loop gain follows the line, and a servo
trims its up current against its down current at a dump node.

```
clk_in -50R-> INBUF -ref--> CELL0 -ph0-> 10 CELLS -ph1..ph10-> TAPBUF x11
                |                              ph2..ph8 -> TAPMUX -set-+
                |                              ph0, ph10 -> PFD -> CP -> vctrl -> VCBIAS -> cells
                |                              ph0, ph3, ph10 -> WINDOW -> early, late, harm
                +-refh-> HOLD REPLICA -> TAPBUF -> DUMMYMUX -rst-------+-> COMB -> OUTBUF -> clk_out (20 fF)
                +-reff (inverted) --------------------------------------------> OUTBUF (fallback)
                +-refd-> DIV4 -> clk_div4, CLKDET -> clk_ok
BIAS feeds CP and VCBIAS; VMON watches vctrl; SELSYNC retimes the select at the start of track.
```

Every leaf block is a hand-written SPICE subcircuit in `spice/`. The line
(`rutil_dline`) and the analog top (`rutil_analog`) are the levels above them.
The SystemVerilog logic (sequencer, band search, lock detection, registers) is
not built yet, so the benches drive its control inputs with fixed codes
through the kit's buffer cells.

## Results

All figures are from the transistor schematic, with mismatch seed 1001 on
every instance where a seed is named. Wire loads are the estimated 0.15 fF on
every net (kwire 1), or doubled (kwire 2) where a row says so: nothing analog
is drawn on this kit, so kwire 2 stands in for layout. Each figure names the
run that made it. Nothing here is signed off: only a `signoff run` that ends
in SIGNOFF PASS is, and this one ends in SIGNOFF OPEN.

### Rows of the specification

From `signoff run signoff/rutil.toml` in `.ci/run` on a clean clone of
commit 808bf4a (the `loop`, `dline` and `duty` benches; the figures as
printed are in `runs/ci-*.txt`). Margin is the distance to the limit at the
worst corner.

| Row | Limit | tt | ss | ff | Margin |
|---|---|---|---|---|---|
| Loop locks and holds lock (`lock_corners`, `lock_tt`) | locked | locked | locked | locked | met at every corner |
| Static phase error, ph10 against ph0 (`static_phase_error`) | ≤ 3 ps | −0.58 ps | −1.21 ps | +0.20 ps | 1.79 ps (ss) |
| Lock time from 30 ps short of lock (`lock_time`) | ≤ 40 cycles | 6 | 11 | 5 | 29 cycles (ss) |
| Power at 3.2 GHz, 50 %, 20 fF (`power`, tt only) | ≤ 2 mW | 0.313 mW | – | – | 1.69 mW |
| Lowest lock frequency (`range_low`) | ≤ 1.6 GHz | 0.92 GHz | 0.95 GHz | 1.10 GHz | 0.50 GHz (ff) |
| Highest lock frequency (`range_high`) | ≥ 3.2 GHz | 5.42 GHz | 4.06 GHz | 7.21 GHz | 0.86 GHz (ss) |
| Least band overlap (`band_overlap`) | ≥ 10 % | 82.7 % | 27.3 % | 123.9 % | 17.3 points (ss) |
| Lowest lock frequency, kwire 2 (`range_low_2w`) | ≤ 1.6 GHz | 0.82 GHz | 0.85 GHz | 0.98 GHz | 0.62 GHz (ff) |
| Highest lock frequency, kwire 2 (`range_high_2w`) | ≥ 3.2 GHz | 4.84 GHz | 3.61 GHz | 6.48 GHz | 0.41 GHz (ss) |
| Least band overlap, kwire 2 (`band_overlap_2w`) | ≥ 10 % | 76.1 % | 29.1 % | 108.7 % | 19.1 points (ss) |
| Worst duty error over codes 0 to 6, seed 1001, 1.6 / 3.2 GHz (`duty_error`) | ≤ 2 % of T | 1.10 / 0.68 % | 0.82 / 0.98 % | 1.24 / 0.88 % | 0.76 points (ff, 1.6 GHz); over the other named seeds it misses, see below |
| The same, kwire 2 (`duty_error_2w`) | ≤ 2 % of T | 1.05 / 0.54 % | 0.85 / 0.79 % | 1.29 / 0.82 % | 0.71 points (ff, 1.6 GHz) |
| Stretch: duty error (`duty_error_stretch`) | ≤ 1 % of T | 1.10 % | 0.98 % | 1.24 % | missed at tt and ff (stretch, not binding) |
| `model_agreement`, `fallback_duty`, `hold_jitter`, `cold_start`, `logic_*`, `flow_*` | | not built | | | in `signoff/pending` |

The loop runs at 3.2 GHz from preset codes, 30 ps short of lock, with the
PFD enabled after the bias has settled. The range rows come from held runs
of each band at the two edges of the pump's working window (vctrl 0.27 and
0.42 V); the duty rows from the loop closed around the line at the seed's
own lock point, codes 6 down to 0 in one transient a frequency. The rows
that are not met yet, and every row whose bench is not built, stand in
`signoff/pending` with their reasons.

### Other figures

| Figure | Result | Aim | Run |
|---|---|---|---|
| Loop gain α at 3.2 GHz, seed 1001 | 0.31 (tt), 0.17 (ss), 0.34 (ff) | 0.1 to 0.5 (review finding R15) | loop bench, CI run above |
| Closed loop at 1.6 GHz, ff, seed 1001 | locked in 4 cycles, static error −0.11 ps, band 3, α 0.77 | α 0.1 to 0.5 | `runs/loop-1p6-ff.txt` |
| Output duty at the 50 % setting, in the loop | 49.9 % (tt), 49.6 % (ss), 50.1 % (ff) | (duty rows) | loop bench, CI run above |
| Loop at 1 ps steps against 1.56 ps, tt | static error 0.486 ps against 0.498 ps, 7 cycles both | (review finding R18) | `runs/loop-1ps-tt.txt`, both before the floor mirror's change |
| Band 0's held fast end at 1 ps steps against 2.5 ps, tt | 183.7 ps against 184.4 ps (−0.75 ps) | (review finding R18) | `make dline` (`runs/dline-tt.txt`) |
| PFD and pump balance point, nominal, tt / ss / ff | −0.03 / −0.93 / +0.49 ps; pulses 8.5 / 12.1 / 6.2 ps wide | (static error budget) | `make pump` (`runs/pump-*.txt`) |
| Pump balance over seeds 1001 to 1016, tt / ss / ff | 2.41 / 2.48 / 2.36 ps sigma, 4.7 / 4.7 / 4.2 ps worst, no dead pump | ≤ 1 ps sigma, ≤ 3 ps worst (missed) | `make pump` |
| Pump balance over seeds 3001 to 3064, tt / ss | 1.89 / 1.98 ps sigma, 3.97 / 4.69 ps worst, no dead pump | no dead pump | `make pump-64` (`runs/pump64-*.txt`) |
| Duty over the named seeds 1001 to 1016, worst code, 1.6 / 3.2 GHz | tt 4.32 / 4.43 %, ss 3.43 / 4.18 % (11 and 8, and 6 and 7, of 16 seeds over 2 %) | ≤ 2 % of T (missed) | `make duty-seeds` (`runs/duty-seeds-*.txt`) |
| Line delay spread over seeds 1001 to 1016 at the lock point, tt | cell 1.80 ps sigma (3.2 GHz), 3.98 ps (1.6 GHz); tap 5 2.48 ps and 5.21 ps | 0.9 ps a cell (missed) | `make line-seeds`, before the bias units |
| Duty path at forced lock, no seed, tt / ss: bad periods at 1.6 and 3.2 GHz | 0 and 2 / 0 and 2 (at 3.2 GHz a code change 20 ps before track loses a pulse, review case S3) | none | `make duty-path` (`runs/duty-path-*.txt`) |
| Set against rst skew at the combiner, worst code, no seed, 1.6 / 3.2 GHz | 2.68 / 1.70 ps (tt), 2.30 / 1.58 ps (ss) | 0.5 ps (review finding R3, missed) | `make duty-path` |
| Select settled before the hold edge, least over the code changes | 51.8 ps (tt), 34.2 ps (ss), at 3.2 GHz | ≥ 15 ps | `make duty-path` |
| Line range at the crossings | ss at rfac and cfac 0.8: 1.37 to 4.57 GHz; ff at 125 °C and 0.665 V: 1.82 to 6.02 GHz (misses 1.6 GHz); ff at −40 °C with rfac and cfac 1.2: 0.86 to 6.39 GHz; ss at −40 °C: 0.57 to 4.25 GHz, with bands 1 to 3 losing their pulses at 0.27 V and read at 0.30 V | 1.6 to 3.2 GHz | `make dline-crossings` (`runs/dline-*_*.txt`) |
| Planted slip: 3 fF on the cell's middle node | f_high 2.10 GHz (tt), 1.42 GHz (ss), 3.20 GHz (ff): `spec:range_high` fails | caught | CI run above (faults), `runs/fault-cell-load-decade-ss.txt` |
| Lock window half-widths, early and late | 11.3 ps, 9.2 ps | about 10 ps | `make monitors` (`runs/monitors-tt.txt`, first loop's record) |
| vctrl monitor trips, low and high, tt / ss / ff | 271 and 448 / 283 and 422 / 270 and 469 mV | the 0.27 to 0.42 V window (not matched yet) | `runs/pump-vmon-*.txt` |
| Clock detector time-out, input stopped low and high | 3.34 ns, 3.45 ns | 2 to 5 ns | `make monitors` (first loop's record) |
| CPU a run (one ngspice thread), CI run above | loop 992 to 1158 s a corner (300 to 478 s of it finding the start voltage); dline 411 to 451 s a wire load; duty 257 to 294 s at 3.2 GHz and 405 to 538 s at 1.6 GHz | loop 900 s, dline 300 s, duty 300 s (over) | CI run above |

![Lock transient](doc/img/lock_transient.png)

![Tuning curves](doc/img/tuning_curves.png)

The lock transient comes from `scripts/plot_lock.py` (`make lock-plot`) and
the tuning picture from `scripts/plot_tuning.py` (`make tuning-plot`), both
from the runs named above at tt.

Figures not met yet, and every row, block and fault of the specification not
built yet, are listed in `signoff/pending` with their reasons. The design
review and its tests are in `doc/design_review.rst`, and the failures met on
the way in `doc/design_notes.rst`.

## On a fresh machine

The project needs ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`,
Python 3.11 with NumPy, and the sign-off command `signoff`, which judges every
figure against the specification's locked limits. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

Run the closed loop at the typical corner and print its figures:

    make loop

`make loop` runs the loop bench through `signoff sim`, which exits non-zero
while any row of that bench misses or is not printed yet (the loop bench
prints no `model_err_pct` until the model is built), so make then ends in
an error after the figures have been printed.

Run the tests (the unit tests of the project's own measurement code, then
`signoff run` on the whole configuration, then the pending list); CI runs
the same command through `.ci/run`:

    make test

A whole `signoff run` took 32 minutes of wall time on 8 cores with nothing
else running (180 minutes of CPU, faults included; the run before the
combiner's last change), and its benches' ngspice runs 10,200 s of CPU in the
CI run above.

The block benches are make targets at one corner (`CORNER=tt` by default)
that record what they print in `runs/` (`make help` lists them):
`make pump`, `make pump-64`, `make dline` (`KWIRE=2` for doubled wire
loads), `make line-seeds`, `make dline-crossings`, `make duty`,
`make duty-seeds`, `make duty-path`, `make duty-path-stages` and
`make monitors`. `make lock-plot` and `make tuning-plot` install matplotlib
from PyPI for the pictures. `make bench-env` writes the corner and cell
files that let a bench deck under `bench/` run by hand:
`cd build/bench && ngspice ../../bench/loop.sp`.
