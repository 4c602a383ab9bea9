Design notes
============

Each entry is a failure met while building the first loop, with its cause and
the fix that went in. Figures come from the transistor schematic at the
typical corner unless an entry says otherwise.

No DC operating point with the kit's FinFET model
-------------------------------------------------
ngspice could not find an operating point for a starved delay cell: gmin and
source stepping both failed, and the transient fallback then gave up once a
few capacitors were present. The BSIM-CMG model loaded through OSDI does not
converge on stacked devices whose middle node carries no current. Every bench
now starts its transient from zero with ``uic`` and lets the circuit settle,
which is also the real power-up case. Nodes that a bench must start elsewhere
(vctrl and the pump's dump node) get an ``.ic``.

Kit buffers made the transient twenty times slower
--------------------------------------------------
The first open-line run took over 20 minutes of CPU for 18 ns. The kit's
extracted cell netlist holds resistors of a few milliohms on nodes of a few
attofarads, and the time step collapsed on them. The code drivers now use the
kit's schematic netlist, whose lumped fingers the flattener splits back into
devices of at most four fins as drawn. A 3 ns run of the same deck then took
55 s of CPU for 451 devices.

Floor current of the control bias missing
-----------------------------------------
The first vctrl sweep gave a control bias that went almost to zero current
at the slow end. The floor mirror's diode had been drawn on an internal net
instead of the ibdl port, so the bias current never reached it. With the
diode on ibdl, and a third of the bias current passed on, vcn now spans
0.33 V to 0.43 V over vctrl 0.28 V to 0.48 V.

Delay cell limited by its switches
----------------------------------
With eight minimum-length starving devices per rail the line delay stopped
falling above vcn = 0.45 V (band 0 from 125 ps to 185 ps), because the
inverter switches, not the starvers, set the current. Four starvers at twice
minimum length per rail leave the starvers in charge and give band 0 about
1.75:1 of range. The switched loads were then set to 0.19 fF and 0.72 fF so
that the bands step by about 1.45.

Up pulse charged vctrl through a break in its steering
------------------------------------------------------
The first closed loop locked with ph10 4.7 ps early. Both PFD outputs were
taken as up = not ub and upb = not up, so the pMOS steering pair broke before
it made at the start of every up pulse, while the nMOS pair made before it
broke. The charge stored during the break went to vctrl on the up side only.
upb now leads up on both edges, as dn leads dnb, so both pumps make before
breaking at the start and the break at the end goes to the dump node. The
reset path was sized up at the same time, which cut the up pulse from 33 ps
to about 24 ps.

Pump bench read an unsettled servo
----------------------------------
The first pump bench gave a balance point of -7.6 ps and a pump current of
32 uA. The servo's dump node starts at zero in a ``uic`` run and slews at
about 28 mV/ns into its 1 pF, so it had not reached vctrl in the 6 ns run.
The bench now starts the dump node at the held vctrl with ``.ic``.

Servo offset turned into static phase error
-------------------------------------------
With the steering pair between the cascode and the two outputs, the pump's
balance point over seeds 1001 to 1016 had a spread of 6.2 ps and a worst of
13.4 ps (seed 1001 at -8.8 ps). The follower's offset leaves the dump node
tens of millivolts from vctrl, and every pulse shares the cascode drain's
charge between the two. The steering pairs now sit between each source and
two cascodes, one to vctrl and one to the dump node, so vctrl never meets a
switched node.

The cascode gates first came from weak diodes that put vbnc at 0.54 V, which
held the down cascode out of saturation below vctrl = 0.3 V. A separate
diode chain for vbnc then let the offsets of four devices add up, and with
seeds 1004 and 1007 the down source dropped into triode and the servo ran
to its rail. The down cascodes now take vbn itself and run at an eighth of
the source's density, so their sources sit about 0.1 V up with no chain in
between. The pump bench also had to let the servo settle for 40 cycles, as
its 1 pF dump node slews slowly after a ``uic`` start. What is left, a
spread of 3.1 ps sigma and 7.4 ps worst (seed 1001 at -4.3 ps), comes from
the follower's offset and the down source's small headroom, and is still
open.

Set pulse lost with mismatch
----------------------------
The first closed loop with every block locked, but clk_out never rose. With
seed 1001 on the combiner, its set pulse (a NAND of the edge and a
long-channel inverter of it, about 12 ps wide) only reached 0.41 V, which
did not flip the latch, while the nominal circuit worked. Each delay element
is now three long-channel stages, which widens both pulses to about 25 ps,
still well under 0.2 T at 3.2 GHz.

Tuning curve wrapped past half a period
---------------------------------------
The open-line sweep pairs each ph10 edge with the nearest ph0 edge. Past
T + T/2 that is the next edge, the error jumps by a period, and the
interpolated lock voltage came out wrong. The sweep now cuts the curve at
the first such jump.

Lock window off centre
----------------------
The first window sampler gave 12.3 ps on the early side and 18.3 ps on the
late side. Early sampled rising data and late sampled falling data, and a
TSPC stage's setup differs by about 15 ps between the two. Both samplers now
take the same rising data, and the late polarity comes from a second output
inverter. The window is now 11.3 ps and 9.2 ps at tt.

Harmonic sampler missed a line at 2T
------------------------------------
harm read low at D = 2T while it was clocked from the delayed clock, 28 ps
after ph0, because at 2T ph3 falls only 31 ps after ph0 at 3.2 GHz. It now
samples on the earliest clock. At ss this leaves 7.8 ps of margin, so ph3's
duty must stay above about 47.5 % at 3.2 GHz.

vctrl monitor moved against the pump
------------------------------------
The first monitor's trips moved to 247 mV and 471 mV at ss, against a pump
window of 269 mV to 419 mV, because its load currents fell with the supply
while the sensing stacks grew stronger when hot. A three-diode bias in weak
inversion tracks the stacks and gives 279 mV and 419 mV at ss.

Divider released in mid-cycle
-----------------------------
With rstn released while the clock was high, q rose 27 ps later and the
first period was short. Reset now also holds the first flop, so release
waits for the next clock edge and the first pulse is a full 2T.

Run stopped on a breakpoint
---------------------------
A harmonic-sampler run ended with "timestep too small" because its stop time
fell exactly on a source edge. Benches now stop a fraction of a period after
the last edge.

Select retimer never loaded a code
----------------------------------
The first load pulse came from one long-channel inverter on trk and reached
only 0.36 V on the latches' enable, because that gate loaded trk and the NAND
saw a slow edge. A small first inverter, two inverters at twice minimum
length and a 4-fin NAND now make a pulse of about 20 ps. The latches then
loaded a 0 but not a 1 through long keepers, which were cut to l = 60n.

Select retimer could not recover from no tap
--------------------------------------------
With no bit held and no trk edge, only the nMOS half of each latch's gate
was open, which passes a 1 to about 0.45 V, and the keeper won. A pMOS per
bit, gated by the "no bit held" signal, completes the gate, and the
retimer now loads a code about 49 ps after sel_in changes with no trk edge.
Its skewed output inverters make a falling select lead a rising one, which
turned a make-before-break overlap of 5 to 12 ps into a 2.3 to 3.0 ps gap.

Slow edges out of the combiner and the output buffer
----------------------------------------------------
trk first came straight from the combiner's latch node with 32 ps edges, and
clk_out had 46 ps and 50 ps edges through a gated-inverter source select.
The combiner now drives trk through an inverter from the latch, and the
output buffer selects its source with transmission gates, which leaves room
for a four-stage chain ending in 12 nMOS and 16 pMOS fins (about 30 ps edges
into 20 fF).

Swept tuning curve lags the held line
-------------------------------------
The lock voltage read off the swept curve held the line 11.4 ps (3.2 GHz)
and 14.8 ps (1.6 GHz) away from the wanted error, because vctrl moves while
edges are in flight and the control bias lags the ramp. One secant step on a
held run left -0.5 ps, so the benches take a second step through two held
points (three held runs at most).

Corners and mismatch
====================

The entries below were met while opening the corners and repairing the
loop against mismatch. Figures come from the transistor schematic; each
names its corner and seeds.

No room for a pump cascode
--------------------------
At ss (0.665 V, 125 °C) with vctrl at the window's top of 0.42 V, the up
side of the pump has 0.245 V. A source held 0.15 V off its rail plus a
cascode near 0.1 V, with offsets, needs about 0.26 V. The cascodes were
removed on both sides, and the servo now carries the balance alone.

Pump servo oscillated
---------------------
A high-gain follower driving the up source's gate, with the dump node's
capacitor integrating, has two slow poles. With seed 3001 it settled into a
2.7 ns limit cycle that swung the up current between 0 and 65 uA. The servo
is now a differential pair loaded by diodes, which leaves the dump node as
its only slow pole. It settles within about 1 ns.

Servo offset turned into charge
-------------------------------
Without cascodes, every steering edge moves the source nodes by vctrl minus
the dump node's voltage. We measured about 1.45 aC per mV, so a 14 mV servo
offset costs about 1 ps of balance. The servo's pair, its diodes and its
mirrors are now repeated one-fin units (16 tail units, 8 a side in the pair).
Its share of the balance spread over seeds 3001 to 3012 fell from 2.0 ps to
0.6 ps at tt.

Pump current set by weakly inverted single devices
--------------------------------------------------
The balance at zero skew is a fixed charge a cycle divided by the pump
current, so the seed-to-seed spread of that current (10 to 63 uA at tt,
from mirrors of one or two devices in weak inversion) spread the balance
point as well. Repeated units in the pump's mirrors and in the control
bias's copy of its replica current brought the spread over the named seeds
to 24 to 49 uA. The nominal charge itself came mostly from a slow 9 ps rise
of upb, which turned the pMOS switch off gradually. Sharp switch drivers
removed most of it (nominal balance -0.07 ps at tt).

PFD pulses too wide, then missing
---------------------------------
The old reset path (two NANDs and an inverter into the cell's pull-up)
gave up and down pulses of 24 ps. Ending the pulses at the output gates
through one AOI gives about one gate of width, but with light output loads
the reset then fell before the output NANDs had switched and no pulse came
at all. The reset now reaches the NANDs through two inverters and disarms
the cells through three, so the outputs always end before the cells reset.
The up pulse was also 4 ps wider than the down pulse because of an extra,
badly loaded inverter on the up side. Both sides now run through the same
NAND and inverter chain. The pulses are 8.5 ps wide at tt, 12.1 ps at ss and
6.2 ps at ff.

Offsets do not average with fins
--------------------------------
Every transistor instance carries its own 20 mV offset whatever its number
of fins, so a 4-fin device matches no better than a 1-fin one. Every device
that moves an edge in the combiner, the output buffer and both muxes, and
every device of the PFD, the pump's servo, the bias core and the control
bias, is now drawn as repeated one-fin units.

Whole line moved by the biases
------------------------------
With seeds outside the named set, the held line at 3.2 GHz, band 0 and
vctrl 0.33 V moved by 53 ps sigma from the control bias's offsets alone and
by 38 ps from the bias's, because both were built from one or two devices a
group in weak inversion. The loop corrects such a shift, but it moved the
lock point by 25 mV sigma over the named seeds, and some seeds then had no
band at 1.6 GHz. The control bias's groups are now 16 units (the floor
mirror 8), and the bias core 8 and 32 units. The same check then gave 17 ps
from each block.

Delay cell limited by charge sharing and a weak second stage
------------------------------------------------------------
The first degenerated cell had a large first-stage switch that dumped the
middle node's charge into the starved node, so the edge began with a fast
drop, and its 0.4 V of degeneration drop cut band 0's range to 1.17:1. The
drop is now about 0.12 V at the fast end. A single weak second-stage
starver then let falling edges lag at low vcn, so the duty drifted along the
line and pulses were lost at ss with doubled wires. The second stage now has
two nMOS starvers and four switch units a side, which also averages its trip
point on the slow middle-node ramp.

Band loads on pMOS switches
---------------------------
Band loads first hung on pMOS switches alone. The load then started at vdd
for the falling ramp but at the pMOS threshold for the rising one, and the duty collapsed
at band 3's slow end. The loads now hang on transmission gates.

Stiff input node
----------------
Trap stopped with "timestep too small" at clk_in for steps above about
3 ps. Every bench caps its step at 2.5 ps.

Slow bias settling
------------------
The bias and the control bias take about 4 ns to settle after a ``uic``
start, so held runs read a moving line. Held runs now settle for 5 ns, and
the dline deck starts vcn and vcp with an ``.ic``.

Held error wrapped for a slow line
----------------------------------
With seed 1001, band 0 at vctrl 0.27 V read -98.5 ps on the held line while
0.42 V read -59.7 ps, because the line was over half a period slow and its
last tap was paired with the next reference edge. Held runs now follow each
edge tap by tap through the line, so a line far off reads its own delay.

PFD enabled before the line had started
---------------------------------------
After a ``uic`` start, a PFD enabled at once kicked the loop about 10 ps off
before the line's edges had settled. The duty bench enables it after twice
the line's settling time.

Line too slow at its slow end with a seed
-----------------------------------------
With seed 1001 at ff, band 3 held at the window's bottom (0.27 V) read
-1.4 ps against the 625 ps of 1.6 GHz, so no band reached 1.6 GHz and the
loop at ff and 1.6 GHz found no band. The floor mirror of the control bias
(one diode group feeding the floor current into vcp) ran undegenerated in
weak inversion, so its offsets and temperature moved the slow end a long
way. Its sources now sit on ideal resistors (10 kΩ under the diode group,
7.5 kΩ under the copy, about 0.1 V each), and band 2's switched load went
from 1.15 fF to 1.4 fF. The same seed and corner then read +100 ps, the loop
at ff and 1.6 GHz locked in band 3 in 4 cycles, and the ranges at kwire 2
still hold at every corner (transistor schematic, ``signoff run``).

Combiner pulse longer than the shortest track
---------------------------------------------
At ss with doubled wire loads and 3.2 GHz, code 0 read 22.28 % (2.28 %
off; the duty row allows 2 %), though every other code was within 0.9 %.
Code 0 sets 62.5 ps before the hold edge, and the combiner's set pulse,
timed by three long-channel inverters, lasted 69 ps in the loop (57 ps in
a bench of the combiner alone). The rst pulse then fought the still-active
set pulse, and the output fell about 10 ps late. The delay inverters are
now minimum length: the pulse is 36 ps at ss with doubled wires, 20 ps at
tt and 15 ps at ff, and the combiner alone keeps its width error within
1.7 ps for gaps down to 45 ps over six seeds at ss with doubled wires and
at ff. The duty bench at ss, kwire 2 and 3.2 GHz then read 0.79 %, and at
ff 0.88 % (hand runs of ``bench/duty.py`` with seed 1001).

Range bench stopped by a slow line
----------------------------------
The planted slip that puts 3 fF on the cell's middle node slows every band
so much that at ss its fast-end runs, made at an input period near the
band's typical delay, lost every pulse, and the bench stopped without a
figure instead of reporting a range that fails. A fast end that loses its
pulses is now run again at twice the input period (twice at most), and a
slow end that loses them is read 30 mV higher, where pulses pass, since no
loop can lock where the line drops pulses. The bench prints each band's
slow-end vctrl, so a cut window shows.

Select change racing the start of track
---------------------------------------
The duty-path bench changes sel_in at a fixed 0.37 of the bench's cycle. At
3.2 GHz that now lands about 20 ps before code 0's track starts, when the
select register's master closes. At tt and at ss the master took bit 0's
fall but not bit 1's rise, so no tap was held for one period and one pulse
was lost (2 bad periods at each corner, ``make duty-path``). This is the
case of a select captured while it changes; the register's recovery limits
it to one lost pulse. The fix is in the next entry: the logic holds sel_in
still and the retimer loads it on one request retimed to the reference.

Select retimer loaded on the logic's request
--------------------------------------------
The select register above lost a pulse because its master was open in every
hold, so it sampled sel_in whenever sel_in moved. The retimer now has a load
input, ld. A latch that is transparent while trk is high takes ld and holds
it through hold, and the master opens only in hold while that retimed load
is high. The logic moves sel one logic cycle before it raises sel_load for
two cycles and keeps sel still for one cycle after, so the master only ever
sees a still select and takes all seven bits together. While no output bit
is set the master stays open and the slave passes a rising bit, so a
power-up with no tap selected recovers as before. The latch's feedback is
clocked and off in track, so it has no ratio to meet against the pass gate,
and an ld that changes as hold starts is resolved by a full-drive pair. The
retimer has 151 transistors, 9 more than before. Benches with static codes
hold ld high, and the retimer then loads in every hold as it used to.

The duty-path bench drives sel_in and ld as the logic does, so a code now
lasts 16 input cycles, and each of its ten code changes moves sel_in a tenth
of a period later than the one before. At tt and at ss, 1.6 and 3.2 GHz, no
period lacks its pulse and no pulse leaves the range of the two codes'
widths (``make duty-path``). Note that the select still settles only 7.3 ps
before the next rst edge at ss and 3.2 GHz when it leaves code 0 (20.2 ps at
tt), against the 15 ps of the architecture's Logic section. That is the
slave's own delay (30 ps from trk at ss) inside code 0's 62.5 ps of track,
less the combiner's delay, and the load request does not change it. No pulse
was lost to it in these runs, because the new tap is low or already high
when the mux switches.

Duty-path windows read the old code
-----------------------------------
The first swept run at ss and 3.2 GHz reported 13 pulses outside the two
codes' widths, all of them correct code 6 pulses. The bench took a code's
settled width from the second period after ld rose. An ld that rises just
after code 0's short track has ended is only taken in the next track, so
the new tap sets the output one period later, and the window read a code 0
pulse as code 6. The settled window is now the third period after ld
rises, and the unit test builds its pulses with exactly that latency.

Power-up select stuck on two taps
---------------------------------
The first version opened the master only through one pMOS a bit while no
bit was held, as the slave does. In a check of the duty path alone at ff
and 3.2 GHz, with seed 1001 and three times the mismatch sigma, code 0 was
not loaded at power-up. Code 1 then arrived, and the lone pMOS could not
pull bit 0 of the master low again, so two taps were selected, the output
stopped, and without track the load request never got in. The master's
gate now also opens while no bit is held, so its full pass gates follow
sel_in both ways. The same check then lost only the periods before code 1
and ran every later code with one pulse a period. At tt and ss without
mismatch it runs clean after power-up.

Duty spread over the named seeds: three attempts
------------------------------------------------
The review found a duty sigma near 1.1 % of T with the seed on every
instance. Three attempts were made on the line and the duty path:

1. The cell's first stage became six one-fin starvers on an ideal 2 kΩ
   degeneration resistor, with light switched loads; over seeds 1001 to
   1016 at tt the line alone, at each seed's lock point, then spread 1.80 ps
   a cell at 3.2 GHz and 3.98 ps at 1.6 GHz (``make line-seeds``).
2. The second stage got two starvers and four switch units a side, and the
   tap mux, dummy mux, combiner, select retimer and output buffer became
   one-fin units: the duty error that the set and hold stages alone add,
   over seeds 9001 to 9016, fell from 1.76 ps sigma (3.56 ps worst) to
   0.73 ps (1.79 ps worst) at 3.2 GHz (``make duty-path-stages``).
3. The bias and the control bias became repeated units, which cut the
   whole line's shift with seeds outside the named set from 53 and 38 ps
   sigma to 17 ps each.

The duty bench over the named seeds at tt (``make duty-seeds``,
``runs/duty-seeds-tt.txt``) still reads a worst code of 4.32 % at 1.6 GHz
and 4.43 % at 3.2 GHz (seed 1015), with 11 and 8 of the 16 seeds over the
2 % row; seed 1001, the one CI carries, reads 1.10 % and 0.68 %. The largest
single term is the hold replica against cell 0: 7.9 ps sigma at 1.6 GHz and
3.5 ps at 3.2 GHz (1.3 % and 1.1 % of T), common to every code. The taps
follow at 2.3 to 3.5 ps sigma at 3.2 GHz. Both are full starved cells of the
line, so their offset grows with the cell's delay. The next step is on the
pair that sets the hold edge: cell 0 and its replica need not be as slow as
a line cell, and a delay's offset shrinks with the delay. That is not tried
here; the row over the named seeds stays open
(``review_R16_line_spread``).

Line matching: what sets a cell's spread
----------------------------------------
The seed benches over the named seeds, on the line as it stands, read a cell
sigma of 6.2 % of the cell's delay at 3.2 GHz and 7.1 % at 1.6 GHz at tt,
5.0 % and 5.5 % at ss (``make line-seeds``), and the duty's worst code a
mean plus three sigma of 5.7 to 6.0 % at tt and 4.8 to 5.4 % at ss
(``make duty-seeds``). ``make cell-budget`` offsets every unit of one group
of alike devices in one cell at a time: at tt the six first-stage starvers
carry 83 to 86 % of a cell's variance, the second stage's trip 7 to 9 %, the
input switch 4 to 6 %. Two bounds follow. The starvers give
sigvt/(sqrt(N)·(V_R + n·UT)) of the first stage's delay, so with about
0.15 V on the ideal resistor 36 units are needed where 6 stand today. The
second stage's trip gives its offset over the middle node's swing to the
trip, about 0.35 V, so it needs about 16 units a side where 4 stand.

A first attempt with those counts (``runs/attempt-line-c.txt``), not
landed, read 2.15 % at tt and 1.6 GHz from its sensitivities, but the larger
drop left the control bias without headroom at ss (band 0 tuned only from
4.05 to 3.27 GHz with doubled wires), its band loads left bands 1 and 2
apart, and its 1,700 devices doubled the CPU of a held run of the line
(22 s to 44 s on the same load), which the CI budget cannot carry. The
line's matching stays open (``review_R21_line_matching``).

Pump balance spread: three attempts
-----------------------------------
The review asked for a balance sigma of at most 1 ps over seeds 1001 to
1016 and no seed beyond 3 ps; the first loop's pump read 3.10 ps sigma and
7.35 ps worst at tt. Three attempts were made:

1. The cascodes went, and the servo became a diode-loaded differential
   pair of one-fin units with a tail from the control bias. Its share of
   the spread over seeds 3001 to 3012 fell from 2.0 ps to 0.6 ps at tt.
2. The pump's mirrors and the control bias's copy of its replica current
   became repeated units: over the named seeds the pump current went from
   10 to 63 µA to 23 to 53 µA at tt (``make pump``).
3. Both PFD outputs now run through identical NAND and inverter chains of
   one-fin units, with a dummy retimer so that ph0 and ph10 carry equal
   loads: nominal balance -0.04 ps and 8.5 ps pulses at tt.

The pump bench then reads 2.41 ps sigma (4.7 ps worst) at tt, 2.48 ps at ss
and 2.36 ps at ff over the named seeds (``make pump``), and 1.89 ps and
1.98 ps over seeds 3001 to 3064 at tt and ss with no dead pump
(``make pump-64``). What is left splits into the PFD's own spread (1.3 to
1.6 ps) and the tap buffers of ph0 and ph10 (1.9 ps with the bench's 30 ps
edges). The closed loop's static error with seed 1001 stays within 1.3 ps
at every corner, so the static error row holds on that seed; the aim over
the seeds stays open (``review_R13_balance_spread``).

