Design review
=============

The plan was reviewed before design by readers who had only the
specification and the plan, and a second reading of the plan found five more
cases (S1 to S5). The first closed loop was then reviewed again on mismatch
seeds outside the named set (R13 to R19), and the design with its corners,
logic, model, doubled wire loads, fallback and jitter benches was read again
as a whole (R20 to R24), and the benches were read once more after the
work on CI's CPU (R25 to R30). The logic's flow was read once it had run
(R32 to R35), and the plan's change to a conditioning pair was worked
through against the recorded runs (R36, R38 and R39). What the host sees
was read against the RTL (R37 and R40 to R44). The table keeps each finding with
the case that fails, its severity, what was done about it and the test or
run that covers it. A finding whose test is not built yet, or whose aim is
missed, says so, and its key stands in ``signoff/pending``. Figures are from
the transistor schematic; each names its corner, seed and run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A reset TSPC combiner is held low while rst is high, so at 3.2 GHz codes
       4 to 6 set inside rst's high phase never rise, and code 3 races.
     - blocker
     - ``rutil_comb`` acts on the rising edges of set and rst through two
       identical edge-to-pulse stages.
     - Duty-path bench at forced lock, no seed, one transient a frequency
       through every code and code change (``make duty-path``): at tt and at
       ss, 0 periods without exactly one rise and one fall at 1.6 GHz and at
       code 3 with 48 % and 52 % input duty; worst duty error 0.37 % and 0.55 %
       at tt (1.6 and 3.2 GHz), 0.62 % and 1.69 % at ss. Before the retimer
       took the logic's load request, both corners showed 2 bad periods at 3.2
       GHz (the S3 case); with it, none (see S3).
   * - R2
     - The selected tap carries the mux node, so its cell slows by about 15 ps
       at 3.2 GHz and code 6 loses 3.8 % of T.
     - blocker
     - Every tap, ph0 to ph10, and the hold path have an identical
       ``rutil_tapbuf``; mux, PFD and samplers hang on the buffers. The last
       cell and the hold replica drive a spare buffer so that every cell has
       the same load.
     - Largest change of a cell-to-cell delay between code 0 and code 6: 2.08
       ps at 1.6 GHz and 1.82 ps at 3.2 GHz at tt, 2.78 ps and 2.56 ps at ss
       (``make duty-path``); this run does not say which stage carries the
       change.
   * - R3
     - Sharp reference edges against slow tap edges give 1.7 to 3.4 ps of PFD
       offset and up to 8 ps of set against rst skew.
     - blocker
     - A conditioner shapes the reference into c0 and ph0; the PFD compares
       buffered ph0 and ph10; the hold path is the conditioner's twin and a
       tap buffer before the dummy mux (R36).
     - PFD and pump balance point with ph0 and ph10 aligned at the tap buffers'
       inputs: -0.03 ps at tt, -0.93 ps at ss, +0.49 ps at ff (``make pump``).
       Set against rst skew at the combiner inputs, worst code, no seed, at
       forced lock (``make duty-path-codes``): 0.47 ps at 1.6 GHz and 0.43 ps
       at 3.2 GHz at tt, 0.70 and 0.32 ps at ss, 0.84 and 0.75 ps at ff, over
       the 0.5 ps asked at ss and ff (``review_R3_skew``); with the replica it
       read 2.68 and 1.70 ps at tt and 2.30 and 1.58 ps at ss (``make
       duty-path``, ``runs/duty-path-tt.txt``, ``runs/duty-path-ss.txt``).
   * - R4
     - Range budget has no margin at the worst products (ss with doubled wires,
       ff at cfac 0.8).
     - blocker
     - Bands are sized for about 185 to 900 ps at typical: band 0 spans 174 to
       298 ps and band 3 463 to 891 ps over vctrl 0.30 to 0.46 V (open line,
       tt).
     - dline bench, held band ends at vctrl 0.27 and 0.42 V, in every ``signoff
       run``: f_low 0.92 / 0.95 / 1.10 GHz and f_high 5.42 / 4.06 / 7.21 GHz at
       tt / ss / ff; with doubled wire loads f_low 0.82 / 0.85 / 0.98 GHz and
       f_high 4.84 / 3.61 / 6.48 GHz; least band overlap 27 % (ss). The worst
       products of the plan: ss with doubled wires keeps 3.61 GHz (3.36 asked);
       ff at cfac 0.8 is the ff corner (1.10 GHz, 1.52 asked); the ss crossing
       at rfac and cfac 0.8 gives 1.37 to 4.57 GHz (``make dline-crossings``).
       The ff crossing at 125 °C and 0.665 V reaches only 1.82 GHz at band 3's
       slow end, and ss at −40 °C loses its pulses at 0.27 V in bands 1 to 3
       (0.57 to 4.25 GHz with those slow ends read at 0.30 V;
       ``line_crossings``). The crossings with doubled wire loads
       (``make dline-crossings KWIRE=2``): ss at rfac and cfac 0.8 1.20 to
       4.02 GHz, ff at −40 °C with rfac and cfac 1.2 0.79 to 5.81 GHz, ss at
       −40 °C 0.51 to 3.77 GHz (slow ends of bands 1 to 3 again read at
       0.30 V), ff at 125 °C and 0.665 V 1.61 to 5.41 GHz, still short of
       1.6 GHz by 13 MHz. The planted 3 fF cell load at ss with doubled wires
       gives f_high 1.35 GHz, so it fails ``range_high_2w`` as well
       (``runs/fault-cell-load-decade-ss-2w.txt``).
   * - R5
     - A single starved unit has about 2.6 ps of delay sigma at 3.2 GHz against
       0.9 ps needed.
     - blocker
     - See R16: the first stage is six one-fin starvers on an ideal 2 kΩ
       degeneration resistor, the second stage two starvers and four switch
       units a side.
     - See R16.
   * - R6
     - Pump offsets at low overdrive give about 10 ps of static error.
     - blocker
     - The servo (a diode-loaded differential pair of one-fin units) trims up
       against down at the dump node; see R13 for the spread that is left.
     - Closed loop with seed 1001 at 3.2 GHz: static error -0.58 ps at tt,
       -1.21 ps at ss and +0.20 ps at ff (loop bench, ``signoff run``). Pump
       balance over seeds: see R13.
   * - R7
     - For T just past a band's end, vctrl runs out of the pump's window and
       the loop settles 3 to 10 ps early inside the lock window.
     - major
     - ``rutil_vmon`` trips at the window's ends, and the sequencer takes a
       sample as good only while vlo and vhi are both low.
     - Trips at 271 and 448 mV (tt), 283 and 422 mV (ss), 270 and 469 mV (ff)
       (``make monitors``, ``make model``). Logic bench on the model (``make
       logic``): the input swept across each band's two edges in 0.2 % steps,
       nine steps an edge, at each corner's parameter set; no band is accepted
       with vctrl more than 0.5 mV (two cycles of flag delay) outside the
       monitor's window, and every point whose outcome the tables decide locks
       in the band predicted or falls back. Points whose start from the preset
       lies within a PFD reset width of T are printed as notes and not judged.
       The transistor run at ss preset to band 1 at 1.6 GHz is not built
       (``review_R7``).
   * - R8
     - A duty change that lands in hold drops a pulse (ph8 to ph2 at 3.2 GHz).
     - major
     - ``rutil_selsync`` loads the select at the start of track, break before
       make.
     - The 42 ordered code changes, nominal and seed 1001 (``make
       duty-seeds``): none fails at 1.6 GHz at tt or ss. At 3.2 GHz each of the
       6 changes that leave code 0 loses a pulse at tt (nominal) and at ss
       (nominal and seed 1001): the change lands at code 0's start of track,
       the S3 case. These 42 changes are not run again with the load request
       (``review_R8``), and ff is not run. Logic bench on the model:
       every ordered pair of codes 0 to 6 and 7 at 1.6 and 3.2 GHz, the write
       swept over a logic cycle in 16 steps, exactly one rise and one fall a
       period with widths within the two settings, code 7 refused with
       STATUS.err; no failure at any corner (``make logic``).
   * - R9
     - A fallback switch during track cuts a pulse into a runt.
     - major
     - ``rutil_outbuf`` latches its select only while both sources are low.
     - Combiner and output buffer with their drivers, 3.2 GHz, code 6, the set
       edge running 3 % slow so that its phase walks across the period, fb
       toggled both ways at every 10 ps of the period, 64 toggles a corner
       (``make fallback-toggle``, ``runs/fallback-toggle-*.txt``). The select
       follows every toggle, within 888 ps (ss) and 634 ps (ff). The aim is
       missed (``review_R9``): 2 periods with a double rise at ss and 2 at ff,
       each a runt of the unlocked combiner followed in the same period by
       fallback's first rise, and 33 (ss) and 24 (ff) pulses more than 5 ps
       shorter than the sources' own, 13 and 5 of them away from any toggle.
       Entry shortens the last low phase to 96 ps, against the input's 156 ps
       and code 6's 62.5 ps. Exit with the set edge just after the hold edge
       leaves a low phase of 25 to 36 ps, but the sequencer releases fb only
       at lock, where code 6 puts set 62.5 ps after the hold edge. A select
       retimed to both sources would never switch at code 6 in lock, because
       trk is then never low at reff's fall.
   * - R10
     - After a jump from 1.6 to 3.2 GHz the line locks at 2T and stays.
     - major
     - ``rutil_window`` samples ph3 at ph0's rising edge (harm); every band
       change goes through the preset.
     - harm reads low at D = T in 101 of 101 cycles and high at 2T and 3T in
       every cycle (``make monitors``). Logic bench on the model at each
       corner's parameters: locked at 1.6 GHz, then a step to 3.2 GHz at eight
       phases and to 3.0 and 2.9 GHz, and a manual band write from 0 to 3.
       Locked falls within 10 logic cycles, or, where the loop pulls back to D
       = T by itself in fewer than 8 bad samples (3.0 and 2.9 GHz at tt and
       ff), stays set with D = T and harm low; every case ends locked at D = T
       (``make logic``). Leaving harm out of the good sample
       (``tests/faults/harm_ignored.patch``) fails 58 checks, as the fault of
       the logic in the configuration.
   * - R11
     - With the input stopped, the logic freezes with locked set.
     - major
     - ``rutil_clkdet`` resets the logic after 2 to 5 ns without an edge at
       the judged corners; the sequencer waits for the bias's rdy.
     - Time-out 3.34 ns (input stopped low) and 3.45 ns (stopped high) (``make
       monitors``). Logic bench on the model at each corner's parameters: a 20
       ns stop while locked at 1.6 and 3.2 GHz, restarted at the same and at
       twice the frequency; locked falls within the detector's time-out, and
       the restarts inside the input range relock. The restart from 3.2 to 6.4
       GHz, outside the range, is a listed miss at ss: no band reaches 156 ps,
       and the line locks at D = 4T in band 2, which harm does not see (it
       reads 0.3 D, low at 4T); tt and ff fall back as they should. The Icarus
       reset test stops the clock for 20 ns with clk_ok low and asserts rst_n
       with the clock stopped: no unknown output (``logic.reset_unknowns``).
   * - R12
     - The duty bench alone overruns CI.
     - major
     - Each bench is budgeted from the loop's measured cost.
     - See R18.
   * - R13
     - With seeds outside the named set the pump gave almost no current or
       balanced 10 to 18 ps off; sources at the edge of saturation, single
       follower and steering devices, 24 to 26 ps of up and down overlap.
     - blocker
     - Cascodes removed for headroom; the servo is a diode-loaded pair of
       one-fin units with a tail from the control bias; the pump's mirrors, the
       PFD and the tap buffers of ph0 and ph10 are repeated units; both PFD
       outputs run through identical NAND and inverter chains, with a dummy
       retimer so that ph0 and ph10 see equal loads. Three recorded attempts
       (design notes, "Pump balance spread: three attempts") left the spread
       above the aim: ``review_R13_balance_spread``. The up source's headroom
       at the window's top is under the 0.15 V asked (``review_R13_headroom``).
     - ``make pump`` at each corner (balance with ph0 and ph10 aligned at the
       tap buffers' inputs): nominal -0.03 ps (tt), -0.93 ps (ss), +0.49 ps
       (ff); pulses 8.5, 12.1 and 6.2 ps wide; over seeds 1001 to 1016 2.41 /
       2.48 / 2.36 ps sigma, 4.7 / 4.7 / 4.2 ps worst, no dead pump. ``make
       pump-64``, seeds 3001 to 3064: 1.89 ps sigma (tt) and 1.98 ps (ss),
       worst 3.97 and 4.69 ps, no dead pump. Each source's and switch's
       saturation margin with a 3-sigma offset is printed; the up source's at
       0.42 V is -85 mV at tt, -162 mV at ss and -30 mV at ff.
   * - R14
     - ``locked`` called a loop that crawled 0.15 ps a cycle, 18 ps from lock,
       locked.
     - major
     - ``locked`` needs the settled error of an exponential fit of the tail
       inside the ±10 ps lock window and within 1 ps of the tail's mean; the
       bench prints the signed static error and α.
     - Known-answer tests of the measure: a drifting sequence reads unlocked, a
       settled one and a ringing one read as they are
       (``tests/test_measure.py``). In the loop at 3.2 GHz the fit and the
       tail's mean agree to 0.001 ps at every corner (loop bench, ``signoff
       run``).
   * - R15
     - The loop gain α came from unrelated quantities: 0.05 at ss to 0.21 at
       ff.
     - major
     - The pump's current is mirrored from the control bias's replica current,
       so it follows the line.
     - α printed by the loop bench at 3.2 GHz: 0.31 at tt, 0.17 at ss and 0.34
       at ff. At ff and 1.6 GHz (band 3) the loop locks in 4 cycles with α =
       0.77, over the 0.5 aim (``runs/loop-1p6-ff.txt``,
       ``review_R15_alpha_ff_1p6``). The sweep of α over every band end is
       not run on the model yet.
   * - R16
     - Duty mismatch near 1.1 % of T sigma; the duty bench carried no seed and
       forced zero phase error.
     - blocker
     - The cell's first stage is six one-fin starvers on an ideal 2 kΩ
       resistor, the second stage two starvers and four switch units a side;
       the tap mux, dummy mux, combiner, select retimer and output buffer are
       one-fin units; the bias and the control bias are repeated units, which
       cut the whole line's shift with seeds outside the named set from 53 and
       38 ps sigma to 17 ps each. The duty bench closes the loop with the seed
       on every instance, from the seed's own held lock point. Three recorded
       attempts (design notes, "Duty spread over the named seeds: three
       attempts") left the spread above the budget
       (``review_R16_line_spread``).
     - duty bench, seed 1001, in every ``signoff run``: worst code 1.10 % and
       0.68 % at tt (1.6 and 3.2 GHz), 0.82 % and 0.98 % at ss, 1.24 % and 0.88
       % at ff; with doubled wire loads 1.05 / 0.54 %, 0.85 / 0.79 % and 1.29 /
       0.82 %. Over the named seeds: worst code 4.32 % and 4.43 % at tt (1.6
       and 3.2 GHz), 3.43 % and 4.18 % at ss, with 11 and 8 (tt) and 6 and 7
       (ss) of the 16 seeds over 2 % (``make duty-seeds``,
       ``runs/duty-seeds-*.txt``); the hold replica against cell 0 spreads 7.9
       and 3.5 ps sigma at tt and is the largest term. Line alone at its lock
       point over seeds 1001 to 1016 at tt (before the bias units): cell sigma
       1.80 ps at 3.2 GHz and 3.98 ps at 1.6 GHz, tap 5 2.48 and 5.21 ps
       (``make line-seeds``).
   * - R17
     - Benches loaded the bias with ideal resistors instead of the pump and the
       control bias.
     - minor
     - The line, tuning and duty decks instantiate the disabled pump and the
       control bias; the pump bench takes its current from the control bias.
     - Every deck under ``bench/`` reads the blocks as the loop does; the held
       start voltage then led the loop to within 1 ps of the 30 ps start error
       at every corner (it started 31.7 to 34.1 ps short of lock).
   * - R18
     - One loop corner cost 1240 s of CPU, 405 s of it in a band sweep at 1 ps
       steps.
     - major
     - Steps follow what each bench measures (200 a cycle near a ps-level row,
       50 for the range); held runs only of the bands the search tries, then
       secant steps.
     - CPU of the last ``signoff run`` (one ngspice thread a run): loop 992 to
       1158 s a corner, 300 to 478 s of it finding the start voltage; dline 411
       to 451 s a wire load; duty 257 to 294 s at 3.2 GHz and 405 to 538 s at
       1.6 GHz; 10,200 s in all; a whole run took 32 minutes of wall time on 8
       cores with nothing else running (the run before the combiner's change).
       A 1 ps step moved the loop's static error at tt from 0.498 ps to 0.486
       ps, both before the floor mirror's change (``runs/loop-1ps-tt.txt``),
       and band 0's held fast end at tt by -0.75 ps of 184 ps (``make dline``,
       ``runs/dline-tt.txt``). The dline and duty benches run over their
       budgets (``bench_cpu``).
   * - R19
     - Band 0 lost 3.2 GHz at ss with doubled wire loads (314 ps against 312.5
       ps).
     - blocker
     - A faster band 0 from the degenerated unit cell, with lighter switched
       loads (0.2 fF, 1.4 fF) on transmission gates.
     - f_high at ss with doubled wire loads 3.61 GHz (3.36 asked with the
       plan's 5 % margin); f_low there 0.85 GHz (dline bench, ``signoff run``).
       A planted slip of a 3 fF load in the cell took f_high to 2.10 GHz at tt
       and 1.42 GHz at ss, so ``spec:range_high`` failed
       (``runs/fault-cell-load-decade-ss.txt``); CI now plants band 2's load
       gate with its polarity swapped (``tests/faults/band_select_swapped.patch``),
       which takes f_low to 1.69, 1.76 and 1.91 GHz at tt, ss and ff, so
       ``spec:range_low`` fails (``runs/fault-band-select-swapped-*.txt``).
   * - S1
     - Entering fallback at 80 % duty can leave clk_out high: if the line and
       hold replica are powered down before OUTBUF has switched, no hold edge
       comes and OUTBUF never sees both sources low.
     - major
     - The sequencer asserts fb with the line still running, powers the line
       and the hold replica down four logic cycles later (16 input periods,
       during which OUTBUF sees both sources low at least once), and on exit
       powers up, searches with fb held and releases fb only at lock.
     - Logic bench on the model: code 6 at 1.6 GHz with the line scaled so
       that band 3 fails; fb rises first, pdn four cycles later, the output is
       never high for more than a period and carries the input with no runt;
       on exit pdn falls before fb, and fb falls at lock (``make logic``).
       On transistors with the logic in d_cosim at 1.6 GHz and code 6, the line
       held off lock in band 3 (vctrl at the window's fast end, 377 ps at tt
       against 625 ps), a CTRL write of fallback takes the sequencer into the
       same entry state as a failed band 3 (the automatic path needs two failed
       searches, over 500 input cycles): clk_out follows the inverted input
       0.31 ns after fb rises and 9.7 ns before pdn, and after the write of
       auto mode pdn falls, the bias restarts and the preset begins with fb
       still high. Over 77 periods there is no stuck period, runt or double
       rise at tt and ss (``make fallback-entry``, ``runs/fallback-entry-*.txt``).
       At tt the last set edge before pdn left trk high through the power-down,
       the S1 case, with clk_out unaffected because the output had switched
       four logic cycles earlier.
   * - S2
     - SELSYNC powering up with no tap selected never loads a select, since
       with no set edge track never starts.
     - major
     - ``rutil_selsync`` loads sel_in without waiting for track while none of
       its outputs is set.
     - Every closed-loop run starts the selector from zero (``uic``); the
       output then runs at 51.6 % duty at tt, 50.9 % at ss and 51.1 % at ff
       (loop bench, ``signoff run``).
   * - S3
     - A select captured bit by bit while it changes can hold no tap, which
       drops a pulse.
     - major
     - The logic changes sel one logic cycle before it raises sel_load for two
       cycles, and holds sel still until a cycle after sel_load falls.
       ``rutil_selsync`` retimes ld in a latch open in track and opens its
       master only in hold while that retimed load is high, so it takes all
       seven bits of a still select.
     - Before the change, at tt and ss and 3.2 GHz, a code change 20 ps before
       the start of track lost one pulse (``make duty-path``). With it, the
       duty-path bench drives sel and ld as the logic does and moves the change
       through the period in tenths (ten changes, 0 to 0.9 T): at tt and ss,
       1.6 and 3.2 GHz, no period without its pulse and no pulse outside the
       two codes' widths (``make duty-path``, ``runs/duty-path-*.txt``). Leaving
       code 0 at ss and 3.2 GHz the select settles only 7.3 ps before the hold
       edge against the 15 ps asked (``review_R8_select_settle``). Logic bench
       on the model: see R8.
   * - S4
     - The jitter budget leaves out bias, control-bias, pump and vctrl noise,
       which reaches the hold edge through the starved hold replica.
     - major
     - The jitter bench kicks the bias (nb, pb), ibdl, vcn, vcp and vctrl as
       well as the 17 nets of the hold path, takes each net's noise from
       ``.noise`` at its bias point, and carries the nets that move the line and
       the replica alike through the loop's first-order high-pass (corner
       α·fin/2π, α from the loop bench) and vctrl through the pump's share of
       the cycle.
     - Jitter bench at ss, seed 1001, in ``signoff run`` on 5662cbb: 0.443
       ps rms at 3.2 GHz and 0.656 ps at 1.6 GHz with the hold replica, its
       first stage leading, over the 0.5 ps row (R31). With the conditioning
       pair (R36), in ``signoff run`` on 0e76775 (``runs/ci-jitter-*.txt``):
       0.294 and 0.296 ps, every kick check passing, the row met; the bias,
       control-bias and vctrl nets enter at their bounds, under 0.002 % of
       the variance together.
   * - S5
     - A second loss of lock, however late, forces fallback although a band
       would lock.
     - major
     - A failure is a search that ends without lock. Two failed searches in a
       row enter fallback, and the count clears after 1024 logic cycles in lock
       (0.4 to 2.6 µs over the input range).
     - Logic bench on the model: two drifts of the input, separated by more
       than the clearing time; each holds the input outside every band until
       one search has failed and then brings it into another band, and each
       relocks without fallback, at every corner's parameters (``make
       logic``).
   * - R20
     - The vctrl monitor is built from single devices, so its trips spread 26
       to 33 mV sigma; named seed 1008 at ss and 3.2 GHz locks band 0 at
       303.8 mV under its own 321.8 mV low trip, cannot take band 1 under its
       410 mV high trip, and falls back.
     - blocker
     - Not mended yet. Trips within 8 mV sigma (an ideal-resistor divider's
       taps against repeated comparator units), with every lock point three
       sigma inside them.
     - Not built: the monitor bench over the named seeds at every corner, the
       logic bench's seed case and the loop at ss with seed 1008
       (``review_R20_vmon_spread``).
   * - R21
     - Tap k's duty error has variance σ²·(2 + k(10 − k)/10), so the line's
       own cells, not cell 0 and its replica, lead the duty spread; the cell
       sigma is 7.6 % of the cell's delay at 1.6 GHz and 5.8 % at 3.2 GHz (tt),
       about 2.4 % is needed.
     - blocker
     - Not mended yet. Starvers at a higher overdrive, a larger drop on the
       degeneration resistors and repeated units.
     - Not built: the line's cell sigma over the named seeds at tt and ss at
       both frequencies and the duty bench's mean plus three sigma over them
       (``review_R21_line_matching``; the duty figures over the seeds stand in
       ``review_R16_line_spread``).
   * - R22
     - The hold replica and the last cell drive two tap buffers, while cell 0
       drives a tap buffer and the next cell's input, so the hold path is
       lighter by about 2 fins of gate (−0.83 ps at tt, 1.6 GHz).
     - minor
     - ch and c10 each drive a real cell input beside their tap buffer, as
       c0 does, with the conditioning pair in the places of cell 0 and the
       replica (R36).
     - Duty-path bench at forced lock, no seed, worst code's set against rst
       skew before (replica, ``runs/duty-path-tt.txt``,
       ``runs/duty-path-ss.txt``): 2.68 and 1.70 ps at tt, 2.30 and 1.58 ps
       at ss (1.6 and 3.2 GHz), ff not run then. After, with the pair and
       the stages of R38 (``make duty-path-codes``,
       ``runs/duty-path-codes-*.txt``): 0.47 and 0.43 ps at tt, 0.70 and
       0.32 ps at ss, 0.84 and 0.75 ps at ff; with doubled wires 0.94 and
       0.44, 0.59 and 0.37, 0.70 and 0.61 ps. The 0.5 ps aim of R3 stays
       open at ss and ff (``review_R3_skew``).
   * - R23
     - A whole ``.ci/run`` used 35,700 s of CPU (103 minutes on 8 cores), about
       five hours on a machine with two cores, against CI's 120 minutes.
     - major
     - Every bench cut without moving a figure by more than its
       resolution: held lines settle in input cycles instead of a fixed
       3.5 ns, the model's block benches shortened, the loop's start
       bracketed from held runs started on the seed's bias table and its
       transient at 2 ps steps, the duty codes every two cycles with a band
       and lock search from a first guess, and the jitter kicks restarted
       from samples of the reference run instead of about 650 whole cycles.
       Runs that two benches make with the same deck were then simulated
       once a build, a cache removed again under R25, and the planted line
       slip no longer slows its bench.
     - Every bench prints ``cpu_s``; the README's CPU table comes from the
       CI run on 13d553b (``runs/ci-*.txt``, ``runs/ci-time.txt``): 21,073 s
       of user time in 59 minutes on 8 cores, rows 17,797 s and faults
       2,560 s, with 1,714 s of runs taken from the shared cache, over the
       14,000 s (``bench_cpu``), on a day when the line bench alone took
       305 s against 216 s after 8baaca9. A run of 9ea8501 that day, before
       the model bench took the line bench's runs, used 24,109 s; scaled by
       the unchanged benches the run on 13d553b would have used about
       15,400 s on the machine of the run on cff030f (17,010 s; an
       estimate). Every row figure of the run on 13d553b equals that of the
       run on cff030f (its records ``runs/ci-*.txt`` as committed with
       ccd1448; its CPU in ``runs/time-ci-cff030f.txt``). On cff030f the
       jitter kick runs were now cut down to the cells a kick reaches and the model bench stops on
       a bias that never starts, so the jitter bench fell from 3,110 to
       2,855 s and the faults from 2,880 to 2,127 s against the run on
       a32d337, while the benches whose code did not change printed 21 to
       37 % more than there; scaled by those, the run would have used about
       13,000 s on the machine as it was then (an estimate). Over their
       budgets in that run: loop, jitter, duty at 1.6 GHz and the line at ss
       with doubled wires; on 13d553b every bench with a budget but the
       fallback bench. Figures before and after at one corner a bench:
       ``runs/before-cpu-*.txt`` and ``runs/ci-*.txt`` of earlier commits
       against ``runs/cpu-*.txt``; the largest move is the loop's static
       error at ff, 0.194 to 0.114 ps (2.8 ps margin). The last cuts moved
       the hold jitter by 0.05 % and no other row figure. With the cache
       removed (R25), the CI run on 21d35b7 used 11,957 s of user time in
       31 minutes, on a day when the same benches printed 1.8 to 2 times
       less than on 13d553b's; the jitter bench and the loop bench at tt and
       ff stay over their budgets (``bench_cpu``). The same circuits used
       12,957 s in the CI run on e575ca6, on another day, with the loop bench
       over its budget at every corner and the duty bench at ff and 1.6 GHz
       at 308 s against 300 s. The CI run on 5662cbb, with the logic's flow
       and its fault added (178 s and 268 s), used 12,469 s; there the loop
       bench is over at tt and ff and the duty bench at tt and ss at
       1.6 GHz (303 s and 316 s).
   * - R24
     - On one mismatch seed outside the named set, at tt and 3.2 GHz, the
       select retimer never took its first code, so the output had no pulse
       until the code changed.
     - major
     - Not mended yet. A first load that holds on any part at every corner.
     - Not built: a power-up bench of the select retimer over the named seeds
       and 64 others at every corner (``review_R24_select_first_load``).
   * - R25
     - A cache of runs shared between benches (``build/simcache``) returned
       an old waveform when an included file changed at the same length, since
       the kit's files all carry one fixed time, and replayed a killed run's
       exit status to every later bench at that corner.
     - major
     - The cache is removed. Every bench simulates its own runs, and the CPU
       is won back by running less: the model bench holds the line for its
       tables in shorter runs of its own, and the jitter bench's lock search
       takes one held run fewer at each frequency.
     - The CI run on 21d35b7 (``runs/ci-*.txt``) with the CPU table without a
       cached column. Before and after at one corner: the model bench at tt
       prints every figure as on 51b15f3 (``runs/before-cpu-model-tt-51b15f3.txt``,
       ``runs/cpu-model-tt-short-line.txt``, line runs 154 against 190 s), and
       the jitter bench at ss finds the same band and lock voltage
       (``runs/cpu-jitter-lock-ss-curvature.txt``).
   * - R26
     - The loop's 2 ps step was justified against a 1.56 ps run that had not
       converged, so the static error's step error was unknown.
     - minor
     - The loop at ff at 1 ps steps reads 0.124 ps against 0.114 ps at 2 ps on
       the same circuits, a step error of 0.010 ps against a tenth of the
       row's margin (0.29 ps). CI keeps 2 ps at every corner.
     - ``runs/loop-1ps-ff.txt`` against ``runs/ci-loop-ff.txt``.
   * - R27
     - The jitter bench gave 8 kicks instead of 20 to 50 to nets named in a
       table typed from an older run, and their shares read about a fifth
       low (outbuf_y1 0.418 against 0.549 % at 1.6 GHz).
     - minor
     - Every net takes its full kicks. Only bias_nb, whose restarts each run
       through the next hold edge, is first kicked 8 times, and it is swept in
       full where its share in the same run reaches 0.5 %. A net left at 8
       kicks with a share of 1 % or more fails the bench.
     - At ss against a run with full kicks on every net: every formerly light
       net within 0.001 share points, bias_nb 0.225 against 0.267 % (1.6 GHz)
       and 0.088 against 0.092 % (3.2 GHz), hold_rms 0.6559 against 0.6560 ps
       and 0.4433 ps both (``runs/cpu-jitter-ss-*-r27.txt``,
       ``runs/jitter-full-kicks-ss-*.txt``).
   * - R28
     - Figures in the README and the pending list that no run showed: seed
       1001's duty, the select's least margin and the start search's run
       count.
     - minor
     - Copied from their records: the select settles 20.2 ps (tt) and 7.3 ps
       (ss) before the hold edge, the start search takes 2 to 4 runs after the
       window's ends, and seed 1001's duty error is taken from the CI records.
     - ``runs/duty-path-*.txt``, ``runs/loop-start-seeds-tt.txt``,
       ``runs/ci-duty-*.txt``.
   * - R29
     - At the window's bottom (0.27 V) the line loses its edges on some
       parts, while seed 1001 passes, and the tuning picture showed only two
       points a band.
     - major
     - Not mended yet. The line's matching of R21 must keep every cell
       passing its edge at both window ends in every band.
     - Tuning curves over 0.21 to 0.48 V at tt, ss and ff with seed 1001
       (``make tuning``, ``runs/tuning-*.txt``): every point inside the
       window passes at each band's shortest period, and band 2 loses its
       pulses from 0.24 V down at tt. Over the named seeds at each band's
       shortest period, 8 of 16 parts at tt and 10 of 16 at ss pass every
       edge at both ends in every band, every failure at 0.27 V
       (``make window-ends``, ``runs/window-ends-*.txt``,
       ``review_R29_window_ends``).
   * - R30
     - The pump current spreads by about a quarter over parts, and the loop
       gain α with it.
     - major
     - Not mended yet. A pump current set by a ratio of repeated units at a
       higher overdrive, or a loop gain that the loop measures and trims.
     - The pump current over the named seeds is 37.3, 41.3 and 39.5 µA with
       21, 15 and 26 % sigma at tt, ss and ff, and 27 % over seeds 3001 to
       3064 at tt (``make pump``, ``make pump-64``). The model's α at every
       band end and both lock points with the lowest and highest of the named
       seeds' currents misses 0.1 to 0.5 at 11, 3 and 18 of 30 values, up to
       1.29, 0.62 and 1.74 (``make alpha``, ``runs/alpha-*.txt``,
       ``review_R30_pump_gain``).
   * - R31
     - The hold replica, a single starved cell, carries half of the hold
       edge's variance at ss and 1.6 GHz, and a larger replica moves seed
       1001's duty, since its single cell's offsets had cancelled part of
       cell 0's.
     - major
     - Tried three times, not landed: the replica as four, eight and six
       strapped units of the line's cell, each loaded as one cell, with as
       many refh branch units. Eight units meet the jitter row at 1.6 GHz,
       but seed 1001's duty at ff and 1.6 GHz with doubled wire loads rose
       to 2.04 %; six units lost the duty row with the estimated wires as
       well (2.14 %). The replica is back to one cell until the line's
       matching (R21) and the replica's load (R22) take the duty's spread
       down with it.
     - Jitter bench at ss, seed 1001: one unit 0.656 / 0.443 ps at 1.6 /
       3.2 GHz (CI run on 21d35b7), four units 0.507 / 0.356 ps, eight units
       0.436 / 0.324 ps, the bench stopping at 3.2 GHz on its own checks with
       four and eight units, six units 0.461 ps at 1.6 GHz with the bench
       stopping on the replica's kick window (``runs/jitter-ss-*-replica*.txt``);
       duty with eight units in a CI run on c378f33 stopped once
       duty_error_2w had failed (``runs/replica8-partial-ci-c378f33.txt``),
       with six units at ff 2.14 / 2.23 % at 1.6 GHz with estimated / doubled
       wires (``runs/duty-ff-*-replica6.txt``), while without mismatch at tt
       six units moved every code by −0.1 to −0.4 % and the set-against-rst
       skew from 2.72 to 4.64 ps at 1.6 GHz (``runs/duty-path-tt-replica*.txt``);
       the row stands in ``rutil:spec:hold_jitter``.
   * - R32
     - The analog flags and rst_n, which are asynchronous to clk_div4, had a
       minimum input delay of 0 against a clock tree of 36 to 64 ps, so the
       flow repaired hold on them: 196 repair buffers in all, 17 in one chain
       on rst_n, adding about 300 ps to the reset's path for a check that
       means nothing on a synchroniser's input.
     - minor
     - Hold is not timed from those ports (``set_false_path -hold``), and
       their setup stays bounded to half a period, so the wire to each
       synchroniser's first stage is still constrained.
     - Flow bench: 196 repair buffers and 78.7 µm² before
       (``runs/flow-trial-hold-timed.txt``), 123 and 73.4 µm² after
       (``runs/flow-trial-host-40pct.txt``), no violation either way.
   * - R33
     - The register read path is decoded from reg_addr to reg_rdata without
       a register. With 40 % of the period for the host at each end, the
       slow corner kept only 35 ps of setup slack, because hold buffers on
       reg_addr lengthen the path.
     - minor
     - The host gets 30 % (375 ps) at each end, which the datasheet states
       in its integration notes, and 40 % is left for the read mux.
     - Flow bench: setup slack 0.035 ns with 40 % a side
       (``runs/flow-trial-host-40pct.txt``), 0.251 ns with 30 %
       (``runs/flow.txt``, CI record ``runs/ci-flow-tt.txt``).
   * - R34
     - The kit's stock platform maps to RVT cells, while the analog blocks
       and the kit buffers that the benches place on every logic output are
       LVT, so the logic's timing and the benches' buffers would not come
       from the same devices.
     - minor
     - The flow takes the LVT library (``ASAP7_USE_VT = LVT``) at both
       corners.
     - Flow bench: every cell of the routed netlist is an LVT (``_L``)
       cell (``6_final.v`` of the run of ``runs/flow.txt``, read by grep).
   * - R35
     - CI runs with an empty environment, where TERM is unset, and Yosys's
       abc can hang there when TMPDIR is long.
     - minor
     - ``flow/run.sh`` sets TMPDIR to /tmp and gives TERM a value.
     - CI run on a clean clone with an empty environment
       (``runs/ci-flow-tt.txt``).
   * - R36
     - The sampling edge passes a starved cell: the hold replica's slow
       middle-node ramp carries 52 % of the hold edge's variance at ss and
       1.6 GHz and its output stage 11 %, and the bias nets reach the edge
       through it (0.656 ps against 0.5 ps). Cell 0 and the replica are each
       as mismatched as a line cell.
     - blocker
     - A conditioning pair in their places: twin conditioners
       (``rutil_cond``, a NAND of the input and pdnb and an inverter with a
       pull-up of four long units), one driving c0 and the other ch, each
       loaded by a tap buffer and a real cell input, both stopped by pdn. In
       power-down every cell's output is held low, so nothing of the line
       floats.
     - Jitter bench at ss, seed 1001, in ``signoff run`` on 0e76775
       (``runs/ci-jitter-ss-*.txt``): 0.296 ps at 1.6 GHz and 0.294 ps at
       3.2 GHz, every kick check passing, the input buffer's first stage
       leading (18 %); the row ``hold_jitter`` is met. By hand at ff and
       3.2 GHz 0.112 ps, at tt and 1.6 GHz 0.180 ps; ff at 1.6 GHz and tt at
       3.2 GHz stop on the bench's own checks (``jitter_tt_ff_checks``).
       Fallback bench in the same run (``runs/ci-fallback-*.txt``): with
       ph1 and every line node probed, no line edge and no floating node
       from 2.5 ns on at every corner, settled power 0.041 and 0.067 mW at
       ss (1.6 and 3.2 GHz).
   * - R38
     - Without mismatch at forced lock every code read short, code 0 at
       18.30 % at ss and 3.2 GHz (5.3 ps), against 1.5 ps of systematic
       error planned; the pair adds (1 − k/10)·(δ + Δtb) to tap k.
     - major
     - The set and hold stages cross the same number and kinds of stages
       from the combiner's inputs to clk_out (nMOS followers on y2 lead the
       output's rise) and the last stage settles inside a 62.5 ps pulse at
       ss; the conditioner's pull-up is four long units, so its edge sits
       between a cell's edges at the two lock points (design notes,
       Conditioning pair). The duty-path bench runs at ff with its step
       capped at 2.5 ps.
     - Duty-path bench at forced lock, no seed (``make duty-path-codes``,
       ``runs/duty-path-codes-*.txt``), worst code's error at 1.6 and
       3.2 GHz: 0.97 and 0.80 ps at tt, 1.18 and 0.66 ps at ss, 0.96 and
       0.68 ps at ff; with doubled wires 0.83 and 0.53, 0.67 and 0.43, 0.90
       and 0.57 ps. δ reads −1.90 and −0.59 ps at tt, −2.13 and −0.26 ps at
       ss, −1.52 and −0.47 ps at ff, Δtb −0.36 and −0.87, −0.70 and −1.63,
       −0.28 and −0.50 ps. Before, with the replica (``make duty-path``,
       ``runs/duty-path-tt.txt``, ``runs/duty-path-ss.txt``): 2.5 and 1.9 ps
       at tt, 4.2 and 5.3 ps at ss. The stages alone add +0.02 to +0.39 ps at
       every corner, frequency and wire load
       (``runs/duty-path-stages-nominal-*.txt``).
   * - R39
     - The duty variance σ²·(2 + k(10 − k)/10) left out the static error
       over parts, the set and hold stages and the tap buffers.
     - major
     - The budget with all five terms (design notes, Random duty budget),
       the tap buffers' input nMOS as three one-fin units, and the cell's aim
       computed from the budget.
     - Budget from the recorded runs (``make duty-budget``,
       ``runs/duty-budget.txt``): the worst code's mean plus three sigma
       3.20 and 2.73 % at tt, 2.37 and 2.15 % at ss (1.6 and 3.2 GHz), the
       cells 60 to 98 % of it; a cell sigma of 3.0 % of its delay (ss,
       3.2 GHz, code 1) puts every code within 2 %, against 5.3 to 6.6 % at
       tt and 3.5 to 4.7 % at ss today (``runs/line-seeds-*.txt``). Tap
       buffers 0.28 to 0.49 ps sigma against 0.51 ps. Duty over the named
       seeds on the pair (``make duty-seeds``): 3.39 and 2.74 % at tt (seed
       1016 left out, R24), 2.28 and 2.25 % at ss, against 5.96 and 5.72 %
       and 4.82 and 5.43 % before (``review_R16_line_spread``,
       ``review_R21_line_matching``).
   * - R40
     - STATUS.cal_fail outlived fallback: the sequencer cleared it only on
       lock and never cleared its count of failed searches, so a host
       polling after CTRL was written back to auto stopped at once on the old
       bit (0x06 read two logic cycles after the write), and a failing retry
       fell back after one search.
     - major
     - Leaving fallback or power-down clears cal_fail and the count. STATUS
       reads locked and cal_fail low for the one logic cycle after a CTRL
       write or a BAND write in manual mode, before the sequencer acts on
       it, so a poll from the first cycle never takes the old result.
     - Logic bench case ``r40_status_poll`` at tt, ss and ff (``make
       logic``, ``runs/logic.txt``): cold start to fallback after two
       searches, back to auto and locked, a restart that fails after two
       searches, back from power-down and locked. On the RTL before the
       change it failed 6 checks (stale 0x86 and 0x51 on the first reads,
       one search before cal_fail on the retry).
   * - R41
     - The datasheet's worst search (524 logic cycles, host time-out 600)
       assumed no good sample; a band with one good dwell sample confirms
       for up to 64 cycles, so a part could lock after the time-out.
     - major
     - The worst case from the sequencer's counts in the datasheet, with a
       host time-out of 1,200 cycles beyond it.
     - Logic bench case ``r41_search_time`` (``runs/logic.txt``):
       ``search_worst_cycles`` 1,040 from the reset's release (8 cycles of
       reset and rdy, then 2 × 4 × (16 + 1 + 48 + 64)), the longest search
       that locks likewise, and ``search_no_good_cycles`` 528; each checked
       against the sequencer's localparams.
   * - R44
     - The datasheet and README gave the named seeds' worst duty as
       4.43 %, from records that no longer held it.
     - minor
     - The named seeds' table is generated from the records of ``make
       duty-seeds`` into both (``scripts/seed_table.py``, ``make
       seed-table``); the datasheet's cold-start figures name the CI run
       on 2a06fe5.
     - ``tests/test_seed_table.py``; README, Duty over the named seeds;
       datasheet, Duty over the named seeds.
   * - R37
     - Fallback's jitter was the normal-mode shares of the nets that the
       fallback edge also crosses; fx, reff and the output buffer's
       fallback input were never kicked, so the figure read low.
     - minor
     - The jitter bench runs in fallback with fb and pdn high and kicks
       every net of the fallback path, at a step of 1.25 ps at most.
     - ``make jitter-fallback`` at tt, ss and ff, 1.6 and 3.2 GHz
       (``runs/jitter-fallback-*.txt``), every kick check passing: 0.214,
       0.321 and 0.146 ps at both frequencies, against 0.095 / 0.153 /
       0.067 ps estimated before; the mode table takes them.
   * - R42
     - A DUTY write was said to take effect within two reference cycles and
       to be safe at any time, while sel_load rises two logic cycles after
       the write and R8's rows stood open.
     - minor
     - The datasheet gives the measured latency and points its safety
       sentence at the open rows (``review_R8``,
       ``review_R8_select_settle``).
     - Logic bench: 2 logic cycles (8 input cycles) from the write to
       sel_load, 5 (20) when queued behind a load (``runs/logic.txt``).
       ``make duty-write`` at tt and 3.2 GHz, forced lock: the new duty
       first in full in the second period after the load request, the third
       where the request lands in the last 27 ps before a hold edge; 24
       changes, none with a stray, lost or doubled pulse
       (``runs/duty-write-tt-3p2.txt``, ``runs/duty-write-tt-3p2-late.txt``).
   * - R43
     - In every search with fb low clk_out is built from the line preset to
       band 0's fast end, so code 6's hold phase is shorter than in lock
       (worked from the records: about 28 ps at ff).
     - major
     - Measured and listed as a known limit with a host rule (samples are
       invalid while locked is low). Holding fb high until lock would need
       the switch between modes at lock made clean first (R9).
     - ``make output-at-preset`` at 3.2 GHz, code 6, over the logic's whole
       preset: shortest hold 38.8 ps at tt, 51.7 ps at ss (58.4 ps with
       doubled wire loads), 29.1 ps at ff and 26.8 ps at ff from vctrl at
       the monitor's top trip, against 62.5 ps; no pulse lost or doubled
       (``runs/output-at-preset-*.txt``). It also found the preset bench's
       level read before the bias settles (``preset_level_settle``).
