// Calibration bench top: the controller followed by two bisections of the latch trip point.
`timescale 1ns/1ps

module cal_top (
    input  logic [2:0]  in_vec,       // {clk, rst_n, sa_out}
    output logic [29:0] out_vec
);

    localparam int SEARCH_BITS = 8;
    localparam logic [SEARCH_BITS-1:0] SEARCH_MID = 1 << (SEARCH_BITS - 1);
    localparam logic [4:0] ZERO_TRIM_CODE = 5'd16;   // trim 1_0000, no unit connected

    logic clk, rst_n, sa_out;
    assign {clk, rst_n, sa_out} = in_vec;

    // CONTROLLER
    logic        force_en;
    logic [15:0] row;
    logic        ctrl_dsel_t, ctrl_dsel_c;
    logic [4:0]  trim;
    logic        din_phys, dout, cal_done;

    brasense_ctrl controller (
        .clk        (clk),
        .rst_n      (rst_n),
        .addr       (4'd0),
        .din        (1'b0),
        .force_en   (force_en),
        .force_code (ZERO_TRIM_CODE),
        .sa_out     (sa_out),
        .row        (row),
        .dsel_t     (ctrl_dsel_t),
        .dsel_c     (ctrl_dsel_c),
        .trim       (trim),
        .din_phys   (din_phys),
        .dout       (dout),
        .cal_done   (cal_done)
    );

    // CALIBRATION LENGTH
    logic [5:0] cycles;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycles <= '0;
        else if (!cal_done && cycles != '1)
            cycles <= cycles + 1'b1;
    end

    // TRIP SEARCH
    // A decision of 1 means BL won, so the injected split was above the trip point.
    // The result is the highest code at which BLB still wins.
    typedef enum logic [1:0] {CALIBRATE, TRIMMED, UNTRIMMED, FINISHED} phase_t;

    phase_t                 phase;
    logic [SEARCH_BITS-1:0] code, trial, next_code;
    logic [SEARCH_BITS-1:0] trip_trimmed, trip_untrimmed;

    assign next_code = sa_out ? ((code & ~trial) | (trial >> 1)) : (code | (trial >> 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= CALIBRATE;
            code           <= SEARCH_MID;
            trial          <= SEARCH_MID;
            trip_trimmed   <= '0;
            trip_untrimmed <= '0;
            force_en       <= 1'b0;
        end else begin
            case (phase)
                CALIBRATE:
                    if (cal_done) begin
                        // the edge after cal_done takes the first search decision
                        code  <= next_code;
                        trial <= trial >> 1;
                        phase <= TRIMMED;
                    end
                TRIMMED: begin
                    code  <= next_code;
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        trip_trimmed <= next_code;
                        code         <= SEARCH_MID;
                        trial        <= SEARCH_MID;
                        force_en     <= 1'b1;
                        phase        <= UNTRIMMED;
                    end
                end
                UNTRIMMED: begin
                    code  <= next_code;
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        trip_untrimmed <= next_code;
                        code           <= SEARCH_MID;
                        phase          <= FINISHED;
                    end
                end
                default: ;
            endcase
        end
    end

    // OUTPUTS
    // The Icarus shim moves each port as one 32-bit word, so the two trip codes
    // share one field: the trimmed result until the end, then the untrimmed one.
    logic searching;
    logic [SEARCH_BITS-1:0] result;

    assign searching = cal_done && (phase != FINISHED);
    assign result    = (phase == FINISHED) ? trip_untrimmed : trip_trimmed;

    // Both dummies stay open through the searches, as during calibration.
    assign out_vec = {
        phase == FINISHED,            // 29
        ctrl_dsel_t | searching,      // 28
        ctrl_dsel_c | searching,      // 27
        trim,                         // 26:22
        code,                         // 21:14, injected split
        result,                       // 13:6
        cycles                        // 5:0
    };

endmodule