Logic and model
===============

Failures met while building the logic, the real-number model and their
benches. Figures come from the model with each corner's parameter set
(``make logic``, ``make model``) unless an entry names a transistor run.

Preset too short for its switch
-------------------------------
The first sequencer held the preset for 4 logic cycles. The preset switch
pulls the 360 fF loop capacitor toward a diode biased by the pump's reference
current, so it settles with a time constant of 4.3 ns at tt, 6.7 ns at ss
and 2.5 ns at ff (``bench/preset.sp``). At ss and 3.2 GHz the 5 ns preset
left vctrl at 0.20 V, the line started slower than T, and cold start, the
clock-stop restart and the 3.2 GHz duty cases failed in the model. The preset
now lasts 16 logic cycles, three time constants at 3.2 GHz and ss, which
adds 0.1 µs to a cold start at 1.6 GHz.

Model pump overshot from the preset
-----------------------------------
The first model moved vctrl by the gain at the start of a pump pulse times its
width. From the preset at ff and 1.6 GHz the first pulse is about 370 ps wide
at 0.58 mV/ps, so the model threw vctrl 0.19 V down to where the line passes
no edge, and ff never locked. The pump current follows the line's bias, so it
falls with vctrl during a wide pulse. The model now integrates the gain over
the pulse in 1 ps steps, and ff locks at 1.6 GHz in band 2.

