`timescale 1ns / 1ps

module controller_reset;

    localparam realtime Period = 1000.0 / 175.0;
    localparam int ResetCycles = 4;
    localparam int RunCycles = 8;
    localparam int OutputBits = 42;

    logic        clock = 1'b0;
    logic        reset_n;
    logic        late;
    logic        preset_load;
    logic [5:0]  preset_code;
    logic [5:0]  code;
    logic        data_sign_i, data_sign_q, edge_sign_i, edge_sign_q;
    logic [15:0] data_unit, edge_unit;

    controller dut (.*);

    wire [OutputBits-1:0] outputs = {code, data_sign_i, data_sign_q, data_unit,
                                     edge_sign_i, edge_sign_q, edge_unit};

    // bits ever read as x or z from the last reset edge on; the figures count bits, not ports
    logic [OutputBits-1:0] unknown = '0;

    function automatic int count_unknown(input logic [OutputBits-1:0] bits);
        int count = 0;
        for (int index = 0; index < OutputBits; index++)
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample();
        for (int index = 0; index < OutputBits; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
    endtask

    initial begin
        forever begin
            #(Period / 2);
            clock = ~clock;
        end
    end

    // late stays high throughout, so that a register left unknown by reset reaches the code
    // through the majority vote within a few cycles instead of being masked by zeros
    initial begin
        reset_n     = 1'b0;
        late        = 1'b1;
        preset_load = 1'b0;
        preset_code = 6'd37;

        #(Period / 4);
        $display("output_bits = %0d", OutputBits);
        $display("unknown_before_reset = %0d", count_unknown(outputs));

        repeat (ResetCycles) @(posedge clock);
        #(Period / 4);
        sample();
        reset_n = 1'b1;

        repeat (RunCycles) begin
            @(posedge clock);
            #(Period / 4);
            sample();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
