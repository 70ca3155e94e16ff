# Sequencer clock in co-simulation

## What failed

In the first `wake` runs with the sequencer in d_cosim, BOOST lasted 79 clocks
instead of 140 and TRIM 21 instead of 40. The counts were right in Icarus alone.

## Cause

The analog-to-digital bridge in front of `kakri_seq` had a band between
`in_low` and `in_high` (0.3 and 0.7 of `vddl`). Inside that band the bridge
drives X, and Verilog counts both 0 to X and X to 1 as rising edges. Whenever
an analog time point fell inside the 2 ns clock edge, the counter advanced
twice.

## Fix

The bridge now has one threshold, 0.9 V, which is near mid-rail for `vddl`
from 1.62 to 1.98 V. The clock edge then reads as one clean 0 to 1 step, and
the counts match the RTL: BOOST lasted 140 us and `ready` rose 40 us after it
ended, the counts of that time (BOOST is 120 clocks and TRIM 72 now) (`wake` at tt, and a plain ngspice run of the sequencer alone with the
bridges, 220 us).
