// Single-vector wrapper of brasense_ctrl for ngspice d_cosim.
`timescale 1ns/1ps

module brasense_ctrl_cosim (
    input  logic [13:0] in_vec,
    output logic [25:0] out_vec
);

    brasense_ctrl ctrl (
        .clk        (in_vec[13]),
        .rst_n      (in_vec[12]),
        .force_en   (in_vec[11]),
        .force_code (in_vec[10:6]),
        .addr       (in_vec[5:2]),
        .din        (in_vec[1]),
        .sa_out     (in_vec[0]),
        .row        (out_vec[25:10]),
        .dsel_t     (out_vec[9]),
        .dsel_c     (out_vec[8]),
        .trim       (out_vec[7:3]),
        .din_phys   (out_vec[2]),
        .dout       (out_vec[1]),
        .cal_done   (out_vec[0])
    );

endmodule
