`timescale 1ps / 1ps

// bench source: PRBS 2^7-1 (x^7 + x^6 + 1) on the bit clock, seeded with ones
module prbs7 (
    input  logic [0:0] bit_clock,
    output logic [0:0] data
);

    logic [6:0] state = 7'h7f;

    always_ff @(posedge bit_clock[0]) state <= {state[5:0], state[6] ^ state[5]};

    assign data[0] = state[6];

endmodule
