Rutil datasheet
===============

Rutil generates the sampling clock of a high-speed ADC. It takes a 1.6 to
3.2 GHz input clock and sets the sampler's track time from 20 % to 80 % of
the period in 10 % steps. A ten-cell delay line is locked to one input
period, the output rises at the selected tap and falls at the next
reference edge. The hold edge, which is the sampling instant, reaches the
output through a strong conditioner, the twin of the one that feeds the
line, and a path matched to the tap mux, so it never passes through the line
or any starved stage. If no band of the line locks,
the output carries the inverted input at 50 % duty and the line is powered
down.

Rutil is designed on the ASAP7 PDK's low-threshold FinFETs for 0.7 V ±5 %
from −40 to 125 °C. This is its pre-layout design. Every figure below comes
from one of four sources, and each names the run that made it:

- the transistor schematic with estimated wire loads of 0.15 fF a net
  (kwire 1),
- the same schematic with every wire load doubled (kwire 2), which stands in
  for layout because nothing analog is drawn on this kit,
- the real-number model, whose parameters come from the block benches at
  the same corner,
- the logic's OpenROAD flow, for the routed control logic.

Random jitter is an estimate from device noise (``.noise``) and simulated
sensitivities, since ngspice's devices are silent in transient. Nothing in
this datasheet is signed off: only a ``signoff run`` whose last line is
SIGNOFF PASS is. The CI run on a clean clone of 628490f (``signoff run
signoff/rutil.toml`` in ``.ci/run``) ends in SIGNOFF PASS: the lock
comparison passes, every one of the 22 rows is met, ``hold_jitter`` among
them (0.295 ps at ss and 1.6 GHz against 0.5 ps), and the four faults are
caught. It notes two stretch rows missed: ``duty_error_stretch`` (1.734 %
at ff and 1.6 GHz against 1 %) and ``hold_jitter_stretch`` (0.295 ps
against 0.25 ps). The release run (``--release``) was last made on 5662cbb,
where it failed on ``hold_jitter`` alone (``runs/signoff-release.txt``),
and has not been repeated since.

Block diagram
-------------

::

   clk_in -50R-> INBUF -ref--> COND -c0-> 10 CELLS -c1..c10-> TAPBUF x11 (ph0..ph10)
                   |                              ph2..ph8 -> TAPMUX -set-+
                   |                              ph0, ph10 -> PFD -> CP -> vctrl -> VCBIAS -> cells
                   |                              ph0, ph3, ph10 -> WINDOW -> early, late, harm
                   +-refh-> COND (twin) -> TAPBUF -> DUMMYMUX --------rst-+-> COMB -> OUTBUF -> clk_out
                   +-reff (inverted) --------------------------------------------> OUTBUF (fallback)
                   +-refd-> DIV4 -> clk_div4, CLKDET -> clk_ok
   BIAS feeds CP and VCBIAS; VMON watches vctrl; SELSYNC takes the select on the logic's load request.

   clk_div4, rdy, early, late, harm, vlo, vhi, clk_ok -> RUTIL_CTRL <-> register port (host)
   RUTIL_CTRL -> en, preset, pdn, fb, b1 b0, sel[6:0], sel_load, locked -> kit buffers -> analog blocks

