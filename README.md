# Rutil

Rutil is the sampling-clock generator of a high-speed ADC. It takes a 1.6 to
3.2 GHz input clock and sets the sampler's track time from 20 % to 80 % of the
period in 10 % steps. It is a delay-locked pulse-width control loop on the
ASAP7 PDK's low-threshold FinFETs, at 0.7 V ±5 % from −40 to 125 °C, and this
is its pre-layout transistor design. Its datasheet, `doc/datasheet.rst`, is
where an integrator starts.

A ten-cell current-starved delay line is locked to one input period, so tap
ph_k rises k·T/10 after ph0. The output rises (track) at the selected tap and
falls (hold) at the next reference edge. What sets this design apart is where
the hold edge comes from: the reference reaches the combiner through a strong
conditioner, the twin of the one that feeds the line, its tap buffer and a
dummy mux matched to the tap mux, so the sampling instant never passes
through the line or any starved stage, and set and rst reach the combiner
through the same path. The combiner acts on
the rising edges of both inputs. The charge pump steers a current mirrored from
the control bias's replica, so the loop gain follows the line, and a servo
trims its up current against its down current at a dump node.

```
clk_in -50R-> INBUF -ref--> COND -c0-> 10 CELLS -c1..c10-> TAPBUF x11 (ph0..ph10)
                |                              ph2..ph8 -> TAPMUX -set-+
                |                              ph0, ph10 -> PFD -> CP -> vctrl -> VCBIAS -> cells
                |                              ph0, ph3, ph10 -> WINDOW -> early, late, harm
                +-refh-> COND (twin) -> TAPBUF -> DUMMYMUX --------rst-+-> COMB -> OUTBUF -> clk_out (20 fF)
                +-reff (inverted) --------------------------------------------> OUTBUF (fallback)
                +-refd-> DIV4 -> clk_div4, CLKDET -> clk_ok
BIAS feeds CP and VCBIAS; VMON watches vctrl; SELSYNC takes the select on the logic's load request.

clk_div4, rdy, early, late, harm, vlo, vhi, clk_ok -> RUTIL_CTRL (SystemVerilog) <-> register port (host)
RUTIL_CTRL -> en, preset, pdn, fb, b1 b0, sel[6:0], sel_load, locked -> kit buffers -> analog blocks
```

Every leaf block is a hand-written SPICE subcircuit in `spice/`. The line
(`rutil_dline`), the analog top (`rutil_analog`) and the top `rutil` are the
levels above them. The logic, `rutil_ctrl`, is synthesisable SystemVerilog in
`rtl/` on clk_div4. After reset it waits for the bias's rdy, then searches
the bands from band 0: each band is preset to the window's fast end for 16
logic cycles, the PFD is released just after a ph0 edge, and the band is
taken once ph10 lies in the lock window with harm, vlo and vhi low. Lock is
declared after 16 good samples in a row and dropped after 8 bad ones, which
starts a new search. Two searches in a row that end without lock enter
fallback: fb is asserted first, and the line is powered down four logic
cycles later, once the output buffer has switched. In `rutil` the logic joins
the analog top through ngspice's d_cosim, built from `rtl/` by Verilator for
every closed-loop run, and its outputs reach the blocks through the kit's
buffer cells.

| Register | Address | Fields | Reset |
|---|---|---|---|
| CTRL | 0 | [1:0] mode (0 auto, 1 manual band, 2 fallback, 3 power-down), [2] hold, [3] restart | 0x00 |
| DUTY | 1 | [2:0] code 0 to 6 (20 % to 80 % track); code 7 is refused and sets STATUS.err | 3 |
| BAND | 2 | write [1:0] band for manual mode; read [1:0] band in use, [5:4] manual band | 0 |
| STATUS | 3 | [0] locked, [1] cal_fail, [2] fallback, [3] err (write 1 to clear), [7:4] state | 0 |

Hold freezes the loop where it is: the PFD stays off, no preset is made and
the control voltage stays on the loop capacitor. The closed-loop bench uses
it to start the logic at its chosen band and start voltage, and a host can
use it to stop the loop's corrections during a capture or to measure the line
open-loop. A new duty code is put on sel one logic cycle before sel_load rises
for two cycles, so the select retimer takes all seven bits of a still code.

The real-number model in `model/` is one SystemVerilog module a block, each
written as its equation, around the real RTL, and runs in Icarus. Its
parameters come from the block benches at the corner (`bench/model.py`): the
line's delay at the window's ends in every band, the pump's charge per ps of
skew on its own loop capacitor, the lock window, the vctrl monitor's trips,
the preset, the bias start-up, the divider, the clock detector and the output
path. The logic's self-checking bench (`bench/logic_tb.sv`) closes its loops
around the model with the parameter set of every corner, committed in
`model/params/` and made by the same script (`make model-params`).

## Results

Figures are from the transistor schematic unless a row names the model or
the logic's benches, with mismatch seed 1001 on every instance where a seed
is named. Wire loads are the estimated 0.15 fF on
every net (kwire 1), or doubled (kwire 2) where a row says so: nothing analog
is drawn on this kit, so kwire 2 stands in for layout. Each figure names the
run that made it. Nothing here is signed off: only a `signoff run` that ends
in SIGNOFF PASS is. The CI run on a clean clone of 628490f ends in SIGNOFF
PASS, with every one of the 22 rows met and the four faults caught, and
misses two stretch rows (duty 1.734 % at ff and 1.6 GHz against 1 %, jitter
0.295 ps against 0.25 ps). The release run (`signoff run
signoff/rutil.toml --release`) was last made on 5662cbb, where it failed on
`hold_jitter` alone (`runs/signoff-release.txt`), and has not been repeated.

