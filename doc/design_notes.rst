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
