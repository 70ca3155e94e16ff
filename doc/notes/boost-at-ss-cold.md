# Boosted settling at ss_cold

## What fails

In the wake bench at ss_cold (ss, 3.0 V, -40 C, passives high) the trimmed part
(trim entry 12, code 39) leaves BOOST with its output 83 mV from its
final level. The filter then settles at its normal speed, so `out` enters the
5 mV band only 260 us after `en` (the specification allows 250 us), and
it is still 48 mV off when `ready` rises. At tt and ff_hot the
same run leaves BOOST within 4.5 mV (tt) and 12 mV (ff_hot). The figures are from the sign-off run of commit fd2ca03 (`make test` in a clean clone, 2026-12-24).

## Cause

The error is a static one of the boosted state, not a slow tail. Boosted,
every resistor current doubles, and at 3.0 V the PMOS copies that return
current into a terminal near 1.9 to 2.05 V have little room left. In a scratch
operating point at ss_cold the boosted resistance between 1.65 and 1.90 V is
1.8% above that between 1.40 and 1.65 V (1.2% in normal mode), as the design
note of the floating resistor records, so R2/R1 and the offset currents differ
while boosted and the output heads for a level some tens of millivolts off.
Which of these dominates at the trimmed code has not been separated yet.

The trimmed code at ss_cold is 39 against 23 in the middle of the table, which
raises every current by a third and makes it worse. With the middle code on the
trim pins (`signoff sim` of the wake deck at ss_cold, before the bench trimmed
the part first) the output was 28.8 mV off at the end of BOOST and settled in
232 us.

## Attempts

1. Boost legs with parked gates in the resistor (see the design note of the
   floating resistor) removed the kick when BOOST ends but not this offset.

2. The wake waveforms then showed that the error is not static. When BOOST
   started and `run` released the clamps in the same clock, the parked boost
   legs joined their mirror nodes while the filter was already free, and `out`
   first moved the wrong way: 66 mV at tt and 0.72 V at ss_cold, where A rose
   to 1.87 V and `out` fell to 0.93 V. At ss_cold the filter had not recovered
   when BOOST ended 130 us later, which is the 83 mV above. `kakri_seq` now
   raises `boost` 15 clocks before `run` (the JOIN step), so the legs join
   while the clamps hold A, B and `out`. The bypass switches of the `vf`
   stacks became transmission gates, every boost leg got its own cascode, and
   the fold moved closer to `vdda` (design note Floating resistor).

The wake runs of the changed circuit at the three corners did not finish within the time-out of the
sign-off run that was started for them, so this attempt has no wake figures yet. A transient of one
resistor shows that after `boost` rises the fold needs 14.6 us (tt) and 16.4 us (ss_cold) to recover,
against a JOIN of 15 clocks, so JOIN may need about 20 clocks.

## The changed circuit in the wake bench

The sign-off run of the changed circuit (clean clone, `make test`, 2026-12-24, the run that the
README quotes) gives at ss_cold: settling 263.9 us, 91.6 mV at the end of BOOST, 44.4 mV after
`ready` and an excursion of 1.47 V from rest, so the settling, ready_error and wake_excursion rows
miss there. tt (172.5 us, 1.75 mV) and ff_hot (191.5 us, 3.97 mV) meet them. JOIN measures 15 us at
every corner.

The waveforms of that run (`python3 tb/plot_wake.py` on its ss_cold folder, not committed) show
that the join no longer kicks the output while the clamps hold, but that about 8 us after `run`
rises, with BOOST on, node A climbs to 1.93 V while `vin` sits at 1.40 V, and `out` swings the
wrong way down to 0.47 V in burst 1 (0.17 V in burst 2) and comes back over some 100 us. Only
then does it head for its level, and it is still 90 mV off when BOOST ends. `vf` and `vfh` stay
flat through it. The release of the clamps into a boosted filter is therefore still the fault at
ss_cold. Causes to separate next: the boost-leg ratio at ss_cold (1.85 in the resistor's DC bench,
1.98 with the leg transmission gates and the lower cascode bias that are not yet in the circuit),
and the fold's recovery after `boost` rises (16.4 us at ss_cold against a JOIN of 15 clocks).

Recorded attempts on these rows: 2. They stay in `signoff/pending`.
