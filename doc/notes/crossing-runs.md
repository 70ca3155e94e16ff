# Runs outside CI

These runs come from `make crossings` (configuration tb/crossings/crossings.toml)
and are not part of CI. The first figures were made on commit fd2ca03 with a 6 ms THD record. The
second set comes from commit 4d0f2e6 with the crossing decks moved to the thd bench's 3 ms record
and KLU, on 2026-12-24, with the trimmed entry from `signoff sim signoff/kakri.toml thd --corner tt
--samples 0` of the same tree.

## Trim range with the passives high at the fast, hot corner

The second run gives the same entry 13 (code 44, 4023 Hz at the search), 3812.6 Hz at the corner
and 44.75 dB at 40 kHz, with 3122 Hz at the middle code.

The locked fast corner pairs ff with low passives. With ff transistors and high
passives at 3.6 V and 105 C the trim search at 27 C and 3.3 V picks entry 13
(code 44, 4011 Hz at the search) and the cutoff at the corner is 3803 Hz, with
44.7 dB at 40 kHz. The middle code gives 3106 Hz there, so the table's range is
needed and suffices.

## THD at the codes either side of the trimmed one

The trim search picks entry 7 (code 20) at tt, and the thd bench runs there. At
tt without mismatch (`signoff sim ... --samples 0`):

| Trim entry | Code | THD, fd2ca03, 6 ms | THD, 4d0f2e6, 3 ms | THD, fc896b5, 3 ms |
|---|---|---|---|---|
| 6 | 17 | 51.1 dB | 50.6 dB | 47.7 dB |
| 7 (trimmed, thd bench) | 20 | 57.6 dB | 54.0 dB | 57.1 dB |
| 8 | 23 | 53.8 dB | 51.5 dB | 54.1 dB |

In the second run the trimmed entry has lost 3.6 dB against the first. The record length is not
the cause: the thd bench's own deck of that run, run again by hand with a 6 ms record, gives
53.966 dB, the same as with 3 ms. The same deck with only `kakri_fres` put back to its netlist of fd2ca03
gives 57.590 dB, so the loss lies in the resistor's change between the two commits: the fold held
0.25 to 0.3 V below `vdda` by one wide folded source (20/20 in place of two 6/20 in series), the
transmission-gate bypass, and the boost legs' own cascodes. With the fold that close to `vdda` the
folded source and its copy work with little Vsd, so a difference between x and y that moves with
the signal moves the copied current too. That was the first candidate. Single-resistor decks later showed no static difference
between the two resistors and about 1.4 dB at 1 kHz in the far terminal's current, and the lower
vcp of the design note *THD under mismatch* brings the nominal part to 57.07 dB. In the first run one entry low cost 6.5 dB, in the second 3.4 dB. That is the cliff of the `vf` devices at the top of
the swing, which the trimmed S only just clears at tt. The drop one entry high comes
from the devices themselves: above the best VF the `vf` device and the `vss` device work at
different overdrives and their curvatures part, which a single resistor shows with every copy
error far below it (design note *THD under mismatch*). The third set (the thd_trim6 and thd_trim8 runs of `make crossings`
on fc896b5, with the lower vcp of that note and the cascoded DAC of the design note *VF rail*) puts
the trimmed entry on the cliff side of the best VF: one entry low costs 9.4 dB, one entry high
3.0 dB.

## THD of the mismatch samples after the bias and DAC changes

In the sign-off run of commit c26f0f7 the eight mismatch samples at tt give 51.3, 56.1, 52.6, 44.2,
53.6, 54.2, 54.3 and 50.5 dB, so sample 4 misses the 46 dB row. The nominal part of the same circuit
gives 54.4 dB (`signoff sim signoff/kakri.toml thd --corner tt --samples 0` of commit a191999, whose
netlists equal those of c26f0f7), against 54.0 dB before the changes. The new devices in `kakri_fres`
and `kakri_vfgen` shift the sequence of mismatch draws, so these eight samples are other dies than
those of the earlier run (worst 49.45 dB). The spread of 12 dB over eight samples at a nominal 54 dB comes from two
sources. The thd bench holds code 20, so a die with less VF at that code runs closer to the cliff of
the `vf` devices (sample 4 has 47 mV less than the nominal part), and the PMOS mirrors of the
resistor ran at the edge of saturation, so their copies lost gain over the swing. The design note
*THD under mismatch* records the attempts and the fix (a lower vcp), after which the nominal part
gives 57.07 dB and the worst of the eight samples 46.25 dB.