The PFD compares ph10 with ph0 of the next cycle, so the loop sets the line's
delay to exactly one input period T, and tap k rises k·T/10 after ph0. The
combiner rises on the selected tap (set) and falls on the hold
conditioner's edge (rst), which comes with ph0 of the next cycle, so tap k gives a track
time of (10 − k)·T/10. The tap mux picks ph8 for code 0 (20 %) down to ph2
for code 6 (80 %). The hold edge follows each rising input edge by the
hold path's fixed delay, whatever the code. The line has four bands of switched loads, which
cover 1.6 to 3.2 GHz with overlap, and the pump's current is mirrored from
the control bias, so the loop gain follows the line's gain. The control
logic, ``rutil_ctrl``, runs on clk_div4, a quarter of the input rate.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply vdd
     - 0.665 to 0.735 V
   * - Temperature
     - −40 to 125 °C
   * - Input frequency
     - 1.6 to 3.2 GHz, driven through 50 Ω with 30 ps edges (10 % to 90 %)
   * - Output load
     - 20 fF (the sampler)
   * - Corners judged
     - tt (0.7 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %), ff (0.735 V, −40 °C, passives −20 %)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk_in
     - in
     - input clock, 1.6 to 3.2 GHz
   * - clk_out
     - out
     - sampling clock: high in track, falls at the hold edge
   * - clk_div4
     - out
     - the logic's clock, a quarter of the input rate; the register port is synchronous to it
   * - rst_n
     - in
     - asynchronous reset, released synchronously inside the logic
   * - reg_we, reg_addr[1:0], reg_wdata[7:0]
     - in
     - register writes
   * - reg_rdata[7:0]
     - out
     - register reads
   * - locked
     - out
     - loop locked (also STATUS[0])
   * - vdd, vss
     - supply
     - 0.7 V supply and ground

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Address
     - Fields
     - Reset
   * - CTRL
     - 0
     - [1:0] mode (0 auto, 1 manual band, 2 fallback, 3 power-down), [2] hold, [3] restart
     - 0x00
   * - DUTY
     - 1
     - [2:0] code 0 to 6 (20 % to 80 % track); code 7 is refused and sets STATUS.err
     - 3
   * - BAND
     - 2
     - write [1:0] band for manual mode; read [1:0] band in use, [5:4] manual band
     - 0
   * - STATUS
     - 3
     - [0] locked, [1] cal_fail, [2] fallback, [3] err (write 1 to clear), [7:4] state
     - 0

The STATUS register's state field reads the sequencer's state:

.. list-table::
   :header-rows: 1

   * - state
     - Name
     - Meaning
   * - 0
     - WAIT_RDY
     - waiting for the bias's rdy, held for 4 logic cycles
   * - 1
     - PRESET
     - vctrl driven to the window's fast end with the PFD held in reset, 16 cycles
   * - 2
     - RELEASE
     - the PFD released just after a rising edge of ph0, one cycle
   * - 3
     - DWELL
     - waiting for the first good sample, 48 cycles at most
   * - 4
     - CONFIRM
     - counting good samples; 16 in a row declare lock
   * - 5
     - LOCKED
     - locked; 8 bad samples in a row start a new search
   * - 6
     - HOLD
     - the loop frozen by CTRL.hold, vctrl kept on the loop capacitor
   * - 7
     - FB_ENTER
     - fb asserted, the line still running for 4 cycles
   * - 8
     - FALLBACK
     - the output carries the inverted input, the line is powered down
   * - 9
     - POWER_DOWN
     - entered by CTRL.mode 3; the same analog state as FALLBACK (see Known limits)

Start-up and calibration
------------------------

After rst_n is released, the logic leaves reset on the second rising edge
of clk_div4, because reset is released through a two-flop synchroniser. The
sequencer then waits until the bias reports rdy for 4 logic cycles in a row
and searches the bands from band 0, the fastest. For each band it presets
vctrl to the window's fast end for 16 cycles, releases the PFD just after a
ph0 edge and dwells for up to 48 cycles. The bands overlap, so the line's
delay starts below T in every band and rises to T. A band is taken once
ph10 lies inside the lock window with the harmonic sampler low and vctrl
inside the working window (vlo and vhi low). Lock is declared after 16 good
samples in a row, and STATUS.locked and the locked pin rise together.

.. list-table::
   :header-rows: 1

   * - Step
     - Logic cycles
     - Time at 1.6 GHz (2.5 ns a cycle)
     - Time at 3.2 GHz (1.25 ns a cycle)
   * - Bias start-up until rdy
     - (analog)
     - 78 to 121 ps in the model (ff to ss)
     - the same
   * - rdy through its synchroniser, then held
     - 2 and 4
     - 15 ns
     - 7.5 ns
   * - Each band that fails (preset, release, dwell)
     - 65
     - 163 ns
     - 81 ns
   * - Each band that locks (preset, release, dwell, 16 good samples)
     - 34 to 81 without a bad sample, 129 at most
     - 85 to 203 ns
     - 43 to 101 ns
   * - Cold start to locked, model
     - 150 to 151 of search
     - 0.431 to 0.434 µs at tt, ss and ff (band 2)
     - (band 0 is first)
   * - Two searches without a good sample, reset release to cal_fail
     - 528
     - 1.32 µs
     - 0.66 µs
   * - Worst case, reset release to locked or cal_fail
     - 1,040
     - 2.60 µs
     - 1.30 µs

