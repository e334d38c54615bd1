`timescale 1ps / 1ps

// ports are vectors because d_cosim maps nodes by position, most significant bit first;
// no vector is wider than 32 bits, because ivlng hangs at the first change of a wider one
module controller_cosim (
    input  logic [9:0]  inputs,
    output logic [5:0]  code,
    output logic [17:0] data_controls,
    output logic [17:0] edge_controls
);

    controller core (
        .clock       (inputs[0]),
        .reset_n     (inputs[1]),
        .late        (inputs[2]),
        .preset_load (inputs[3]),
        .preset_code (inputs[9:4]),
        .code        (code),
        .data_sign_i (data_controls[17]),
        .data_sign_q (data_controls[16]),
        .data_unit   (data_controls[15:0]),
        .edge_sign_i (edge_controls[17]),
        .edge_sign_q (edge_controls[16]),
        .edge_unit   (edge_controls[15:0])
    );

endmodule
