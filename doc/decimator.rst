Decimator
=========

ovedsm_sinc3 turns the modulator's bit into 48 kHz words. It is a sinc3 decimator of the
Hogenauer form, with three integrators at the 12.288 MHz modulator clock, a decimation by 256 and
three combs at the word rate. Every register is 25 bits wide and wraps in two's complement, which
the combs undo. The bit counts as 0 or 1, so each word is the unsigned sum of the last 766 bits
weighted by the sinc3 impulse response, whose weights add up to 2^24.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - modulator clock, 12.288 MHz, every register on its rising edge
   * - rst_n
     - input
     - asynchronous reset, active low, clears every register
   * - bit_in
     - input
     - the modulator's bit, high for +1, sampled on the rising edge of clk
   * - data[24:0]
     - output
     - the word, unsigned
   * - valid
     - output
     - high for one clock with each new word

Word format
-----------

The DC gain from the bit to the word is 2^24, so a bit stream of all ones reads 2^24 (16777216)
and all zeros reads 0. Mid-scale, 2^23, stands for a differential input of zero, and a DC input
x in units of full scale reads 2^23·(1 + x). A rail input of all ones reads exactly 2^24 and
never wraps to the most negative code.

Output timing
-------------

A new word is loaded into data on every 256th rising edge of clk, and valid is high for the one
clock that follows the load. data then holds until the next load. The word loaded at edge e
holds the bits sampled at edges e − 3 back to e − 768, so its centre of weight lies 385.5 clocks
(31.4 µs) before the load.

The first valid word is the third one after reset, loaded on the 768th rising edge after rst_n
is released. Its oldest tap, of weight 1, falls on the clock before release, which the cleared
integrators count as a zero bit. The two words before it carry the cleared history and come
with valid low.

Reset
-----

bit_in must be at a known level (0 or 1) before rst_n is released and at every clock after it.
The integrators never forget a bit, so one unknown bit after release leaves every later word
unknown in simulation. The level of bit_in while rst_n is low does not reach the word.

Verification
------------

The testbench (tb/ovedsm_sinc3_tb.sv) holds bit_in low through 300 clocks of reset, then feeds
the decimator the model's bitstream for a 1 kHz tone at half of full scale, with runs of 1100
ones and 1100 zeros forced on bit_in. It compares every valid word with a direct sinc3 sum of
the same bits in 64-bit integers, checks that valid comes every 256 clocks from the 768th edge,
checks that the words whose window lies within a rail run read exactly 2^24 and 0, and counts
every unknown bit of data and valid from reset on. A wrong word, a wrong rail word and a
misplaced valid each count as a failure, so one word can count twice. A misalignment of one clock
between the reference and the RTL fails every word off the rails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - words compared
     - 1100
   * - failures
     - 0
   * - unknown output bits
     - 0

These figures come from ``python3 -m measure.sinc_rtl``, which runs the RTL and the testbench in
Icarus with the model at its default, ideal parameters. With the planted fault that delays the
second comb by two words (tests/faults/comb_delay.patch), the same run reports 1101 failures.