Model line answered a cycle late
--------------------------------
The first model took the whole line delay at the moment of the reference
edge, so a pump correction reached only the edge after next, and the model's
first step back from a 30 ps error was zero where the transistors had already
moved 4.8 ps. The model now gives each cell the delay of the control voltage
at the moment the edge enters it: the pump acts about 7 ps after ph0, so nine
cells of ten of the next edge see the correction, as on transistors.

Pump gain from a held control voltage
-------------------------------------
The pump bench holds vctrl with an ideal source, and its charge per ps of
skew gives 0.093 mV/ps at tt, 3.2 GHz. The closed loop moved vctrl by 0.137
mV/ps in its first cycles. On the free loop capacitor the replica node and the
servo follow vctrl within the cycle, which the held bench does not see. The
model takes its gain from the pump on its own loop capacitor
(``bench/charge.sp``), which gave 0.15 mV/ps there.

Hold drops lock at one step
---------------------------
After a step from 1.6 to 3.0 or 2.9 GHz at tt and ff, the loop pulled D from
2T back to T in band 2 before eight bad samples came, so locked never fell.
The end state is right (D = T, harm low), and the logic bench checks that
instead of a fall of locked in those cases.

Harmonic sampler blind at 4T
----------------------------
At ss a restart from 3.2 GHz to 6.4 GHz, outside the input range, found no
band that reaches 156 ps, and band 2 locked at D = 4T (624 ps). harm reads
ph3 at ph0's rising edge, that is the reference 0.3 D earlier, which is low at
T and 4T alike. Inside the input range D never reaches 4T (band 3's slow end
is below 1.25 ns at every corner), so the case is kept as a listed miss of the
logic bench.

STATUS kept the old result
--------------------------
The sequencer cleared cal_fail only on lock and never cleared its count of
failed searches when it left fallback, so after CTRL was written back to
auto a host's poll stopped at once on the old cal_fail, and a failing retry
fell back after one search. Leaving fallback or power-down now clears both.
The sequencer acts on a CTRL write one logic cycle after it, so a poll in
that cycle still read the old bits (0x86 after a return to auto, 0x51 after
a restart while locked). STATUS therefore reads locked and cal_fail low for
that one cycle, which leaves the locked pin one cycle ahead of
STATUS.locked there. The logic bench's case r40_status_poll follows the
datasheet's polling procedure and failed 6 checks on the RTL before the
change.

Worst search longer than the datasheet said
-------------------------------------------
The datasheet's worst search (524 logic cycles) counted only bands without a
good sample. One good dwell sample sends a band into confirmation for up to
64 cycles, so two searches take 2 × 4 × (16 + 1 + 48 + 64) cycles plus 8 of
reset and rdy, 1,040 in all, and a part with flickering flags could lock
after the 600 cycles at which the host was told to give up. The logic
bench's case r41_search_time runs that pattern and prints the figure, and
the host's time-out is now 1,200 cycles.

Doubled wire loads, fallback and jitter
=======================================

Failures met while rerunning the line and the duty path with every wire load
doubled, and while building the fallback and jitter benches. Figures come
from the transistor schematic with seed 1001.

Fallback output fell late
-------------------------
In fallback the output is the input inverted by the input buffer's reff
branch and passed through the output buffer's select and chain. The first
fallback bench read 52.7 % at 3.2 GHz at tt and ss and 52.5 % at ff, inside
53 % by only 0.3 points, because clk_out fell 7.5 to 8.4 ps later after an
input rise than it rose after an input fall. Traced stage by stage at tt,
2 ps came from the receiver's falling edge and 3.1 ps from reff's falling
edge, whose single one-fin pull-down faced a two-fin pull-up; a pMOS fin of
this kit drives nearly as much as an nMOS fin. reff now falls through two
one-fin units, and the bench reads 50.2 % (tt), 49.6 % (ss) and 50.4 % (ff) at
3.2 GHz (``make fallback``). The ref and refh branches are untouched.

