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
the rising edges of both inputs, and the charge pump steers a servoed current
(the replica follower trims up against down) below its cascodes.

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

All figures are from the transistor schematic with estimated wire loads
(0.15 fF on every net), at the typical corner (tt, 0.7 V, 25 °C) unless a row
names others, with mismatch seed 1001 where a seed is named. Each names the
run that made it.
Nothing here is signed off: only a `signoff run` that ends in SIGNOFF PASS is.

| Figure | Result | Specification | Run |
|---|---|---|---|
| Closed loop reaches and holds lock | locked at tt, ss and ff | lock at every corner | loop bench, `signoff run` (`runs/loop-*.txt`) |
| Lock time from 30 ps short of lock | 15 cycles (tt), 46 (ss), 11 (ff) | ≤ 40 cycles | loop bench, `signoff run` |
| Static phase error, ph10 against ph0 | 3.22 ps (tt), 2.86 (ss), 0.92 (ff) | ≤ 3 ps | loop bench, `signoff run` |
| Power at 3.2 GHz, 50 %, 20 fF | 0.199 mW | ≤ 2 mW | loop bench tt, `signoff run` |
| Output duty at the 50 % setting, in the loop | 51.6 % | (duty rows: duty bench) | loop bench tt, `signoff run` |
| PFD and pump balance point, nominal | 1.22 ps, pump 17.3 uA | (static error budget) | `make pump` (`runs/pump-tt.txt`) |
| PFD and pump balance point, seeds 1001 to 1016 | 3.10 ps sigma, 7.35 ps worst | (static error budget) | `make pump` |
| Lock window half-widths, early and late | 11.3 ps, 9.2 ps | about 10 ps | `make monitors` (`runs/monitors-tt.txt`) |
| vctrl monitor trips, low and high | 266 mV, 443 mV | the pump's window | `make monitors` |
| Clock detector time-out, input stopped low and high | 3.34 ns, 3.45 ns | 2 to 5 ns | `make monitors` |
| CPU of one loop corner (one ngspice thread) | 405 s of tuning, 836 s of loop, 838 devices | CI near 30 min | loop bench tt, `signoff run` |
| One rise and one fall a period, every code and code change, 1.6 and 3.2 GHz | 0 bad periods | none | `make duty-path`, nominal |
| The same at code 3 with 48 % and 52 % input duty | 0 bad periods | none | `make duty-path`, nominal |
| Duty error over the seven codes, no seed | 0.25 % (1.6 GHz), 0.20 % (3.2 GHz) | (duty rows need 16 seeds) | `make duty-path`, nominal |
| Cell delay change between code 0 and code 6 | 1.49 ps (1.6 GHz), 1.30 ps (3.2 GHz), in the selected tap buffer | (review finding R2) | `make duty-path`, nominal |
| Set against rst skew at the combiner, worst code | 1.55 ps (1.6 GHz), 0.53 ps (3.2 GHz) | 0.5 ps (review finding R3) | `make duty-path`, nominal |

The loop runs at 3.2 GHz from preset codes with every instance carrying
mismatch seed 1001. At tt and ss band 0 locks, and at ff band 1. Rows that are
not met yet (static phase error at tt, lock time at ss) stay in
`signoff/pending` with these figures.

![Lock transient](doc/img/lock_transient.png)

The picture is made by `scripts/plot_lock.py` (`make lock-plot`) from the
lock transient that `make loop` writes.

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

Run the tests (the unit tests of the project's own measurement code, then
`signoff run` on the whole configuration, then the pending list); CI runs
the same command through `.ci/run`:

    make test

The block benches are make targets at one corner (`CORNER=tt` by default)
that record what they print in `runs/`: `make pump`, `make duty-path` and
`make monitors`. `make lock-plot` installs matplotlib from PyPI for the
picture.
