// rodqcc sequencer testbench

`timescale 1ns/1ps

module rodqcc_sequencer_tb;

    localparam real TICK = 6.25;
    localparam real SUPPLY = 1.8;
    localparam real OUT_SETTLE = 3.0;
    localparam real VCM = 0.3;
    localparam real STEP = 2e-3;
    localparam real RAMP_START = VCM - 24e-3;
    localparam real RAMP_STEP = 4e-3;
    localparam int PIXEL_CODE = 11;
    localparam int RAMP_DECISIONS = 16;
    localparam int REPORTED = 10;

    // Phases of each tick: cs_reset out_reset transfer own_input latch
    // A reset tick held in standby also selects the own input, so the gate is tied.
    function automatic logic [4:0] table_phases(input int tick, input logic held);
        case (tick)
            0:       return held ? 5'b11010 : 5'b11000;
            1, 2:    return 5'b01100;
            3, 4, 5, 6: return 5'b00110;
            7:       return 5'b00001;
            default: return 5'b00000;
        endcase
    endfunction

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b1;
    logic cs_reset, out_reset, transfer, own_input, latch, valid;
    real inp = VCM;
    real inn = VCM;
    logic out, out_b;

    int failures = 0;
    int reported = 0;

    rodqcc_sequencer sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (enable),
        .cs_reset  (cs_reset),
        .out_reset (out_reset),
        .transfer  (transfer),
        .own_input (own_input),
        .latch     (latch),
        .valid     (valid)
    );

    // Override the hold for the range tests in tests/
`ifdef SETTLING_DECISIONS
    defparam sequencer.SETTLING_DECISIONS = `SETTLING_DECISIONS;
`endif

    // Read the hold that the sequencer was built with
    int settling;

    initial settling = sequencer.SETTLING_DECISIONS;

    rodqcc_model comparator (
        .vdd       (SUPPLY),
        .vss       (0.0),
        .inp       (inp),
        .inn       (inn),
        .vpre      (inn),
        .cs_reset  (cs_reset),
        .out_reset (out_reset),
        .transfer  (transfer),
        .own_input (own_input),
        .latch     (latch),
        .out       (out),
        .out_b     (out_b)
    );

    always #(TICK / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (reported < REPORTED)
            $display("sequencer bench: FAIL at %0.3f ns: %s", $realtime, message);
        reported++;
    endtask

    // Reference tick from the table's own rules
    // -1 stands for the state after reset, before the first tick 0.
    // The strobe is held for the first settling decisions after reset and standby.
    int reference_tick = -1;
    logic reference_held = 1'b0;
    logic reference_valid = 1'b0;
    int reference_settling;

    initial reference_settling = sequencer.SETTLING_DECISIONS;
    int standby_ticks = 0;
    int discarded = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_tick <= -1;
            reference_held <= 1'b0;
            reference_valid <= 1'b0;
            reference_settling <= settling;
        end else begin
            reference_valid <= (reference_tick == 7) && (reference_settling == 0);
            reference_held <= (reference_tick == 0) && !enable;
            if (reference_tick == 0 && !enable)
                reference_settling <= settling;
            else if (reference_tick == 7 && reference_settling > 0) begin
                reference_settling <= reference_settling - 1;
                discarded++;
            end
            if (reference_tick == -1 || reference_tick == 7)
                reference_tick <= 0;
            else if (reference_tick == 0 && !enable)
                reference_tick <= 0;
            else
                reference_tick <= reference_tick + 1;
        end
    end

    // Compare the phases and valid with the reference in the middle of each tick
    always @(negedge clk) begin
        logic [4:0] expected;
        logic [4:0] phases;
        phases = {cs_reset, out_reset, transfer, own_input, latch};
        expected = table_phases(reference_tick, reference_held);
        if (phases !== expected)
            fail($sformatf("tick %0d phases %b, expected %b", reference_tick, phases, expected));
        if (valid !== reference_valid)
            fail($sformatf("tick %0d valid %b, expected %b", reference_tick, valid, reference_valid));
        if (!enable && reference_tick == 0)
            standby_ticks++;
    end

    // Drive the inputs of the coming decision 1 ns after each latch rise
    // Each decision then sees one input from its reset tick to its latch tick.
    real next_inp = VCM + STEP / 2;
    real next_inn = VCM - STEP / 2;
    int latches = 0;
    real latch_time = -1.0;
    logic expected_decision;
    logic decided = 1'b0;

    initial begin
        inp = next_inp;
        inn = next_inn;
    end

    always @(posedge latch) begin
        latches++;
        latch_time = $realtime;
        expected_decision = (inp > inn);
        decided = 1'b1;
        #1;
        inp = next_inp;
        inn = next_inn;
    end

    // Check the strobe against the settled decision
    int strobes = 0;
    int latches_at_first_strobe = -1;
    real valid_time;

    // Wait 1 ps so that a latch rise at the same edge is counted first
    always @(posedge valid) begin
        valid_time = $realtime;
        #0.001;
        if (latch_time < 0.0)
            fail("valid before any latch");
        else if (valid_time - latch_time < OUT_SETTLE)
            fail($sformatf("valid %0.3f ns after the latch rise, before out settles", valid_time - latch_time));
    end

    always @(out) begin
        if (valid === 1'b1)
            fail("out changed while valid is high");
    end

    always @(posedge clk) begin
        if (valid === 1'b1) begin
            if (strobes == 0)
                latches_at_first_strobe = latches;
            strobes++;
            if (!decided)
                fail("valid without a decision");
            else if (out !== expected_decision)
                fail($sformatf("out %b at the strobe, expected %b", out, expected_decision));
            decided = 1'b0;
        end
    end

    // Count the ramp until the comparator flips
    logic converting = 1'b0;
    logic counting = 1'b0;
    int count = 0;

    always @(posedge clk) begin
        if (converting && valid === 1'b1) begin
            if (out === 1'b1 && counting)
                count++;
            else
                counting = 1'b0;
        end
    end

    // Stop a run that hangs on an event that never comes
    localparam real TIME_LIMIT = 20000.0;

    initial begin
        #(TIME_LIMIT);
        fail("the run did not end within its time limit");
        $display("failures = %0d", failures);
        $finish;
    end

    task automatic ticks(input int n);
        repeat (n) @(negedge clk);
    endtask

    task automatic alternate(input int decisions);
        repeat (decisions) begin
            @(posedge latch);
            next_inp = (inp > inn) ? VCM - STEP / 2 : VCM + STEP / 2;
            next_inn = (inp > inn) ? VCM + STEP / 2 : VCM - STEP / 2;
        end
    endtask

    initial begin
        logic held;
        int latches_before;
        int strobes_before;
        int first_run;

        // Release reset and run alternating decisions
        // The run outlasts the hold by five decisions, so that strobes follow it.
        #0;
        first_run = (settling + 5 > 12) ? settling + 5 : 12;
        $display("sequencer bench: hold of %0d decisions after reset and standby", settling);
        $display("sequencer bench: reset and %0d alternating decisions of +-%0.1f mV", first_run, STEP * 1e3);
        ticks(3);
        rst_n = 1'b1;
        alternate(first_run);
        ticks(2);
        if (latches_at_first_strobe != settling + 1)
            fail($sformatf("first strobe after reset with latch %0d, expected %0d", latches_at_first_strobe, settling + 1));

        // Enter standby in the amplify phase
        $display("sequencer bench: standby entered in the amplify phase");
        @(posedge own_input);
        @(negedge clk) enable = 1'b0;
        latches_before = latches;
        @(posedge latch);
        wait (valid === 1'b1);
        held = out;
        next_inp = held ? VCM - STEP / 2 : VCM + STEP / 2;
        next_inn = held ? VCM + STEP / 2 : VCM - STEP / 2;
        inp = next_inp;
        inn = next_inn;
        strobes_before = strobes;
        ticks(40);
        if (latches != latches_before + 1)
            fail($sformatf("%0d latch ticks after enable fell, expected 1", latches - latches_before));
        if (strobes != strobes_before + 1)
            fail($sformatf("%0d strobes in standby, expected 1", strobes - strobes_before));
        if (out !== held)
            fail("out lost its decision in standby");

        // Leave standby and check the first decision
        $display("sequencer bench: standby left, first latch 6 ticks after enable is sampled");
        enable = 1'b1;
        @(posedge clk);
        ticks(7);
        if (latch !== 1'b1)
            fail("no latch tick 7 ticks after leaving standby");

        // Check that the settling decisions after standby carry no strobe
        $display("sequencer bench: %0d decisions after standby without a strobe", settling);
        strobes_before = strobes;
        alternate(settling - 1);
        ticks(2);
        if (strobes != strobes_before)
            fail($sformatf("%0d strobes in the %0d decisions after standby", strobes - strobes_before, settling));
        alternate(2);
        ticks(2);
        if (strobes != strobes_before + 1)
            fail($sformatf("%0d strobes after the settling decisions, expected 1", strobes - strobes_before));

        // Enter standby at the decision boundary
        $display("sequencer bench: standby entered in the reset tick");
        @(posedge cs_reset);
        @(negedge clk) enable = 1'b0;
        latches_before = latches;
        ticks(24);
        if (latches != latches_before)
            fail("a decision started in standby");
        enable = 1'b1;
        alternate(settling + 1);

        // Pulse enable low outside the reset tick, which is not sampled
        $display("sequencer bench: enable pulsed low in the soft reset and latch ticks");
        @(posedge transfer);
        latches_before = latches;
        @(negedge clk) enable = 1'b0;
        @(negedge clk) enable = 1'b1;
        @(posedge latch);
        @(negedge clk) enable = 1'b0;
        @(negedge clk) enable = 1'b1;
        alternate(2);
        if (latches != latches_before + 3)
            fail($sformatf("%0d decisions around the pulses, expected 3", latches - latches_before));

        // Convert one pixel level with the ramp on inn
        $display("sequencer bench: single-slope conversion, pixel at code %0d of %0d", PIXEL_CODE, RAMP_DECISIONS);
        @(posedge latch);
        next_inp = RAMP_START + (PIXEL_CODE - 0.5) * RAMP_STEP;
        next_inn = RAMP_START;
        // Start the count after the strobe of the decision before the ramp
        wait (valid === 1'b1);
        ticks(2);
        converting = 1'b1;
        counting = 1'b1;
        for (int k = 1; k < RAMP_DECISIONS; k++) begin
            @(posedge latch);
            next_inn = RAMP_START + k * RAMP_STEP;
        end
        wait (valid === 1'b1);
        ticks(2);
        converting = 1'b0;
        if (count != PIXEL_CODE)
            fail($sformatf("conversion gave code %0d, expected %0d", count, PIXEL_CODE));

        // Report
        $display("sequencer bench: %0d decisions, %0d discarded, %0d strobes, %0d standby ticks, code %0d",
                 latches, discarded, strobes, standby_ticks, count);
        if (strobes != latches - discarded)
            fail($sformatf("%0d strobes for %0d decisions and %0d discarded", strobes, latches, discarded));
        if (discarded != 3 * settling)
            fail($sformatf("%0d decisions discarded, expected %0d after reset and two standby periods", discarded, 3 * settling));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
