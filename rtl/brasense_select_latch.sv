// Cycle-start latch that holds the controller's column selects through a whole read cycle.
module brasense_select_latch (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] row_next,
    input  logic        dsel_t_next,
    input  logic        dsel_c_next,
    input  logic [4:0]  trim_next,
    input  logic        din_next,
    output logic [15:0] row,
    output logic        dsel_t,
    output logic        dsel_c,
    output logic [4:0]  trim,
    output logic        din_phys
);

    // The controller's outputs change after the rising clock edge, while the dummy wordline
    // is still open into the next precharge. They reach the column at the falling edge, which
    // must come after DWLE falls and before WLE rises.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            row      <= '0;
            dsel_t   <= 1'b1;          // both dummies selected during calibration
            dsel_c   <= 1'b1;
            trim     <= 5'b1_0000;     // the SAR's first trial code
            din_phys <= 1'b0;
        end else begin
            row      <= row_next;
            dsel_t   <= dsel_t_next;
            dsel_c   <= dsel_c_next;
            trim     <= trim_next;
            din_phys <= din_next;
        end
    end

endmodule
