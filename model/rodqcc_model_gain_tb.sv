// rodqcc model gain testbench

`timescale 1ns/1fs

module rodqcc_model_gain_tb;

    localparam real TICK = 6.25;
    localparam real RELEASE = 50.0;
    localparam real SOURCE_STEP = 0.25;
    localparam int DECISIONS = 4;

    real vdd = 1.8;
    real vcm = 0.3;
    real source_time_constant = 5.0;
    real inp;
    real inn;
    real vpre;
    real source_p;
    real source_n;
    real differences [0:DECISIONS-1];
    real swing [0:DECISIONS-1];
    real difference [0:DECISIONS-1];
    logic decision [0:DECISIONS-1];
    integer lead = 6;
    integer swap = 0;
    integer latch_count = 0;
    integer index;

    logic latch;
    logic out;
    logic out_b;

    rodqcc_model_column #(.TICK(TICK), .RELEASE(RELEASE)) column (
        .vdd   (vdd),
        .inp   (inp),
        .inn   (inn),
        .vpre  (vpre),
        .latch (latch),
        .out   (out),
        .out_b (out_b)
    );

    // feed the inputs through the source time constant
    // The inputs follow their sources as through 10 kOhm and 0.5 pF, updated every
    // SOURCE_STEP, so that a level set after a latch has settled as far as in the deck.
    // A time constant of zero sets them at once. vpre follows inn's source on a line of
    // its own, as in the decks.
    initial begin
        differences[0] = 0.5e-3;
        differences[1] = -0.5e-3;
        differences[2] = 2.0e-3;
        differences[3] = -2.0e-3;
        if (!$value$plusargs("vcm=%g", vcm))
            vcm = 0.3;
        if (!$value$plusargs("vdd=%g", vdd))
            vdd = 1.8;
        if (!$value$plusargs("lead=%d", lead))
            lead = 6;
        if (!$value$plusargs("swap=%d", swap))
            swap = 0;
        if (!$value$plusargs("source_time_constant=%g", source_time_constant))
            source_time_constant = 5.0;
        set_sources(differences[0]);
        inp = source_p;
        inn = source_n;
        vpre = source_n;
        forever begin
            #(SOURCE_STEP);
            if (source_time_constant > 0.0) begin
                inp = source_p + (inp - source_p) * $exp(-SOURCE_STEP / source_time_constant);
                inn = source_n + (inn - source_n) * $exp(-SOURCE_STEP / source_time_constant);
                vpre = source_n + (vpre - source_n) * $exp(-SOURCE_STEP / source_time_constant);
            end else begin
                inp = source_p;
                inn = source_n;
                vpre = source_n;
            end
        end
    end

    function automatic void set_sources(input real step);
        if (swap != 0)
            step = -step;
        source_p = vcm + step / 2;
        source_n = vcm - step / 2;
    endfunction

    // sample each decision as latch rises, then set the next level 1 ns later
    always @(posedge latch) begin
        latch_count++;
        if (latch_count > lead && latch_count <= lead + DECISIONS) begin
            index = latch_count - lead - 1;
            #0.001;
            swing[index] = column.dut.sample_n - column.dut.sample_p;
            difference[index] = inp - inn;
            #0.999;
            if (index + 1 < DECISIONS)
                set_sources(differences[index + 1]);
        end
        if (latch_count > lead + 1 && latch_count <= lead + DECISIONS + 1)
            decision[latch_count - lead - 2] = out;
        if (latch_count == lead + DECISIONS + 1)
            print_report();
    end

    task automatic print_report();
        real gain_small;
        real gain_large;

        gain_small = (swing[0] - swing[1]) / (difference[0] - difference[1]);
        gain_large = (swing[2] - swing[3]) / (difference[2] - difference[3]);
        for (int index = 0; index < DECISIONS; index++)
            $display("decision_%0d = %0d difference_mv = %.4f swing_mv = %.4f",
                     index, decision[index], difference[index] * 1e3, swing[index] * 1e3);
        $display("output_common_mode = %.5f", (column.dut.sample_p + column.dut.sample_n) / 2);
        $display("model_gain_small = %.5f", gain_small);
        $display("model_gain_large = %.5f", gain_large);
        $finish;
    endtask

    // stop a run that never reports
    initial begin
        #(RELEASE + (lead + DECISIONS + 4) * 8 * TICK);
        $fatal(1, "rodqcc_model_gain_tb: no report after %0d decisions", lead + DECISIONS + 4);
    end

endmodule
