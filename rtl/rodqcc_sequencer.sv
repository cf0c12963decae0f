// rodqcc phase sequencer

`timescale 1ns/1ps

module rodqcc_sequencer #(
    parameter int SETTLING_DECISIONS = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic cs_reset,
    output logic out_reset,
    output logic transfer,
    output logic own_input,
    output logic latch,
    output logic valid
);

    localparam logic [2:0] RESET_TICK = 3'd0;
    localparam logic [2:0] LAST_TICK  = 3'd7;
    localparam int SETTLING_WIDTH = $clog2(SETTLING_DECISIONS + 1);

    logic [2:0] tick;
    logic [2:0] next_tick;
    logic       standby;
    logic [SETTLING_WIDTH-1:0] settling;

    // Reject a hold below one decision
    // The counter is sized from the parameter, so every larger hold fits. Icarus
    // takes a single string in an elaboration task, so the message names no value.
    generate
        if (SETTLING_DECISIONS < 1) begin : settling_range
            $error("SETTLING_DECISIONS must be at least 1");
        end
    endgenerate

    // Hold the reset tick in standby
    // enable is sampled only at the edge that ends the reset tick, so a
    // decision that has left its reset tick always runs to its latch tick.
    assign standby = (tick == RESET_TICK) && !enable;
    assign next_tick = standby ? RESET_TICK : tick + 3'd1;

    // Count ticks of one decision
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            tick <= LAST_TICK;
        else
            tick <= next_tick;
    end

    // Register the phases of the coming tick
    // Decoding next_tick keeps every phase on a flip-flop output and aligned
    // with the counter, so the phases need no extra cycle of latency. In standby
    // own_input stays high, so Min's gate sits on its own input instead of
    // floating on junction leakage through a long reset tick.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cs_reset  <= 1'b0;
            out_reset <= 1'b0;
            transfer  <= 1'b0;
            own_input <= 1'b0;
            latch     <= 1'b0;
        end else begin
            cs_reset  <= (next_tick == RESET_TICK);
            out_reset <= (next_tick <= 3'd2);
            transfer  <= (next_tick >= 3'd1) && (next_tick <= 3'd6);
            own_input <= ((next_tick >= 3'd3) && (next_tick <= 3'd6)) || standby;
            latch     <= (next_tick == LAST_TICK);
        end
    end

    // Count the decisions still to discard
    // The first soft reset after reset or standby follows no reset tick in which
    // Min's gate rode up with cs_top, so its kick on the inputs is not cancelled.
    // With unequal source impedances that decision can be wrong, and through a slow
    // source the next one too. The default holds one decision more as margin.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            settling <= SETTLING_WIDTH'(SETTLING_DECISIONS);
        else if (standby)
            settling <= SETTLING_WIDTH'(SETTLING_DECISIONS);
        else if (latch && settling != '0)
            settling <= settling - 1'b1;
    end

    // Strobe the decision in the tick after the latch tick
    // out settles within 3 ns of the latch rise, so the strobe waits for the
    // next edge, and it follows the latch output to mark only real decisions.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            valid <= 1'b0;
        else
            valid <= latch && (settling == '0);
    end

endmodule
