// rodqcc model column

`timescale 1ns/1fs

module rodqcc_model_column #(
    parameter real TICK = 6.25,
    parameter real RELEASE = 50.0
) (
    input  real  vdd,
    input  real  inp,
    input  real  inn,
    input  real  vpre,
    output logic latch,
    output logic out,
    output logic out_b
);

    real vss = 0.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cs_reset;
    logic out_reset;
    logic transfer;
    logic own_input;

    rodqcc_sequencer sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (1'b1),
        .cs_reset  (cs_reset),
        .out_reset (out_reset),
        .transfer  (transfer),
        .own_input (own_input),
        .latch     (latch),
        .valid     ()
    );

    rodqcc_model dut (
        .vdd       (vdd),
        .vss       (vss),
        .inp       (inp),
        .inn       (inn),
        .vpre      (vpre),
        .cs_reset  (cs_reset),
        .out_reset (out_reset),
        .transfer  (transfer),
        .own_input (own_input),
        .latch     (latch),
        .out       (out),
        .out_b     (out_b)
    );

    // clock at eight times the decision rate, first rise half a period in
    initial begin
        #(TICK / 2);
        forever begin
            clk = 1'b1;
            #(TICK / 2);
            clk = 1'b0;
            #(TICK / 2);
        end
    end

    // release reset early for the lead-in
    initial begin
        #(RELEASE);
        rst_n = 1'b1;
    end

endmodule