The cold start figures come from the model's cold start at each corner in
the CI run on 628490f (``runs/ci-model-*-1p6.txt``), where bands 0 and 1 fail
and band 2 locks. The row asks for 2 µs at 1.6 GHz. The last two rows come
from the logic bench's search cases (``make logic``, ``runs/logic.txt``,
``search_no_good_cycles`` and ``search_worst_cycles``). The worst case is a
band whose flags are good on one dwell sample and then alternate, so that it
confirms for the full 64 cycles and fails, in all four bands of both
searches (2 × 4 × (16 + 1 + 48 + 64) cycles after 8 of reset and rdy). A
part whose flags flicker like this can take longer than the 2 µs of the
cold-start row, which the model's ordinary search meets. A search that ends
without lock is retried once from band 0. When the second one fails too,
the sequencer sets cal_fail, asserts fb and powers the line down 4 cycles
later, once the output buffer has switched. After a clock loss (clk_ok low
from the clock detector) the sequencer and STATUS are reset, the host
registers are kept and the search starts again when edges return.

At the three judged corners the clock detector times out 2 to 5 ns after
the last input edge. At tt it reads 3.34 ns with the input stopped low and
3.45 ns stopped high (``make monitors``, ``runs/monitors-tt.txt``). At ss
and ff it reads 3.99 and 2.35 ns stopped low (``make model-params``,
``clkdet_timeout_ps`` in ``model/params/ss.txt`` and ``ff.txt``), and the
input stopped high was not run there. Away from the judged corners the
time-out spreads further. It is shorter than 2 ns at ff and 125 °C and
longer than 5 ns at ss and −40 °C, where no bench of the project gives a
figure.

A write to DUTY reaches the output about 11 input cycles after the logic
edge that takes it. The logic puts the new code on sel one logic cycle after
the write and raises sel_load for two cycles one cycle later, 8 input cycles
after the write (20 when the write lands while an earlier code is still
being loaded; ``make logic``, ``runs/logic.txt``,
``duty_write_to_load_input_cycles`` and
``duty_queued_write_to_load_input_cycles``). The select retimer takes the
code at the start of track, and at tt and 3.2 GHz the second output period
after the load request is the first with the new duty in full, or the third
where the request comes in the last 27 ps before a hold edge (``make
duty-write``, ``runs/duty-write-tt-3p2.txt`` and
``runs/duty-write-tt-3p2-late.txt``: 24 changes between codes 6 and 0 and
between 3 and 4, every pulse before the new duty at the old width and none
lost or doubled). Code 7 is refused: the old code is kept and STATUS.err is
set.

**The output during a search.** In every search with fb low (cold start, a
restart, loss of lock, a band write in manual mode, the clock's return)
clk_out is built from the line preset to band 0's fast end while the PFD is
held in reset, so the hold phase follows that line and not the input. At
3.2 GHz and code 6 the shortest hold phase reads 38.8 ps at tt, 51.7 ps at
ss (58.4 ps with doubled wire loads) and 29.1 ps at ff, against 62.5 ps in
lock, with no pulse lost or doubled (``make output-at-preset``,
``runs/output-at-preset-*.txt``); at ff with vctrl starting from the
monitor's top trip the first period's hold is 26.8 ps. The hold phase stays
this short until lock, up to 1,040 logic cycles. The host must treat the
ADC's samples as invalid while locked is low, and the ADC's sampler must
accept a hold phase of 26 ps during that time. Holding fb high from every
search until lock would give a 50 % output instead, but it adds a switch
between the modes at every lock with the line near T, which the toggle
bench does not yet pass at ss and ff (review finding R9).

Rows of the specification and their margins
-------------------------------------------

The table gives every binding row at each of its corners, at kwire 1 and
kwire 2, with the margin of each in the row's unit (negative where the row
misses), the run that made it and the source of the figure. Rows that stand
in ``signoff/pending`` read pending, and a row whose bench is not run with
doubled wire loads reads not run there. The duty rows carry mismatch seed
1001 on every device, and the loop rows the same seed. The stretch row of
hold-edge jitter (0.25 ps) is left out.

