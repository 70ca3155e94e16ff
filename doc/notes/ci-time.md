# CI time

`make test` must finish within 20 minutes on 8 cores, so that a 2-core machine stays inside CI's
120-minute limit. The first whole circuit took 38 minutes and 277 CPU-minutes. With the pump and the
clock in every whole-circuit transient, a sign-off run did not finish within CI's 120 minutes. This
note records where the time goes and what was changed.

## Where the time goes

A whole-circuit transient solves about 1300 transistors (each `kakri_fres` 283, `kakri_vfgen` 253)
at every time point, some 5 ms of device evaluation per Newton iteration. The number of time points
is set by the clock. A 70 us stretch of the wake deck at tt (en rising at 10 us), run with ngspice's
`rusage`, gave:

| Settings | Accepted (rejected) time points | Analysis time |
|---|---|---|
| ngspice defaults | 9305 (2677) | 398 s |
| KLU | 9304 (2673) | 293 s |
| KLU, chgtol = 1e-12 | 3625 (607) | 115 s |

With `en` low the run takes about 37 time points per microsecond; once `en` is high, about 140, with
steps down to 4 ps. The steps crowd in the first 50 ns after each clock edge (about 70 of them per
edge). At each of those steps the node with the largest local truncation error, read from the saved
waveforms of all nodes, was one of the clock's own nets: `pclk`, the pump's plate drives `pha` and
`phb`, its buffers `ck1` and `ck2`, the clock gate's `clkn`, and the inner nodes of the pump's
clock-presence timers. These small nodes switch by a full logic swing in a few ns, and ngspice's
default charge tolerance (chgtol = 1e-14 C) holds them to a few aF of charge error.

## What was changed

- chgtol = 1e-12 for every run (`[spice]` in signoff/kakri.toml). The charge part of the time-step
  control becomes reltol x 1 pC = 1 fC: 25 nV on the filter's 40 pF node A, and it leaves nodes
  with more charge than 1 pC to reltol as before. It acts on transients only. The step bench at tt,
  3.0 V, 105 C gave the same figures with it as with the defaults: step cutoff 3993.5 Hz against
  3993 Hz, vfgen margin 1169 mV against 1167 mV, drain margin 303.7 mV against 304 mV.
- KLU in every transient deck. It is not set for the AC and noise benches, because it breaks
  `.noise`.
- Device bypass (`bypass=1`) was tried and is not used. It cut another 30%, but the AC benches'
  operating point with it landed in a false state (145.8 Hz at every trim entry at tt), and the step
  bench at tt, 3.0 V, 105 C moved from 3993.5 Hz to 4042.3 Hz with a fit residual of 198 uV against
  23 uV.
- A chgtol of 1e-11 cut the time points by another 13% (3155 against 3625 on the same stretch); it
  was not taken, because no run compared its figures.
- The mismatch samples run their own bench, `wake_mismatch` (tb/wake_mismatch.sp): one burst from
  `en`, then a 0.5 V input step at 282 us, some 70 us after `ready`, and the DC gain from the level
  before that step to the level at which a biquad fitted to it settles (the step bench's fit, from
  20 us before the step). It simulates 412 us in place of the nominal deck's 650 us. A first cut
  took the fit's own gain factor, with the fit started at 240 us. On the eight samples of the
  sign-off run it read 0.977 to 0.992 where the nominal deck reads 0.998 at tt. Refitting the step
  bench's record at tt, 3.0 V, 105 C (50 mV step at 160 us) with the record cut 130 us after the
  step gave the same fault: the gain factor read 0.979 to 0.982 (0.999 on the whole 240 us), while
  the fitted final level against the level before the step read 0.997 to 1.006 for every start from
  72 to 155 us. The factor trades against the free response when the record after the step is
  short. The bench now reads the gain from the final level.
- The THD bench records 3 ms in place of 6 ms: 1 ms for the filter to settle from its operating
  point (18 of its 56 us time constants) and the last two cycles of the tone for the harmonics.
- Earlier: the trim search finds the entry nearest 4.0 kHz by bisection (4 or 5 sweeps in place of
  16), the wake deck runs 650 us in place of 990 us, and `thd` keeps the clock stopped.

