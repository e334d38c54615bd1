`timescale 1ps / 1ps

// the controller and the bench's prbs source in one d_cosim instance, because libvvp runs
// only one Icarus simulation in a process
module bench_logic (
    input  logic [10:0] inputs,
    output logic [5:0]  code,
    output logic [17:0] data_controls,
    output logic [17:0] edge_controls,
    output logic [0:0]  data
);

    controller_cosim controller (
        .inputs        (inputs[9:0]),
        .code          (code),
        .data_controls (data_controls),
        .edge_controls (edge_controls)
    );

    prbs7 source (
        .bit_clock (inputs[10:10]),
        .data      (data)
    );

endmodule
