`timescale 1ns / 1ps

module controller_bench;

    localparam realtime Period = 1000.0 / 175.0;
    localparam int LineChars = 256;
    localparam int Fields = 12;
    localparam int ShownMismatches = 10;

    logic        clock = 1'b0;
    logic        reset_n;
    logic        late;
    logic        preset_load;
    logic [5:0]  preset_code;
    logic [5:0]  code;
    logic        data_sign_i, data_sign_q, edge_sign_i, edge_sign_q;
    logic [15:0] data_unit, edge_unit;

    controller dut (.*);

    // first rising edge one period in, after the first vector is driven
    initial begin
        #(Period);
        forever begin
            clock = 1'b1;
            #(Period / 2);
            clock = 1'b0;
            #(Period / 2);
        end
    end

    typedef struct packed {
        logic [5:0]  code;
        logic        data_sign_i;
        logic        data_sign_q;
        logic [15:0] data_unit;
        logic        edge_sign_i;
        logic        edge_sign_q;
        logic [15:0] edge_unit;
    } outputs_t;

    int          file;
    int          failures = 0;
    int          checks = 0;
    int          cycles = -1;
    int          vectors = 0;
    logic        reading = 1'b1;
    logic        compare = 1'b0;
    logic        seen_reset = 1'b0;
    logic [8*LineChars-1:0] line;
    logic [8*LineChars-1:0] path;
    logic [8*LineChars-1:0] extra;
    outputs_t    expected;

    // four-state, so that a field read as x is caught
    integer reset_field, late_field, preset_load_field, preset_code_field, late_delay_ps;
    integer code_field, data_i_field, data_q_field, edge_i_field, edge_q_field;
    logic [15:0] data_unit_field, edge_unit_field;

    function automatic logic [7:0] first_char(input logic [8*LineChars-1:0] text);
        for (int index = LineChars - 1; index >= 0; index--)
            if (text[8*index +: 8] != 8'd0) return text[8*index +: 8];
        return 8'd0;
    endfunction

    function automatic logic outside(input integer value, input int low, input int high);
        return $isunknown(value) || value < low || value > high;
    endfunction

    // late must move after the synchronous inputs and before the next edge
    function automatic logic garbled(input int count);
        return count != Fields
            || outside(reset_field, 0, 1) || outside(late_field, 0, 1) || outside(preset_load_field, 0, 1)
            || outside(preset_code_field, 0, 63) || outside(code_field, 0, 63)
            || outside(data_i_field, 0, 1) || outside(data_q_field, 0, 1)
            || outside(edge_i_field, 0, 1) || outside(edge_q_field, 0, 1)
            || $isunknown({data_unit_field, edge_unit_field})
            || outside(late_delay_ps, int'(Period * 250.0) + 1, int'(Period * 1000.0) - 1);
    endfunction

    task automatic check_outputs(input int vector);
        outputs_t actual;
        actual = {code, data_sign_i, data_sign_q, data_unit, edge_sign_i, edge_sign_q, edge_unit};
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= ShownMismatches)
                $display("mismatch at vector %0d: code %0d data %b %b %h edge %b %b %h, expected code %0d data %b %b %h edge %b %b %h",
                         vector, actual.code, actual.data_sign_i, actual.data_sign_q, actual.data_unit,
                         actual.edge_sign_i, actual.edge_sign_q, actual.edge_unit,
                         expected.code, expected.data_sign_i, expected.data_sign_q, expected.data_unit,
                         expected.edge_sign_i, expected.edge_sign_q, expected.edge_unit);
        end
    endtask

    // a missing, short or garbled file adds failures, so it can never pass
    task automatic fail_reading(input string message);
        $display("vector file: %0s", message);
        failures++;
        reading = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            fail_reading("no +vectors=FILE given");
        end else begin
            file = $fopen(path, "r");
            if (file == 0) fail_reading($sformatf("cannot open %0s", path));
        end

        while (reading) begin
            if (!$fgets(line, file)) begin
                reading = 1'b0;
            end else if (first_char(line) == "#") begin
                // comment
            end else if (cycles < 0) begin
                if ($sscanf(line, "cycles %d", cycles) != 1 || cycles < 0) fail_reading("no cycle count");
            end else if (garbled($sscanf(line, "%d %d %d %d %d %d %d %d %h %d %d %h %s",
                                         reset_field, late_field, preset_load_field, preset_code_field,
                                         late_delay_ps, code_field, data_i_field, data_q_field, data_unit_field,
                                         edge_i_field, edge_q_field, edge_unit_field, extra))) begin
                fail_reading($sformatf("garbled vector %0d", vectors + 1));
            end else begin
                // synchronous inputs a quarter period after the edge, where the last outputs are compared
                #(Period / 4);
                if (compare) check_outputs(vectors);
                reset_n     = reset_field[0];
                preset_load = preset_load_field[0];
                preset_code = preset_code_field[5:0];

                // late moves as an asynchronous input, well away from either edge
                #(late_delay_ps / 1000.0 - Period / 4);
                late = late_field[0];

                vectors++;
                seen_reset = seen_reset || !reset_field[0];
                compare = seen_reset;
                expected = {code_field[5:0], data_i_field[0], data_q_field[0], data_unit_field,
                            edge_i_field[0], edge_q_field[0], edge_unit_field};
                @(posedge clock);
            end
        end

        #(Period / 4);
        if (compare) check_outputs(vectors);
        if (file != 0) $fclose(file);
        if (cycles < 0 && file != 0 && failures == 0) begin
            $display("vector file: no cycle count");
            failures++;
        end
        if (cycles >= 0 && vectors != cycles) begin
            $display("vector file: %0d vectors, not %0d", vectors, cycles);
            failures += vectors < cycles ? cycles - vectors : vectors - cycles;
        end
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