Fallback entry run stopped on its step
--------------------------------------
The transistor run of fallback entry and exit at 1.6 GHz stopped with a
timestep too small at the first input edge when its largest step was
6.25 ps, and at ff also at 3.125 ps, 3 ns into the run. The stiff 50 Ω input
node driving the receiver's gate needs short steps, as the line benches found
above about 3 ps. The run uses 200 steps a cycle at tt and ss and 400 at ff.

Toggle bench stopped on the step grid
-------------------------------------
The first mode-toggle runs at ss and ff both stopped with a timestep too
small at the same instant, where a corner of the input source fell exactly on
the step grid just after a corner of the set source. The set source is moved
0.1 ps and the fb corners 0.15 ps off the grid, as the duty bench's clock
already was.

Lock window opened early with doubled wires
-------------------------------------------
The closed loop at ss with doubled wire loads locked, but the model's block
benches stopped it: the window bench's sweep of ph10 against ph0 over ±25 ps
found no edge of early. The early side of the lock window is set by the slow
rise of the sampler's data inverter (one pMOS fin) against the clock
inverter, and the doubled wire on that node slows it further. With doubled
wires the half-widths read 18.8 / 26.3 / 13.3 ps early and 6.8 / 7.8 / 6.2 ps
late at tt / ss / ff, against 11.3 / 15.3 / 8.3 ps and 9.2 / 12.2 / 7.7 ps with
the estimated wires. The sweep now reaches ±40 ps. The window is not mended
yet: a band is then accepted with ph10 up to 26 ps early at ss, which the
loop's own pump still corrects, but the window's centre moves by 9 ps with
the wire load (``window_2w`` in ``signoff/pending``).

Kick sources moved the edge with no charge
------------------------------------------
The first jitter runs drew each charge kick as a PWL current pulse. A PWL
source sets a breakpoint at each of its corners, and the short time steps
that restart after a breakpoint moved the hold edge by up to 150 fs at
1.6 GHz with no charge in the pulse, as large as the shift of a real kick.
The kicks are now smooth pulses from behavioural sources, which set no
breakpoint.

Jitter bench over its CPU budget
--------------------------------
The jitter bench kicks 22 nets 20 to 50 times each across their own edges,
about 650 cycles a frequency in two transients of the whole analog top at
200 steps a cycle. In CI at ss it took 4229 s of CPU at 3.2 GHz against the
600 s budgeted, so a whole CI run grows by about a quarter. Fewer kicks on
the nets whose share is below 1 % would cut it, at the cost of the per-net
table (``bench_cpu``).

Bias kicks out of their small-signal range
------------------------------------------
In the CI run on f18b5bf the jitter bench stopped at both frequencies on its
own checks. The bias core's nets run in weak inversion, and a kick of
0.02 fC on nb or 0.012 fC on ibdl answered twice the charge with 1.6 to 1.8
times the shift, and 0.03 fC on pb with 3.0 times at 1.6 GHz; the combiner's
lt read 2.2, and at 3.2 GHz the kicks on hold reached the end of their window
with 43 % of the peak sensitivity left. The figures it printed (0.645 ps at
1.6 GHz, 0.437 ps at 3.2 GHz) therefore do not stand. Smaller bias kicks,
kept within about 15 mV, and a longer window on hold are the next step; the
leading source, the hold replica's first stage at 1.6 GHz, does not depend on
them.

CI inside its CPU budget
========================

Failures met while cutting every bench to its CPU budget (design review,
R23). Figures come from the transistor schematic with seed 1001.

Duty skew read a second set edge
--------------------------------
With the duty code changed every two cycles instead of three, the duty bench
read 33 ps of skew at code 5 (tt, 1.6 GHz) instead of 7.4 ps. The next code's
select is loaded at the start of track inside the measured period, and the
tap mux then passes a second set edge, which the skew averaged in although
the output did not change. The skew now takes only the first set edge after
each rst edge.

Duty run cut too short
----------------------
Cutting the duty run's tail to 1.6 cycles after the last code's slot failed at
ss and 1.6 GHz: the ph0 edge at the end of code 0's period had no taps left in
the run. The run again ends 4.6 cycles after the last change's cycle.

Held runs cannot start from another run's state
-----------------------------------------------
A held line started from another run's node voltages (``uic`` with ``.ic`` on
all 256 nodes of the netlist) still read its first edge 10 ps off, because
the model's internal nodes take no ``.ic`` and start at zero, and an
operating-point start took 14 s of dynamic gmin stepping. The benches
therefore keep their own settling, started near the working point where a
cheap bias run gives it.

Held line settles on its cells' supply nodes
--------------------------------------------
The range bench waited a fixed 3.5 ns before it read a held line, and the
model bench ran the same eight held runs. Long held runs at tt, ss, ff and
with doubled wires showed that after a ``uic`` start the line settles in
about two line delays, with the slow tail on each cell's starved supply
nodes, and that starting the bias nets from a bias table changed nothing,
because every other node starting from zero kicks vcn and vcp anyway. The
held runs now wait 2 input cycles at a band's fast end and 3 at its slow
end, and a run whose three measured edges spread by more than 0.1 ps is run
again with twice the settling. The band ends moved by at most 0.028 ps, and
the range bench takes 170 to 220 s instead of 520 to 570 s.

Bias start-up run needs trap
----------------------------
The model bench's 3 µs bias run stopped with a timestep too small on pdn at ss
and ff with a 1 ns largest step, and with gear the bias carrying the planted
start-up fault started at ss, which would hide the fault. It keeps trap with
100 ps steps; the first, healthy run now lasts 5 ns instead of 20 ns, with the
same start-up time.

Loop start missed its target on a part
--------------------------------------
The loop's start search took four secant steps from the window's ends and,
on a seed outside the named set, ended 2.1 ps from its target, so the bench
stopped before its loop. The start is now bracketed with held runs started
from the seed's bias table and the bracket narrowed until a run lands within
2 ps. Eight seeds outside the named set landed in two to five runs at tt
(``runs/loop-start-seeds-tt.txt``).

Release edge counted a cycle late
---------------------------------
The logic's en reaches the PFD within about 2 ps of a ph0 edge at every
corner, and the logic's bridges place it up to one time step late. With
2.5 ps steps at ss en crossed 0.5 ps after a ph0 edge that still released the
PFD, so the loop bench counted from the next edge and lock_cycles, alpha and
model_err_pct moved by a cycle. A ph0 edge less than one step ahead of en now
counts as the release.

Static error at ff follows the loop's step
------------------------------------------
At ff, where the pump's pulses are only about 6 ps wide, the loop's static
error read 0.194 ps at 1.56 ps steps (CI on f18b5bf), 0.114 ps at 2 ps (CI on
a32d337) and 0.013 ps at 2.5 ps (``runs/loop-step125-ff.txt``), and
model_err_pct rose from 8.8 % to 10.9 % at 2.5 ps. The loop runs at 2 ps (156
steps a cycle), where the static error at ff moves by 0.08 ps of its 2.8 ps
margin and tt and ss move by 0.02 ps or less.

Jitter kicks restarted from the reference run
---------------------------------------------
The jitter bench spent 4,200 to 5,100 s a frequency kicking the whole analog
top for about 650 full cycles. It now restarts the top from samples of its own
reference run, every node held by ``.ic`` and the input continued as a PWL with
the same corners, and runs each kick only to the hold edge against a
zero-charge run from the same restart. On four nets at ss and 1.6 GHz this
matched the continuous run within its own kick-to-kick noise (11 to 41 fs), at
about a third of the CPU. It still takes about 1,550 s a frequency against the
600 s budgeted: a time point of the whole top costs 21 to 29 ms, the lock
search 70 to 140 s, and vcn and vcp load every line cell, so no smaller deck
keeps their loads.

Bias core's nb answers non-linearly
-----------------------------------
The bias core's nb stayed non-linear down to 6 aC at 3.2 GHz, because its
linear effect on the hold edge nearly cancels, and about half its shift lands
on the next hold edge. It is kicked with 2.5 aC from restarts that resolve
femtosecond shifts and run through the next hold edge. The pb, ibdl, lt and
vctrl kicks were made smaller (0.02, 0.05, 0.03 and 0.5 fC), and every kick
check now passes at both frequencies.

Noise probe needs the pseudo-transient
--------------------------------------
At the 1.6 GHz lock point, source stepping failed on the nb noise probe while
ngspice's pseudo-transient then found the point. Since the project's run
wrapper counts any stepping failure as fatal, the jitter bench reruns such a
probe with the pseudo-transient alone, which gives the same density within
5e-6 of it.

Jitter restarts held too much of the top
----------------------------------------
To cut the jitter bench's CPU, the restarts were first cut down to the hold
path's own cells, with every other net of their devices held at its reference
waveform. On the replica's first stage at ss and 1.6 GHz each kick then
shifted the hold edge 5 to 9 % more than on the whole top. Taking the cells
back one at a time showed two causes: the select retimer is clocked by trk,
so its switching must move with a kicked hold edge, and the line and its tap
mux drive set into the combiner. Holding the inputs of the control bias
instead gave single kicks up to 59 fs off. The hold path's restarts now keep
the line, tap mux and select retimer (908 of 1503 transistors), and on six
nets every kick's shift stays within 0.3 % of the whole top's.

Held nets continued with one period
-----------------------------------
The bias core's run lasts 43 cycles, longer than the reference run, so a held
net goes on with the reference run's last period. With the divider held, the
hold edges read a 4 fs pattern that repeated every four cycles, since the
divider's state repeats only every four. The divider and the clock detector
are now simulated in those runs.