.. include:: margins.rst

Fallback against normal mode
----------------------------

In fallback the output is the inverted input through the input buffer and
the output buffer's fallback input. The line and the bias are powered
down, so the line's path carries no edge. The control bias keeps drawing a
current that rises with the vctrl held on the loop capacitor. Its pdn
switches pull vcn low and vcp to the supply, but its sixteen vctrl-gated
units still conduct from vcp into their degeneration resistor. In fallback
the pump is off and no preset is made, so vctrl stays where the search or
the lock left it. The table compares fallback with normal mode at the 50 %
setting (code 3) at each corner and both ends of the range. Normal mode's
duty and power come from the duty bench in the closed loop, fallback's from
the fallback bench, both with seed 1001 and the same supply, which carries
the analog top alone. Normal mode's jitter comes from the jitter bench at
the lock point, and fallback's from the same bench run in fallback (``make
jitter-fallback``), with fb and pdn high, which kicks every net that the
fallback hold edge crosses, from the receiver through fx and reff to the
output buffer. In fallback the hold edge follows the input's rising edge
through the receiver and the output buffer alone, and no loop filters any
source. At ss it reads 0.321 ps at both frequencies, with reff and the
output buffer's input leading (``runs/jitter-fallback-*.txt``).

.. include:: modes.rst

The logic's flow
----------------

``rutil_ctrl`` goes through the kit's stock OpenROAD flow by one script,
``flow/run.sh`` (``make flow``), on the kit's LVT cells, which match the
analog blocks' devices. It is synthesised at the slow corner and repaired at
the slow and the fast corner with a 5 % derate on every delay. The
constraint file, ``flow/constraint.sdc``, is in the kit's units (ps and fF)
and sets these budgets:

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
   * - clk (clk_div4)
     - 1250 ps (a quarter of 3.2 GHz), 25 ps uncertainty, 30 ps transition
   * - clk_ok, rdy, early, late, harm, vlo, vhi, rst_n
     - asynchronous, each into a two-flop synchroniser; at most half a period to the first stage, hold not timed
   * - reg_we, reg_addr, reg_wdata
     - launched by the host on clk_div4, 30 % of the period (375 ps) at most, 20 ps at least
   * - reg_rdata
     - captured by the host on clk_div4, 30 % of the period before its edge
   * - en, preset, pdn, fb, band, sel, sel_load, locked
     - into kit buffers (BUFx2) beside the analog blocks, 20 % of the period for buffer and wire
   * - every input, every output
     - driven by a BUFx2, loaded with 1.5 fF

The routed logic, from the record ``runs/flow.txt`` (``make flow`` on commit
a409e3f) and the CI record ``runs/ci-flow-tt.txt``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Router violations (DRC and antenna)
     - 0
   * - Worst setup slack, slow and fast corners
     - 0.251 ns
   * - Worst hold slack, slow and fast corners
     - 0.0099 ns (the flow's hold margin is 10 ps)
   * - Cell area
     - 72.6 µm², in a core of 143.7 µm² (12.0 µm square)
   * - Buffers added by timing repair
     - 116
   * - Power at 800 MHz, slow / fast library
     - 0.169 / 0.254 mW, with the flow's default switching activity

The logic's power is the flow's estimate with its default activity on every
net, not a simulated workload. Most of the logic sits still once the loop
has locked, so this figure errs high. The worst setup path runs from
reg_addr to reg_rdata through the read mux. Hold is tight by design,
because the flow repairs hold only up to its 10 ps margin.

.. image:: img/ctrl_routed.png
   :width: 320px
   :alt: The routed logic, metals M1 to M7

The picture is drawn from the flow's final GDS by ``scripts/flow_png.py``
(``make flow-png``).

Plots
-----

Tuning curves, each band's held line swept over vctrl from 0.21 to 0.48 V at
its shortest input period with seed 1001, at tt, ss and ff, with the pump's
window and the vctrl monitor's trips (``make tuning``, then
``make tuning-plot``, records ``runs/tuning-{tt,ss,ff}.txt``; transistor
schematic):