## Where the time still goes

Times from `signoff sim` runs made side by side, seven at once on 8 cores, of the circuit before the
THD record was shortened (wake runs with bypass, which is not used):

| Run | Time |
|---|---|
| one trim search (4 or 5 AC sweeps, each about 30 s of operating point) | about 3 min |
| trim bench at tt | 6.4 min |
| wake at one corner (trim search and 650 us) | 18 to 19 min |
| step at one condition (trim search, AC, 400 us) | 15.5 min |
| thd, one mismatch sample, 6 ms | 8.4 to 9.3 min |

Each of the 24 runs that trims its part runs its own search, about 70 CPU-minutes in all.

## Operating points and the step record

Every AC, noise and transient run starts from an operating point of the whole circuit, and that
point takes about 2500 Newton iterations: the direct solution never converges, and ngspice falls
back to gmin stepping. Timed alone on one search sweep at tt (`ngspice -b` on the trim bench's own
deck, 2026-12-24), the sweep took 15.4 s with the default solver and 12.4 s with KLU, of which some
4 s is reading the kit. The cutoff was 4085.0113 Hz either way. None of these cut the iterations:
`.nodeset` of every node from the operating point of the neighbouring trim entry, itl1 = 1000,
noopiter, gminfactor of 100 or 1000, or source stepping (which failed). KLU is now set in every deck
without `.noise`: the trim search and the AC sweeps of the trim and step benches, and the loop,
headroom and fres_dc benches. Their figures at tt are unchanged (`signoff sim` of trim, loop, fres_dc
and headroom): cutoff 4085.0 Hz, phase margin 76.1 deg, resistor offset 0.577 nA, nonlinearity
0.146%, boost ratio 1.996.

A shorter step record was tried and is not used. With the step at 110 us and the record ending at
260 us, the step bench at tt gave 4311.2 Hz against 4290.5 Hz from the 400 us record (0.5% high,
with Q 0.755 against 0.751), and the same shift at 3.0 V. Refitting the 400 us record of tt cut
short shows that the fitted Q, and so the cutoff, depends on the record length after the step:

| Record ends at | Step cutoff, fit from 72 us | Q |
|---|---|---|
| 400 us | 4290.5 Hz | 0.751 |
| 350 us | 4299.3 Hz | 0.754 |
| 310 us | 4327.7 Hz | 0.761 |
| 280 us | 4407.6 Hz | 0.779 |

The step stays at 160 us with a 400 us record, where 50 us more changes the cutoff by 0.2%.

## Result

`bash .ci/run` on a clean clone of commit e6792b8 with an empty HOME, alone on this project's
8-core machine (the last 15 minutes shared with a rerun of the mismatch bench): 83 minutes from
start to end. The `spec` check took 4435 s, the planted fault 447 s after it. The 20-minute aim is
missed and stands as `ci_time` in `signoff/pending`. The runs that set the time, and what would cut
them next:

- 24 trim searches, one in each run that trims a part: a search shared by the runs of one process
  and one sample, or a search that starts from the entry that the table predicts and stops after
  two or three sweeps;
- seven step runs of 400 us: a record that ends 150 us after the step, once the fit is shown to
  hold its cutoff on it;
- the planted fault runs after every other check and reruns the loop bench at three corners.

## Result with KLU in every deck without .noise

`bash .ci/run` on a clean clone of commit c26f0f7 with an empty HOME, on this project's 8-core
machine (shared for its first 15 minutes with one THD run), took 2922 s: the Python tests 57 s, the
`spec` check 2748 s and the planted fault 113 s. The circuit grew in the same commit (faster bias
branches in `kakri_fres`, cascodes in `kakri_vfgen`), so the gain cannot be split between KLU and the
machine's load. The 20-minute aim is still missed.

The same run on commit d62c66a (only `signoff/pending` and documents changed), with nothing else on
the machine, took 2324 s: `make test` 2321 s, of which the `spec` check 2162 s and the planted fault
111 s. It ended SIGNOFF OPEN with the same figures.