KLU stops on an idle source
---------------------------
In a cut-down deck the code sources of removed buffers still drove nets that
nothing else used, and ngspice's KLU stopped every run with "out of memory".
Such sources and their ``.ic`` are now dropped with the devices.

A dead bias ran every block bench
---------------------------------
Under the planted start-up fault the model bench ran its 3 µs bias run and
then every block bench and the model's cold start, 444 to 632 s a corner,
although a bias that never starts leaves nothing to model. The bench now
measures the start-up first and, when rdy has not risen by the end of the
3 µs run, prints that length as the cold start's lower bound with
cold_start_locked = 0 and stops, in 95 s at tt. A healthy part gives the same
figures as before (``runs/cpu-model-tt.txt``).

Loop bench near its budget
--------------------------
The loop bench printed 960 to 1007 s a corner in CI against 900 s. Its
transient, tuning and logic build alone take about 820 s, and the model's
part about 190 s, whose block benches cost (tt, one at a time) 81 s for the
pump, 30 s for the window, 21 s for the input timing, 20 s for the output
path, 18 s for the divider, 12 s for the preset, 11 s for the vctrl monitor,
6 s for the clock detector and 2 s for the bias. The input timing now comes
from the loop's own held run at band 0's fast end, which is the operating
point that the timing job ran again; the timing moves by at most 0.10 ps and
no figure of the loop moves (``runs/cpu-loop-tt.txt``). The model reads
every parameter at start-up, so the output path and the preset are still
measured although its step never uses them. An earlier release of the
loop's PFD would save about 22 s, but the logic's HOLD state then lasts one
cycle and the bench's check of the register path fails, so it was not kept.

CPU seconds move with the machine
---------------------------------
The CI run on 8baaca9, with the jitter and fault cuts above, used 16,398 s of
user time against 15,259 s on a32d337, and a second run on cff030f 17,010 s.
In both, the benches whose code had not changed printed 21 to 37 % more than
on a32d337 (the duty bench 2,963, 3,586 and 3,920 s), and the line bench alone
on the idle machine printed 216 s against 190 s the session before
(``runs/cpu-dline-tt-idle.txt``). Eight copies of a whole-top transient at
once also take 16 % more CPU each than one alone
(``runs/cpu-concurrency.txt``), which a CI run on eight busy cores pays. A
CPU budget is therefore read against the same run's unchanged benches, and
the 14,000 s of a whole run needs a margin of about a third on this machine.
On the day of the runs on 9ea8501 and 13d553b the line bench alone at tt
took 287 and 305 s (``runs/cpu-dline-tt-idle-9ea8501.txt``,
``runs/cpu-dline-tt-idle-13d553b.txt``), and the unchanged benches printed
30 to 43 % more in CI than on cff030f, the logic bench's Icarus runs 2.1
times as much: the run on 13d553b used 21,073 s, about 15,400 s on the
machine of cff030f by that scale.

