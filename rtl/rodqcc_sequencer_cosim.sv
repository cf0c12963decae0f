// rodqcc sequencer for d_cosim

`timescale 1ns/1ps

// Pack the ports into one input and one output vector
// The cosimulation interface does not keep the declared port order, so the
// pins are mapped by bit position. d_cosim pin lists run from the most
// significant bit down (clk and cs_reset come first).
module rodqcc_sequencer_cosim (
    input  logic [2:0] digital_in,
    output logic [5:0] digital_out
);

    rodqcc_sequencer sequencer (
        .clk       (digital_in[2]),
        .rst_n     (digital_in[1]),
        .enable    (digital_in[0]),
        .cs_reset  (digital_out[5]),
        .out_reset (digital_out[4]),
        .transfer  (digital_out[3]),
        .own_input (digital_out[2]),
        .latch     (digital_out[1]),
        .valid     (digital_out[0])
    );

endmodule
