`timescale 1ns/1ps
// Self-checking testbench of petwake_ctrl.
module petwake_ctrl_tb;

    localparam int  SYNC_EDGES  = 2;                               // release synchroniser
    localparam int  DIVIDE      = 16;
    localparam int  HOLDOFF     = 13;                              // falling edge of the first data
    localparam int  FIRST_RISE  = SYNC_EDGES + DIVIDE / 2;         // clk edges from release
    localparam int  FIRST_TAKE  = SYNC_EDGES + HOLDOFF * DIVIDE;
    localparam real SKEW_NS     = 0.3;                             // cmp change around an edge
    localparam int  MAX_REPORTS = 30;
    localparam int  MIN_CHECKS  = 10000;

    logic clk   = 1'b0;
    logic en    = 1'b0;
    logic ready = 1'b0;
    logic cmp, clk_cmp, data;

    logic source_cmp;
    logic drive_cmp  = 1'b1;                                       // bench drives cmp, not the comparator
    logic driven_cmp = 1'b1;

    real    period_ns;
    real    release_ns;
    integer bench_seed = 11;
    int     failures   = 0;
    int     checks     = 0;

    assign cmp = drive_cmp ? driven_cmp : source_cmp;

    petwake_ctrl dut (
        .clk     (clk),
        .en      (en),
        .ready   (ready),
        .cmp     (cmp),
        .clk_cmp (clk_cmp),
        .data    (data)
    );

    comparator_source #(.SEED(7), .LATENCY_NS(1.5)) comparator (
        .clk_cmp (clk_cmp),
        .cmp     (source_cmp)
    );

    // CLOCK
    initial begin
        period_ns = 1.0e3 / 195.0;
        forever #(period_ns / 2.0) clk = ~clk;
    end

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // REFERENCE
    // Counts rising edges of clk since en and ready were last both high. cmp never changes
    // on an edge of clk, so reading it here gives the value that the flip-flops take.
    int   edges = 0;
    int   falls = 0;
    logic expect_clk_cmp = 1'b0;
    logic expect_data    = 1'b0;
    wire  released = en & ready;

    function automatic int phase();
        return (edges - SYNC_EDGES) % DIVIDE;
    endfunction

    always @(negedge released) begin
        edges          = 0;
        falls          = 0;
        expect_clk_cmp = 1'b0;
        expect_data    = 1'b0;
    end

    always @(posedge clk)
        if (en && ready) begin
            edges++;
            if (edges > SYNC_EDGES && phase() == 0) begin
                falls++;
                if (falls >= HOLDOFF)
                    expect_data = cmp;
            end
            expect_clk_cmp = edges > SYNC_EDGES && phase() >= DIVIDE / 2;
        end

    // COMPARISON
    always @(negedge clk) begin
        checks++;
        if (clk_cmp !== expect_clk_cmp)
            fail($sformatf("clk_cmp is %b, expected %b at clk edge %0d after release", clk_cmp, expect_clk_cmp, edges));
        if (data !== expect_data)
            fail($sformatf("data is %b, expected %b at clk edge %0d after release", data, expect_data, edges));
    end

    // EDGE COUNTS
    // The same behaviour as the comparison, stated as counts of clk edges.
    int last_rise = 0;
    int  first_take;
    real first_take_ns;

    always @(posedge clk_cmp)
        if (en && ready) begin
            if (last_rise == 0 && edges != FIRST_RISE)
                fail($sformatf("first clk_cmp rise at clk edge %0d after release, expected %0d", edges, FIRST_RISE));
            if (last_rise != 0 && edges - last_rise != DIVIDE)
                fail($sformatf("clk_cmp period of %0d clk edges, expected %0d", edges - last_rise, DIVIDE));
            last_rise = edges;
        end

    always @(negedge clk_cmp)
        if (en && ready && edges - last_rise != DIVIDE / 2)
            fail($sformatf("clk_cmp high for %0d clk edges, expected %0d", edges - last_rise, DIVIDE / 2));

    always @(posedge data)
        if (en && ready && first_take == 0) begin
            first_take    = edges;
            first_take_ns = $realtime;
        end

    // STIMULUS
    task automatic clock_edges(input int count);
        repeat (count) @(posedge clk);
        #(SKEW_NS);
    endtask

    // Moves to a random point between 20% and 80% of a clk period, away from both edges.
    task automatic between_edges();
        @(posedge clk);
        #(period_ns * (0.2 + 0.6 * ($unsigned($random(bench_seed)) % 1000) / 1000.0));
    endtask

    task automatic release_logic(input logic raise_en);
        between_edges();
        if (raise_en) en = 1'b1;
        else          ready = 1'b1;
        release_ns = $realtime;
        last_rise  = 0;
        first_take = 0;
    endtask

    // Runs through the hold-off with cmp held high, so data must rise exactly at the 13th falling edge.
    task automatic check_holdoff();
        drive_cmp  = 1'b1;
        driven_cmp = 1'b1;
        clock_edges(FIRST_TAKE + 3 * DIVIDE);
        if (first_take != FIRST_TAKE)
            fail($sformatf("data first taken at clk edge %0d after release, expected %0d", first_take, FIRST_TAKE));
        else
            $display("  data first taken at clk edge %0d, %0.4f us after release",
                     first_take, (first_take_ns - release_ns) / 1.0e3);
    endtask

    // Each falling edge of clk_cmp sees cmp change SKEW_NS before it and again SKEW_NS after it,
    // and cmp holds the opposite value at every other clk edge, so any other sampling edge shows.
    task automatic probe_edges(input int count);
        logic value;
        drive_cmp = 1'b1;
        repeat (count) begin
            value = $random(bench_seed) & 1;
            clock_edges(1);
            driven_cmp = ~value;
            while (phase() != DIVIDE - 1)
                clock_edges(1);
            #(period_ns - 2.0 * SKEW_NS) driven_cmp = value;
            clock_edges(1);
            driven_cmp = ~value;
        end
    endtask

    task automatic run_comparator(input int periods);
        drive_cmp = 1'b0;
        clock_edges(periods * DIVIDE);
    endtask

    // Drops en or ready while clk_cmp and data are high, between clk edges, and checks both outputs at once.
    task automatic drop_midstream(input logic drop_en, input logic drop_ready);
        int waited = 0;
        drive_cmp  = 1'b1;
        driven_cmp = 1'b1;
        clock_edges(1);
        while (!(expect_clk_cmp && expect_data) && waited < 4 * DIVIDE) begin
            clock_edges(1);
            waited++;
        end
        if (!(expect_clk_cmp && expect_data))
            fail("clk_cmp and data never both high before a drop");
        #(period_ns * 0.4 - SKEW_NS);
        if (drop_en)    en    = 1'b0;
        if (drop_ready) ready = 1'b0;
        #(0.01);
        checks++;
        if (clk_cmp !== 1'b0 || data !== 1'b0)
            fail($sformatf("clk_cmp %b and data %b 10 ps after %s fell", clk_cmp, data,
                           drop_en && drop_ready ? "en and ready" : drop_en ? "en" : "ready"));
    endtask

    task automatic run_frequency(input real mhz);
        $display("clock %0.1f MHz", mhz);
        en    = 1'b0;
        ready = 1'b0;
        drive_cmp  = 1'b1;
        driven_cmp = 1'b1;
        period_ns  = 1.0e3 / mhz;
        clock_edges(2 * DIVIDE);

        // power-up order: en, then ready from the bandgap
        between_edges();
        en = 1'b1;
        clock_edges(3 * DIVIDE);
        release_logic(1'b0);
        check_holdoff();
        run_comparator(40);
        probe_edges(24);

        // ready drops mid-stream, then a new hold-off with the comparator running
        drop_midstream(1'b0, 1'b1);
        clock_edges(DIVIDE + 5);
        release_logic(1'b0);
        run_comparator(HOLDOFF + 30);
        probe_edges(8);

        // en drops mid-stream with ready high
        drop_midstream(1'b1, 1'b0);
        clock_edges(DIVIDE + 9);
        release_logic(1'b1);
        check_holdoff();
        run_comparator(20);

        // ready drops during the hold-off, which must start again
        between_edges();
        ready = 1'b0;
        clock_edges(DIVIDE);
        release_logic(1'b0);
        drive_cmp  = 1'b1;
        driven_cmp = 1'b1;
        clock_edges(HOLDOFF * DIVIDE - 5);
        between_edges();
        ready = 1'b0;
        clock_edges(3);
        release_logic(1'b0);
        check_holdoff();
        probe_edges(8);

        // both drop together
        drop_midstream(1'b1, 1'b1);
        clock_edges(DIVIDE);
    endtask

    initial begin
        $display("petwake_ctrl testbench on the RTL, cmp from the behavioural comparator");
        clock_edges(4);
        run_frequency(192.0);
        run_frequency(195.0);
        run_frequency(198.0);

        $display("checks: %0d", checks);
        if (checks < MIN_CHECKS)
            $fatal(1, "only %0d checks ran", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