The same runs in two benches
----------------------------
The model bench held the line at the same eight band ends as the line bench,
run for run (283 s of its 532 s at tt in the CI run on cff030f), and the jitter
bench searched its lock point with the same bias table and held runs as the
duty bench at ss (176 s at 1.6 GHz and 87 s at 3.2 GHz). Those runs are now
shared: ``sim.run`` keys a shared run by its flat deck without comments, the
start-up file and the files they read, and the first bench to reach a key
runs it under the key's lock while any other waits and copies its output. At
tt the model bench alongside the line bench printed every figure as before
with its eight line runs taken from the line bench's (``cpu_s`` 335 s,
``cached_cpu_s`` 312 s; ``runs/cpu-model-tt-shared.txt``), and the jitter
bench's lock stage at ss and 1.6 GHz after the duty bench took its bias table
and five held runs from the duty bench's, with the same band and lock
voltage (``runs/cpu-jitter-lock-ss-1p6-shared.txt``). Each bench prints the
CPU of the runs it took as ``cached_cpu_s``, and the CPU table counts them
toward its budget. That cache was later removed (see "A cache that outlived
its inputs" below).

Two cheaper ways to run the held line did not pay. A 5 ps step instead of
2.5 ps took 34 s of CPU against 37 s for the same 3.75 ns (846 time points
against 1588: ngspice's own step control on the edges sets the work), and at
10 ps the run stopped on a time step too small at clk_in. KLU took 40 s
(``runs/cpu-held-step-klu-tt.txt``). The device evaluations set the cost, so
only fewer runs, shorter runs or fewer devices cut it. Settling the line
bench's slow ends for two input cycles instead of three moved no figure by
more than 0.015 ps at ss with doubled wires and took 430 s against 459 s,
both beside a CI run (``runs/cpu-dline-ss-2w-settle2.txt``); it is not in the
bench yet, since no CI run has checked it.

A planted slip that slows the line slows its bench
--------------------------------------------------
The line bench under the planted 3 fF cell load took 462, 607 and 258 s at
tt, ss and ff in the CI run on cff030f against 282, 298 and 250 s without
it: a line three times slower loses the pulses of each band's fast-end input,
is run again at twice the period and for longer, and its slow ends run at
periods twice as long. The slip planted in CI is now band 2's load gate with
its polarity swapped, a slip in the same cell that the same bench catches
through the other end of the range: band 3 keeps only band 1's load, and f_low
rises to 1.69, 1.76 and 1.91 GHz at tt, ss and ff, above 1.6 GHz at every
corner. Its runs took 408, 489 and 341 s with the three corners at once, on
the machine that gave 396, 427 and 349 s to the bench without a slip in the
CI run on 9ea8501 (``runs/fault-band-select-swapped-*.txt``).

The shared runs missed in CI
----------------------------
In the CI run on 9ea8501 the model bench took none of the line bench's runs:
signoff's header sets every parameter of a bench's point, and the model
bench's carries ``.param fin=1.6``, which no device reads but which made its
decks differ from the line bench's. A ``.param`` that nothing in the deck or
the files it includes reads is now left out of the key; the jitter bench's
lock search, whose point carries the same parameters as the duty bench's,
took its runs from the duty bench in that CI run (254 s at 1.6 GHz, 128 s at
3.2 GHz).

A cache that outlived its inputs
--------------------------------
The cache of shared runs keyed a run by the size and time of every file it
read, but the kit's files all carry one fixed time on this machine, so a
model file changed to the same length gave the old waveform. It also stored
a killed run with its exit status and handed that to every later bench at
the corner, and nothing cleared it between signoff runs. CI was right only
because it starts from a clean clone. The cache is gone (51b15f3), and every
bench simulates its own runs. The CPU is won back by running less instead.
The model bench holds the line for its tables in its own short runs, with one
settling cycle at a band's fast end and two measured edges, because a fast
end reads its settled delay from the second input edge on
(``runs/model-line-edges-tt.txt``). Its line runs took 154 s against 190 s
at tt with every printed figure unchanged (``runs/cpu-model-tt-short-line.txt``).
A slow end keeps three settling cycles, since the edges after the slow first
one still read up to 0.3 ps off at tt. Started with no settling at all, band
2's line lost its first pulse (``runs/model-line-edges-settle0-tt.txt``), and a
3 ps step moved band 0's fast end by 0.6 ps (``runs/model-line-step-tt.txt``),
so neither was taken. The jitter bench's lock search now allows for the bend
of ln f against vctrl (about −30 per square volt at ss), so its step after the
first guess lands within the tolerance and it takes one held run fewer at each
frequency. Settling the line bench's slow ends for two cycles instead of three
saved 4 s of 198 s at ss with doubled wires and moved f_low and the least
overlap in their last printed digit (``runs/cpu-dline-ss-2w-settle2-51b15f3.txt``),
and at tt the drift check would rerun bands 0 and 1, so it is not in the bench.

A step study against a reference that had not converged
-------------------------------------------------------
The loop's 2 ps step was chosen against a run at 1.56 ps, and the static
error at ff seemed to move in a straight line with the step (0.194, 0.097 and
−0.013 ps at 1.56, 2 and 2.5 ps). Those runs came from different versions
of the loop bench, whose start voltage and deck changed between them while the
circuits did not, so the line mixed the step with the start. A run at 1 ps
with the bench of the last CI run reads 0.124 ps against that run's 0.114 ps
at 2 ps (``runs/loop-1ps-ff.txt``), so the step error at 2 ps is 0.010 ps, far
under a tenth of the row's margin, and CI keeps 2 ps.

Light nets judged by an old table
---------------------------------
The jitter bench gave 8 kicks to the nets that a table, typed from an older
CI run, named as under 0.8 % of the variance, and then checked the share of
those same few kicks against 1 %. Few kicks read a net about a fifth low
(outbuf_y1 0.418 against 0.549 % at 1.6 GHz), so the check judged the low
figure. Every net now takes its full kicks. Only bias_nb, whose restarts each
run through the next hold edge, is screened with 8 kicks first and swept in
full where its share in the same run reaches 0.5 %. A screen of 8 kicks on
every net cost 1,816 s at 1.6 GHz against 1,444 s for full kicks everywhere,
since 17 of 22 nets screened above the guard and their screen was lost
(``runs/cpu-jitter-ss-1p6-screen-all.txt``, ``runs/jitter-full-kicks-ss-1p6.txt``).

The line stops at the window's bottom on some parts
---------------------------------------------------
Swept over vctrl with seed 1001 at each band's shortest input period, the line
passes every edge inside the pump window at tt, ss and ff. Below it, band 2
loses its pulses from 0.24 V down at tt and at 0.21 V at ss, and band 3 from
0.225 V down at tt (``runs/tuning-*.txt``). Over the named seeds at 0.27 V the
loss is common: 8 of 16 parts at tt and 10 of 16 at ss pass every band at both
ends (``runs/window-ends-*.txt``), band 2 failing most often. The pulse stops
partway along the line, anywhere from ph2 to ph10. The starvers sit deep in
weak inversion there, so a 20 mV offset moves a cell's current several times
over. The mend is the line's matching of review finding R21, which is not
built yet. The curves also flatten above about 0.42 V (band 0 at tt from
179.6 to 170.3 ps between 0.42 and 0.48 V).


Hold-edge jitter
================

Failures met while bringing the hold edge's jitter under the row's 0.5 ps at
ss (design review, S4). The hold replica, a starved cell, kept it over the
row, and the conditioning pair that took its place meets it (R36). Figures are estimates of the jitter bench from
device noise and simulated sensitivities, transistor schematic, seed 1001.

One starved cell sets the hold edge's noise
-------------------------------------------
With the hold replica as a single cell the bench reads 0.656 ps at 1.6 GHz,
and the replica's first stage alone 0.475 ps of it (52 %): its slow ramp on
mid integrates the starvers' current noise over the whole cell delay. A
starved ramp's jitter falls as the square root of its current at a fixed
delay, so the replica was tried as strapped units of the line's own cell (in,
mid and out joined, mid made a port of the cell, each unit loaded as one cell
is, the strapped nets' wire loads scaled to match), fed by as many refh
branch units in the input buffer, whose receiver grew with its load. Four
units read 0.507 ps at 1.6 GHz, the replica's two stages falling from 0.475
and 0.220 ps to 0.271 and 0.120 ps (``runs/jitter-ss-1p6-replica4.txt``);
eight units read 0.436 ps, with 0.183 and 0.080 ps from the replica
(``runs/jitter-ss-1p6-replica8.txt``). At 3.2 GHz four and eight units read
0.356 and 0.324 ps (``runs/jitter-ss-3p2-replica*.txt``), against 0.443 ps
with one.

Eight units lost a duty row on seed 1001
----------------------------------------
With eight units CI's duty bench read 2.04 % at ff and 1.6 GHz with doubled
wire loads (1.26 % with one unit) and 1.81 % with the estimated wires
(1.22 %), so duty_error_2w, met before, failed; every code's duty at ff and
1.6 GHz rose by 0.8 to 1.0 % of the period, and code 0's error, already the
largest, crossed 2 % (``runs/replica8-partial-ci-c378f33.txt``, a CI run on
c378f33 stopped once that row had failed). The nominal hold skew hardly moved
in a held line without mismatch, run by hand and not kept as a record, so the
shift is seed 1001's own: its single replica's offsets had cancelled part of
cell 0's, and the averaged units no longer do. The replica is back to one
cell until the line's matching (design review, R21) and the replica's load
(R22) take the duty's spread and its systematic part down together, so that
no seed's duty depends on that cancellation. The loop's rows held at every
corner in that run. The 295 devices added cost CPU: the loop bench printed
1,278 to 1,325 s a corner against 875 to 918 s in the CI run on 21d35b7, and
the line bench, with 291 devices more, 1.6 to 1.8 times its CPU of that run;
the two runs were made on different days, so part of that is the machine's.

Six units lost the duty row with the estimated wires too
--------------------------------------------------------
The third attempt took six units, between four that missed the row and eight
that lost a duty row. The jitter bench at ss and 1.6 GHz read 0.461 ps, the
replica's two stages 0.214 and 0.093 ps, but stopped on its own check: kicks
at the end of the replica's middle-node window still kept 22 % of the peak
sensitivity, so that node's share is cut short and the figure is not a
result (``runs/jitter-ss-1p6-replica6.txt``). The duty bench at ff, seed
1001, read 2.14 % at 1.6 GHz with the estimated wires and 2.23 % with doubled
wire loads, against 1.22 and 1.26 % with one unit and 1.81 and 2.04 % with
eight; code 0 again carries the worst error, and every code's duty rose by
0.9 to 1.1 % of the period. At 3.2 GHz with doubled wire loads it read
1.69 %, against 0.78 % with one unit and 1.40 % with eight
(``runs/duty-ff-*-replica6.txt``). So six units lose duty_error, a row met
with the estimated wires, as well as duty_error_2w. The duty benches with six
units counted 1,716 devices against 1,503 and spent 359 s against 273 s at
ff and 1.6 GHz, on another day. Without mismatch the shift is not there: the
duty-path bench at tt moved every code's duty by −0.1 to −0.4 % of the period
with six units, so the rise at ff is seed 1001's own offsets again; the
set-against-rst skew at the combiner grew from 2.72 to 4.64 ps at 1.6 GHz and
from 1.62 to 2.28 ps at 3.2 GHz, worst code, which a landed replica would
have to mend (``runs/duty-path-tt-replica1.txt``,
``runs/duty-path-tt-replica6.txt``). The same bench at ff stopped on its
first transient with both replicas, a time step too small on the input
(``runs/duty-path-ff-replica1-and-6.txt``), as the review's skew at ff
already records. With three attempts the row stays in
``signoff/pending`` until the line's matching and the replica's load (design
review, R21 and R22) are built.

The bias nets' share grew with the replica
------------------------------------------
With four units the kicks on vcn, vcp, pb, ibdl and vctrl moved the hold edge
20 to 35 % more than with one, at both frequencies, and their share of the
variance rose from 11 to 30 % at 1.6 GHz. A held line at ss without mismatch,
run by hand and not kept as a record, showed nearly the same sensitivity of
the hold path to vctrl, and the same peak response to a kick on vcn, with one
and four units, so the rise is taken to come from seed 1001's single replica,
whose own offsets gave it a smaller sensitivity than averaged units have;
this is not shown over other seeds.

Noise runs without an operating point
-------------------------------------
The strapped replica's middle node, probed by the noise deck, failed source
stepping and then the pseudo-transient, which could not start from where the
stepping left it; the pseudo-transient alone hit a singular matrix there, and
on vcp and inbuf_x it hung for 20 minutes. Newton's first try followed by the
pseudo-transient found the point. The bench now tries those ways in turn,
takes a run whose failed stepping ngspice recovered by the pseudo-transient
as it is, and takes a noise run over 4 minutes as no point found.

Kicks that outlast their window
-------------------------------
vcp drives the pMOS starvers of every cell, the replica's units among them,
and the more units the longer it keeps a kick's charge. With four units a
kick 365 ps ahead of the hold edge at 3.2 GHz kept 15 % of the peak
sensitivity; with eight, vcp's window started 320 ps ahead, and a kick at its
most sensitive moment still moved the next hold edge by 7 % of its shift at
3.2 GHz, over the bench's 5 %. refh, on eight units' inputs, kept 17 % at its
window's start, and bias_nb, whose share from 8 kicks reached the 0.5 %
guard, answered twice its 2.5 aC with 1.34 times the shift on a 3 fs peak.
So with eight units the bench stopped at 3.2 GHz on its own checks
(``runs/jitter-ss-3p2-replica8.txt``). Measuring vcp over two hold edges, as
the budget already does for the bias core's nets, would be needed with a
larger replica; with one cell the windows are as before.

Jitter on the conditioning pair
-------------------------------
With the pair in place nothing starved lies on the hold path, and vcn,
vcp, the bias core, ibdl and vctrl reach the hold edge only through the
dummy cell's load on ch and through set's edge at the combiner. Their
sensitivities fell to fractions of a femtosecond, and the bench's first
version on the pair stopped at tt and ff on its linearity check: bias_pb
read 0.0003 times the shift for twice the charge at tt and 1.6 GHz, and at
ff inbuf_x read 2.36 times and comb_rpp 2.44 times (the hold path's kicks
too large there). We halved the hold path's charges and bounded the nets
off it: they share restarts with four kicks each across the cycle and enter
the budget at their largest sensitivity held over the whole cycle, and a
kick at a thousandth of the charge in each restart gives the transient's
resolution floor, below which a net's linearity is not judged.

Two cases then showed that the transient's own noise is larger than such a
floor. vctrl's kick, a Gaussian current, reached with its tail into the
restart's first steps, where the zero-charge run cut a step to an eighth and
the kicked runs did not, which moved every later edge by 54 fs against a
real shift of 0.1 fs (linearity −566 times at tt and 1.6 GHz). The pulse is
now exactly zero beyond four sigma, the hold edge ahead of the kick must
not move, and vctrl's runs and the shared restarts count only where all
their runs took the same time points, else they are rerun from a restart a
step earlier. At ff and 3.2 GHz the bench then passes (0.112 ps,
``runs/jitter-ff-3p2.txt``). At ff and 1.6 GHz bias_pb still reads −0.315
times at a 0.007 fs shift, which the floor counts as resolved, and vctrl
2.548 times, and at tt and 3.2 GHz one shared restart took different time
points in each of its four tries (``runs/jitter-ff-1p6.txt``,
``runs/jitter-tt-3p2.txt``). One thousandth-charge kick a restart reads the
floor too low, and the retries treat a symptom of step control that we have
not found, so the bench does not pass its own checks at every corner yet
(``jitter_tt_ff_checks`` in the pending list). At ss it passes at both frequencies, with 0.296 and
0.294 ps (``runs/jitter-ss.txt``, an earlier state of the bench), against
0.656 and 0.443 ps with the replica, and the input buffer's first stage
now leads.

Conditioning pair
=================

The hold replica and cell 0 were both full starved cells, so the sampling
edge carried a starved ramp's noise and every tap's duty carried two cells'
offsets. A pair of twin conditioners (``rutil_cond``) now stands in their
places. Each is a NAND of its input and pdnb followed by an inverter whose
pull-up is four long one-fin units. One drives c0 (cell 1 and ph0's tap
buffer), the other drives ch (the hold tap buffer and a cell input as load),
and pdn holds both outputs low. Figures are from the transistor schematic,
seed 1001 unless a run over seeds is named.

A fixed edge against a cell's edge
----------------------------------
A conditioner and not a cell now drives cell 1 and the buffers of ph0 and
hold, so tap k's track is short by (1 − k/10)·(δ + Δtb), where δ is cell 1's
delay against the other cells' and Δtb a tap buffer's delay with a cell's
edge against its delay with the conditioner's. A cell's output rises in 10.9
ps at the 3.2 GHz lock point at tt and in 16.1 ps at 1.6 GHz, where band 2's
loads slow the middle node, and vctrl is about the same at both. A stage
that follows vcn and vcp would therefore not follow the band either, so we
kept a fixed stage and chose its edge.

The first conditioner, with a pull-up of four short units, gave a 3.6 ps
edge at tt. Cell 1 then ran up to 3.4 ps fast and the buffers up to 1.9 ps
slow, and δ + Δtb spread from −1.5 ps (ss, 1.6 GHz) to +1.2 ps (ff,
3.2 GHz). δ moves about twice as much with the input edge as Δtb does, so
the sum grows with the gap between the two edges. With the pull-up as four
units at three times the length, the edge is 6.2 ps at tt and 9.5 ps at ss,
and δ + Δtb reads +0.01 and −0.72 ps at tt, −0.16 and −1.06 ps at ss, and
+0.48 and +0.09 ps at ff, at 3.2 and 1.6 GHz (``runs/cond-edge-sweep.txt``,
held line at approximate lock voltages). At tap 2 the worst of these is
0.85 ps of track.

The powered-down line floated
-----------------------------
With pdn high the conditioners hold c0 and ch low, but the cells' starvers
are off, so nothing held c1 to c10. At ss the nodes drifted through mid
supply by leakage, the tap buffers on them conducted, and the supply current
fell from 171 µA at 2 ns to about 50 µA only after 14 ns; at tt the nodes
were still rising after 20 ns (``runs/fallback-line-float.txt``). Each cell
now has a one-fin nMOS that holds its output low in power-down. The fallback
bench then reads no line edge and no line node between the rails from 2.5 ns
on, and a settled fallback power of 0.037 and 0.060 mW at ss, 1.6 and
3.2 GHz (``runs/fallback-ss.txt``).

Set and hold stages short at ss
-------------------------------
Without mismatch, at forced lock, the duty-path bench read every code short
at ss and code 0 at 18.30 % at 3.2 GHz (5.3 ps). The stages alone, driven
from ideal taps, added −2.1 to −2.4 ps at ss, −0.2 to −0.5 ps at tt and
+0.4 to +0.6 ps at ff, and −4.5 ps for code 0 at ss and 3.2 GHz. The
combiner was balanced at every corner. The output buffer was not: from the
combiner's inputs the set edge crossed one more p-driven transition than the
rst edge, so the rise-against-fall balance trimmed at tt drifted with the
corner, and at ss the last stage's 43 ps edges into 20 fF had not settled
inside a 62.5 ps pulse, which cut code 0 by another 2.4 ps. Resizing moved
all three corners nearly in proportion to their delay and left a remainder
of about ±0.85 ps. nMOS followers from vdd to clk_out, gated by y2, now lead
the output's rise, so both edges cross the same number and kinds of stages,
and a stronger last stage settles within the pulse. The stages read +0.02 to
+0.39 ps at tt, ss and ff, both frequencies and both wire loads
(``runs/duty-path-stages-nominal-*.txt``), and the whole path at forced lock
reads a worst code of 0.97 and 0.80 ps at tt, 1.18 and 0.66 ps at ss and
0.96 and 0.68 ps at ff, at 1.6 and 3.2 GHz (``runs/duty-path-codes-*.txt``).
The combiner grew from 87 to 111 devices and the output buffer from 90 to
155.

Stage bench paired the wrong hold edge
--------------------------------------
The stage bench read code 0 at ss as −316.9 ps: it took the first hold edge
after the output's rise, and at ss the set path (71 ps) is longer than code
0's track (62.5 ps), so that edge belonged to the next period. Each pulse is
now paired with the hold edge (10 − k)·T/10 after its own tap edge.

Duty-path bench stopped at ff
-----------------------------
At ff the duty-path bench stopped on its first transient with a time step
too small on clk_in, with the replica and without. The stop came as ph0,
ph10 and hold began to rise, at T/200 = 3.125 ps; at 2.5 ps, or with the
clock moved by 0.1 ps, the same run went through
(``runs/duty-path-ff-step.txt``). The bench's step is now capped at 2.5 ps as
every other bench's is. That avoids the case seen but does not rule out
another.

Select retimer's first load in the stage bench
----------------------------------------------
The stage bench over seeds 9001 to 9016 at 1.6 GHz stopped at seed 9003: the
select retimer never took the first code through its power-up path, so no
pulse came until the next change, with the old combiner and output buffer
as with the new (seeds 9004 and 9015 did the same). This is the retimer's
first-load fault of the design review (R24), which stays open. The stage
bench now loads a code that it does not measure first, so that every
measured code is taken on a trk edge. Over the same seeds it then reads no
bad period at tt or ss (``runs/duty-path-stages-tt.txt``,
``runs/duty-path-stages-ss.txt``), where the run before the warm-up code had
counted 10 at tt.

The duty bench over the named seeds at tt on the new circuits met the same
fault twice. Seed 1016 never took code 6 at either frequency, so its first
code window had no rising edge and the seed is left out of the figures, and
seed 1001's run of the 42 ordered changes, which starts at code 0, had no
pulse until the change to code 1 (five and six bad periods at 1.6 and
3.2 GHz, ``runs/duty-seeds-tt.txt``). Both seeds had loaded with the
replica and the earlier combiner. Offsets are drawn by device path, so the
retimer's own offsets did not change, and what did is the timing around it
(trk from the new combiner, the taps from the pair). The first load's margin is the retimer's to mend and stays with
R24.

Model's fallback delay read the normal path
-------------------------------------------
With the faster set and hold stages, ``make model-params`` gave a fallback
delay of 399 ps at tt where the last set had 49.5 ps. The output-path deck
drove reff in phase with the hold edge, so trk rose about 6 ps after reff
fell and the output buffer's mode latch, which opens only while both are
low, never switched. The delay then read the trk path half a period later.
The deck now drives reff as the input buffer's inverting branch does, half a
period after the hold edge, and reads 27.4 ps from reff to clk_out at tt.
The model bench fails when clk_out rises more than a quarter period after
reff.

A lost pulse at a change in the codes bench
-------------------------------------------
The codes mode of the duty-path bench holds ld high, so the retimer loads in
every hold, which the logic's load request avoids. At ss with doubled wires
and 3.2 GHz the change from code 0 to code 1 lost one pulse: sel0 fell at
the hold edge after the change and sel1 rose 1.27 periods later. Because the
output's fall trails rst by 0.1 period there, the empty slot reaches into
code 1's first judged period, and the bench counts it as one bad period
inside a window (``runs/duty-path-codes-ss-2w.txt``). Code 1's duty there
reads 30.05 %, in line with the other codes. Changes with the load request are the full
bench's and the duty bench's to judge (R8).

CI over its CPU sum
-------------------
The CI run on 0e76775, with nothing else running, used 14,313 s of user
time against the 14,000 s, where the run on 5662cbb had used 12,469 s. The
pair, the cells' power-down nMOS, the tap buffers' units and the stronger
set and hold stages added about 140 devices to every transient (about
9 %), and the loop bench rose by 14 %, the duty bench by 9 %, the jitter bench by 10 % with its off-path
bounds and retries, and the fallback bench nearly doubled because it now
simulates past the line's settling. The jitter bench's cut that follows
(CPU of the jitter bench) brought the CI run on 628490f, with nothing else
running, to 12,990 s. The run on 2a06fe5, with the same benches and Icarus
runs of the logic beside it, used 14,506 s, and the run on 4ad2bcc, the
same benches again with nothing else running, 14,107 s, every bench 5 to
18 % heavier than on 628490f. The margin is smaller than the machine's
spread, and the jitter and loop benches stay over their budgets
(``bench_cpu``).

CPU of the jitter bench
-----------------------
In the CI run on 0e76775 the jitter bench took 1,272 and 1,262 s at ss
against 600 s a frequency. Each kick is a transient run of its own, and a
run's cost is its time points on the devices it simulates. With other runs
sharing the machine, a hold-path run of 53 points on 908 transistors took
1.9 s (1.0 to 1.2 s alone) and an off-path run of 487 points on about 1,400
transistors 21 s (19 s at ngspice's default tolerance, so the tighter Newton
tolerance costs about a tenth).

- Hold path. A fast net's window (1.5 transitions and 10 ps ahead of its
  crossing to 4 ps past the next net's) spans 30 to 47 ps at ss at both lock
  points, since the conditioning pair and the stages after it are strong.
  Kicks went one step apart, which is 1.5625 ps at 3.2 GHz, and every window
  was widened to 20 kicks. They now go at least 2.5 ps apart (two steps at
  3.2 GHz) and windows are widened to 14 kicks only: 281 kicks instead of
  358 at 1.6 GHz and 255 instead of 393 at 3.2 GHz, clk_out and its 50 ps
  lead included. With 12 kicks comb_rpp's window ends kept 15 % of its peak
  at 1.6 GHz, over the bench's 15 % (``runs/jitter-ss-1p6-offpath2.txt``).
- Off-path checks. A restart's deck gives the same runs bit for bit whatever
  runs share its control block (a zero-charge run and a single kick of the
  shared restart at ss and 1.6 GHz, run again with a control block of two
  runs: the same files). The checks therefore rerun only the zero-charge run,
  which must repeat the sweep's edges within a zeptosecond, and the
  twice-charge kicks, and take the single kicks from the sweep; where the
  zero-charge run moves or the runs take other time points, a check runs its
  own single kicks as before.
- Off-path kicks. Two kicks a net, half a period apart, would have halved the
  shared restarts, but at ss the peak kicks of ibdl (1.6 GHz) and bias_nb
  (3.2 GHz) read 1.53 and 1.77 times the shift for twice the charge there, and
  the five bounds fell by 17 to 42 % in rms since two kicks miss the cycle's
  most sensitive moments (``runs/jitter-ss-*-offpath2.txt``). The bench keeps
  four.

By hand at ss on a quiet machine (the lock stage within 3 % of its CPU in
the CI run on 0e76775) the bench took 1,060 s at 1.6 GHz and 970 s at
3.2 GHz, with hold_jitter at 0.2951 and 0.2897 ps against 0.2956 and 0.2940
ps, every share within 7 % of its value with the denser kicks, and every
check passing (``runs/jitter-ss-1p6-cpu.txt``, ``runs/jitter-ss-3p2-cpu.txt``).
Both stay over their 600 s: the five off-path nets and vctrl still take
about 440 and 390 s of each, for shares under 0.001 %.

Settling the line bench's slow ends for two cycles instead of three was tried
again at tt and ff: two and three slow ends drifted by more than 0.1 ps
between their last edges (up to 0.65 ps at ff) and ran again with twice the
settling, so the change costs CPU there and is not in the bench.

Jitter in fallback
------------------
The mode table's fallback jitter was the part of normal mode's budget on
the nets that fallback keeps, so the receiver's fallback branch (fx, reff)
and the output buffer's fallback input were never kicked. The jitter bench
now also runs in fallback (``--fallback``, ``make jitter-fallback``): fb and
pdn high, no lock search, and kicks on the receiver's first stage, fx, reff,
the output buffer's x, y1, y2, y3 and clk_out, with the restarts cut to the
receiver and the output buffer. At ss that cut moved no kick's shift by more
than 0.6 % of the whole top's peak. The deck needed an .ic of the combiner's
latch and the select latch in fallback, since from a start at zero the
combiner could latch high with the line down and the select never switch.

At the line's 2.5 ps step the fallback figure at ff read 0.096 ps at 1.6 GHz
against 0.145 ps at 3.2 GHz, and fx failed its linearity check: reff's
squared sensitivity grew by 134 % at half that step (7.9 % at ss). The
fallback run therefore takes 1.25 ps at most, where both frequencies read
0.146 ps at ff and half the step moved the figure by 0.8 %. The figures are
0.214, 0.321 and 0.146 ps at tt, ss and ff, the same at both frequencies,
about twice the old estimate at ss (``runs/jitter-fallback-*.txt``). The
channel noise of the select's transmission gates is counted at reff and at
x as if independent, so the figure errs high (about 0.26 ps at ss without x).

Normal mode keeps the 2.5 ps step at 1.6 GHz. Its check at half the step at
ss and 1.6 GHz moved the squared sensitivity of cond_x by −0.8 %, of rst by
+7.8 % and of clk_out by +1.1 %; rst holds 10.5 % of the variance, so the
figure moves by about 0.4 % (``runs/jitter-ss-1p6-half-step.txt``).

Random duty budget
==================

A part's duty error at tap k (code 8 − k) is the sum of five independent
terms. The loop fixes the line's total delay from ph0 to ph10, so a cell's
offset reaches tap k as a bridge, and k/10 of whatever the loop balances
(the static error and the two tap buffers it compares) reaches tap k as
well. With σc a cell's delay sigma, σtb a tap buffer's, σe the static
error's, σs the set and hold stages' (their own two tap buffers included)
and σp the pair's skew, the variance of tap k is

    σk² = σc²·k(10 − k)/10 + 2(k/10)²·σtb² + (k/10)²·σe² + σs² + σp²

and each code must keep its nominal error μk plus 3σk within 2 % of the
period. Each term comes from its own run: σc, σtb and σp from the line over
the named seeds at each cell's own node (``runs/line-seeds-*.txt``), σe from
the duty bench's static error over the named seeds
(``runs/duty-seeds-*.txt``), σs from the stage bench over seeds 9001 to 9016
(``runs/duty-path-stages-*.txt``), and μk from the duty-path bench at forced
lock (``runs/duty-path-codes-*.txt``). ``make duty-budget`` reads them into
``runs/duty-budget.txt`` and solves for the largest σc that keeps every code
inside the limit.

.. list-table:: Budget terms (ps sigma), the worst code's reach and the cell's aim
   :header-rows: 1

   * - Corner, frequency
     - σc
     - σtb
     - σe
     - σs
     - σp
     - Worst code, μ + 3σ
     - Duty bench, μ + 3σ
     - σc aim
     - σc today
   * - tt, 1.6 GHz
     - 4.11
     - 0.38
     - 0.92
     - 0.53
     - 0.38
     - 3.20 %
     - 3.39 %
     - 3.96 %
     - 6.57 %
   * - tt, 3.2 GHz
     - 1.64
     - 0.28
     - 0.84
     - 0.54
     - 0.39
     - 2.73 %
     - 2.74 %
     - 3.48 %
     - 5.25 %
   * - ss, 1.6 GHz
     - 2.96
     - 0.49
     - 1.12
     - 0.78
     - 0.57
     - 2.37 %
     - 2.28 %
     - 3.90 %
     - 4.73 %
   * - ss, 3.2 GHz
     - 1.08
     - 0.35
     - 1.10
     - 0.79
     - 0.58
     - 2.15 %
     - 2.25 %
     - 3.00 %
     - 3.46 %

The worst code's reach is the budget's, with today's σc; the duty bench's
is the mean plus three sigma of each named seed's worst code over the same
circuits (``make duty-seeds``, seed 1016 left out at tt, where it missed
its first select load). The two agree within 0.2 % of the period. The aims
and σc are in percent of the cell's delay (T/10), and ss at 3.2 GHz binds,
with code 1.

The tap buffers' input nMOS is three one-fin units and the pair is twins,
so σtb and σp are small. The cells carry 60 to 98 % of the worst code's
variance, and at ss and 3.2 GHz the static error and the stages most of the
rest. A cell sigma of 3.0 % of the cell's delay is what the line's matching
must reach, where 2.4 % had been asked with only the cells, cell 0 and the
replica in the sum.

The logic's flow
================

The entries below were met while taking ``rutil_ctrl`` through the kit's
stock OpenROAD flow. Figures come from the flow's own reports at its slow
and fast library corners with a 5 % derate.

Hold buffers on asynchronous inputs
-----------------------------------
The first constraints gave the analog flags and rst_n a minimum input delay
of 0, and the flow then repaired hold on them against a clock tree of 36 to
64 ps. It placed 196 repair buffers, 17 of them in one chain on rst_n, which
added about 300 ps to the reset's path
(``runs/flow-trial-hold-timed.txt``). Each of those inputs enters a two-flop
synchroniser, where a late capture is harmless, so hold is no longer timed
from them, and their setup stays bounded to half a period. The repair then
placed 123 buffers (``runs/flow-trial-host-40pct.txt``).

Read path short of setup slack
------------------------------
reg_rdata is decoded from reg_addr without a register. With 40 % of the
period for the host at each end, the path kept only 35 ps at the slow corner,
because the hold buffers on reg_addr lie in it
(``runs/flow-trial-host-40pct.txt``). The host now gets 30 % at each end and
the path keeps 0.251 ns (``runs/flow.txt``).

Rows with the least margin
==========================

Over the CI run on 5662cbb and the flow's run, these rows carry the least
margin, each as a share of its limit:

- ``hold_jitter`` misses at 1.6 GHz (0.656 ps against 0.5 ps) and keeps 11 %
  at 3.2 GHz (0.443 ps). The hold replica is a single starved cell, and its
  first stage carries half of the edge's variance at 1.6 GHz, where its
  slower edges turn the same noise current into more time. A larger replica
  lowers the noise but moves the duty, so the row waits for the line's
  matching.
- ``range_high_2w`` at ss keeps 13 % (3.61 GHz against 3.2 GHz). Band 0's
  fast end is set by the cell's own load, which doubled wire loads raise
  while the slow supply and the hot die slow the starvers.
- ``flow_hold_slack`` keeps 9.9 ps, about the 10 ps hold margin that the
  flow repairs to. It is a margin chosen in the flow, not one left over, and
  sign-off of a drawn block would time it again on its own extraction.
- ``duty_error`` keeps 37 % at ff and 1.6 GHz with doubled wire loads
  (1.26 % against 2 %) on seed 1001. The other named seeds show that this
  margin is not a property of the design yet: the line's cell spread puts 6
  to 11 of the 16 named seeds over the row at tt and ss.
- ``static_phase_error`` keeps 38 % at ss with doubled wire loads (1.85 ps
  against 3 ps) on seed 1001, and the balance point's spread over the named
  seeds (2.4 ps sigma) is larger than that margin.

Every other row keeps at least 30 % of its limit at every corner, at both
wire loads where it is run. The nearest is ``range_low`` at ff (1.10 GHz
against 1.6 GHz), and the flow's setup slack of 0.251 ns is 20 % of the
logic's period.
