# Sequencer: a short 11 on the gain pins raised gain_invalid

All figures in this note are from `sh verif/run.sh` (the sequencer testbench in Icarus, around the real-number model with its nominal parameters and noise off), on rtl/sequencer.sv with STABLE_CYCLES of 6 and then 7.

## 1 Observation

The sequencer testbench puts 11 on gain_in for 50 to 295 ns at several distances from a row start, starting from each of the codes 00, 01 and 10. An 11 held for 280 or 295 ns (5.6 or 5.9 cycles) and ending 75 ns before a row start was latched: the row ran at gain 8 with gain_invalid raised, where the old code was due. The testbench counted six failures, and every other case passed.

## 2 Cause

The pins are asynchronous to the clock. A code on them for a little under six cycles can cover six rising edges, so gain_sync holds it for six cycles, and the count of six that the latch asked for was met. Only a code shorter than five cycles was kept out.

## 3 Fix

A code is latched only after gain_sync has held it for seven cycles (STABLE_CYCLES = 7). A code on the pins for fewer than six cycles is then never taken, nor is the middle code of a change whose bits are skewed by up to four cycles. The middle code of a six-cycle skew is now kept out too, which the pin rule allows. After the fix the testbench counts no failure, and the column's gain_skew testbench at tt still reads 4.16, 4.16, 4.16, 8.30 and 8.30 (signoff sim signoff/epicol.toml gain_skew --corner tt), with no third gain and gain_invalid never raised.
