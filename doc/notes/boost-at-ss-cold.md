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

The sign-off run of the circuit of attempt 2 (clean clone, `make test`, 2026-12-24) gave at ss_cold:
settling 263.9 us, 91.6 mV at the end of BOOST, 44.4 mV after `ready` and an excursion of 1.47 V
from rest. About 8 us after `run` rose, with BOOST on, node A climbed to 1.93 V while `vin` sat at
1.40 V, and `out` swung the wrong way down to 0.47 V in burst 1 (0.17 V in burst 2). `vf` and `vfh`
stayed flat through it.

## Attempt 3: start-up of the resistor's bias

A scratch copy of the wake deck at ss_cold (trim entry 12, first burst, stop at 150 us) with a
zero-volt source in series with every resistor terminal showed the cause. At the end of JOIN, R1
carried 45 nA with 0.25 V across it, where it should carry about 0.6 uA boosted, and every
resistor sent some 40 nA out of both terminals. Eight microseconds after `run`, R1, R2 and R3 pushed
0.4, 0.6 and 0.8 uA into node A at once, which is the rise of A. The op-amp was not slewing
(its internal nodes moved by about 40 mV), and the mirror legs had joined long before. What was
still moving were the resistor's own bias nodes:

| Node (R1, ss_cold) | Starts at | Level | Reached, after `en` | Charged by |
|---|---|---|---|---|
| vcp | vdda | 1.39 V | about 50 us | 0.10 uA sink |
| vcf | vdda | 1.63 V | about 40 us | 0.10 uA sink |
| vcn | vss | 1.63 V | about 65 us, rising only once vcp is down | 0.10 uA source |
| g1, g4 (fold gates) | vdda | 1.77 V | about 58 us | 39 nA sink |

`run` rises 32 us after `en`. With vcn near vss the NMOS cascodes are off, so none of the sinks
(I3 and I2 out of their gate terminals, I1 and I4 out of the far terminals) conduct, while the
PMOS copies already deliver I3 and I2. At tt the same nodes were late too, but only by about
4 us, which the filter absorbed. The fold's 16.4 us recovery after `boost` that the transient of
one resistor showed was most likely the same slew of g1 rather than the settling of a mirror node. A longer JOIN
alone would have had to grow to about 50 clocks at ss_cold, beyond the 10 to 20 us that the
step table allows.

The fix is in `kakri_fres` (design note Floating resistor, section Start-up). The vcp, vcn and
vcf branches run at six, six and three times their former current, as parallel copies of the
unit stacks so that vcp and vcf keep their levels exactly. A start-up pull-down, armed while
boosted, senses a collapsed fold node (x1, x4) and pulls its gate down. JOIN stays at 15 clocks,
so the sequencer and the architecture's step table are unchanged.

A first version of the pull-down was armed all the time. In the scratch deck it brought every
bias and mirror node to its level before `run` at ss_cold (vcn within 35 mV), and `out` left
1.65 V the right way at once (least value after `run` 1.649 V, against 0.478 V before). In the
wake bench (commit ef817fe) it met the three rows at ss_cold and tt but gave 7.69 mV after
`ready` at ff_hot, because it fired on the dip of x1 when BOOST ends (design note Floating
resistor, Design failures). Armed only while boosted, it no longer does.

The wake bench (`signoff sim signoff/kakri.toml wake --corner C --samples 0`, commit e9fe92b)
now gives:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim entry (code) | 6 (17) | 12 (39) | 0 (4) |
| settle_us (limit 250) | 172.5 | 172.6 | 172.5 |
| error at the end of BOOST (mV) | 2.07 | 3.69 | 3.57 |
| error_after_ready_mv (limit 5) | 1.22 | 1.20 | 3.65 |
| excursion_v (limit 0.5) | 0.273 | 0.276 | 0.278 |
| gain | 0.9971 | 0.9974 | 0.9966 |