.. image:: img/tuning_curves.png
   :alt: Tuning curves

The lock transient at tt and 3.2 GHz, transistors and model from the same
30 ps start (``make lock-plot`` on the loop bench of the CI run on e575ca6):

.. image:: img/lock_transient.png
   :alt: Lock transient

Phase noise of the hold edge by source at ss and 1.6 GHz, from the jitter
bench of the CI run on 628490f (an estimate from device noise and simulated
sensitivities):

.. image:: img/phase_noise_ss.png
   :alt: Phase noise by source

Integration notes
-----------------

**Input.** clk_in must be driven like the benches drive it, through 50 Ω
with edges of 30 ps from 10 % to 90 %, at 1.6 to 3.2 GHz. Slower edges add
the input buffer's noise to the hold edge and were not simulated.

**Output.** clk_out is high during track and falls at the hold edge. It is
designed for the sampler's 20 fF. A larger load slows the output buffer's
last stage, which the duty rows and the jitter budget do not cover.

**Supply.** Analog blocks and logic share vdd at 0.7 V ±5 %. The benches use
an ideal supply, so supply noise and decoupling were not simulated, and vdd
should be decoupled locally. The analog top draws 0.29 to 0.37 mW at
3.2 GHz and 50 % in the loop bench (``power_mw`` above), and the logic the
flow's estimate given in the previous section.

**Register port.** The host writes and reads on clk_div4, which Rutil drives
(a quarter of the input rate). The host's outputs may change no earlier than
20 ps and must settle no later than 375 ps after the clock edge at Rutil's
clk_div4 pin. reg_rdata is decoded from reg_addr without a register, so it is
valid 875 ps after the edge at the latest, which leaves the host 375 ps
before the next edge. Writes take bits 3:0 of reg_wdata.

**Reading STATUS.** After reset, or after writing CTRL with mode 0 (auto)
or 1 (manual) without hold, with a new mode or the restart bit, the host
polls STATUS (address 3) until locked (bit 0) or cal_fail (bit 1) is set.
The poll may start in the first logic cycle after the write: for that one
cycle STATUS reads both bits low, so an old result is never taken for the
new one. The worst search takes 1,040 logic cycles from the reset's release
(1,039 from a CTRL write), so a host that reads neither after 1,200 cycles
should treat the part as failed. The margin covers a slower bias start-up
than the model's, up to 0.1 µs (80 logic cycles at 3.2 GHz). With cal_fail
set, the fallback bit (bit 2) is set as well and clk_out carries the
inverted input at 50 % duty. Writing CTRL with mode 0 or 1 leaves fallback
or power-down, clears cal_fail and the count of failed searches, and
searches again, with its one retry. After a write of fallback, power-down
or hold neither bit comes, so the host does not poll then. The logic
bench's case ``r40_status_poll`` follows this procedure through a cold
start that ends in fallback, a return to auto that locks, a restart that
fails twice and a return from power-down (``make logic``,
``runs/logic.txt``). Bit 3 (err) reports a refused duty code and is cleared
by writing STATUS with bit 3 set. The state field (bits 7:4) follows the
table under Registers. STATUS.locked equals the locked pin, except in the
logic cycle after a CTRL write or a BAND write in manual mode, where it
reads low.

**Duty changes.** A write to DUTY is meant to be safe at any time: the new
code reaches the output about 11 input cycles after the write (Start-up and
calibration), and in the load bench at tt and 3.2 GHz no pulse was added,
lost or cut short. Two items stand open in ``signoff/pending``. The 42
ordered changes with the load request are not run at ff, and with seed 1001
they count one bad period at ss and 3.2 GHz, the first after the output is
enabled, and at tt a first code that was never loaded (``review_R8``,
``review_R24_select_first_load``). The select settles 14.1 ps before the
hold edge at ss and 3.2 GHz (12.6 ps with seed 1001) against the 15 ps asked
(``review_R8_select_settle``).

