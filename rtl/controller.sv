module controller (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        late,
    input  logic        preset_load,
    input  logic [5:0]  preset_code,
    output logic [5:0]  code,
    output logic        data_sign_i,
    output logic        data_sign_q,
    output logic [15:0] data_unit,
    output logic        edge_sign_i,
    output logic        edge_sign_q,
    output logic [15:0] edge_unit
);

    localparam logic [5:0] EdgeLead = 6'd16;

    logic       late_meta, late_sync;
    logic [1:0] history;
    logic [5:0] next_code;
    logic       step_down;

    function automatic logic [17:0] decode(input logic [5:0] value);
        logic [1:0] quadrant;
        logic [4:0] q_units;
        logic [31:0] units;
        quadrant = value[5:4];
        q_units  = quadrant[0] ? 5'd16 - {1'b0, value[3:0]} : {1'b0, value[3:0]};
        units    = ~(32'hFFFF_FFFF << q_units);
        // sign_i, sign_q, units
        return {quadrant[1] ^ quadrant[0], quadrant[1], units[15:0]};
    endfunction

    // majority of the last three synchronised samples
    assign step_down = (late_sync & history[0]) | (history[0] & history[1]) | (late_sync & history[1]);

    assign next_code = preset_load ? preset_code : step_down ? code - 6'd1 : code + 6'd1;

    // synchronous reset, because it loads a port value
    always_ff @(posedge clock) begin
        if (!reset_n) begin
            late_meta <= 1'b0;
            late_sync <= 1'b0;
            history   <= 2'b00;
            code      <= preset_code;
            {data_sign_i, data_sign_q, data_unit} <= decode(preset_code);
            {edge_sign_i, edge_sign_q, edge_unit} <= decode(preset_code - EdgeLead);
        end else begin
            late_meta <= late;
            late_sync <= late_meta;
            history   <= {history[0], late_sync};
            code      <= next_code;
            {data_sign_i, data_sign_q, data_unit} <= decode(next_code);
            {edge_sign_i, edge_sign_q, edge_unit} <= decode(next_code - EdgeLead);
        end
    end

endmodule
