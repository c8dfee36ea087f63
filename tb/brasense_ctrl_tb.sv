`timescale 1ns/1ps

module brasense_ctrl_tb;

    // DUT SIGNALS
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  addr = '0;
    logic        din = 1'b0;
    logic        force_en = 1'b0;
    logic [4:0]  force_code = '0;
    logic        sa_out;
    logic [15:0] row;
    logic        dsel_t;
    logic        dsel_c;
    logic [4:0]  trim;
    logic        din_phys;
    logic        dout;
    logic        cal_done;

    brasense_ctrl dut (.*);

    // CLOCK
    always #5 clk = ~clk;

    // BEHAVIOURAL LATCH
    localparam real LEVER_MV = 2.0;      // BL advantage per trim unit
    localparam int  MAX_CAL_CYCLES = 40;

    real  offset_mv = 0.0;               // BL advantage with no trim
    logic latch_decision = 1'b0;
    logic override_en = 1'b0;
    logic override_value = 1'b0;

    function automatic int signed_trim(input logic [4:0] value);
        return value[4] ? int'(value[3:0]) : -int'(value[3:0]);
    endfunction

    function automatic int code_to_signed(input int code);
        return (code >= 16) ? code - 16 : code - 15;
    endfunction

    function automatic logic [4:0] expected_trim(input logic [4:0] code);
        return code[4] ? code : {1'b0, ~code[3:0]};
    endfunction

    function automatic int trim_to_code(input logic [4:0] value);
        logic [3:0] magnitude;
        magnitude = value[4] ? value[3:0] : ~value[3:0];
        return {value[4], magnitude};
    endfunction

    function automatic logic bl_wins(input int signed_units);
        return (offset_mv + LEVER_MV * signed_units) > 0.0;
    endfunction

    // The latch fires mid-cycle on the trim code settled since the last rising edge.
    always @(negedge clk)
        latch_decision <= (^trim === 1'bx) ? 1'bx : bl_wins(signed_trim(trim));

    assign sa_out = override_en ? override_value : latch_decision;

    // BOOKKEEPING
    int failures = 0;
    int unknown_outputs = 0;
    bit reset_applied = 1'b0;

    // Icarus 13 takes an if branch on $isunknown of a concatenation even when it returns 0.
    // The reduction XOR test is used for every X or Z check instead.
    logic [25:0] outputs;
    assign outputs = {row, dsel_t, dsel_c, trim, din_phys, dout, cal_done};

    always @(negedge clk)
        if (reset_applied && (^outputs === 1'bx))
            unknown_outputs++;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %0t: %s", $time, message);
        end
    endtask

    task automatic next_cycle(input int count = 1);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Before cal_done no cell wordline may open, and both dummies must be selected.
    task automatic check_calibration_selects(input string phase);
        check(row == '0 && dsel_t && dsel_c,
              $sformatf("%s: row %h dsel_t %b dsel_c %b with addr %0d", phase, row, dsel_t, dsel_c, addr));
    endtask

    // CALIBRATION RUN
    task automatic calibrate(input real offset, output int cycles, output int final_code);
        int reference;

        offset_mv = offset;
        override_en = 1'b0;
        force_en = 1'b0;

        rst_n = 1'b0;
        reset_applied = 1'b1;
        #1;
        check(!cal_done, "cal_done not cleared by reset");
        check(trim == 5'b1_0000, $sformatf("reset trim %b, expected 1_0000", trim));
        check_calibration_selects("reset");
        next_cycle(2);
        rst_n = 1'b1;

        cycles = 0;
        while (!cal_done && cycles <= MAX_CAL_CYCLES) begin
            addr = 4'(cycles);
            #1;
            check_calibration_selects("calibration");
            next_cycle();
            cycles++;
        end
        check(cycles <= MAX_CAL_CYCLES, $sformatf("offset %.1f mV: cal_done missing after %0d cycles", offset, cycles));

        // bracket check
        final_code = trim_to_code(trim);
        reference = 0;
        for (int c = 0; c < 32; c++)
            if (!bl_wins(code_to_signed(c)))
                reference = c;
        check(final_code == reference,
              $sformatf("offset %.1f mV: code %0d, expected %0d", offset, final_code, reference));
        check(final_code == 0 || !bl_wins(code_to_signed(final_code)),
              $sformatf("offset %.1f mV: BL still wins at code %0d", offset, final_code));
        check(final_code == 31 || bl_wins(code_to_signed(final_code + 1)),
              $sformatf("offset %.1f mV: BLB still wins at code %0d", offset, final_code + 1));

        $display("offset %6.1f mV: cal_done after %0d cycles, code %2d, trim %b_%b",
                 offset, cycles, final_code, trim[4], trim[3:0]);
    endtask

    // CHECKS AFTER CALIBRATION
    task automatic check_hold(input logic [4:0] calibrated);
        override_en = 1'b1;
        for (int i = 0; i < 6; i++) begin
            override_value = i[0];
            next_cycle();
            check(trim == calibrated && cal_done, $sformatf("trim moved to %b after cal_done", trim));
        end
        override_en = 1'b0;
    endtask

    task automatic check_decode;
        for (int a = 0; a < 16; a++) begin
            addr = 4'(a);
            #1;
            check(row == 16'(1) << a, $sformatf("addr %0d: row %h", a, row));
            check(dsel_t == addr[3] && dsel_c == !addr[3],
                  $sformatf("addr %0d: dsel_t %b dsel_c %b", a, dsel_t, dsel_c));
        end
    endtask

    task automatic check_polarity;
        for (int a = 0; a < 16; a++) begin
            addr = 4'(a);
            for (int d = 0; d < 2; d++) begin
                din = d[0];
                #1;
                check(din_phys == (din ^ addr[3]), $sformatf("addr %0d din %0d: din_phys %b", a, d, din_phys));
            end
        end
        din = 1'b0;

        override_en = 1'b1;
        for (int a = 0; a < 16; a++) begin
            addr = 4'(a);
            for (int s = 0; s < 2; s++) begin
                override_value = s[0];
                next_cycle();
                check(dout == (s[0] ^ addr[3]), $sformatf("addr %0d sa_out %0d: dout %b", a, s, dout));
            end
        end
        override_en = 1'b0;
    endtask

    task automatic check_force(input logic [4:0] calibrated);
        force_en = 1'b1;

        // corner codes
        force_code = 5'd0;  #1; check(trim == 5'b0_1111, $sformatf("force 0: trim %b", trim));
        force_code = 5'd15; #1; check(trim == 5'b0_0000, $sformatf("force 15: trim %b", trim));
        force_code = 5'd16; #1; check(trim == 5'b1_0000, $sformatf("force 16: trim %b", trim));
        force_code = 5'd31; #1; check(trim == 5'b1_1111, $sformatf("force 31: trim %b", trim));

        // every code, with clocks running
        override_en = 1'b1;
        for (int c = 0; c < 32; c++) begin
            force_code = 5'(c);
            override_value = c[0];
            next_cycle();
            check(trim == expected_trim(5'(c)), $sformatf("force %0d: trim %b", c, trim));
        end
        override_en = 1'b0;

        force_en = 1'b0;
        #1;
        check(trim == calibrated, $sformatf("trim %b after force release, expected %b", trim, calibrated));
    endtask

    // SEQUENCE
    real offsets[] = '{-45.0, -23.3, -9.0, -1.2, 0.0, 0.7, 5.5, 17.9, 29.0, 45.0};

    initial begin
        int cycles;
        int final_code;
        logic [4:0] calibrated;

        $timeformat(-9, 1, " ns", 0);

        // state is unknown until the first reset
        next_cycle(2);

        foreach (offsets[k]) begin
            calibrate(offsets[k], cycles, final_code);
            calibrated = trim;
            check_hold(calibrated);
            check_decode();
            check_polarity();
            check_force(calibrated);
        end

        // reset in the middle of a calibration
        offset_mv = 12.0;
        rst_n = 1'b0;
        next_cycle();
        rst_n = 1'b1;
        next_cycle(2);
        calibrate(-7.5, cycles, final_code);

        // forced code during calibration still opens the rows
        force_en = 1'b1;
        force_code = 5'd20;
        rst_n = 1'b0;
        next_cycle(2);
        rst_n = 1'b1;
        cycles = 0;
        while (!cal_done && cycles <= MAX_CAL_CYCLES) begin
            addr = 4'(15 - cycles);
            #1;
            check_calibration_selects("forced calibration");
            next_cycle();
            cycles++;
        end
        check(cal_done && cycles <= MAX_CAL_CYCLES, "cal_done missing with force_en held");
        check(trim == expected_trim(5'd20), $sformatf("forced trim %b during calibration", trim));
        check_decode();
        force_en = 1'b0;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