**Clock loss.** At the three judged corners, if clk_in stops for more than
2 to 5 ns, locked falls and the sequencer restarts once edges return. The
host registers, DUTY among them, are kept. The time-out is shorter than
2 ns at ff and 125 °C and longer than 5 ns at ss and −40 °C (Start-up and
calibration), so a host can count neither on riding through a 2 ns gap in
its clock nor on locked falling within 5 ns of a stop.

Duty over the named seeds
-------------------------

The duty rows of the table above carry seed 1001. Each of the 16 named
seeds puts its own mismatch on every device, and the worst of a seed's seven
codes gives its error.

.. include:: seeds.rst

Known limits
------------

Every item still open stands in ``signoff/pending`` with its figure and its
reason. The ones an integrator should know:

- **Duty on other parts.** The duty rows are met with seed 1001. Over the 16
  named seeds the worst code's mean plus three sigma misses 2 % at tt and ss
  (table under Duty over the named seeds). The random duty budget
  asks for a cell sigma of 3.0 % of the cell's delay, where the line reaches
  3.5 to 6.6 % today (design notes, Random duty budget).
- **Hold phase during a search.** Until lock the hold phase follows the
  preset line: down to 29.1 ps at ff and 3.2 GHz with code 6, against
  62.5 ps in lock (Start-up and calibration, The output during a search).
  Samples taken while locked is low are invalid.
- **First select load.** On some parts the select retimer misses its first
  load after power-up, so clk_out carries no pulse until DUTY is written
  with another code (review finding R24). Over the named seeds at tt this
  happened on seed 1016 with code 6 first, and on seed 1001 with code 0
  first (``runs/duty-seeds-tt.txt``).
- **Static phase error on other parts.** The PFD and pump balance point
  spreads 2.4 to 2.5 ps sigma over the named seeds (worst 4.7 ps), so the
  3 ps row holds on seed 1001 but not on every part.
- **Lock on other parts.** The vctrl monitor is built from single devices,
  and its trips spread 26 to 33 mV sigma, so about one part in seven at ss
  can reject its lock in band 0 and fall back.
- **Range at the crossings.** At ff, 125 °C and 0.665 V the line reaches
  only 1.82 GHz at its slow end (1.61 GHz with doubled wire loads), and at
  ss and −40 °C bands 1 to 3 lose their pulses at the window's bottom. The
  three judged corners meet the range rows.
- **Loop gain.** The loop gain reads 0.77 at ff and 1.6 GHz in band 3
  against the 0.1 to 0.5 aimed for, and the pump current spreads 15 to 27 %
  sigma over seeds, so the model's loop gain at the band ends misses that
  aim at up to 18 of 30 points at ff. The loop still locks at every corner.
- **Mode toggling.** Toggling between fallback and normal mode while the set
  edge is unlocked can give a double rise or short pulses in the periods
  around the toggle (review finding R9). Enter and leave fallback through the
  sequencer, as the logic does.
- **Power-down.** CTRL mode 3 reaches the same analog state as fallback: the
  line and the bias are powered down and clk_out carries the inverted
  input. The input buffer, the divider, the clock detector and the logic
  keep running. The control bias keeps drawing a current that rises with
  the vctrl held on the loop capacitor, so the fallback power of the mode
  table, read with vctrl at 0 V, is not the power-down figure whenever a
  search or a lock has left vctrl inside the working window. No bench of the
  project measures the power with vctrl held.
- **Pre-layout.** Nothing analog is drawn. Doubled wire loads stand in for
  layout, and the doubled-load figures are given beside the estimated ones
  above. With doubled wire loads the lock window's early side widens to
  13.3 to 26.3 ps over the corners (8.3 to 15.3 ps with the estimated
  wires).

CPU cost of each bench
----------------------

Each bench prints the CPU of its own simulations (``cpu_s``), and a whole CI
run, rows and faults together, must stay within 14,000 s of CPU, because
CI's limit is 120 minutes and a machine may have only two cores. The table
is made by ``scripts/cpu_table.py`` from the records of one CI run with
nothing else on the machine. CPU seconds vary by up to a factor of two
between days on this machine, so benches are compared within one run.

.. include:: cpu.rst
