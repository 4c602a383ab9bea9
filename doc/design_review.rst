Design review
=============

The plan was reviewed before design by readers who had only the
specification and the plan, and a second reading of the plan found five more
cases. The table keeps each finding with the case that fails, its severity,
what was done about it and the test or run that covers it. A finding whose
test is not built yet says so, and its key stands in ``signoff/pending``.
Figures are from the transistor schematic at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A reset TSPC combiner is held low while rst is high, so at 3.2 GHz
       codes 4 to 6 set inside rst's high phase never rise, and code 3 races.
     - blocker
     - ``rutil_comb`` acts on the rising edges of set and rst through two
       identical edge-to-pulse stages.
     - Duty-path bench, one transient a frequency through every code and
       code change: 0 periods without exactly one rise and one fall at 1.6
       and 3.2 GHz, and 0 at code 3 with 48 % and 52 % input duty; worst duty
       error 0.25 % with no seed (``make duty-path``).
   * - R2
     - The selected tap carries the mux node, so its cell slows by about
       15 ps at 3.2 GHz and code 6 loses 3.8 % of T.
     - blocker
     - Every tap, ph0 to ph10, and the hold path have an identical
       ``rutil_tapbuf``; mux, PFD and samplers hang on the buffers. The last
       cell and the hold replica drive a spare buffer so that every cell has
       the same load.
     - Largest change of a cell-to-cell delay between code 0 and code 6:
       1.49 ps at 1.6 GHz and 1.30 ps at 3.2 GHz, all of it in the selected
       tap buffer; delays away from that tap agree to 0.01 ps
       (``make duty-path``).
   * - R3
     - Sharp reference edges against slow tap edges give 1.7 to 3.4 ps of
       PFD offset and up to 8 ps of set against rst skew.
     - blocker
     - Cell 0 conditions the reference into ph0; the PFD compares buffered
       ph0 and ph10; the hold path is a replica of cell 0 and a tap buffer
       before the dummy mux.
     - PFD and pump balance point with ph0 and ph10 aligned at the tap buffers'
       inputs, vctrl held at 0.32 V: balance 1.22 ps, up 23.8 ps and dn 25.7 ps wide (``make pump``, ``runs/pump-tt.txt``).
       Set against rst skew at the combiner inputs, worst code: 1.55 ps at
       1.6 GHz and 0.53 ps at 3.2 GHz, over the 0.5 ps asked
       (``make duty-path``, ``review_R3_skew``). Slow and fast corners are not run yet
       (``review_R3_corners``).
   * - R4
     - Range budget has no margin at the worst products (ss with doubled
       wires, ff at cfac 0.8).
     - blocker
     - Bands are sized for about 185 to 900 ps at typical: band 0 spans
       174 to 298 ps and band 3 463 to 891 ps over vctrl 0.30 to 0.46 V
       (open line, tt).
     - The dline bench at the corners is not built yet (``rutil:spec:range_*``).
   * - R5
     - A single starved unit has about 2.6 ps of delay sigma at 3.2 GHz
       against 0.9 ps needed.
     - blocker
     - Each stage's starving current is split over four devices at twice
       minimum length, not the ten unit cells of the plan, because the
       closed loop's CPU time grows with every device (see R12). Whether four
       is enough is open.
     - The duty bench over sixteen seeds is not built yet
       (``rutil:spec:duty_error``).
   * - R6
     - Pump offsets at low overdrive give about 10 ps of static error.
     - blocker
     - The follower servos the up current to the down current at the dump
       node, and the steering pairs sit below the cascodes so that vctrl
       never shares charge with a switched node. Still open: the follower's
       own offset and the down source's headroom leave a balance spread of
       3.10 ps sigma and 7.35 ps worst (``review_R6_spread``).
     - Pump with equal pulses over seeds 1001 to 1016: 3.10 ps sigma,
       7.35 ps worst, seed 1001 at -4.3 ps (``make pump``). Closed loop with
       seed 1001: static error 3.22 ps at tt, 2.86 ps at ss, 0.92 ps at ff
       (loop bench, ``signoff run``).
   * - R7
     - For T just past a band's end, vctrl runs out of the pump's window
       and the loop settles 3 to 10 ps early inside the lock window.
     - major
     - ``rutil_vmon`` trips at the window's ends; the logic that uses it is
       not built yet.
     - Trips at 266 mV and 443 mV against a pump window of about 269 mV to
       448 mV (``make monitors``). The model sweep and the transistor run at ss are not built
       yet (``review_R7``).
   * - R8
     - A duty change that lands in hold drops a pulse (ph8 to ph2 at
       3.2 GHz).
     - major
     - ``rutil_selsync`` loads the select at the start of track, break
       before make.
     - The 42 code changes at each corner are not built yet (``review_R8``).
   * - R9
     - A fallback switch during track cuts a pulse into a runt.
     - major
     - ``rutil_outbuf`` latches its select only while both sources are low.
     - The swept mode toggle at ss and ff is not built yet (``review_R9``).
   * - R10
     - After a jump from 1.6 to 3.2 GHz the line locks at 2T and stays.
     - major
     - ``rutil_window`` samples ph3 at ph0's rising edge (harm); every band
       change goes through the preset.
     - harm reads low at D = T in 101 of 101 cycles and high at 2T and 3T
       in every cycle (``make monitors``). The model cases are not built yet (``review_R10``).
   * - R11
     - With the input stopped, the logic freezes with locked set.
     - major
     - ``rutil_clkdet`` resets the logic after 2 to 5 ns without an edge;
       the sequencer waits for the bias's rdy.
     - Time-out 3.34 ns (input stopped low) and 3.45 ns (stopped high)
       (``make monitors``). The stopped-clock case at each corner and in the Icarus
       reset test are not built yet (``review_R11``).
   * - R12
     - The duty bench alone overruns CI.
     - major
     - Each bench is budgeted from the loop's measured cost.
     - CPU of one loop corner at tt: 405 s to find the start voltage and
       836 s for the 80-cycle loop of 838 devices, on one thread (loop bench,
       ``signoff run``). CPU of one duty transient (one
       seed, seven codes, one frequency): 1281 s at 3.2 GHz and 2668 s at
       1.6 GHz for 698 devices, on a machine shared with other runs.
   * - S1
     - Entering fallback at 80 % duty can leave clk_out high: if the line and
       hold replica are powered down before OUTBUF has switched, no hold edge
       comes and OUTBUF never sees both sources low.
     - major
     - Rule for the sequencer: assert fb first, power the line and the
       hold replica down only after OUTBUF's select has changed, and on
       exit restart them before releasing fb. The logic is not built yet.
     - Transistor entry at 80 % duty is not built yet
       (``review_S1_fallback_order``).
   * - S2
     - SELSYNC powering up with no tap selected never loads a select, since
       with no set edge track never starts.
     - major
     - ``rutil_selsync`` loads sel_in without waiting for track while none
       of its outputs is set.
     - Every closed-loop run starts the selector from zero (``uic``); the
       output then runs at 51.6 % duty at tt, 50.9 % at ss and 51.1 % at ff
       (loop bench, ``signoff run``).
   * - S3
     - A select captured bit by bit while it changes can hold no tap, which
       drops a pulse.
     - major
     - SELSYNC's recovery (S2) limits the case to a lost pulse. Rule for the
       logic: hold sel_in still and send one load request retimed to the
       reference. The logic is not built yet.
     - The swept write time on transistors is not built yet
       (``review_S3_select_load``).
   * - S4
     - The jitter budget leaves out bias, control-bias, pump and vctrl noise,
       which reaches the hold edge through the starved hold replica.
     - major
     - Rule for the jitter bench: carry these sources through the hold
       replica's sensitivity. Not built yet.
     - ``rutil:spec:hold_jitter``, ``review_S4_jitter_sources``.
   * - S5
     - A second loss of lock, however late, forces fallback although a band
       would lock.
     - major
     - Rule for the logic: a failure is a search that ends without lock,
       and the count clears after a stated time in lock. Not built yet.
     - The model case with two separated drifts is not built yet
       (``review_S5_relock``).
