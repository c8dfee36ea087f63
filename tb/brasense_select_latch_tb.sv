// Self-checking testbench of the cycle-start select latch.
`timescale 1ns/1ps

module brasense_select_latch_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] row_next = 'x;
    logic        dsel_t_next = 'x, dsel_c_next = 'x, din_next = 'x;
    logic [4:0]  trim_next = 'x;
    logic [15:0] row;
    logic        dsel_t, dsel_c, din_phys;
    logic [4:0]  trim;

    int failures = 0;
    int unknown_outputs = 0;

    brasense_select_latch dut (.*);

    // CLOCK
    // High from 17 ns to 23 ns of a 20 ns cycle, as in the read bench.
    initial begin
        #17;
        forever begin
            clk = 1'b1;
            #6 clk = 1'b0;
            #14;
        end
    end

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %0t: %s", $time, message);
        end
    endtask

    // Icarus misreads $isunknown of a concatenation in an if, so the X test is a reduction XOR.
    function automatic logic [23:0] outputs();
        return {row, dsel_t, dsel_c, trim, din_phys};
    endfunction

    // RESET
    initial begin
        #1 rst_n = 1'b0;
        #4;
        if (^outputs() === 1'bx) unknown_outputs++;
        check(outputs() == {16'd0, 1'b1, 1'b1, 5'b1_0000, 1'b0}, "reset values");
        #5 rst_n = 1'b1;

        // NEW SELECTS AT THE RISING EDGE, TAKEN AT THE FALLING EDGE ONLY
        repeat (4) begin
            logic [23:0] held, next;
            @(posedge clk);
            #0.5;
            held = outputs();
            next = {16'd1 << $urandom_range(15), 2'($urandom), 5'($urandom), 1'($urandom)};
            {row_next, dsel_t_next, dsel_c_next, trim_next, din_next} = next;
            #5;
            check(outputs() == held, "outputs moved before the falling edge");
            @(negedge clk);
            #0.5;
            if (^outputs() === 1'bx) unknown_outputs++;
            check(outputs() == next, $sformatf("latched %h, expected %h", outputs(), next));
        end

        // ASYNCHRONOUS RESET
        #3 rst_n = 1'b0;
        #0.5 check(outputs() == {16'd0, 1'b1, 1'b1, 5'b1_0000, 1'b0}, "reset without a clock");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
