// rodqcc sequencer reset test

`timescale 1ns/1ps

module rodqcc_sequencer_reset_tb;

    localparam real TICK = 6.25;
    localparam int OUTPUTS = 6;

    logic clk = 1'b0;
    logic rst_n;
    logic enable;
    logic cs_reset, out_reset, transfer, own_input, latch, valid;

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown = '0;
    int checks = 0;

    string names [OUTPUTS] = '{"valid", "latch", "own_input", "transfer", "out_reset", "cs_reset"};

    rodqcc_sequencer dut (.*);

    assign outputs = {cs_reset, out_reset, transfer, own_input, latch, valid};

    always #(TICK / 2) clk = ~clk;

    // Flag every output bit that is x or z
    task automatic check_outputs(input string step);
        for (int i = 0; i < OUTPUTS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i])
                    $display("reset test: %s is %b %s at %0.3f ns", names[i], outputs[i], step, $realtime);
                unknown[i] = 1'b1;
            end
        end
        checks++;
    endtask

    // Check on the falling edge, between the register updates
    task automatic check_cycles(input int cycles, input string step);
        repeat (cycles) begin
            @(negedge clk);
            check_outputs(step);
        end
    endtask

    initial begin
        // Assert reset from power-up with enable still unknown
        $display("reset test: power-up with rst_n low and enable unknown");
        rst_n = 1'b0;
        enable = 1'bx;
        #1;
        check_outputs("in reset before any clock edge");
        check_cycles(4, "in reset with the clock running");

        // Release into standby
        $display("reset test: release with enable low");
        enable = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        check_cycles(12, "in standby after reset");

        // Run decisions
        $display("reset test: run with enable high");
        enable = 1'b1;
        check_cycles(40, "while running after reset");

        // Reset in the middle of a decision
        $display("reset test: reset in the amplify phase and release with enable high");
        wait (own_input === 1'b1);
        #1 rst_n = 1'b0;
        #1;
        check_outputs("in reset asserted between clock edges");
        check_cycles(3, "in a second reset");
        @(negedge clk) rst_n = 1'b1;
        check_cycles(24, "while running after a second reset");

        $display("reset test: %0d checks of %0d outputs", checks, OUTPUTS);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
