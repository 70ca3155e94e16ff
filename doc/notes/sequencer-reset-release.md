# Sequencer reset release and bias_ok glitches

## What failed

Nothing failed in simulation. The logic bench passed on the RTL and on a gate-level netlist, but two
weaknesses of the first RTL showed up on reading it against its synthesis.

The state register, the counter and the outputs were cleared straight from `por | ~en`, and `en` is
asynchronous to `clk`. When `en` rose just ahead of a clock edge, the first transition out of IDLE
could catch some registers still in reset and others not. In the RTL's binary encoding IDLE to SYNC
changes one bit, so a late register only costs a clock. Yosys re-encodes the state machine one-hot
during synthesis ("mapping auto encoding to one-hot"), and then two flip-flops change on that edge.
If only one of them leaves reset in time, no state bit is set, and the sequencer can sit with
`ready` low until `en` falls. Simulation cannot show this, since it has no recovery time.

The bias synchroniser took any `bias_ok` pulse that a clock edge sampled as good. A start-up glitch
of the bias detector shorter than a clock was then enough to start the precharge and the burst on a
bias that was not there yet.

## Fix

The state register, counter and outputs are now cleared by the output of the `en` synchroniser,
which is asserted at once by `por | ~en` and released on a clock edge. The two synchroniser clocks
are the SYNC step, so the SYNC state went away and every count from `en` is unchanged (PRECHARGE
still starts on the fourth clock after `en`). The analog outputs still clear without waiting for
the clock: `dac` through `por | ~en` directly, the rest through the synchroniser's reset.

`bias_ok` must now stay high through the whole precharge count. If it drops, the sequencer goes back
to WAIT_BIAS and counts the precharge again once `bias_ok` returns. A good bias costs no extra time.

## Checks

The logic bench covers both (`signoff sim signoff/kakri.toml logic`, 0 failures, 0 unknown outputs).
Its bias_ok cases now pulse `bias_ok` between edges, for one clock, across an edge, and drop it
halfway through the precharge, each followed by a late rise that must start a normal burst. The
previous RTL fails three of them. A Yosys and ABC mapping of the new RTL to the tt Liberty, run
outside CI, also passes the bench with `--netlist`.
