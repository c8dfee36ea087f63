// Trim calibration, row decode and data polarity for the brasense column.
module brasense_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic        din,
    input  logic        force_en,
    input  logic [4:0]  force_code,
    input  logic        sa_out,      // 1 = BL won
    output logic [15:0] row,
    output logic        dsel_t,
    output logic        dsel_c,
    output logic [4:0]  trim,
    output logic        din_phys,
    output logic        dout,
    output logic        cal_done
);

    // SAR STATE
    logic [4:0] code;
    logic [4:0] trial;                // one-hot, bit under decision

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= 5'b10000;
            trial    <= 5'b10000;
            cal_done <= 1'b0;
        end else if (!cal_done) begin
            // A BL win clears the trial bit because a higher code adds trim on BL.
            if (sa_out)
                code <= (code & ~trial) | (trial >> 1);
            else
                code <= code | (trial >> 1);

            trial <= trial >> 1;
            if (trial[0])
                cal_done <= 1'b1;
        end
    end

    // TRIM MAPPING
    logic [4:0] selected_code;

    assign selected_code = force_en ? force_code : code;
    assign trim[4]       = selected_code[4];
    assign trim[3:0]     = selected_code[4] ? selected_code[3:0] : ~selected_code[3:0];

    // ROW AND DUMMY DECODE
    // Cell wordlines stay closed until calibration has finished. Both dummy
    // wordlines are selected during calibration to give each bitline a read's load.
    always_comb begin
        row       = '0;
        row[addr] = cal_done;
    end

    assign dsel_c = ~cal_done | ~addr[3];
    assign dsel_t = ~cal_done | addr[3];

    // DATA POLARITY
    assign din_phys = din ^ addr[3];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dout <= 1'b0;
        else
            dout <= sa_out ^ addr[3];
    end

endmodule
