`timescale 1ns / 1ps

// Self-checking testbench and reset test of kakri_seq, on the RTL or a gate-level netlist
module kakri_seq_tb;

    localparam int HISTORY = 2048;
    localparam int NEVER = 1_000_000;
    localparam int SYNC_STAGES = 2;
    localparam int HELD_CLOCKS = 40;
    localparam int POR_CLOCKS = 5;
    localparam int PULSE_CLOCK = 20;
    localparam int LATE_CLOCK = 50;

    localparam int RUN = 8;
    localparam int BOOST = 7;
    localparam int READY = 6;

    // 1 MHz clock; inputs move and outputs are sampled 250 ns after each rising edge
    logic clk = 1'b0;
    always #500 clk = ~clk;

    logic en;
    logic por;
    logic bias_ok;
    logic [3:0] trim;
    wire run;
    wire boost;
    wire ready;
    wire [5:0] dac;

    kakri_seq dut (
        .clk(clk),
        .en(en),
        .trim(trim),
        .bias_ok(bias_ok),
        .por(por),
        .run(run),
        .boost(boost),
        .dac(dac),
        .ready(ready)
    );

    int precharge_cycles;
    int join_cycles;
    int boost_cycles;
    int trim_cycles;
    logic [5:0] codes [0:15];

    int failures = 0;
    int unknown_outputs = 0;
    logic counting_unknowns = 1'b0;
    string burst;

    // samples of {run, boost, ready, dac}; sample 0 is taken 100 ns after en rises
    // (or por falls), sample N 250 ns after the Nth rising edge that follows
    logic [8:0] history [0:HISTORY-1];
    realtime history_time [0:HISTORY-1];
    int recorded;

    function automatic logic [8:0] outputs();
        return {run, boost, ready, dac};
    endfunction

    function automatic string level(input logic value);
        return $sformatf("%b", value);
    endfunction

    task automatic fail(input string check, input realtime at, input string expected, input string got);
        failures++;
        $display("FAIL %s: %s, at %0.3f us: expected %s, got %s", burst, check, at / 1000.0, expected, got);
    endtask

    // expected sequence

    // The state machine leaves its clear once the en synchroniser fills and enters WAIT_BIAS on
    // the next clock. PRECHARGE starts one clock later at the earliest, or on the clock after the
    // bias_ok synchroniser fills. bias_clock is the first clock to sample bias_ok high, which then
    // stays high or arrives while WAIT_BIAS waits.
    function automatic int precharge_start(input int bias_clock);
        int by_en;
        int by_bias;
        if (bias_clock >= NEVER) return NEVER;
        by_en = SYNC_STAGES + 2;
        by_bias = bias_clock + SYNC_STAGES;
        return by_bias > by_en ? by_bias : by_en;
    endfunction

    function automatic logic [8:0] expected_sample(input int clock, input int entry, input int bias_clock);
        int boost_rise;
        int run_rise;
        int boost_fall;
        int ready_rise;
        boost_rise = precharge_start(bias_clock) + precharge_cycles;
        run_rise = boost_rise + join_cycles;
        boost_fall = run_rise + boost_cycles;
        ready_rise = boost_fall + trim_cycles;
        return {clock >= run_rise, clock >= boost_rise && clock < boost_fall, clock >= ready_rise, codes[entry]};
    endfunction

    function automatic int burst_length(input int bias_clock);
        return precharge_start(bias_clock) + precharge_cycles + join_cycles + boost_cycles + trim_cycles;
    endfunction

    // stimulus

    task automatic next_clock();
        @(posedge clk);
        #250;
    endtask

    task automatic take_sample();
        logic [8:0] now;
        int unknown;
        if (recorded >= HISTORY) $fatal(1, "%s: more than %0d samples in one burst", burst, HISTORY);
        now = outputs();
        history[recorded] = now;
        history_time[recorded] = $realtime;
        recorded++;

        if (counting_unknowns) begin
            unknown = 0;
            for (int b = 0; b < 9; b++)
                if (now[b] === 1'bx || now[b] === 1'bz) unknown++;
            if (unknown > 0)
                $display("UNKNOWN %s: %0d output bits X or Z at %0.3f us (run %b, boost %b, ready %b, dac %b)",
                         burst, unknown, $realtime / 1000.0, now[RUN], now[BOOST], now[READY], now[5:0]);
            unknown_outputs += unknown;
        end
    endtask

    task automatic clocks(input int count);
        repeat (count) begin
            next_clock();
            take_sample();
        end
    endtask

    // a new record, whose sample 0 is taken 100 ns after en rises or por falls
    task automatic start_record(input string name);
        burst = name;
        recorded = 0;
        #100;
        take_sample();
    endtask

    task automatic raise_en(input string name, input int entry);
        trim = entry;
        en = 1'b1;
        start_record(name);
    endtask

    task automatic release_por(input string name);
        por = 1'b0;
        start_record(name);
    endtask

    task automatic check_cleared(input string check);
        logic [8:0] now;
        now = outputs();
        if (now !== 9'd0)
            fail(check, $realtime, "run 0, boost 0, ready 0, dac 0",
                 $sformatf("run %b, boost %b, ready %b, dac %0d", now[RUN], now[BOOST], now[READY], now[5:0]));
    endtask

    task automatic lower_en(input string step);
        en = 1'b0;
        #100;
        check_cleared($sformatf("en falling in %s clears every output at once", step));
    endtask

    task automatic stay_cleared(input int count, input string check);
        repeat (count) begin
            next_clock();
            check_cleared(check);
        end
    endtask

    // bias_ok high from start to start + width (ns) after this sample, then the next sample
    task automatic bias_pulse(input realtime start, input realtime width);
        #(start) bias_ok = 1'b1;
        #(width) bias_ok = 1'b0;
        #(1000.0 - start - width);
        take_sample();
    endtask

    // checks on the record

    function automatic int first_level(input int bit_index, input logic value, input int from);
        for (int i = from; i < recorded; i++)
            if (history[i][bit_index] === value) return i;
        return -1;
    endfunction

    function automatic int changes(input int bit_index);
        int count = 0;
        for (int i = 1; i < recorded; i++)
            if (history[i][bit_index] !== history[i - 1][bit_index]) count++;
        return count;
    endfunction

    function automatic string clock_name(input int clock);
        if (clock < 0) return "none";
        return $sformatf("clock %0d", clock);
    endfunction

    function automatic string count_name(input int from, input int to);
        if (from < 0 || to < 0) return "none";
        return $sformatf("%0d clocks", to - from);
    endfunction

    task automatic check_dac(input int entry);
        for (int i = 0; i < recorded; i++)
            if (history[i][5:0] !== codes[entry]) begin
                fail("dac holds the table entry while en is high", history_time[i],
                     $sformatf("%0d", codes[entry]), $sformatf("%0d", history[i][5:0]));
                return;
            end
    endtask

    // The record must follow the expected sequence sample by sample, one failure for each output.
    task automatic compare_record(input int entry, input int bias_clock);
        logic [8:0] expected;
        logic [3:0] reported;
        reported = '0;
        for (int i = 0; i < recorded; i++) begin
            expected = expected_sample(i, entry, bias_clock);
            if (!reported[3] && history[i][RUN] !== expected[RUN]) begin
                fail($sformatf("run at clock %0d", i), history_time[i], level(expected[RUN]), level(history[i][RUN]));
                reported[3] = 1'b1;
            end
            if (!reported[2] && history[i][BOOST] !== expected[BOOST]) begin
                fail($sformatf("boost at clock %0d", i), history_time[i], level(expected[BOOST]), level(history[i][BOOST]));
                reported[2] = 1'b1;
            end
            if (!reported[1] && history[i][READY] !== expected[READY]) begin
                fail($sformatf("ready at clock %0d", i), history_time[i], level(expected[READY]), level(history[i][READY]));
                reported[1] = 1'b1;
            end
        end
        check_dac(entry);
    endtask

    // A whole burst, from the rise of en to HELD_CLOCKS after ready
    task automatic check_burst(input int entry, input int bias_clock);
        int boost_rise;
        int run_rise;
        int boost_fall;
        int ready_rise;
        int expected_rise;
        logic [8:0] in_boost;
        logic [8:0] in_trim;

        boost_rise = first_level(BOOST, 1'b1, 0);
        run_rise = first_level(RUN, 1'b1, 0);
        boost_fall = boost_rise < 0 ? -1 : first_level(BOOST, 1'b0, boost_rise);
        ready_rise = first_level(READY, 1'b1, 0);
        expected_rise = precharge_start(bias_clock) + precharge_cycles;

        if (history[0][8:6] !== 3'b000)
            fail("run, boost and ready low at the rise of en", history_time[0], "000", $sformatf("%b", history[0][8:6]));
        check_dac(entry);

        if (boost_rise != expected_rise)
            fail("boost rise after en (PRECHARGE count)", history_time[boost_rise < 0 ? recorded - 1 : boost_rise],
                 $sformatf("clock %0d", expected_rise), clock_name(boost_rise));
        if (run_rise - boost_rise != join_cycles || boost_rise < 0 || run_rise < 0)
            fail("boost ahead of run (JOIN count)", history_time[run_rise < 0 ? recorded - 1 : run_rise],
                 $sformatf("%0d clocks", join_cycles), count_name(boost_rise, run_rise));
        if (boost_fall - run_rise != boost_cycles || boost_fall < 0 || run_rise < 0)
            fail("BOOST count, boost and run high", history_time[boost_fall < 0 ? recorded - 1 : boost_fall],
                 $sformatf("%0d clocks", boost_cycles), count_name(run_rise, boost_fall));
        if (ready_rise - boost_fall != trim_cycles || ready_rise < 0 || boost_fall < 0)
            fail("TRIM count, end of boost to ready", history_time[ready_rise < 0 ? recorded - 1 : ready_rise],
                 $sformatf("%0d clocks", trim_cycles), count_name(boost_fall, ready_rise));

        if (boost_fall > 0) begin
            in_boost = history[boost_fall - 1];
            in_trim = history[boost_fall];
            if (in_trim[RUN] !== 1'b1 || in_trim[READY] !== 1'b0 || in_trim[5:0] !== in_boost[5:0]
                    || in_boost[RUN] !== 1'b1 || in_boost[READY] !== 1'b0)
                fail("end of BOOST changes only boost", history_time[boost_fall],
                     $sformatf("run 1, ready 0, dac %0d on both sides", in_boost[5:0]),
                     $sformatf("run %b to %b, ready %b to %b, dac %0d to %0d", in_boost[RUN], in_trim[RUN],
                               in_boost[READY], in_trim[READY], in_boost[5:0], in_trim[5:0]));
        end

        if (changes(BOOST) != 2)
            fail("boost rises once and falls once", history_time[recorded - 1], "2 changes",
                 $sformatf("%0d changes", changes(BOOST)));
        if (changes(RUN) != 1 || history[recorded - 1][RUN] !== 1'b1)
            fail("run rises once and stays high", history_time[recorded - 1], "1 change, high at the end",
                 $sformatf("%0d changes, %b at the end", changes(RUN), history[recorded - 1][RUN]));
        if (changes(READY) != 1 || history[recorded - 1][READY] !== 1'b1)
            fail("ready rises once and stays high until en falls", history_time[recorded - 1],
                 "1 change, high at the end",
                 $sformatf("%0d changes, %b at the end", changes(READY), history[recorded - 1][READY]));
    endtask

    // the rest of a burst, to HELD_CLOCKS after ready, then en falls
    task automatic finish_burst(input int entry, input int bias_clock);
        clocks(burst_length(bias_clock) + HELD_CLOCKS + 1 - recorded);
        check_burst(entry, bias_clock);
        lower_en("READY");
        stay_cleared(3, "outputs stay cleared while en is low");
    endtask

    // en falls at the given clock of a burst, then rises again after low_time (ns)
    task automatic interrupt_burst(input string step, input int clock, input int entry, input int bias_clock,
                                   input realtime low_time);
        bias_ok = bias_clock < NEVER;
        raise_en($sformatf("en falling in %s", step), entry);
        clocks(clock);
        compare_record(entry, bias_clock);
        lower_en(step);
        bias_ok = 1'b1;
        if (low_time >= 1000.0) stay_cleared(int'(low_time / 1000.0), "outputs stay cleared while en is low");
        else #(low_time - 100.0);
        raise_en($sformatf("en rising again after a fall in %s", step), entry ^ 4'd5);
        finish_burst(entry ^ 4'd5, 1);
    endtask

    // bias_ok low from the rise of en but for one pulse (start and width in ns after a sample),
    // then high for good from LATE_CLOCK
    task automatic pulse_then_late_rise(input string name, input int entry, input realtime start,
                                        input realtime width);
        bias_ok = 1'b0;
        raise_en($sformatf("%s, then a late rise", name), entry);
        clocks(PULSE_CLOCK);
        bias_pulse(start, width);
        clocks(LATE_CLOCK - PULSE_CLOCK - 1);
        bias_ok = 1'b1;
        finish_burst(entry, LATE_CLOCK + 1);
    endtask

    // Power-up: every register starts unknown, en is high throughout and por is asserted for
    // POR_CLOCKS. Each output bit still X or Z at a sample after por falls counts as unknown.
    task automatic reset_test();
        burst = "power-up";
        stay_cleared(POR_CLOCKS, "outputs cleared while por is asserted with en high");
        counting_unknowns = 1'b1;
        release_por("power-up");
        clocks(burst_length(1) + HELD_CLOCKS);
        counting_unknowns = 1'b0;
        check_burst(trim, 1);
    endtask

    initial begin
        en = 1'b1;
        por = 1'b1;
        bias_ok = 1'b1;
        trim = 4'd8;

        // parameters and table
`ifdef GATE_LEVEL
        if (!$value$plusargs("PRECHARGE_CYCLES=%d", precharge_cycles)
                || !$value$plusargs("JOIN_CYCLES=%d", join_cycles)
                || !$value$plusargs("BOOST_CYCLES=%d", boost_cycles)
                || !$value$plusargs("TRIM_CYCLES=%d", trim_cycles))
            $fatal(1, "a gate-level run needs +PRECHARGE_CYCLES, +JOIN_CYCLES, +BOOST_CYCLES and +TRIM_CYCLES");
`else
        precharge_cycles = dut.PRECHARGE_CYCLES;
        join_cycles = dut.JOIN_CYCLES;
        boost_cycles = dut.BOOST_CYCLES;
        trim_cycles = dut.TRIM_CYCLES;
`endif
        begin
            string table_file;
            if (!$value$plusargs("table=%s", table_file)) table_file = "rtl/kakri_trim.hex";
            for (int i = 0; i < 16; i++) codes[i] = 'x;
            $readmemh(table_file, codes);
            for (int i = 0; i < 16; i++)
                if ($isunknown(codes[i])) $fatal(1, "%s: no code for trim entry %0d", table_file, i);
        end
        if (precharge_cycles < 2 || join_cycles < 2 || boost_cycles < 2 || trim_cycles < 2)
            $fatal(1, "counts too short for this testbench: %0d %0d %0d %0d",
                   precharge_cycles, join_cycles, boost_cycles, trim_cycles);

        reset_test();
        lower_en("READY");
        stay_cleared(3, "outputs stay cleared while en is low");

        // every trim entry
        for (int entry = 0; entry < 16; entry++) begin
            raise_en($sformatf("trim entry %0d", entry), entry);
            finish_burst(entry, 1);
        end

        // en falling at every step, and rising again before that burst would have ended
        interrupt_burst("SYNC", 1, 3, 1, 3000.0);
        interrupt_burst("WAIT_BIAS", 10, 4, NEVER, 2000.0);
        interrupt_burst("PRECHARGE", precharge_start(1) + precharge_cycles / 2, 5, 1, 2000.0);
        interrupt_burst("JOIN", precharge_start(1) + precharge_cycles + join_cycles / 2, 6, 1, 2000.0);
        interrupt_burst("BOOST", precharge_start(1) + precharge_cycles + join_cycles + boost_cycles / 2, 7, 1,
                        2000.0);
        interrupt_burst("BOOST, low for 300 ns between clock edges",
                        precharge_start(1) + precharge_cycles + join_cycles + boost_cycles / 2, 9, 1, 300.0);
        interrupt_burst("TRIM", burst_length(1) - trim_cycles / 2, 10, 1, 2000.0);
        interrupt_burst("READY", burst_length(1) + 10, 11, 1, 2000.0);

        // bias_ok never rises
        bias_ok = 1'b0;
        raise_en("bias_ok never rising", 12);
        clocks(4 * burst_length(1));
        compare_record(12, NEVER);
        lower_en("WAIT_BIAS");
        stay_cleared(3, "outputs stay cleared while en is low");

        // A bias_ok pulse that no rising edge samples is never seen. One that an edge samples
        // reaches the state machine, but a bias_ok that drops before the precharge count ends
        // sends it back to WAIT_BIAS, so each of these bursts starts from the late rise.
        pulse_then_late_rise("bias_ok pulse between clock edges", 13, 50.0, 400.0);
        pulse_then_late_rise("one-clock bias_ok pulse", 14, 0.0, 1000.0);
        pulse_then_late_rise("bias_ok pulse of 400 ns across a clock edge", 15, 550.0, 400.0);

        bias_ok = 1'b0;
        raise_en("bias_ok dropping halfway through the precharge, then a late rise", 1);
        clocks(PULSE_CLOCK);
        bias_ok = 1'b1;
        clocks(SYNC_STAGES + precharge_cycles / 2);
        bias_ok = 1'b0;
        clocks(LATE_CLOCK - PULSE_CLOCK - SYNC_STAGES - precharge_cycles / 2);
        bias_ok = 1'b1;
        finish_burst(1, LATE_CLOCK + 1);

        // power-on clear with en high, in BOOST and in READY
        raise_en("por asserted in BOOST", 2);
        clocks(precharge_start(1) + precharge_cycles + join_cycles + boost_cycles / 2);
        compare_record(2, 1);
        por = 1'b1;
        #100;
        check_cleared("por clears every output at once");
        stay_cleared(3, "outputs cleared while por is asserted with en high");
        release_por("burst after por in BOOST");
        clocks(burst_length(1) + HELD_CLOCKS);
        check_burst(2, 1);

        por = 1'b1;
        #100;
        check_cleared("por clears every output at once");
        stay_cleared(3, "outputs cleared while por is asserted with en high");
        release_por("burst after por in READY");
        clocks(burst_length(1) + HELD_CLOCKS);
        check_burst(2, 1);
        lower_en("READY");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