### Rows of the specification

Every binding row at each of its corners, with the figure at the estimated
wire loads (kwire 1) and with every wire load doubled (kwire 2), and the
margin of each in the row's unit (negative where the row misses). The
figures are copied from the runs named in the Run column, in `runs/`, and
the last column names the source of each figure. Rows whose figure comes from
no analog wire (the logic's bench and flow) say so. The table is generated from those records by
`scripts/margin_table.py`, which also writes it into the datasheet.

The duty and static phase error rows are met here on seed 1001 alone. Over
the named seeds 1001 to 1016 they do not hold at three sigma: the worst
code's mean plus three sigma reads 3.39 % and 2.74 % at tt and 2.28 % and
2.25 % at ss (1.6 and 3.2 GHz; `make duty-seeds`, `runs/duty-seeds-*.txt`),
and the random duty budget asks for a line cell that matches to 3.0 % of
its delay (design notes, Random duty budget), and the PFD and pump balance point
spreads 2.4 ps sigma, worst 4.7 ps (`make pump`), against the 3 ps of the
static error. Both are open in `signoff/pending` (`review_R16_line_spread`,
`review_R21_line_matching`, `review_R13_balance_spread`).

<!-- margin table: generated by scripts/margin_table.py, do not edit by hand -->
| Row | Corner | Limit | kwire 1 | Margin | kwire 2 | Margin | Run | Source |
|---|---|---|---|---|---|---|---|---|
| lock_tt | tt | locked | yes | met | not run |  | CI on 628490f, `runs/ci-loop-tt.txt` | transistor schematic |
| lock_corners | tt | locked | yes | met | not run |  | CI on 628490f, `runs/ci-loop-tt.txt` | transistor schematic |
| lock_corners | ss | locked | yes | met | yes | met | CI on 628490f, `runs/ci-loop-ss.txt`; hand run, `runs/loop-ss-2w.txt` | transistor schematic |
| lock_corners | ff | locked | yes | met | not run |  | CI on 628490f, `runs/ci-loop-ff.txt` | transistor schematic |
| static_phase_error | tt | ≤ 3 ps | 0.624 | 2.38 | not run |  | CI on 628490f, `runs/ci-loop-tt.txt` | transistor schematic |
| static_phase_error | ss | ≤ 3 ps | 1.29 | 1.71 | 1.85 | 1.15 | CI on 628490f, `runs/ci-loop-ss.txt`; hand run, `runs/loop-ss-2w.txt` | transistor schematic |
| static_phase_error | ff | ≤ 3 ps | 0.0753 | 2.92 | not run |  | CI on 628490f, `runs/ci-loop-ff.txt` | transistor schematic |
| lock_time | tt | ≤ 40 cycles | 6 | 34 | not run |  | CI on 628490f, `runs/ci-loop-tt.txt` | transistor schematic |
| lock_time | ss | ≤ 40 cycles | 12 | 28 | 14 | 26 | CI on 628490f, `runs/ci-loop-ss.txt`; hand run, `runs/loop-ss-2w.txt` | transistor schematic |
| lock_time | ff | ≤ 40 cycles | 5 | 35 | not run |  | CI on 628490f, `runs/ci-loop-ff.txt` | transistor schematic |
| power | tt | ≤ 2 mW | 0.333 | 1.67 | not run |  | CI on 628490f, `runs/ci-loop-tt.txt` | transistor schematic |
| model_agreement | tt | ≤ 20 % | 9.1 | 10.9 | not run |  | CI on 628490f, `runs/ci-loop-tt.txt` | model against transistor schematic |
| model_agreement | ss | ≤ 20 % | 7.28 | 12.7 | 12.7 | 7.27 | CI on 628490f, `runs/ci-loop-ss.txt`; hand run, `runs/loop-ss-2w.txt` | model against transistor schematic |
| model_agreement | ff | ≤ 20 % | 8.3 | 11.7 | not run |  | CI on 628490f, `runs/ci-loop-ff.txt` | model against transistor schematic |
| range_low | tt | ≤ 1.6 GHz | 0.902 | 0.698 | 0.81 | 0.79 | CI on 628490f, `runs/ci-dline-tt.txt` and `runs/ci-dline-tt-2w.txt` | transistor schematic |
| range_low | ss | ≤ 1.6 GHz | 0.928 | 0.672 | 0.833 | 0.767 | CI on 628490f, `runs/ci-dline-ss.txt` and `runs/ci-dline-ss-2w.txt` | transistor schematic |
| range_low | ff | ≤ 1.6 GHz | 1.09 | 0.514 | 0.972 | 0.628 | CI on 628490f, `runs/ci-dline-ff.txt` and `runs/ci-dline-ff-2w.txt` | transistor schematic |
| range_high | tt | ≥ 3.2 GHz | 5.21 | 2.01 | 4.67 | 1.47 | CI on 628490f, `runs/ci-dline-tt.txt` and `runs/ci-dline-tt-2w.txt` | transistor schematic |
| range_high | ss | ≥ 3.2 GHz | 3.9 | 0.7 | 3.49 | 0.285 | CI on 628490f, `runs/ci-dline-ss.txt` and `runs/ci-dline-ss-2w.txt` | transistor schematic |
| range_high | ff | ≥ 3.2 GHz | 6.91 | 3.71 | 6.26 | 3.06 | CI on 628490f, `runs/ci-dline-ff.txt` and `runs/ci-dline-ff-2w.txt` | transistor schematic |
| band_overlap | tt | ≥ 10 % | 81.3 | 71.3 | 75.1 | 65.1 | CI on 628490f, `runs/ci-dline-tt.txt` and `runs/ci-dline-tt-2w.txt` | transistor schematic |
| band_overlap | ss | ≥ 10 % | 26.8 | 16.8 | 28.8 | 18.8 | CI on 628490f, `runs/ci-dline-ss.txt` and `runs/ci-dline-ss-2w.txt` | transistor schematic |
| band_overlap | ff | ≥ 10 % | 122 | 112 | 107 | 97.4 | CI on 628490f, `runs/ci-dline-ff.txt` and `runs/ci-dline-ff-2w.txt` | transistor schematic |
| duty_error at 1.6 GHz | tt | ≤ 2 % | 1.46 | 0.538 | 1.28 | 0.717 | CI on 628490f, `runs/ci-duty-tt-1p6.txt` and `runs/ci-duty-tt-1p6-2w.txt` | transistor schematic |
| duty_error at 3.2 GHz | tt | ≤ 2 % | 1.12 | 0.884 | 0.923 | 1.08 | CI on 628490f, `runs/ci-duty-tt-3p2.txt` and `runs/ci-duty-tt-3p2-2w.txt` | transistor schematic |
| duty_error at 1.6 GHz | ss | ≤ 2 % | 1.11 | 0.885 | 0.928 | 1.07 | CI on 628490f, `runs/ci-duty-ss-1p6.txt` and `runs/ci-duty-ss-1p6-2w.txt` | transistor schematic |
| duty_error at 3.2 GHz | ss | ≤ 2 % | 0.682 | 1.32 | 0.406 | 1.59 | CI on 628490f, `runs/ci-duty-ss-3p2.txt` and `runs/ci-duty-ss-3p2-2w.txt` | transistor schematic |
| duty_error at 1.6 GHz | ff | ≤ 2 % | 1.73 | 0.266 | 1.5 | 0.498 | CI on 628490f, `runs/ci-duty-ff-1p6.txt` and `runs/ci-duty-ff-1p6-2w.txt` | transistor schematic |
| duty_error at 3.2 GHz | ff | ≤ 2 % | 1.41 | 0.589 | 1.2 | 0.797 | CI on 628490f, `runs/ci-duty-ff-3p2.txt` and `runs/ci-duty-ff-3p2-2w.txt` | transistor schematic |
| fallback_duty at 1.6 GHz | tt | 47 to 53 % | 49.5 | 2.53 | not run |  | CI on 628490f, `runs/ci-fallback-tt-1p6.txt` | transistor schematic |
| fallback_duty at 3.2 GHz | tt | 47 to 53 % | 49.1 | 2.08 | not run |  | CI on 628490f, `runs/ci-fallback-tt-3p2.txt` | transistor schematic |
| fallback_duty at 1.6 GHz | ss | 47 to 53 % | 49.1 | 2.11 | not run |  | CI on 628490f, `runs/ci-fallback-ss-1p6.txt` | transistor schematic |
| fallback_duty at 3.2 GHz | ss | 47 to 53 % | 48.2 | 1.21 | not run |  | CI on 628490f, `runs/ci-fallback-ss-3p2.txt` | transistor schematic |
| fallback_duty at 1.6 GHz | ff | 47 to 53 % | 49.8 | 2.75 | not run |  | CI on 628490f, `runs/ci-fallback-ff-1p6.txt` | transistor schematic |
| fallback_duty at 3.2 GHz | ff | 47 to 53 % | 49.4 | 2.43 | not run |  | CI on 628490f, `runs/ci-fallback-ff-3p2.txt` | transistor schematic |
| hold_jitter at 1.6 GHz | ss | ≤ 0.5 ps | 0.295 | 0.205 | not run |  | CI on 628490f, `runs/ci-jitter-ss-1p6.txt` | estimate from .noise and kick sensitivities of the transistor schematic |
| hold_jitter at 3.2 GHz | ss | ≤ 0.5 ps | 0.29 | 0.21 | not run |  | CI on 628490f, `runs/ci-jitter-ss-3p2.txt` | estimate from .noise and kick sensitivities of the transistor schematic |
| cold_start at 1.6 GHz | tt | ≤ 2 us | 0.434 | 1.57 | not run |  | CI on 628490f, `runs/ci-model-tt-1p6.txt` | model |
| cold_start at 1.6 GHz | ss | ≤ 2 us | 0.434 | 1.57 | not run |  | CI on 628490f, `runs/ci-model-ss-1p6.txt` | model |
| cold_start at 1.6 GHz | ff | ≤ 2 us | 0.431 | 1.57 | not run |  | CI on 628490f, `runs/ci-model-ff-1p6.txt` | model |
| logic_bench | tt | ≤ 0 | 0 | 0 | no wire load |  | CI on 628490f, `runs/ci-logic-tt.txt` | logic bench around the model |
| logic_reset | tt | ≤ 0 | 0 | 0 | no wire load |  | CI on 628490f, `runs/ci-logic-tt.txt` | logic bench around the model |
| flow_violations | tt | ≤ 0 | 0 | 0 | no wire load |  | CI on 628490f, `runs/ci-flow-tt.txt` | logic's OpenROAD flow |
| flow_setup_slack | tt | ≥ 0 ns | 0.244 | 0.244 | no wire load |  | CI on 628490f, `runs/ci-flow-tt.txt` | logic's OpenROAD flow |
| flow_hold_slack | tt | ≥ 0 ns | 0.0102 | 0.0102 | no wire load |  | CI on 628490f, `runs/ci-flow-tt.txt` | logic's OpenROAD flow |
<!-- end of margin table -->

The loop runs the top `rutil` at 3.2 GHz, with the RTL joined through
d_cosim. The host releases reset, writes the band and manual mode with hold,
and clears hold at 41.5 input cycles; the logic then releases the PFD itself,
with vctrl 30 ps short of lock. The model runs the same step with its line
taken from the loop's own held runs and its pump from the pump on its loop
capacitor at the start and lock voltages, both with seed 1001. The range rows come from held runs
of each band at the two edges of the pump's working window (vctrl 0.27 and
0.42 V); the duty rows from the loop closed around the line at the seed's
own lock point, codes 6 down to 0 in one transient a frequency. The rows
that are not met yet, and every row whose bench is not built, stand in
`signoff/pending` with their reasons.

