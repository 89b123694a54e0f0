// Control logic of petwake: reset, comparator clock, data retiming and start-up hold-off.
module petwake_ctrl (
    input  logic clk,      // clk_g, gated sampling clock
    input  logic en,
    input  logic ready,    // bandgap current good
    input  logic cmp,      // comparator decision
    output logic clk_cmp,  // clk / 16
    output logic data
);

    localparam int HOLDOFF_CYCLES = 13;

    // RESET SYNCHRONISER
    logic       arst_n;
    logic [1:0] sync_q;
    logic       rst_n;

    assign arst_n = en & ready;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) sync_q <= 2'b00;
        else         sync_q <= {sync_q[0], 1'b1};

    assign rst_n = sync_q[1];

    // COMPARATOR CLOCK
    logic [3:0] divider_q;
    logic       cmp_fall;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) divider_q <= 4'd0;
        else        divider_q <= divider_q + 4'd1;

    assign clk_cmp  = divider_q[3];
    assign cmp_fall = &divider_q;  // clk_cmp falls on the next edge of clk

    // HOLD-OFF
    // Counts falling edges of clk_cmp from reset release; the first data taken is at edge 13.
    logic [3:0] holdoff_q;
    logic       settled;

    assign settled = (holdoff_q == 4'(HOLDOFF_CYCLES - 1));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                    holdoff_q <= 4'd0;
        else if (cmp_fall && !settled) holdoff_q <= holdoff_q + 4'd1;

    // DATA
    // Taken on the falling edge of clk_cmp, half a period after the comparator decided.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)        data <= 1'b0;
        else if (cmp_fall) data <= settled & cmp;

endmodule