## Runs side by side

A whole-circuit run slows down when other ngspice runs share the machine, even with a core to
itself. One trim-search sweep at tt (`ngspice -b` on the search deck, pinned to one core) took about
10 s with the machine otherwise idle and 25 to 46 s with six or seven other ngspice runs beside it.
Most of that is reading the kit: ngspice's own timing (`rusage all`) put the subcircuit and parameter
expansion at 24 to 32 s in the loaded case, against some 4 s alone. That holds for ngspice started by
hand only. The sign-off's own runs read the kit in ngspice's HSPICE compatibility mode (their logs say
"Compatibility modes selected: hs a"), which keeps one model bin for each device instance in place of
all 56 of the 5 V NMOS. Eight hand runs of the same 40 us wake stretch at once spent 38 to 46 s on the
expansion without that mode and 3.3 to 3.5 s with it, and their AC cutoffs agree to 1e-7. The transient part suffers too.
A 40 us stretch of the wake deck at tt gave 28.2 s of device evaluation with about four runs beside
it and 45.4 s with about six, for the same 2041 time points. Each whole-circuit run holds some
830 MB, and every device instance carries its own copy of its kit model, so we take the runs to be
limited by memory traffic rather than by the cores. Eight runs at once therefore give far less than
eight times the work of one.

Two clock-edge experiments on the same 40 us stretch did not help. A 1 MHz clock made of a tanh of
a sine, with the same 2 ns edges and no breakpoints, cut the time points from 2041 to 1280 but
raised the Newton iterations from 9885 to 11585 and the time from 37.8 to 46.2 s. A truncation
tolerance of 10 in place of 7 changed nothing, since the steps after each edge are set by the
breakpoint rule and not by the error estimate.

## Result with one search session

The trim search now keeps one ngspice session in pipe mode for all its sweeps, so the kit is read
once a search in place of four or five times. The search at tt gives the same cutoffs to 1e-5 Hz,
and the trim, wake and step benches at tt gave the same figures as before. The loop bench boosts the
filter by altering a source, where `alterparam` and `reset` read the kit a second time (62 s in
place of 78 s at tt, phase margins unchanged). The Python tests run beside the sign-off.

`bash .ci/run` on a clean clone of commit d42426a with an empty HOME, alone on the machine, took
2293 s for `make test`: the `spec` check 2148 s, the planted fault 144 s, the Python tests 62 s
beside them. The resistor gained 24 devices in the same commit. The start and end of each run's
folder give these times:

| Runs | Each |
|---|---|
| trim, 3 | 86 to 148 s |
| thd, 8 | 88 to 123 s |
| wake, 3 | 975 to 1035 s |
| wake_mismatch, 8 | 664 to 700 s |
| step, 7 | 475 to 620 s |
| noise, loop, startup, supply, pump, fres_dc | 34 to 257 s |

The runs start in the order of the rows, and the specification's rows come first. The mismatch wake
runs start some 6 minutes in and the step runs after them, 19 to 28 minutes in. A list schedule of
these times on eight cores ends after 38 minutes. With the three wake runs, the mismatch runs and
the step runs first it would end after 34, but the rows of the specification come first and their
order is not the project's to change. The work itself, some 260 run-minutes at this load,
is what keeps the check above 20 minutes.

Recorded attempts on the 20-minute aim: three (bisection, the shorter records and the 1 pC charge
tolerance, 83 minutes; KLU in every deck without `.noise`, 39 minutes; one search session, the loop
bench and the tests beside the sign-off, 38 minutes). The aim stays unmet in `signoff/pending` with
its best figure. What would cut the time further is less simulated time with the clock running, for
example a wake deck whose second burst is a run of its own, and a machine whose memory keeps up with
eight runs.

## Where a shorter check would have to come from

The sign-off run of 159f7d6 spent 244 run-minutes: the eight mismatch wake runs 91, the seven step
runs 59, the three wake runs 48, and everything else 46. A 20-minute check on eight cores leaves at
most 160, and the runs that simulate the whole circuit with the clock running are 81% of the total.
The measurements below were made on the 40 us stretch of the wake deck at tt described above (`en`
rising at 10 us), with ngspice in the sign-off's compatibility mode, each pinned to a core. The time
points and Newton iterations do not depend on what else runs on the machine, so they are the figures
to compare.

