// rodqcc sequencer for d_cosim

`timescale 1ns/1ps

// Pack the ports into one input and one output vector
// The cosimulation interface does not keep the declared port order, so the
// pins are mapped by bit position. d_cosim pin lists run from the most
// significant bit down (clk and cs_reset come first). The benches run the
// comparator without pause, so enable is tied high and valid is left open.
module rodqcc_sequencer_cosim (
    input  logic [1:0] digital_in,
    output logic [4:0] digital_out
);

    rodqcc_sequencer sequencer (
        .clk       (digital_in[1]),
        .rst_n     (digital_in[0]),
        .enable    (1'b1),
        .cs_reset  (digital_out[4]),
        .out_reset (digital_out[3]),
        .transfer  (digital_out[2]),
        .own_input (digital_out[1]),
        .latch     (digital_out[0]),
        .valid     ()
    );

endmodule