In every burst `out` now leaves 1.65 V in the right direction when `run` rises. Its least value
in burst 1 after `run` is 1.648 to 1.649 V and node A stays between 1.59 and 1.66 V at all three
corners. The excursion is the 0.25 V step and its Butterworth overshoot. At ff_hot `out` still
drifts by about 5 mV over the 100 us after `ready`, as it did before this change.

The fres_dc testbench on the same commit (`signoff sim signoff/kakri.toml fres_dc --corner C`)
leaves the resistor's DC figures where they were, since vcp and vcf have not moved:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fres_r_mohm | 0.998 | 0.822 | 0.935 |
| fres_offset_na | 0.58 | 0.60 | 0.17 |
| fres_nonlinearity_pct | 0.15 | 0.48 | 0.06 |
| fres_vf_margin_mv | 860 | 650 | 775 |
| fres_boost_ratio_low | 1.996 | 1.848 | 2.010 |
| fres_boost_step_na | 0.0004 | 0.001 | 0.23 |
| fres_supply_ua | 4.43 | 4.33 | 5.26 |

The supply of one resistor rose by 1.8 uA at tt (2.65 uA in the design note of the floating
resistor), 5.3 uA for the three. The boost ratio at ss_cold with both terminals at 2.05 V is
still 1.85. It did not stand in the way of the wake rows, so transmission gates in the legs' gate
switches, which raised it to about 1.98 in a trial circuit, were not added. The supply, noise, thd,
loop and step benches were not run on this commit alone. The sign-off run of commit c26f0f7, which
adds the cascoded VF generator (design note VF rail), gives settling 172.5, 172.7 and 172.5 us, an
error after `ready` of 1.25, 0.74 and 4.08 mV, and an excursion of 0.27, 0.27 and 0.28 V at tt,
ss_cold and ff_hot, and an active current of 29.1 uA at tt.

Recorded attempts on these rows: 3. They are met at every corner and no longer stand in
`signoff/pending`.

## Mismatch samples after attempt 3

In the sign-off run of commit c26f0f7 the wake_mismatch bench gives an output error after `ready`
of 1.11, 0.81, 0.78, 2.97, 5.99, 1.54, 3.10 and 0.50 mV on the eight samples at tt, so sample 5 misses
the 5 mV row. Its `out` is 1.899 V as BOOST ends 172 us after `en`, 1.906 V at `ready` and 1.913 V
at 280 us, still rising. In the nominal wake runs `vf` rises by about 20 mV within 20 us of the end
of BOOST at every corner, so that step, with the sample's own offset currents, was the first
candidate.

### Cause

