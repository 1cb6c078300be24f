`timescale 1ns / 1ps

// vlnggen reorders the ports of its top module, so d_cosim is given one
// input and one output vector, each listed MSB first in the netlist
module sequencer_cosim (
    input  logic [4:0]  pins_in,
    output logic [10:0] pins_out
);

    sequencer core (
        .clk      (pins_in[4]),
        .rst_n    (pins_in[3]),
        .test_key (pins_in[2]),
        .uv       (pins_in[1]),
        .ov       (pins_in[0]),
        .test     (pins_out[10]),
        .bleed    (pins_out[9]),
        .en1      (pins_out[8]),
        .en4      (pins_out[7]),
        .en15     (pins_out[6]),
        .check    (pins_out[5]),
        .test_done(pins_out[4]),
        .test_pass(pins_out[3]),
        .fail_step(pins_out[2:0])
    );

endmodule
