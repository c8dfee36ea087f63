// Controller and trip-point search in one Icarus instance for the calibration bench.
`timescale 1ns/1ps

module cal_cosim (
    input  logic [15:0] in_vec,       // {controller inputs, search clock, search start}
    output logic [34:0] out_vec       // {controller outputs, search done, search code}
);

    brasense_ctrl_cosim controller (
        .in_vec  (in_vec[15:2]),
        .out_vec (out_vec[34:9])
    );

    trip_search search (
        .in_vec  ({in_vec[1], in_vec[0], in_vec[2]}),
        .out_vec (out_vec[8:0])
    );

endmodule
