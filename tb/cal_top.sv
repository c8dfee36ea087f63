// Calibration bench top: the controller followed by two bisections of the latch trip point.
`timescale 1ns/10ps

module cal_top (
    input  logic [2:0]  in_vec,       // {clk, rst_n, sa_out}
    output logic [30:0] out_vec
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
    logic [4:0]  ctrl_trim;
    logic        ctrl_din, dout, cal_done;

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
        .trim       (ctrl_trim),
        .din_phys   (ctrl_din),
        .dout       (dout),
        .cal_done   (cal_done)
    );

    logic        dsel_t, dsel_c;
    logic [4:0]  trim;

    brasense_select_latch selects (
        .clk         (clk),
        .rst_n       (rst_n),
        .row_next    (row),
        .dsel_t_next (ctrl_dsel_t),
        .dsel_c_next (ctrl_dsel_c),
        .trim_next   (ctrl_trim),
        .din_next    (ctrl_din),
        .row         (),
        .dsel_t      (dsel_t),
        .dsel_c      (dsel_c),
        .trim        (trim),
        .din_phys    ()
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
    typedef enum logic [2:0] {
        CALIBRATE, TRIMMED, TRIMMED_ABOVE, TRIMMED_BELOW,
        UNTRIMMED, UNTRIMMED_ABOVE, UNTRIMMED_BELOW, FINISHED
    } phase_t;

    localparam int BRACKET = 2;                        // codes either side of the trip point

    phase_t                 phase;
    logic [SEARCH_BITS-1:0] code, trial, next_code;
    logic [SEARCH_BITS-1:0] trip_trimmed, trip_untrimmed;
    logic                   above_won, bracket_trimmed, bracket_untrimmed;

    assign next_code = sa_out ? ((code & ~trial) | (trial >> 1)) : (code | (trial >> 1));

    function automatic logic [SEARCH_BITS-1:0] above(input logic [SEARCH_BITS-1:0] trip);
        return (trip > {SEARCH_BITS{1'b1}} - BRACKET) ? '1 : trip + BRACKET;
    endfunction

    function automatic logic [SEARCH_BITS-1:0] below(input logic [SEARCH_BITS-1:0] trip);
        return (trip < BRACKET) ? '0 : trip - BRACKET;
    endfunction

    // BRACKET CHECK
    // After each search the latch fires once at BRACKET codes above the result and
    // once below it. BL must win the first and BLB the second. A latch that repeats
    // its previous decision fails here, and its bisection result is no trip point.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase             <= CALIBRATE;
            code              <= SEARCH_MID;
            trial             <= SEARCH_MID;
            trip_trimmed      <= '0;
            trip_untrimmed    <= '0;
            above_won         <= 1'b0;
            bracket_trimmed   <= 1'b0;
            bracket_untrimmed <= 1'b0;
            force_en          <= 1'b0;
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
                        code         <= above(next_code);
                        phase        <= TRIMMED_ABOVE;
                    end
                end
                TRIMMED_ABOVE: begin
                    above_won <= sa_out;
                    code      <= below(trip_trimmed);
                    phase     <= TRIMMED_BELOW;
                end
                TRIMMED_BELOW: begin
                    bracket_trimmed <= above_won && !sa_out;
                    code            <= SEARCH_MID;
                    trial           <= SEARCH_MID;
                    force_en        <= 1'b1;
                    phase           <= UNTRIMMED;
                end
                UNTRIMMED: begin
                    code  <= next_code;
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        trip_untrimmed <= next_code;
                        code           <= above(next_code);
                        phase          <= UNTRIMMED_ABOVE;
                    end
                end
                UNTRIMMED_ABOVE: begin
                    above_won <= sa_out;
                    code      <= below(trip_untrimmed);
                    phase     <= UNTRIMMED_BELOW;
                end
                UNTRIMMED_BELOW: begin
                    bracket_untrimmed <= above_won && !sa_out;
                    code              <= SEARCH_MID;
                    phase             <= FINISHED;
                end
                default: ;
            endcase
        end
    end

    // OUTPUTS
    // The Icarus shim moves each port as one 32-bit word. The two results share
    // one field: the trimmed ones until the last edge, then the untrimmed ones.
    logic                   searching;
    logic [SEARCH_BITS-1:0] result;
    logic                   bracket;

    assign searching = cal_done && (phase != FINISHED);
    assign result    = (phase == FINISHED) ? trip_untrimmed : trip_trimmed;
    assign bracket   = (phase == FINISHED) ? bracket_untrimmed : bracket_trimmed;

    // Both dummies stay open through the searches, as during calibration.
    assign out_vec = {
        phase == FINISHED,            // 30
        dsel_t | searching,           // 29
        dsel_c | searching,           // 28
        trim,                         // 27:23
        code,                         // 22:15, injected split
        result,                       // 14:7
        bracket,                      // 6
        cycles                        // 5:0
    };

endmodule