### Other figures

| Figure | Result | Aim | Run |
|---|---|---|---|
| Loop gain α at 3.2 GHz, seed 1001 | 0.32 (tt), 0.18 (ss), 0.35 (ff) | 0.1 to 0.5 (review finding R15) | loop bench, CI run above |
| The logic's own locked in the transistor loop, input cycles after it released the PFD | 76.0 at tt, ss and ff (75 in the model) | within the 80-cycle run | loop bench, CI run above |
| Logic bench on the model, tt / ss / ff parameter sets | 0 failures of 3502 / 3505 / 3498 checks; one listed miss at ss: a restart at 6.4 GHz, outside the range, locks at D = 4T | no failure | CI run above, `runs/ci-logic-tt.txt` |
| Cold start in the model at 1.6 GHz | band 2 after bands 0 and 1 fail, 151 logic cycles of search and 15 of confirmation (tt) | ≤ 2 µs | CI run above, `runs/ci-model-*.txt` |
| Preset time constant on the loop capacitor, tt / ss / ff | 4.3 / 6.7 / 2.5 ns (the preset lasts 16 logic cycles) | within the preset | `bench/preset.sp` through `make model` |
| Duty-path sweep with the load request: the code change moved through the period in tenths, tt and ss | no period without its pulse, no pulse outside the two codes' widths, at 1.6 and 3.2 GHz; the select settles 7.3 ps before the hold edge leaving code 0 at ss, 3.2 GHz (20.2 ps at tt) | no lost pulse; 15 ps | `make duty-path` (`runs/duty-path-*.txt`) |
| Closed loop at 1.6 GHz, ff, seed 1001 | locked in 4 cycles, static error −0.11 ps, band 3, α 0.77 | α 0.1 to 0.5 | `runs/loop-1p6-ff.txt` |
| Output duty at the 50 % setting, in the loop | 49.9 % (tt), 49.6 % (ss), 50.1 % (ff) | (duty rows) | loop bench, CI run above |
| Loop at 1 ps steps against 1.56 ps, tt | static error 0.486 ps against 0.498 ps, 7 cycles both | (review finding R18) | `runs/loop-1ps-tt.txt`, both before the floor mirror's change |
| Band 0's held fast end at 1 ps steps against 2.5 ps, tt | 183.7 ps against 184.4 ps (−0.75 ps) | (review finding R18) | `make dline` (`runs/dline-tt.txt`) |
| PFD and pump balance point, nominal, tt / ss / ff | −0.03 / −0.93 / +0.49 ps; pulses 8.5 / 12.1 / 6.2 ps wide | (static error budget) | `make pump` (`runs/pump-*.txt`) |
| Pump balance over seeds 1001 to 1016, tt / ss / ff | 2.41 / 2.48 / 2.36 ps sigma, 4.7 / 4.7 / 4.2 ps worst, no dead pump | ≤ 1 ps sigma, ≤ 3 ps worst (missed) | `make pump` |
| Pump balance over seeds 3001 to 3064, tt / ss | 1.89 / 1.98 ps sigma, 3.97 / 4.69 ps worst, no dead pump | no dead pump | `make pump-64` (`runs/pump64-*.txt`) |
| Line delay spread over seeds 1001 to 1016 at the lock point, tt | cell 1.80 ps sigma (3.2 GHz), 3.98 ps (1.6 GHz); tap 5 2.48 ps and 5.21 ps | 0.9 ps a cell (missed) | `make line-seeds`, before the bias units |
| Set against rst skew at the combiner, worst code, no seed, 1.6 / 3.2 GHz | 2.68 / 1.70 ps (tt), 2.30 / 1.58 ps (ss) | 0.5 ps (review finding R3, missed) | `make duty-path` |
| Select settled before the hold edge, least over the code changes | 20.2 ps (tt), 7.3 ps (ss, missed), at 3.2 GHz, leaving code 0 | ≥ 15 ps | `make duty-path` (`runs/duty-path-tt.txt`, `runs/duty-path-ss.txt`, `select_margin_3p2_ps`) |
| Line range at the crossings, estimated and doubled wire loads | ss at rfac and cfac 0.8: 1.37 to 4.57 GHz (1.20 to 4.02 GHz with doubled wires); ff at 125 °C and 0.665 V: 1.82 to 6.02 GHz (1.61 to 5.41 GHz), missing 1.6 GHz; ff at −40 °C with rfac and cfac 1.2: 0.86 to 6.39 GHz (0.79 to 5.81 GHz); ss at −40 °C: 0.57 to 4.25 GHz (0.51 to 3.77 GHz), with bands 1 to 3 losing their pulses at 0.27 V and read at 0.30 V | 1.6 to 3.2 GHz | `make dline-crossings`, `KWIRE=2` (`runs/dline-*_*.txt`) |
| Closed loop at ss with doubled wire loads, seed 1001 | locked in 14 cycles, static error −1.85 ps, α 0.13, model against transistors 12.7 %, 0.348 mW | (loop rows) | `make loop-2w CORNER=ss` (`runs/loop-ss-2w.txt`) |
| Lock window half-widths with doubled wire loads, early and late, tt / ss / ff | 18.8 and 6.8 / 26.3 and 7.8 / 13.3 and 6.2 ps (11.3 and 9.2 / 15.3 and 12.2 / 8.3 and 7.7 ps with the estimated wires) | about 10 ps | window bench of the model's block benches, run alone |
| Fallback entry and exit on transistors with the logic, 1.6 GHz, code 6, line off lock in band 3 | clk_out follows the inverted input 0.31 ns after fb rises and 9.7 ns before pdn; over 77 periods no stuck period, runt or double rise at tt, ss and ff; fallback duty 50.0 / 49.7 / 50.1 % | no stuck level or runt (review finding S1) | `make fallback-entry` (`runs/fallback-entry-*.txt`) |
| Output during a search: line at band 0's preset, PFD in reset, 3.2 GHz, code 6, tt / ss / ff | shortest hold phase 38.8 / 51.7 / 29.1 ps (58.4 ps at ss with doubled wires), no pulse lost or doubled | 62.5 ps in lock; a known limit with a host rule (review finding R43) | `make output-at-preset` (`runs/output-at-preset-*.txt`) |
| A duty write's time to the output, tt, 3.2 GHz | sel_load 8 input cycles after the write (20 when queued); the new duty first in full in the second period after the load request, the third when it lands in the last 27 ps before a hold edge; no stray pulse over 24 changes | (review finding R42) | `make logic`, `make duty-write` (`runs/duty-write-tt-3p2*.txt`) |
| Search time from the reset's release, logic bench | 1,040 logic cycles at worst, 528 without a good sample | host time-out 1,200 cycles (review finding R41) | `make logic` (`runs/logic.txt`) |
| Mode toggled over a period at 3.2 GHz, code 6, set edge unlocked, ss / ff | every toggle followed; 2 / 2 periods with a double rise and 33 / 24 short pulses, 13 / 5 of them away from any toggle | none (review finding R9, missed) | `make fallback-toggle` (`runs/fallback-toggle-*.txt`) |
| Planted slip: the gate of band 2's load in the cell with its polarity swapped | f_low 1.69 GHz (tt), 1.76 GHz (ss), 1.91 GHz (ff): `spec:range_low` fails | caught | CI run above (faults), `runs/ci-fault-band_select_swapped-dline-*.txt`; the three corners alone, `runs/fault-band-select-swapped-*.txt` |
| Planted slip: the bias's start-up switch gated by pdn | rdy not up 3 µs after pdn falls at tt and ff, so the model bench prints that as the cold start's lower bound (3.0 µs) and runs no block bench: `spec:cold_start` fails (at ss the bias still starts, in 743 ps) | caught | CI run above (faults), `runs/ci-fault-bias_startup_polarity-model-*.txt` |
| Planted slip: harm left out of the good sample | 58 failed checks of the logic bench (harmonic locks kept after a step): `spec:logic_bench` fails | caught | CI run above (faults), `runs/ci-fault-harm_ignored-logic-tt.txt` |
| Lock window half-widths, early and late | 11.3 ps, 9.2 ps | about 10 ps | `make monitors` (`runs/monitors-tt.txt`, first loop's record) |
| vctrl monitor trips, low and high, tt / ss / ff | 271 and 448 / 283 and 422 / 270 and 469 mV | the 0.27 to 0.42 V window (not matched yet) | `runs/pump-vmon-*.txt` |
| Clock detector time-out, input stopped low and high | 3.34 ns, 3.45 ns | 2 to 5 ns | `make monitors` (first loop's record) |
| Loop at 2 ps (156 steps a cycle) and 2.5 ps against 1.56 ps, seed 1001 | static error 0.558 / 1.213 / 0.114 ps at 2 ps and 0.553 / 1.282 / 0.013 ps at 2.5 ps against 0.575 / 1.216 / 0.194 ps (tt / ss / ff); model_err_pct at ff 10.45 % at 2 ps and 10.86 % at 2.5 ps against 8.77 % | the step study that set 2 ps; its reference at 1.56 ps had not converged, see the 1 ps run at ff below | CI runs on f18b5bf, cff030f and 13d553b, which gave the figures of a32d337 (`runs/before-cpu-loop-*.txt`, `runs/ci-loop-*.txt`), `runs/loop-step125-*.txt` |
| Loop at ff at 1 ps steps against CI's 2 ps, seed 1001, outside CI | static error 0.124 ps at 1 ps against 0.114 ps at 2 ps (CI on 13d553b, the same circuits), so the 2 ps step reads 0.010 ps low; locked in 5 cycles both, α 0.35, model against transistors 9.8 % against 10.5 % | step error at most a tenth of the row's margin (0.29 ps), so CI keeps 2 ps at every corner | `runs/loop-1ps-ff.txt`, `runs/ci-loop-ff.txt` |
| Loop start over seeds 5001 to 5008 outside the named set, tt, start search alone | every seed lands within 2 ps of its 30 ps target in 2 to 4 search runs after the two window ends (5 to 8 held runs in all); 5002 and 5008 lose their pulses at 0.27 V, 5007 takes band 1 | lands on any part | `runs/loop-start-seeds-tt.txt` |
| Pump current over seeds 1001 to 1016, tt / ss / ff | 37.3 / 41.3 / 39.5 µA mean, 21 / 15 / 26 % sigma; 37.2 µA and 27 % over seeds 3001 to 3064 at tt | (review finding R30) | `make pump`, `make pump-64 PUMP_64_CORNERS=tt` (`runs/pump-*.txt`, `runs/pump64-tt.txt`) |
| Model's α at the band ends and lock points, nominal, tt / ss / ff | 0.22 to 0.81 / 0.13 to 0.45 / 0.33 to 1.00; with seed 1016's current up to 1.29 / 0.62 / 1.74, with seed 1002's down to 0.16 / 0.10 / 0.22 | 0.1 to 0.5 (review finding R30, missed) | `make alpha` (`runs/alpha-*.txt`) |
| Line's window ends over seeds 1001 to 1016, each band's shortest period | 8 of 16 parts pass every edge in every band at tt, 10 of 16 at ss, every failure at 0.27 V | every part (review finding R29, missed) | `make window-ends` (`runs/window-ends-*.txt`) |
| CPU of each bench and of a whole CI run | see the CPU table under "On a fresh machine" | 14,000 s a CI run | `runs/ci-*.txt`, `runs/ci-time.txt` |

The hold edge's jitter is an estimate, since ngspice's devices are silent
in transient. The jitter bench runs the whole analog top at the lock point
at ss with seed 1001 once as a reference, then restarts it from samples of
that run (every node held by `.ic`, the input continued with the same
edges) and kicks each net of the hold path (input buffer, hold conditioner,
tap buffer, dummy mux, combiner, output buffer) with small charges across
its window, each against a run without charge from the same restart. The
nets off the hold path (vcn, vcp, bias_nb, bias_pb, ibdl) share restarts
that kick each net at four moments across the cycle, and each enters the
budget at a bound, its largest sensitivity held over the whole cycle. Every
shared restart also carries a kick of a thousandth of the charge, which
sets the resolution floor: a net's linearity is judged only from 16 floors
up, an unresolved net enters at 16 floors, and a bounded net at 1 % of the
variance or more fails the bench. vctrl takes a zero-charge run, a kick and
a twice-charge kick from one restart, with a pulse that is exactly zero
until after the hold edge ahead of it, so that edge must not move; its
lasting shift is the mean of the edges after the kick. These runs count
only when they took the same time points, else they rerun from a restart a
step earlier, up to four times. Each net's noise current comes from `.noise`
with its stage held at its switching point. The budget adds the white part
through the integral of the squared sensitivity and the slow part through
the squared integral, from 10 kHz to fin/2, and passes the nets that move
the line and the hold edge alike through the loop's high-pass. In the CI
run on 628490f it estimates 0.295 ps at 1.6 GHz and 0.290 ps at 3.2 GHz at
ss, with every kick check of the bench passing, so the row is met (0.656
and 0.443 ps with the hold replica). The input buffer's first stage leads
with 18 % of the variance, and the nets off the hold path and vctrl hold
less than 0.002 % between them at their bounds. Run by hand, the bench
passes its own checks at ff and 3.2 GHz (0.112 ps) and at tt and 1.6 GHz
(0.180 ps, an earlier state of the bench), and stops at ff and 1.6 GHz and
at tt and 3.2 GHz (`jitter_tt_ff_checks` in `signoff/pending`).
The picture shows the phase noise by source at 1.6 GHz from that run.

![Phase noise by source, ss, 1.6 GHz](doc/img/phase_noise_ss.png)

![Lock transient](doc/img/lock_transient.png)

![Tuning curves](doc/img/tuning_curves.png)

The datasheet, `doc/datasheet.rst`, is written for the ADC's integrator: the
block diagram, pins, registers, start-up and calibration timing, every row
with its margin and source, fallback against normal mode, the logic's flow,
the plots, integration notes, the known limits and the CPU of each bench.

The lock transient, transistors and model on the same 30 ps step, comes from
`scripts/plot_lock.py` (`make lock-plot`, here on the CI run above at tt) and
the tuning picture from `scripts/plot_tuning.py` (`make tuning-plot`, from the
records of `make tuning`, `runs/tuning-{tt,ss,ff}.txt`). It shows each band's
held line swept over vctrl from 0.21 to 0.48 V at each band's shortest input
period with seed 1001, with the pump window and the vctrl monitor's trips
marked. Inside the window every point passes its edges at every corner, and
below it bands 2 and 3 lose their pulses at tt. Over the named seeds, 8 of 16
parts at tt and 10 of 16 at ss pass every edge at both window ends in every
band (`make window-ends`, `runs/window-ends-*.txt`), every failure at 0.27 V,
so `review_R29_window_ends` stands in `signoff/pending`.

Figures not met yet, and every row, block and fault of the specification not
built yet, are listed in `signoff/pending` with their reasons. The design
review and its tests are in `doc/design_review.rst`, and the failures met on
the way in `doc/design_notes.rst`.

### Duty over the named seeds

CI's duty rows carry seed 1001. The 16 named seeds run as `make duty-seeds` at tt and ss, whose records give the
table below; the specification asks for the worst code within 2 % of the period on any part.

<!-- seed table: generated by scripts/seed_table.py, do not edit by hand -->
| Corner | Input (GHz) | Worst code, worst seed (%) | Mean (%) | Sigma (%) | Mean + 3 sigma (%) | Seeds over 2 % | Seeds not measured |
|---|---|---|---|---|---|---|---|
| tt | 1.6 | 3.12 (1011) | 1.74 | 0.55 | 3.39 | 4 of 15 | 1016 |
| tt | 3.2 | 2.21 (1011) | 1.38 | 0.46 | 2.74 | 2 of 15 | 1016 |
| ss | 1.6 | 1.96 (1009) | 1.15 | 0.38 | 2.28 | 0 of 16 | none |
| ss | 3.2 | 2.05 (1009) | 0.98 | 0.42 | 2.25 | 1 of 16 | none |

Seeds 1001 to 1016, mismatch on every device, transistor schematic (`make duty-seeds`, `runs/duty-seeds-tt.txt`, `runs/duty-seeds-ss.txt`). The worst code's error is taken over the seed's seven codes; a seed that did not run through is left out of the figures.
<!-- end of seed table -->

## On a fresh machine

The project needs ngspice 45 with OSDI, the ASAP7 PDK under `$PDK_ROOT`,
Python 3.11 with NumPy, Icarus Verilog and Verilator for the logic,
OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's flow (with `$PYTHON_EXE`
naming a Python with the klayout module for its picture), and the sign-off
command `signoff`, which judges every
figure against the specification's locked limits. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

Run the closed loop at the typical corner and print its figures:

    make loop

`make loop` runs the loop bench through `signoff sim`, which exits non-zero
while any row of that bench misses, so make then ends in an error after the
figures have been printed.

Run the tests (the unit tests of the project's own measurement code, then
`signoff run` on the whole configuration, then the pending list); CI runs
the same command through `.ci/run`:

    make test

### CPU of a CI run

CI's limit is 120 minutes a run, and a machine may have only two cores, so a
whole `.ci/run`, rows and faults together, may spend at most 14,000 s of CPU
(its user time). Every bench prints `cpu_s`, the CPU of all its ngspice runs
(the loop bench adds the logic's Verilator build, the logic bench its Icarus
runs), and each has a budget a run. A fault reruns its row's bench at every
corner, in a copy of the project with the planted slip. The table below is
generated by `scripts/cpu_table.py` (`make cpu-table`) from the records of
one CI run with nothing else on the machine.

<!-- cpu table: generated by scripts/cpu_table.py, do not edit by hand -->
| Bench | Case | tt | ss | ff | Budget a run |
|---|---|---|---|---|---|
| dline |  | 240 | 260 | 210 | 300 s |
| dline | kwire 2 | 247 | 266 | 194 | 300 s |
| duty | 1.6 GHz | 286 | 302 (over) | 258 | 300 s |
| duty | 1.6 GHz, kwire 2 | 273 | 304 (over) | 254 | 300 s |
| duty | 3.2 GHz | 194 | 200 | 189 | 300 s |
| duty | 3.2 GHz, kwire 2 | 189 | 186 | 203 | 300 s |
| fallback | 1.6 GHz | 62 | 74 | 69 | 150 s |
| fallback | 3.2 GHz | 78 | 85 | 80 | 150 s |
| flow |  | 180 |  |  | 300 s |
| jitter | 1.6 GHz |  | 1063 (over) |  | 600 s |
| jitter | 3.2 GHz |  | 985 (over) |  | 600 s |
| logic |  | 105 |  |  |  |
| loop |  | 971 (over) | 905 (over) | 996 (over) | 900 s |
| model | 1.6 GHz | 401 | 480 | 372 | 600 s |
| dline under the fault band_select_swapped |  | 272 | 355 | 181 |  |
| model under the fault bias_startup_polarity | 1.6 GHz | 105 | 495 | 86 |  |
| flow under the fault flow_period_ns |  | 206 |  |  |  |
| logic under the fault harm_ignored |  | 119 |  |  |  |

| Sum | CPU (s) |
|---|---|
| Rows | 11158 |
| Faults | 1820 |
| Rows and faults | 12978 |
| `.ci/run` user time | 12990 |
| `.ci/run` wall time | 1934 |

CI run on commit 628490f, records `runs/ci-*.txt` and the times in `runs/ci-time.txt`.
<!-- end of cpu table -->

The run on 628490f used 12,990 s of user time in 32 minutes on 8 cores
with nothing else running, 1,010 s inside the 14,000 s. Its jitter bench
took 1,063 and 985 s at ss against 1,272 and 1,262 s in the run on 0e76775
(14,313 s), since a fast net's kicks now go at least 2.5 ps apart, its
window is widened to 14 kicks and not 20, and the off-path checks take their
single kicks from the sweep (design notes, CPU of the jitter bench). The
same benches used 14,506 s on 2a06fe5 earlier the same day, with
Icarus runs of the logic sharing the machine, and 14,107 s on 4ad2bcc 50
minutes after it with nothing else running, every bench 5 to 18 % heavier
(`runs/time-ci-4ad2bcc.txt`); the circuits of 0e76775 used 18,307 s on
77c8c75 on another day (`runs/time-ci-77c8c75.txt`). The run on 0174f3a,
on another day with the same circuits and nothing else running, used
24,174 s in 59 minutes, every bench 1.5 to 2.6 times its CPU on 628490f
(`runs/time-ci-0174f3a.txt`). The sum is therefore met only on some days,
with a margin smaller than the machine's spread.
Every bench ran its own circuits, with no run shared between benches. The
jitter bench, the loop bench at every corner and the duty bench at 1.6 GHz
at ss are still over their budgets (`bench_cpu` in `signoff/pending`). CPU
seconds move by about half between days here, so a bench is compared with
the others of its own run.

The block benches are make targets at one corner (`CORNER=tt` by default)
that record what they print in `runs/` (`make help` lists them):
`make pump`, `make pump-64`, `make dline` (`KWIRE=2` for doubled wire
loads), `make line-seeds`, `make dline-crossings`, `make duty`,
`make duty-seeds`, `make duty-path`, `make duty-path-stages`,
`make monitors`, `make fallback`, `make fallback-toggle`, `make fallback-entry`,
`make jitter`, `make loop-2w`, `make tuning` and `make window-ends` (tt,
ss and ff, or tt and ss, in one call) and `make alpha` (the model's loop
gain at every band end with the named seeds' pump currents, tt, ss and ff). `make margins` rewrites the margin table
above and in the datasheet from the records in `runs/`. `make modes` writes
`doc/modes.rst`, fallback against normal mode at code 3, from the fallback and
duty records of CI and the jitter records (CI's at ss, `runs/jitter-{tt,ff}-*.txt`
at tt and ff, and `runs/jitter-fallback-*.txt` from `make jitter-fallback` for
fallback's jitter). `make ci-records`
copies what each bench printed in a CI run into `runs/ci-*.txt`. `make lock-plot` and `make tuning-plot` install matplotlib
from PyPI for the pictures. `make bench-env` writes the corner and cell
files that let a bench deck under `bench/` run by hand:
`cd build/bench && ngspice ../../bench/loop.sp`.

## How a bench runs

Take the delay-line bench at the slow corner as an example. signoff runs
`python3 bench/dline.py` from the project's root with the corner in the
environment (`SIGNOFF_CORNER`, `SIGNOFF_PROCESS`, `SIGNOFF_VDD`,
`SIGNOFF_TEMP` and one `SIGNOFF_<PARAM>` a corner parameter, such as
`SIGNOFF_KWIRE`), a header with the kit's models (`$SIGNOFF_HEADER`), the
leaf cells as one netlist (`$SIGNOFF_NETLIST`) and a run folder
(`$SIGNOFF_DIR`). Outside signoff, `bench/rutil/sim.py` writes the same
header from the corner in `signoff/rutil.limits.toml` (or `RUTIL_CORNER`)
and reads the leaf cells from `spice/`.

| Step | Where |
|---|---|
| The circuit: a plain deck with its `.param` lines, sources, instances and `.tran` | `bench/NAME.sp` |
| Parameters set, the hand-run includes dropped (`sim.deck_text`), extra lines added | `bench/NAME.py` through `sim.run_deck` |
| Flattened: every instance written out down to the transistors, each transistor with its own `delvtrand` drawn from the seed and its path below the top (so a device has the same offset in every bench), and a wire load of 0.15 fF × kwire on every net that our own transistors touch | `bench/rutil/netlist.py` (`flatten`) |
| The jitter bench's kick runs only: cut down to the cells a kick reaches, every other net of their devices held at the reference run's waveform | `bench/jitter.py` (`hold_path_deck`), through `sim.run`'s `edit` |
| Written with the header into the run's folder as `NAME.sp`, and run by `ngspice -b` with one thread; its CPU is added to the bench's `cpu_s` | `bench/rutil/sim.py` (`run`) |
| The log checked for errors, aborted runs and failed measures; waveforms read from `wrdata` files | `bench/rutil/sim.py`, `bench/rutil/measure.py` |
| Figures computed and printed as `name = value`, which signoff judges | `bench/NAME.py` |

Every bench simulates its own runs; no run or result is shared between
benches. The flattened deck that ngspice ran stays in the run's folder, so
the same netlist can be rerun by hand. `make bench-env` writes `build/bench/.spiceinit`,
which loads the kit's OSDI model, and then, after a `signoff run`,

    cd build/signoff/rutil/spec/dline/ss/dline_b0_fast
    SPICE_USERINIT_DIR=$PWD/../../../../../bench ngspice -b dline_b0_fast.sp

reruns band 0's fast end at ss (after the CI run on a32d337 it wrote the same
waveforms to the printed digits). A direct run such as
`RUTIL_CORNER=ss python3 bench/dline.py` leaves its runs in `build/run/`.
To run a bench deck itself by hand without the flattener (nominal devices, no
wire loads), `make bench-env CORNER=ss` writes the corner and the cells, and
`cd build/bench && ngspice ../../bench/dline.sp` runs it.
