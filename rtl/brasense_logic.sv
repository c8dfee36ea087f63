// Controller and select latch of the brasense column, as placed and routed.
module brasense_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic        din,
    input  logic        force_en,     // production test
    input  logic [4:0]  force_code,   // production test
    input  logic        sa_out,
    output logic [15:0] row,
    output logic        dsel_t,
    output logic        dsel_c,
    output logic [4:0]  trim,
    output logic        din_phys,
    output logic        dout,
    output logic        cal_done
);

    logic [15:0] row_next;
    logic        dsel_t_next, dsel_c_next, din_next;
    logic [4:0]  trim_next;

    brasense_ctrl ctrl (
        .clk        (clk),
        .rst_n      (rst_n),
        .addr       (addr),
        .din        (din),
        .force_en   (force_en),
        .force_code (force_code),
        .sa_out     (sa_out),
        .row        (row_next),
        .dsel_t     (dsel_t_next),
        .dsel_c     (dsel_c_next),
        .trim       (trim_next),
        .din_phys   (din_next),
        .dout       (dout),
        .cal_done   (cal_done)
    );

    brasense_select_latch selects (
        .clk         (clk),
        .rst_n       (rst_n),
        .row_next    (row_next),
        .dsel_t_next (dsel_t_next),
        .dsel_c_next (dsel_c_next),
        .trim_next   (trim_next),
        .din_next    (din_next),
        .row         (row),
        .dsel_t      (dsel_t),
        .dsel_c      (dsel_c),
        .trim        (trim),
        .din_phys    (din_phys)
    );

endmodule
