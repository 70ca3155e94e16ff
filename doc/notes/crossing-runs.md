# Runs outside CI

These runs come from `make crossings` (configuration tb/crossings/crossings.toml)
on commit fd2ca03 and are not part of CI.

## Trim range with the passives high at the fast, hot corner

The locked fast corner pairs ff with low passives. With ff transistors and high
passives at 3.6 V and 105 C the trim search at 27 C and 3.3 V picks entry 13
(code 44, 4011 Hz at the search) and the cutoff at the corner is 3803 Hz, with
44.7 dB at 40 kHz. The middle code gives 3106 Hz there, so the table's range is
needed and suffices.

## THD at the codes either side of the trimmed one

The trim search picks entry 7 (code 20) at tt, and the thd bench runs there. At
tt without mismatch (`signoff sim ... --samples 0`):

| Trim entry | Code | THD |
|---|---|---|
| 6 | 17 | 51.1 dB |
| 7 (trimmed, thd bench) | 20 | 57.6 dB |
| 8 | 23 | 53.8 dB |

One entry low costs 6.5 dB. That is the cliff of the `vf` devices at the top of
the swing, which the trimmed S only just clears at tt. The drop one entry high is
not explained yet: a larger S should help the `vf` devices, so another term
(the fold's common-mode dependence is a candidate) grows with the current.