Two scratch copies of the wake_mismatch deck reproduce sample 5 (seed 5, trim entry 7, code 20, as
the bench's own search picks). Both hold `vin` after 282 us, so the tail can be followed, and save
the VF generator and the inner nodes of the resistors. The first runs to 420 us with the sequence
as built, and the second keeps `boost` high until 289 us. A scratch operating point of the same
sample with the clock stopped, `vin` at 1.40 V and `run` high gives the DC state in both modes:

| Mode | Code | `vf` (V) | A (V) | B (V) | `out` (V) |
|---|---|---|---|---|---|
| normal | 19 | 2.7996 | 1.65109 | 1.64761 | 1.91194 |
| normal | 20 | 2.8263 | 1.65115 | 1.64761 | 1.91244 |
| normal | 21 | 2.8423 | 1.65119 | 1.64761 | 1.91270 |
| boosted | 19 | 2.7873 | 1.64765 | 1.64761 | 1.89767 |
| boosted | 20 | 2.8130 | 1.64770 | 1.64761 | 1.89793 |
| boosted | 21 | 2.8291 | 1.64773 | 1.64761 | 1.89804 |

At the trimmed code `out` sits 14.5 mV lower while boosted than in normal mode. The `vf` step
between the modes is 13 mV for this sample, but `out` moves only 0.018 mV per mV of `vf` in normal
mode (0.009 mV boosted, from codes 19 to 21), so the step accounts for 0.2 mV of it. The rest is the
boost step of the resistors, the net current that the boost legs' mismatch leaves at each terminal
when they leave (design note Floating resistor, section Mismatch of the boost legs). In normal mode
A sits 3.5 mV above B, so R3 carries 3.5 nA that an offset current at B must supply, while boosted
the difference is 0.09 mV across half the resistance, 0.2 nA. A step of 3.4 nA at B is within the
spread that the fres_dc samples gave (3.3 nA at most), and at about 3 mV per nA it makes most of the
14.5 mV, with the step at A making the rest.

The waveforms show no slow node. `vf` rises from 2.813 V to 2.825 V. It overshoots to 2.838 V
2 us after the edge, while the generator's output settles (in about 5 us), and then relaxes through
the 1 MOhm filter, within 0.5 mV of its final level 26 us after the edge and within 0.15 mV at
40 us. The generator's output carries about 35 mV peak to peak of clock ripple, of which 0.5 mV
is left on `vf`. The bias nodes of R3 (vcp, vcn, vcf) are back at their levels within 40 us. The
mirror nodes of the I1 and I4 copies (q1, q4) shift by 9 and 15 mV for good, as their diode leg
changes, and then follow node A. With `boost` held, `out` stays within 1.3 mV of 1.8975 V from 200
to 289 us and then makes the same rise after its edge. So the tail is the filter's own response at
normal speed to a change of about 13.5 mV in its DC level. Just after the edge `out` is 13.5 mV
below the level that the bench reads between 260 and 279 us after `en` (1.9125 V). Of that, 44%
is left 40 us after the edge, where `ready` rose, 27% after 56 us and 11% after 76 us. It then
overshoots by 1.2 mV about 147 us after the edge and is within 0.1 mV of its final level 275 us
after it. The three levels quoted above lie on that response.

### Attempt 4: a TRIM interval set from the mismatch run

A `vf` that holds through the change of load would remove only 0.2 mV, so the VF generator is
unchanged. The step is set by the spread of both the boost legs and the normal legs (its variance
is the sum of the two), so even four times the area in every boost leg would cut its spread by only
a fifth, and would add gate capacitance to every mirror node that the legs join. We therefore let the filter
finish that response before `ready` rises. `kakri_seq` then counted 72 clocks of TRIM in place of 40 (it counts 90 now, design note *Resistor window when cold*).
`ready` rises 244 us after `en` (212 us before), 72 us after the end of BOOST, and still within the
250 us settling budget. The step counts before it and the `out` waveform are unchanged, so settling
and excursion stay where they were.

The wake_mismatch bench on commit ee4da28 (`signoff sim signoff/kakri.toml wake_mismatch --corner tt
--samples 8`) gives these figures. The netlists are those of c26f0f7, so the samples are the same
dies as in its sign-off run, and only the rise of `ready` has moved.

| Sample | Trim entry (code) | Error at the end of BOOST (mV) | Error after `ready` (mV) | Before, c26f0f7 (mV) | settle_us | Gain |
|---|---|---|---|---|---|---|
| 1 | 6 (17) | 5.08 | 0.11 | 1.11 | 172.7 | 1.0037 |
| 2 | 6 (17) | 2.11 | 0.15 | 0.81 | 172.3 | 0.9995 |
| 3 | 7 (20) | 3.57 | 0.62 | 0.78 | 172.7 | 1.0008 |
| 4 | 8 (23) | 6.71 | 0.82 | 2.97 | 191.8 | 0.9946 |
| 5 | 7 (20) | 12.05 | 1.89 | 5.99 | 218.8 | 0.9984 |
| 6 | 8 (23) | 4.41 | 0.41 | 1.54 | 172.7 | 0.9993 |
| 7 | 6 (17) | 7.91 | 0.87 | 3.10 | 194.1 | 0.9937 |
| 8 | 6 (17) | 4.06 | 0.12 | 0.50 | 172.7 | 1.0022 |

Every sample now meets the 5 mV row, the worst with 3.1 mV to spare. The error at the end of BOOST
spreads from 2 to 12 mV, and by `ready` every sample has made up at least five sixths of it.
Sample 5 still settles into the 5 mV band at 219 us, inside the 250 us of the settling row.

The wake bench on the same commit (`signoff sim signoff/kakri.toml wake --corner C`) keeps every
nominal row:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trim entry (code) | 7 (20) | 12 (39) | 1 (6) |
| settle_us (limit 250) | 172.5 | 172.7 | 172.5 |
| ready_us | 244.25 | 244.25 | 244.25 |
| error at the end of BOOST (mV) | 2.66 | 5.30 | 3.75 |
| error_after_ready_mv (limit 5) | 1.08 | 0.73 | 2.53 |
| Before, c26f0f7 (mV) | 1.25 | 0.74 | 4.08 |
| excursion_v (limit 0.5) | 0.274 | 0.273 | 0.278 |
| gain | 0.9968 | 0.9987 | 0.9964 |

At tt `vf` steps from 2.827 V to 2.845 V as BOOST ends, overshooting to 2.853 V, and is within 1 mV
of its level 20 us later. `out` shows a glitch of about 9 mV either way for under a microsecond at
the edge. It then lies within 1.7 mV of its final level in burst 1. In burst 2 it starts 3.4 mV
below that level and overshoots it by 1.25 mV some 56 us after the edge.

At ff_hot the normal-speed response is still under way at `ready`. Operating points at ff_hot and
code 6, made like those of sample 5, put the normal-mode `out` 2.1 mV below the boosted one (1.9079
V against 1.9100 V), and `out` leaves BOOST at 1.9130 V, 3 mV above the boosted operating point. In
burst 1 it then rises to 5.0 mV above the level that the bench reads between 280 and 305 us, 17 us
after the edge, and falls steadily toward the operating point, to 2.0 mV above that level at `ready`
and 0.6 mV below it at the end of the burst, where it is still 0.7 mV above the operating point.
Burst 2 is 2.5 mV above its level at `ready` and 1.1 mV below it at the end. The longer TRIM brings
the figure from 4.08 to 2.53 mV by moving `ready` further along that response. Of the 2.1 mV, the
`vf` step (20 mV there) makes 0.14 mV.

The supply bench at tt (29.1 uA) and the pump bench at ff_hot (`vfh` at most 5.235 V at -40 C and
5.171 V at 105 C) give the same figures as the sign-off run of c26f0f7 and the design note VF rail.
The step bench at tt gives `step_agreement` 0.13% and a step cutoff of 4009.3 Hz and 3849.0 Hz at
3.0 V, 27 C and 105 C. The trim and thd benches and the step bench at ss_cold were not run, since no
netlist changed and none of them runs the sequencer.

Recorded attempts on the mismatch row with this circuit: 1 (attempt 4 of this note). It is met on
every sample.

## Sign-off run of the merged circuit

The sign-off run of commit d42426a, which holds this TRIM of 72 clocks and the lower vcp of the
design note *THD under mismatch*, gives an error after `ready` of 1.08, 0.60 and 2.62 mV at tt,
ss_cold and ff_hot, and 0.22 to 1.53 mV on the eight mismatch samples, which are new draws after
the resistor's added devices. Settling at ff_hot reads 191.9 us in that run, against 172.5 us before.
The waveform is the same as in the ff_hot run above, made on the resistor before the vcp change:
`out` is 4.5 mV above its final level when BOOST ends, and the end of BOOST lifts it to 5.3 mV
about 20 us later, so it sits at the edge of the 5 mV band (1% of the 0.5 V step) until 192 us after
`en`. Which side of the edge it lands on moves with a tenth of a millivolt, so the settling figure at
ff_hot can read 172.5 or 192 us for the same response. Both are within the 250 us limit.
