# Boosted settling at ss_cold

## What fails

In the wake bench at ss_cold (ss, 3.0 V, -40 C, passives high) the trimmed part
(trim entry 12, code 39) leaves BOOST with its output 83 mV from its
final level. The filter then settles at its normal speed, so `out` enters the
5 mV band only 260 us after `en` (the specification allows 250 us), and
it is still 48 mV off when `ready` rises. At tt and ff_hot the
same run leaves BOOST within 4.5 mV (tt) and 12 mV (ff_hot). The figures are from the sign-off run of commit fd2ca03 (`make test` in a clean clone, 2026-12-24).

## Cause

The error is a static one of the boosted state, not a slow tail. Boosted, every
resistor current doubles, and at 3.0 V the PMOS copies that return current into
a terminal near 1.9 to 2.05 V run out of room. The fres_dc run at ss_cold gives
4.7% nonlinearity in BOOST at a 1.85 V common mode against 0.6% in normal
mode, so R2/R1 and the offset currents differ while boosted and the output
heads for a level some tens of millivolts off. The trimmed code at ss_cold is
39 against 23 in the middle of the table, which raises every current by a
third more and makes it worse: with the middle code the same bench gave about
30 mV at the end of BOOST and 232 us of settling.

## Attempts

1. Boost legs with parked gates in the resistor (see the design note of the
   floating resistor) removed the kick when BOOST ends but not this offset.

Next to try: more headroom for the PMOS copies that return current into a
terminal, through a lower cascode bias while boosted or wider copies with a
smaller saturation voltage. Shortening BOOST does not help, because the offset
is static.
