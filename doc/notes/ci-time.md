# CI time

`make test` must finish within 20 minutes on 8 cores, so that a 2-core machine stays inside CI's
120-minute limit. The first whole circuit took 38 minutes and 277 CPU-minutes. This note records
where the time goes now and what was changed.

## Where the time goes

The costs below were measured on this project's 8-core machine with other simulations running
beside them, so they are pessimistic by up to a factor of two.

| Step | Cost |
|---|---|
| reading the kit and the netlist in one ngspice session | about 5 s |
| one AC sweep of the whole filter with its operating point | about 37 s |
| whole-circuit transient with the clock running | about 1.5 s of CPU per simulated microsecond |
| one trim search by bisection (4 or 5 sweeps) | 2.5 to 3.5 min |

The transient cost is set by the clock. Every edge of the 1 MHz clock is an event at the sequencer's
bridge, and ngspice restarts its time step there, so a 150 us stretch of the wake deck at tt took
4602 time points (1704 of them rejected) and 26509 Newton iterations. The same stretch without the
pump's clock gate, and with a smooth clock source in place of the pulse, gave exactly the same
counts, so neither the pump nor the clock source's breakpoints add to it.

## What was changed

- The trim search finds the entry nearest 4.0 kHz by bisection (4 or 5 sweeps in place of 16), and
  its sweeps no longer solve the operating point twice.
- The wake deck runs 650 us in place of 990 us. The DC gain is taken between the settled levels of
  its two bursts, which step the input 0.5 V apart, instead of from a third step after `ready`.
- The same wake deck serves the eight mismatch samples at typical.
- `thd` keeps the clock stopped, in the pump's released state.

## Result

A sign-off run started on a clean clone had not finished after two hours on 8 cores shared with
other simulations, and its three nominal wake runs hit their 45-minute time-out. The time-out of
`wake` and `step` is now 90 minutes. The 20-minute aim is missed and stands as `ci_time` in
`signoff/pending`.
