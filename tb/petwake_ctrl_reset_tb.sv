`timescale 1ns/1ps
// Power-up reset test of petwake_ctrl on the RTL and on the gate netlist side by side.
module petwake_ctrl_reset_tb;

    localparam real PERIOD_NS    = 1.0e3 / 195.0;
    localparam int  RESET_EDGES  = 40;
    localparam int  RUN_EDGES    = 2 + 13 * 16 + 6 * 16;         // release, hold-off, six clk_cmp periods
    localparam int  VIEWS        = 2;

    // Every flip-flop of both views starts unknown. en is high and ready low from time zero,
    // as while the bandgap starts after power-up.
    logic clk   = 1'b0;
    logic en    = 1'b1;
    logic ready = 1'b0;

    logic [VIEWS-1:0] cmp, clk_cmp, data;
    int               unknowns [VIEWS];
    string            names    [VIEWS] = '{"rtl", "gates"};
    int               samples  = 0;
    int               total    = 0;
    int               ones     = 0;

    petwake_ctrl rtl (
        .clk     (clk),
        .en      (en),
        .ready   (ready),
        .cmp     (cmp[0]),
        .clk_cmp (clk_cmp[0]),
        .data    (data[0])
    );

    petwake_ctrl_gates gates (
        .clk     (clk),
        .en      (en),
        .ready   (ready),
        .cmp     (cmp[1]),
        .clk_cmp (clk_cmp[1]),
        .data    (data[1])
    );

    comparator_source #(.SEED(3)) rtl_comparator   (.clk_cmp(clk_cmp[0]), .cmp(cmp[0]));
    comparator_source #(.SEED(3)) gates_comparator (.clk_cmp(clk_cmp[1]), .cmp(cmp[1]));

    initial forever #(PERIOD_NS / 2.0) clk = ~clk;

    // UNKNOWN COUNT
    // Both outputs of both views are sampled in the middle of every clk period, in reset too.
    always @(negedge clk) begin
        samples++;
        for (int view = 0; view < VIEWS; view++) begin
            if ($isunknown(clk_cmp[view])) unknowns[view]++;
            if ($isunknown(data[view]))    unknowns[view]++;
        end
    end

    initial begin
        for (int view = 0; view < VIEWS; view++)
            unknowns[view] = 0;
        $display("petwake_ctrl reset test, views: rtl (rtl/petwake_ctrl.sv), gates (build/petwake_ctrl.v on the kit's cell models)");

        repeat (RESET_EDGES) @(posedge clk);
        #(PERIOD_NS * 0.4) ready = 1'b1;
        repeat (RUN_EDGES) begin
            @(posedge clk);
            #(PERIOD_NS * 0.25) ones += data[0] === 1'b1;
        end

        // A test whose data never left zero has not shown that the data path is known.
        if (ones == 0)
            $fatal(1, "data of the RTL never went high after the hold-off");
        for (int view = 0; view < VIEWS; view++) begin
            $display("%s: %0d unknown values in %0d samples of clk_cmp and data", names[view], unknowns[view], 2 * samples);
            total += unknowns[view];
        end
        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule
