`timescale 1ns / 1ps

// Wake-up sequencer of the KAKRI filter. While en is low, or while the power-on
// clear is asserted, everything is held cleared and the analog part sleeps. After
// en rises we synchronise it, wait for the bias to report good and give the VF
// precharge a few clocks, with bias_ok held high throughout. Boost then rises while
// the clamps still hold, so the boost legs join their mirror nodes at rest, and run
// follows a fixed count later. The filter settles boosted for a fixed count, drops
// the boost, waits out the trim interval and raises ready. The table's trim code is
// on dac for the whole burst, boost included.
module kakri_seq #(
    parameter int PRECHARGE_CYCLES = 12,
    parameter int JOIN_CYCLES = 15,
    parameter int BOOST_CYCLES = 120,
    parameter int TRIM_CYCLES = 90
) (
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] trim,
    input  logic       bias_ok,
    input  logic       por,
    output logic       run,
    output logic       boost,
    output logic [5:0] dac,
    output logic       ready
);

    typedef enum logic [2:0] {
        IDLE,
        WAIT_BIAS,
        PRECHARGE,
        JOIN,
        BOOST,
        TRIM,
        READY
    } state_t;

    `include "kakri_trim_table.svh"

    // clear
    logic clear;
    assign clear = por | ~en;

    // synchronisers
    logic [1:0] en_sync;
    logic [1:0] bias_sync;

    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            en_sync   <= '0;
            bias_sync <= '0;
        end else begin
            en_sync   <= {en_sync[0], 1'b1};
            bias_sync <= {bias_sync[0], bias_ok};
        end
    end

    // The state machine leaves its clear on a clock edge, through the en synchroniser, so
    // no register sees en or por come free just ahead of an edge. Those two clocks are
    // the SYNC step of the sequence.
    logic released;
    logic bias_synced;
    assign released    = en_sync[1];
    assign bias_synced = bias_sync[1];

    // next state
    state_t state, state_next;
    logic [7:0] count, count_next;
    logic count_done;

    always_comb begin
        state_next = state;
        count_next = count + 8'd1;
        count_done = 1'b0;
        case (state)
            IDLE:      count_done = 1'b1;
            WAIT_BIAS: count_done = bias_synced;
            PRECHARGE: count_done = count == 8'(PRECHARGE_CYCLES - 1);
            JOIN:      count_done = count == 8'(JOIN_CYCLES - 1);
            BOOST:     count_done = count == 8'(BOOST_CYCLES - 1);
            TRIM:      count_done = count == 8'(TRIM_CYCLES - 1);
            READY:     count_done = 1'b0;
            default:   count_done = 1'b1;
        endcase
        if (count_done) begin
            count_next = '0;
            case (state)
                IDLE:      state_next = WAIT_BIAS;
                WAIT_BIAS: state_next = PRECHARGE;
                PRECHARGE: state_next = JOIN;
                JOIN:      state_next = BOOST;
                BOOST:     state_next = TRIM;
                TRIM:      state_next = READY;
                default:   state_next = IDLE;
            endcase
        end
        if (state == READY) count_next = count;

        // A bias_ok that drops during the precharge was a glitch: wait for it again and
        // count the precharge afresh.
        if (state == PRECHARGE && !bias_synced) begin
            state_next = WAIT_BIAS;
            count_next = '0;
        end
    end

    // state, counter and outputs
    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            state <= IDLE;
            count <= '0;
            run   <= 1'b0;
            boost <= 1'b0;
            ready <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            run   <= state_next == BOOST || state_next == TRIM || state_next == READY;
            boost <= state_next == JOIN || state_next == BOOST;
            ready <= state_next == READY;
        end
    end

    // The code must be on dac from the rise of en, so the precharge and the boost
    // both see the trimmed VF; only the clear takes it away.
    assign dac = clear ? 6'd0 : trim_code(trim);

endmodule
