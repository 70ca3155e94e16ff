Design review
=============

The architecture was reviewed before circuit work by reading and hand calculation; no
circuit was simulated for it. Each fault found is listed with its failing case,
its severity, what was changed and the bench or run that covers it. Benches
named here are in ``tb/`` and run under ``signoff run signoff/kakri.toml``
unless the entry says otherwise. Where the covering part is not built yet, the
entry says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trim range at ss with the passives high: 8 + code on a 4-bit DAC reaches only 1.20x where 1.27x is
       needed, so fc sticks near 3.78 kHz (3.52 kHz at 105 C). The fast side wastes 7% of range.
     - blocks cutoff and settling
     - 6-bit DAC, I_VF = (16 + dac) x I_unit, mapped from ``trim[3:0]`` by a 16-entry table that covers
       0.716x to 1.359x in steps of 4.9% at most
     - ``trim`` at every corner prints the code and the cutoff; ``tests/test_benches.py`` checks the
       table's span and steps; the crossing run with passives high at ff, 105 C (``make crossings``,
       design note *Runs outside CI*)
   * - 2
     - Headroom at ss_cold: the ss corner narrows a 0.42 um device by 12%, so VF would need 3.05 V, above
       ``vdda``, and fc falls to 3.61 kHz.
     - blocks cutoff and settling at ss_cold
     - resistor devices 1.6 um wide, S about 1.3 V at typical, a VF output stage that reaches within 0.1 V
       of ``vdda``. At ss_cold VF clips about 70 mV short and fc sits a few percent low, which is accepted.
     - ``headroom`` at ss_cold (VF, output-stage margin and every core device's region), recorded in
       the design note *Bias and VF generator*; ``trim`` and ``wake`` at ss_cold
   * - 3
     - Native ``vf`` devices keep their body at ``vss``, so their threshold follows the signal and HD2 is
       about -33 dB.
     - blocks THD if taken
     - ``vf`` devices stay g5v0d10v5 in isolated p-wells with body tied to source
     - ``thd`` with 8 mismatch samples at typical
   * - 4
     - Settling at ss_cold: with VF at the rail, boosting I_VF alone speeds the poles by 1.03x, and settling
       takes 254 to 268 us.
     - blocks settling
     - BOOST doubles I_VF and bypasses half of every series stack, in the resistors and in the VF diodes,
       so VF stays put and R halves at every corner. The analog enable follows ``en`` directly.
     - ``wake`` at every corner
   * - 5
     - Returning each current only to the opposite terminal leaves a bare square term, because a ``vss``
       device's current flows through neither terminal; ``out`` moves by hundreds of millivolts.
     - blocks every row
     - six returned currents per resistor: two copies of each ``vss`` device, one of each ``vf`` device
     - ``fres_dc`` (current against V1 - V2 at three common modes, current at zero volts)
   * - 6
     - Nodes A and B have no DC path while disabled and Cf keeps the last burst's charge, which adds 20 to
       95 us of settling.
     - blocks settling
     - A clamped to ``vcm`` and Cf shorted (``out`` to B) while ``run`` is low, B clamped to ``vcm``
       while disabled. Once powered, the op-amp holds ``out`` and B at ``vcm`` as a follower, so it
       never fights a clamp on its own output.
     - ``wake``, two bursts in opposite directions
   * - 7
     - ``wake.gain`` taken from the enable step reads 0.5, and taken from a small signal fails on offset.
     - function rows measure the wrong quantity
     - a second 0.5 V step after ``ready``; the gain is the ratio of the settled changes
     - ``wake`` (``gain``), ``tests/test_benches.py``
   * - 8
     - ``ready`` rises at 211 us at ss_cold while ``out`` enters the 5 mV band at 237 us.
     - blocks the meaning of ``ready``
     - the TRIM count is set from the slowest corner with margin
     - ``wake`` prints the output error at the rise of ``ready`` and after it, held by the project row
       ``ready_error``
   * - 9
     - Power-up with ``en`` already high leaves the sequencer's state and synchronisers uncleared: X in
       Icarus, and ``ready`` can start high in silicon.
     - blocks the reset test and start-up
     - a ``vddl`` power-on clear in ``kakri_shift`` clears ``kakri_seq``; the state machine has a default
       branch to IDLE
     - ``startup`` ramps both supplies with ``en`` high; the logic bench's reset test in Icarus holds
       ``por`` with ``en`` high from the start and counts every output bit left X or Z after it
       (``logic_reset``)
   * - 10
     - THD at typical sits on a cliff: at S = 1.20 V the ``vf`` device cuts off above 2.0 V, and a 3% low
       trim drops THD from about -53 dB to -45 dB.
     - blocks THD at the edge of trim
     - S about 1.3 V at typical
     - ``thd`` at the code trimmed at tt; THD at the entries either side (``make crossings``, design note
       *Runs outside CI*)
   * - 11
     - Noise: the folded sources, mirrors and core devices put 10 to 15 uS of current noise on each
       terminal, and short folded sources add flicker.
     - likely blocks noise
     - a noise budget by block; every signal-path mirror and source at least 20 um long; folded sources
       sized for the normal current with switched boost legs
     - ``noise`` at every corner; the per-device budget in the design note *Floating resistor*
   * - 12
     - Rbias drift: with its second-order coefficient, fc moves +2.9% at -40 C and -4.5% at 105 C.
     - degrades cutoff margin
     - numbers corrected, worst case -7.6% at ff_hot
     - ``trim`` at ff_hot
   * - 13
     - A clocked supply lift for the VF stage has no DC solution, so every operating-point bench would
       pass falsely while the pumped circuit ran near 5.5 kHz.
     - blocks five rows with false passes
     - no lift; every block has a DC operating point; VF clipping at ss_cold accepted
     - ``trim`` and ``noise`` at ss_cold; ``wake`` gain against ``trim`` at the same corner
   * - 14
     - Boosting by raising VF: at the end of BOOST ``vf`` falls slowly while the folded legs have already
       dropped, pushing ``out`` about 10 mV off, and ``vf`` restarts from 0 V after power-down.
     - blocks settling and the error at ``ready``
     - boost by stack bypass at constant VF; a ``vf`` precharge within 15 us of ``en``. Each mirror and fold
       of the resistor also gets a boost leg with a parked gate, so no mirror node moves when BOOST ends
       (the first whole circuit kicked ``out`` by 7 mV there; design note *Floating resistor*)
     - ``wake`` prints the output error at the end of BOOST and at ``ready``
   * - 15
     - Releasing the clamps from a latch in ``kakri_shift`` gives two DC solutions, and an operating
       point in the clamped state leaves the AC and loop benches with no loop.
     - blocks the static benches
     - ``run`` from ``kakri_seq``, set on entering BOOST and cleared by ``en`` low or the power-on clear;
       static decks drive it high
     - ``trim`` and ``loop`` print the DC level of ``out``; the logic bench checks that ``run`` rises once
       per burst and holds until ``en`` falls or ``por`` is asserted (``logic_bench``)
   * - 16
     - A 16-entry table on a plain 6-bit DAC cannot step below 5.1% over 0.73x to 1.35x.
     - low
     - I_VF = (16 + dac) x I_unit
     - ``trim`` prints the code and the cutoff at every corner; ``tests/test_benches.py``

A second reading of the architecture and the specification raised three more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - At 3.0 V the VF generator clips at about 2.90 V at every temperature, not only at -40 C. A slow
       part trimmed at 27 C and 3.3 V then needs VF near 3.17 V and loses about 18% of fc at 3.0 V,
       and more at 105 C. The locked corners try 3.0 V only at -40 C.
     - blocks cutoff at low supply
     - not fixed yet: a pumped rail has no operating point (case 13), and the topology puts VF at 2VT + S
       whatever the sizes
     - the project rows ``cutoff_low_supply`` (3.0 V at 27 C and 105 C, every corner's process)
   * - 18
     - Mismatch between the normal and the boost legs leaves a net current at B when BOOST ends, so
       ``out`` can move several millivolts and ``ready`` can rise outside the band. ``wake`` ran without
       mismatch.
     - blocks the meaning of ``ready``
     - ``wake`` reports the largest output error from ``ready`` to the next input step
     - the project rows ``ready_error`` (every corner) and ``ready_error_mismatch`` (8 mismatch samples
       at typical)
   * - 19
     - ``dac`` could stay at its cleared value until TRIM, so the precharge and BOOST would run at 16
       units instead of about 39.
     - blocks BOOST and the precharge
     - ``kakri_seq`` puts the table's code on ``dac`` from the rise of ``en`` until ``en`` falls, and
       leaving BOOST changes only ``boost``
     - ``wake`` (the whole circuit with the RTL); the logic bench checks ``dac`` against the table at every
       clock of all 16 entries, and that leaving BOOST changes only ``boost`` (``logic_bench``)

The first whole circuit was then reviewed from its netlists, its sign-off run and the wake waveforms
at every corner. Cases 20 to 29 are the result, and the architecture was changed for them (VF rail,
Boost, Wake-up sequence, CI time).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The trim is held from 27 C to 105 C, where S must rise about 35% as β falls. At 3.0 V VF is
       capped near 2.9 V, while the trimmed part needs about 3.15 V at tt and 3.45 V at ss with the
       passives high: 3405 Hz (tt) and 2890 Hz (ss) at 3.0 V and 105 C.
     - blocks cutoff over supply and temperature
     - ``kakri_pump`` lifts the rail ``vfh`` of the VF generator to about ``vdda`` + ``vddl`` from the
       clock
     - the project row ``cutoff_low_supply`` from the ``step`` bench with the pump running; ``pump``
       prints the rail's bounds
   * - 21
     - The parked boost legs join their mirror nodes while the clamps are already open. ``out`` moved
       the wrong way by 66 mV at tt and 0.72 V at ss_cold (to 0.93 V), and ss_cold settled in 260 us.
     - blocks settling at ss_cold
     - a JOIN step in ``kakri_seq``: ``boost`` rises a fixed count of clocks before ``run``, so the legs
       join while the clamps hold
     - ``wake`` at every corner, with the project row ``wake_excursion`` (``out`` within 1.15 to 2.15 V
       from ``run`` to the end of each burst) and ``join_us`` printed
   * - 22
     - The bypass switches of the ``vf`` stacks are NMOS with their sources at the signal, with about VT
       of gate drive at 2.05 V and ss_cold, so the boosted R depends on the signal.
     - degrades BOOST at ss_cold
     - transmission gates
     - ``fres_dc`` boost ratio at ss_cold; ``wake`` at ss_cold
   * - 23
     - Mismatch between the normal and the boost legs leaves a net current at each terminal when BOOST
       ends: 9.5 mV at ``out`` after ``ready`` on the worst of eight samples at tt.
     - blocks the meaning of ``ready``
     - legs sized for matching, TRIM count set from the mismatch run
     - the project rows ``ready_error_mismatch`` and ``function_mismatch`` (``wake``, eight samples at
       tt)
   * - 24
     - A source holding ``vfh`` for the operating-point benches would stand in for one of the IP's
       blocks in the benches that judge cutoff, attenuation, noise and stability.
     - rules out that bench method
     - a clock-presence detector in ``kakri_pump`` releases ``vfh`` to ``vdda`` while the clock is
       absent, so each operating point is a real static state; the cases that need the pump are judged
       by the transient ``step`` bench
     - the project row ``step_agreement`` (``step`` against AC at tt, within 3%)
   * - 25
     - CI took 38 minutes (277 CPU-minutes) on 8 cores, which a 2-core machine could not finish within
       120 minutes.
     - blocks every landing on a small machine
     - trim search by bisection, ``thd`` with the clock stopped, and a wake deck of 650 us in place of
       990 us whose gain comes from the settled levels of its two bursts. Not enough: the steps of
       every whole-circuit transient crowd at the clock's edges in the pump and the clock gate. Then a
       charge tolerance of 1 pC and KLU in the transients (a third of the analysis time, the same step
       figures at tt, 3.0 V, 105 C), a one-burst wake bench for the mismatch samples, and a 3 ms THD
       record (design note *CI time*)
     - the time of ``make test`` in the README; still open (``ci_time`` in ``signoff/pending``)
   * - 26
     - With VF near 3.45 V at ss, 105 C, 3.0 V the ``vf``-device drains need about 2.5 V at rest and
       2.6 V at the top of the swing, while the fold held them at 2.4 V, with four times the typical
       current.
     - blocks the resistor's saturation where the pump is needed
     - the fold holds its node closer to ``vdda`` and is sized for that current
     - the project row ``fres_drain_margin_mv`` from ``step`` at 3.0 V, 27 C and 105 C
   * - 27
     - The join of the boost legs had no step of its own in the sequence and no share of the settling
       budget, so RTL could have been built to join with the clamps open.
     - blocks settling at ss_cold
     - one definition: ``run`` rises ``JOIN_CYCLES`` clocks after ``boost``, and the JOIN time comes out
       of the 250 us settling budget
     - ``wake`` prints ``join_us``; the logic bench checks that ``boost`` rises exactly ``JOIN_CYCLES``
       clocks before ``run`` (``logic_bench``)
   * - 28
     - Noise at ff_hot was 146.8 uVrms against 150, and the kit gives a fully-on nfet_g5v0d10v5 negative
       thermal noise, so a switch in a noisy path could hide real noise.
     - margin on the noise row
     - ``noise`` prints the share of negative device contributions
     - the project row ``noise_negative_share`` (at most 1%) at every corner
   * - 29
     - The first circuit's response fits Q = 0.76 rather than 0.707 and falls 14.5 dB from 20 to 40 kHz,
       where a biquad falls 12, because the resistor's mirrors lag.
     - blocks model agreement
     - the model carries the resistor's admittance against frequency from a block run
     - the model bench, not built yet (pending)
   * - 30
     - At tt the static VF does not fit under its cap: at code 20 the operating point with ``vfh``
       at ``vdda`` gives ``vf`` 2.862 V, the running part 2.923 V, so the step cutoff (4290 Hz) is
       5.0% above the AC cutoff (4085 Hz) that the trim search and the AC benches see.
     - biases the trim and every AC bench at tt
     - the cause was the DAC units' output conductance, not the output stage: they saw 0.44 V with
       ``vfh`` at ``vdda`` and 1.83 V pumped. The units and the reference sinks are now cascoded, and
       VF moves 1.2 mV from ``vfh`` = 3.30 V to 4.75 V
     - the project row ``step_agreement`` (0.11% at tt; design note *VF rail*)
   * - 31
     - The gain of a mismatch sample taken from the fitted step's own gain factor reads about 2% low
       when the record ends 130 us after the step, because the factor trades against the free
       response; the fitted final level does not.
     - a false miss of ``function_mismatch``
     - ``wake_mismatch`` takes the gain from the level before the step to the fitted final level
     - ``test_one_burst_gain_from_the_fitted_step`` in tests/test_benches.py, and the refits of the
       step bench's record in the design note *CI time*

   * - 32
     - At ss_cold the resistor's cascode and fold biases (vcp, vcf, vcn, the fold gates) reached their
       levels 40 to 65 us after ``en``, while ``run`` rises 32 us after it. The clamps then let go of a
       filter whose sinks were still off, node A rose to 1.93 V and ``out`` swung the wrong way to
       0.47 V, which set the settling, ready-error and excursion misses there.
     - blocks settling, ready_error and wake_excursion at ss_cold
     - bias branches at six (vcp, vcn) and three (vcf) times their current as parallel unit stacks, and
       a fold start-up pull-down armed only while ``boost`` is high (armed always, it fired as BOOST
       ended and gave 7.7 mV after ``ready`` at ff_hot)
     - ``wake`` at every corner (design note *Boosted settling at ss_cold*, attempt 3)
   * - 33
     - The resistor's change that held the fold 0.25 to 0.3 V below ``vdda`` (with the transmission-gate
       bypass and the boost legs' own cascodes) cost 3.6 dB of THD at tt without mismatch: 54.0 dB
       against 57.6 dB with the resistor before it, in the same deck.
     - margin on the THD row (worst of eight samples 49.45 dB against 46)
     - the folded source's Vsd was not the cause: one resistor alone gives the same static THD with
       either fold and loses 1.4 dB at 1 kHz in the far terminal's current; the lower vcp of entry 34
       brings the nominal part to 57.07 dB
     - ``thd`` with eight samples at tt, and ``make crossings`` (design note *Runs outside CI*)
   * - 34
     - The resistor's PMOS mirror stacks had 0.51 V across them at tt (vcp 1.56 V) and left saturation
       above about 0.4 uA, so on a mismatch sample their copies lost up to 1.6% of gain over the swing.
       With 47 mV less VF at the fixed code 20 that left 44.19 dB of THD on sample 4 at tt.
     - blocks thd
     - vcp from five 1/20 devices in place of three, 0.25 V lower at tt, so the stacks stay saturated:
       the worst of eight samples gives 46.25 dB and the nominal part 57.07 dB. The VF spread at the
       fixed code is not mended
     - ``thd`` with eight samples at tt (design note *THD under mismatch*)
   * - 35
     - The worst mismatch sample at tt (sample 5 of c26f0f7) ended BOOST 13.5 mV below its normal-mode
       level, because the boost legs' mismatch left 3.4 nA at node B. The filter makes up such a
       step at normal speed, and a TRIM of 40 clocks covered only 40 us of it, so ``out`` was still
       6.0 mV off at ``ready``. The ``vf`` step as BOOST ends (13 mV there) moves ``out`` by 0.2 mV.
     - blocks ``ready_error_mismatch``
     - TRIM of 90 clocks, so ``ready`` rises 90 us after BOOST ends, inside the settling budget
     - the project row ``ready_error_mismatch`` (design note *Boosted settling at ss_cold*, attempt 4)
   * - 36
     - The sequencer's state register and outputs were cleared straight from ``por | ~en``, and ``en``
       is asynchronous. Synthesis re-encodes the state machine one-hot, so the first edge after
       ``en`` rises changes two flip-flops, and a recovery miss on one of them leaves no state set:
       ``ready`` would stay low until ``en`` falls.
     - blocks ``ready`` on silicon, unseen in simulation
     - the state machine is cleared by the ``en`` synchroniser's output, asserted at once and released
       on a clock edge; its two clocks are the SYNC step, so every count from ``en`` is unchanged
     - ``logic`` (every count from ``en``, reset test), and the flow's recovery and removal checks
       (design note *Sequencer reset release and bias_ok glitches*)
   * - 37
     - A ``bias_ok`` pulse that one clock edge sampled started the precharge and the burst, so a
       start-up glitch of the bias detector could wake the filter on a bias that was not there yet.
     - degrades the wake-up from a slow bias
     - ``bias_ok`` must stay high through the precharge count, or the sequencer goes back to WAIT_BIAS
     - ``logic`` (pulses between edges, for one clock, across an edge, and a drop halfway through the
       precharge, each followed by a late rise)
   * - 38
     - At ff, -40 C the trimmed ``vf`` devices sat below threshold (4475 Hz, gain 1.032).
     - blocks cutoff and gain when cold
     - window centred on ``vcm``, longer stacks at codes under 16, 300 kOhm ``vf`` filter
     - ``region``, ``trim`` and ``wake`` rows at -40 C
   * - 39
     - A 0.5 V step ending at an edge of the input range settled late at ff_hot and at ss, 105 C,
       3.0 V, where the end of BOOST moved ``out`` most.
     - blocks settling at the range edges
     - BOOST of 120 clocks in place of 140, so the normal poles take over before the boosted
       response swings back through its level; ff_hot settles in 214 us
     - ``wake_edge`` rows at every corner and at ss, 105 C, 3.0 V (design note *Settling at the edges
       of the input range*)
   * - 40
     - Edge steps at ff, 105 C, 3.0 V settled in 255.4 us, from resistor charge left on A and B as
       BOOST ends.
     - blocks settling
     - balance capacitors on A and B
     - ``settling_edge_fast_low`` and ``make edge``
