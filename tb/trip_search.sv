// Bench-side bisection of the latch trip point, driven by one decision a clock.
`timescale 1ns/1ps

module trip_search (
    input  logic [2:0] in_vec,        // {clk, start, decision}
    output logic [8:0] out_vec        // {done, code[7:0]}
);

    logic       clk, start, decision;
    logic [7:0] code, trial;
    logic       done;

    assign {clk, start, decision} = in_vec;
    assign out_vec = {done, code};

    // BISECTION
    // A decision of 1 means BL won, so the applied signal was above the trip point.
    always_ff @(posedge clk or negedge start) begin
        if (!start) begin
            code  <= 8'b1000_0000;
            trial <= 8'b1000_0000;
            done  <= 1'b0;
        end else if (!done) begin
            if (decision)
                code <= (code & ~trial) | (trial >> 1);
            else
                code <= code | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0])
                done <= 1'b1;
        end
    end

endmodule
