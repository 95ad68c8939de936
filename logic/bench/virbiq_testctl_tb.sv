// ============================================================================
// virbiq_testctl_tb.sv  self-checking testbench against a reference model
// ============================================================================

`timescale 1ns/10ps

module virbiq_testctl_tb;

    localparam real PERIOD   = 500.0;   // 2 MHz tester clock
    localparam int  SETTLE   = 5;       // ns from an edge to a checked output
    localparam int  SHOWN    = 20;      // mismatches printed in full

    logic clk_test = 1'b0;
    logic test_en  = 1'b0;
    logic pd       = 1'b0;
    logic sq;
    logic test_on;

    virbiq_testctl dut (
        .clk_test (clk_test),
        .test_en  (test_en),
        .pd       (pd),
        .sq       (sq),
        .test_on  (test_on)
    );

    always #(PERIOD / 2) clk_test = ~clk_test;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // The model counts rising edges since the reset was released. The second
    // synchroniser stage is set by edge 2, so test_on rises on edge 3 and the
    // divider counts from edge 3 on, starting at 0.

    int  edges = 0;
    bit  model_sq;
    bit  model_test_on;

    wire reset_asserted = !test_en || pd;

    always @(posedge clk_test or posedge reset_asserted)
        if (reset_asserted) edges <= 0;
        else                edges <= edges + 1;

    always_comb begin
        model_test_on = edges >= 3;
        model_sq      = edges >= 3 && (((edges - 2) / 4) % 2 == 1);
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    task automatic check(input string where);
        checks++;
        if (sq !== model_sq || test_on !== model_test_on) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %0t (%s): sq %b test_on %b, model %b %b, edge %0d",
                         $time, where, sq, test_on, model_sq, model_test_on, edges);
        end
    endtask

    // every clock, between the edges
    always @(negedge clk_test) check("clock");

    // Reset must clear both outputs before the next clock edge.
    always @(posedge reset_asserted) begin
        #SETTLE;
        check("reset");
    end

    // ------------------------------------------------------------------------
    // Square-wave period
    // ------------------------------------------------------------------------
    // Every whole period of sq while test_on is high must last exactly eight
    // clocks, with four high.

    realtime rise_time = -1.0;
    realtime fall_time = -1.0;
    int      periods   = 0;

    always @(posedge reset_asserted) begin
        rise_time = -1.0;
        fall_time = -1.0;
    end

    always @(posedge sq) begin
        if (rise_time >= 0 && !reset_asserted) begin
            periods++;
            if ($realtime - rise_time != 8 * PERIOD || $realtime - fall_time != 4 * PERIOD) begin
                failures++;
                $display("sq period %.1f ns, low %.1f ns at %0t",
                         $realtime - rise_time, $realtime - fall_time, $time);
            end
        end
        rise_time = $realtime;
    end

    always @(negedge sq) fall_time = $realtime;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Inputs move a quarter period after a rising edge, away from every
    // clock edge, as a tester's would.

    task automatic clocks(input int count);
        repeat (count) @(posedge clk_test);
        #(PERIOD / 4);
    endtask

    int test_on_rises = 0;
    always @(posedge test_on) test_on_rises++;

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // held by test_en low from power-up
        clocks(6);

        // release and run five sq periods
        test_en = 1'b1;
        clocks(43);

        // pd mid-count, then release
        pd = 1'b1;
        clocks(5);
        pd = 1'b0;
        clocks(29);

        // test_en low mid-count, then release
        test_en = 1'b0;
        clocks(4);
        test_en = 1'b1;
        clocks(22);

        // pd pulse shorter than a clock
        pd = 1'b1;
        #(PERIOD / 5);
        pd = 1'b0;
        clocks(18);

        // reset again inside the synchroniser, before test_on rises
        test_en = 1'b0;
        clocks(3);
        test_en = 1'b1;
        clocks(1);
        test_en = 1'b0;
        clocks(2);
        test_en = 1'b1;
        clocks(2);
        pd = 1'b1;
        clocks(2);

        // test_en raised while pd holds the reset
        test_en = 1'b0;
        clocks(2);
        test_en = 1'b1;
        clocks(4);
        pd = 1'b0;
        clocks(20);

        // both sources at once
        test_en = 1'b0;
        pd      = 1'b1;
        clocks(3);
        test_en = 1'b1;
        pd      = 1'b0;
        clocks(12);

        // Coverage
        // A bench that never saw the divider run or test_on rise proves
        // nothing, so that counts as a failure too.
        if (periods < 10) begin
            failures++;
            $display("only %0d whole sq periods seen", periods);
        end
        if (test_on_rises < 6) begin
            failures++;
            $display("test_on rose only %0d times", test_on_rises);
        end

        $display("checks %0d, sq periods %0d, test_on rises %0d", checks, periods, test_on_rises);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