| Variant | Time points | Iterations |
|---|---|---|
| the deck as it is | 2366 | 10161 |
| clock held low (nothing switches, the sequencer stops) | 229 | 1585 |
| clock to the sequencer only, the pump's clock pin held low | 1317 | 5028 |
| the same with a soft clock (tanh of 3 sin) to the sequencer | 259 | 2564 |
| a smooth clock with 2 ns edges (tanh of 175 sin) to both | 1681 | 11777 |
| clock edges of 10 ns in place of 2 ns | 2276 | 10517 |
| plate drivers a quarter of their width | 2022 | 8939 |
| clock made by an XSPICE oscillator, to the pump through a bridge | 1783 | 8663 |
| both of the last two | 1624 | 8140 |
| both, with chgtol = 1e-11 | 1269 | 6917 |
| sequencer on the oscillator, a 250 kHz clock on the pump's pin | 842 | 4239 |
| method = gear | 2926 | 11756 |
| vntol = 1e-5 | 2366 | 10027 |

Each clock edge costs about 36 time points. Half of them come from ngspice's breakpoint rule, which
cuts the step to a tenth of the last one at both ends of each source edge and then lets it grow by
at most two a step. The other half follow the pump's own switching. A clock that reaches only the
sequencer, with no breakpoints, costs almost nothing, so the analog side's 1 MHz edges are the whole
cost. A pump clocked at a quarter of the clock would cut the iterations by 2.4 times, but at the
same output resistance it needs flying capacitors four times larger, and holding the VF ripple bound
of the architecture (section VF rail) at a 500 kHz ripple needs a reservoir near 120 pF in place of
20 pF. That is a larger and worse circuit for the sake of the check, and it was not built. The bench
and option changes that keep the circuit save 20% of the iterations together, 32% with the looser
charge tolerance, whose figures were not compared. Applied to the transient runs they would leave
about 205 run-minutes in all, or 180 with the looser tolerance, still above 160.

The operating points of the trim search are the next cost, about 2400 Newton iterations each (7.7 s
alone at tt). Direct iteration fails even with itl1 = 1000, and gmin stepping does the work. With a
`.nodeset` of every node from the same code's own solution the point takes 5 iterations, but from a
neighbouring code's solution (code 4 to codes 5 and 20) it takes 1791 to 2262, so a solution can't
simply be carried from one sweep to the next. The cause was not found. The searches' share of the
check is about 21 run-minutes, so even a search that never stepped gmin would not close the gap.

None of these was taken into the benches: together they do not bring the check within 20 minutes,
and the one that would changes the circuit for the worse. `ci_time` stays in `signoff/pending` with
its best figure.

## Result with the sequencer's benches

`bash .ci/run` on a clean clone of commit fd24577 with an empty HOME, alone on the machine, took
1878 s for `make test`: the `spec` check 1795 s, the two planted faults 82 s, the Python tests 54 s
beside them. The logic bench takes under a second and the flow bench about 70 s on two cores. Every
analog figure equals that of the run of 159f7d6, which took 2158 s for the same analog benches. The
run of 80104de, with the same benches and the same figures, took 2503 s (the `spec` check 2376 s,
the faults 126 s). The cause of that spread was not looked into. The 20-minute aim is still missed.

## make at typical

`make` runs every bench once at tt, side by side, with the 10-minute aim on eight cores. It took
1112 s on commit 893784e (three jobs, machine shared) and 980 s on commit fd8e101 (eight jobs,
nothing else running), and the wake bench, which ends last, sets that time. Its time rests on the
same whole-circuit runs as the sign-off's, so the three recorded attempts on `ci_time` are its
attempts too; no change aimed at `make` alone was made. `make_time` stays in `signoff/pending`.

Its summary first listed the met logic rows among the missed ones. Those rows print `met:` where
the analog rows print `met on the schematic:`, and the summary's filter wanted a space after
`met`. It now takes either.
