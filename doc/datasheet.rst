Rutil datasheet (draft)
=======================

Rutil generates the sampling clock of a high-speed ADC. It takes a 1.6 to
3.2 GHz input clock and sets the sampler's track time from 20 % to 80 % of
the period in 10 % steps. A ten-cell delay line is locked to one input
period, the output rises at the selected tap and falls at the next
reference edge. The hold edge, which is the sampling instant, reaches the
output through a replica of the line's first cell and a path matched to the
tap mux, so it never passes through the line. If no band of the line locks,
the output carries the inverted input and the line is powered down.

Rutil is designed on the ASAP7 PDK's low-threshold FinFETs for 0.7 V ±5 %
from −40 to 125 °C. This is its pre-layout design: every figure comes from
the transistor schematic with estimated wire loads (kwire 1), from the same
schematic with every wire load doubled (kwire 2, which stands in for
layout), from the real-number model, or from the logic's own benches, and
each names the run that made it. This draft holds the operating conditions,
the pins, the registers and the margin of every row; the sections on
start-up timing, integration and the logic's flow follow with the last part
of the design.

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

Rows of the specification and their margins
-------------------------------------------

Every binding row at each of its corners, at kwire 1 and 2, with the margin
of each in the row's unit (negative where the row misses). Rows that stand
in ``signoff/pending`` read pending. Nothing here is signed off: only a
``signoff run`` that ends in SIGNOFF PASS is.

.. include:: margins.rst
