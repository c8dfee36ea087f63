// Read bench top: the controller, a checkerboard sequencer and a result counter.
`timescale 1ns/10ps

module read_top (
    input  logic [2:0]  in_vec,
    output logic [17:0] out_select,    // d_cosim passes at most 32 bits a vector
    output logic [17:0] out_status
);

    localparam int WORDS = 16;
    localparam int READS = 2 * WORDS;
    localparam int OPS   = WORDS + READS;

    logic clk, rst_n, sa_out;

    assign clk    = in_vec[2];
    assign rst_n  = in_vec[1];
    assign sa_out = in_vec[0];

    // SEQUENCER
    // Operations 0 to 15 write word a with a[0], operations 16 to 47 read every word twice.
    logic [5:0] op;
    logic [3:0] addr;
    logic       din;
    logic       writing;
    logic       reading;

    assign addr    = op[3:0];
    assign din     = op[0];
    assign writing = (op < WORDS);
    assign reading = (op >= WORDS) && (op < OPS);

    // CONTROLLER
    logic [15:0] row;
    logic        dsel_t, dsel_c, din_phys, dout, cal_done;
    logic [4:0]  trim;

    brasense_ctrl ctrl (
        .clk        (clk),
        .rst_n      (rst_n),
        .addr       (addr),
        .din        (din),
        .force_en   (1'b0),
        .force_code (5'b00000),
        .sa_out     (sa_out),
        .row        (row),
        .dsel_t     (dsel_t),
        .dsel_c     (dsel_c),
        .trim       (trim),
        .din_phys   (din_phys),
        .dout       (dout),
        .cal_done   (cal_done)
    );

    // RESULT CHECK
    // The controller registers DOUT at the edge that ends a read, so the check runs one edge later.
    logic       checking;
    logic       expected;
    logic [5:0] correct;
    logic [5:0] checked;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            op       <= '0;
            checking <= 1'b0;
            expected <= 1'b0;
            correct  <= '0;
            checked  <= '0;
        end else if (cal_done) begin
            if (checking) begin
                checked <= checked + 1'b1;
                if (dout == expected)
                    correct <= correct + 1'b1;
            end

            checking <= reading;
            expected <= addr[0];
            if (op != OPS)
                op <= op + 1'b1;
        end
    end

    // CYCLE-START LATCH
    // The write strobe and the bench's expectations move with the column selects, at the
    // falling clock edge.
    logic [15:0] row_q;
    logic        dsel_t_q, dsel_c_q, din_q, write_q, read_q, bl_high_q;
    logic [4:0]  trim_q;

    brasense_select_latch selects (
        .clk         (clk),
        .rst_n       (rst_n),
        .row_next    (row),
        .dsel_t_next (dsel_t),
        .dsel_c_next (dsel_c),
        .trim_next   (trim),
        .din_next    (din_phys),
        .row         (row_q),
        .dsel_t      (dsel_t_q),
        .dsel_c      (dsel_c_q),
        .trim        (trim_q),
        .din_phys    (din_q)
    );

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_q   <= 1'b0;
            read_q    <= 1'b0;
            bl_high_q <= 1'b0;
        end else begin
            write_q   <= cal_done && writing;
            read_q    <= cal_done && reading;
            bl_high_q <= addr[0] ^ addr[3];
        end
    end

    // OUTPUTS
    assign out_select[17:2]  = row_q;
    assign out_select[1]     = dsel_t_q;
    assign out_select[0]     = dsel_c_q;
    assign out_status[17:13] = trim_q;
    assign out_status[12]    = din_q;
    assign out_status[11]    = write_q;
    assign out_status[10]    = read_q;
    assign out_status[9]     = bl_high_q;
    assign out_status[8]     = cal_done;
    assign out_status[7]     = (checked == READS);
    assign out_status[6:1]   = correct;
    assign out_status[0]     = 1'b1;           // only a running simulation drives it high

endmodule
