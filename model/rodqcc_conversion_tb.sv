// rodqcc single-slope conversion testbench

`timescale 1ns/1fs

module rodqcc_conversion_tb;

    localparam real TICK = 6.25;
    localparam real RELEASE = 50.0;
    localparam real SOURCE_STEP = 1.0;
    localparam real SETTLED = 1.0e-7;
    localparam int CODES = 1024;
    localparam int IDLE_DECISIONS = 4;

    real vdd = 1.8;
    real ramp_low = 0.15;
    real ramp_high = 0.45;
    real pixel_low = 0.16;
    real pixel_high = 0.44;
    real source_time_constant = 5.0;
    real inp;
    real inn;
    real vpre;
    real pixel;
    real ramp;
    integer pixels = 8;
    integer seed = 1;
    integer pixel_index = 0;
    integer step = -IDLE_DECISIONS;
    integer code = -1;
    integer result_file;
    string result_path;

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

    // read the run settings
    initial begin
        if (!$value$plusargs("pixels=%d", pixels))
            pixels = 8;
        if (!$value$plusargs("pixel_low=%g", pixel_low))
            pixel_low = 0.16;
        if (!$value$plusargs("pixel_high=%g", pixel_high))
            pixel_high = 0.44;
        if (!$value$plusargs("rodqcc_seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("vdd=%g", vdd))
            vdd = 1.8;
        if (!$value$plusargs("result=%s", result_path))
            $fatal(1, "rodqcc_conversion_tb: no +result=FILE given");
        if (pixels < 2)
            $fatal(1, "rodqcc_conversion_tb: at least two pixel levels are needed");
        result_file = $fopen(result_path, "w");
        if (result_file == 0)
            $fatal(1, "rodqcc_conversion_tb: cannot write %s", result_path);
        pixel = pixel_level(0);
        ramp = ramp_low;
        inp = pixel;
        inn = ramp;
        vpre = ramp;
    end

    function automatic real pixel_level(input integer index);
        return pixel_low + (pixel_high - pixel_low) * index / (pixels - 1);
    endfunction

    // drive the column line, the ramp and its copy through the source time constant
    // A line within SETTLED of its source is set to it, which ends its events.
    always begin
        #(SOURCE_STEP);
        inp = pixel + (inp - pixel) * $exp(-SOURCE_STEP / source_time_constant);
        inn = ramp + (inn - ramp) * $exp(-SOURCE_STEP / source_time_constant);
        vpre = ramp + (vpre - ramp) * $exp(-SOURCE_STEP / source_time_constant);
        if ((inp - pixel) < SETTLED && (pixel - inp) < SETTLED)
            inp = pixel;
        if ((inn - ramp) < SETTLED && (ramp - inn) < SETTLED)
            inn = ramp;
        if ((vpre - ramp) < SETTLED && (ramp - vpre) < SETTLED)
            vpre = ramp;
    end

    // count decisions until the ramp passes the pixel
    // At each latch rise the decision on ramp step `step - 1` is sampled, and out still holds
    // the one on step `step - 2`. The ramp then takes its next step 1 ns later, as the
    // benches set their inputs.
    always @(posedge latch) begin
        if (step >= 2 && code < 0) begin
            if (out === 1'bx || out === 1'bz)
                $fatal(1, "rodqcc_conversion_tb: unknown decision on ramp step %0d", step - 2);
            if (out == 1'b0)
                code = step - 2;
        end

        if (step == CODES + 1) begin
            if (code < 0)
                code = CODES;
            $fwrite(result_file, "%.6f,%0d,%0d\n", pixel, seed, code);
            $display("pixel %0d of %0d: %.4f V, code %0d", pixel_index + 1, pixels, pixel, code);
            pixel_index++;
            if (pixel_index == pixels) begin
                $fclose(result_file);
                $finish;
            end
            step = -IDLE_DECISIONS;
            code = -1;
        end

        #1;
        if (step == -IDLE_DECISIONS)
            pixel = pixel_level(pixel_index);
        if (step < 0)
            ramp = ramp_low;
        else if (step < CODES)
            ramp = ramp_low + (ramp_high - ramp_low) * step / CODES;
        step++;
    end

endmodule
