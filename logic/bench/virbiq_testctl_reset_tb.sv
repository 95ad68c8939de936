// ============================================================================
// virbiq_testctl_reset_tb.sv  unknown outputs after reset
// ============================================================================

`timescale 1ns/10ps

module virbiq_testctl_reset_tb;

    localparam real PERIOD = 500.0;   // 2 MHz tester clock
    localparam int  SETTLE = 5;       // ns from a reset or edge to a sample

    logic clk_test = 1'b0;
    logic test_en;
    logic pd;
    logic sq;
    logic test_on;
    bit   running  = 1'b0;
    bit   armed    = 1'b0;
    int   unknowns = 0;
    int   samples  = 0;
    string source;

    virbiq_testctl dut (
        .clk_test (clk_test),
        .test_en  (test_en),
        .pd       (pd),
        .sq       (sq),
        .test_on  (test_on)
    );

    always #(PERIOD / 2) if (running) clk_test = ~clk_test;

    task automatic sample(input string where);
        samples++;
        if ($isunknown(sq) || $isunknown(test_on)) begin
            unknowns += $isunknown(sq) + $isunknown(test_on);
            $display("unknown output at %0t (%s): sq %b test_on %b", $time, where, sq, test_on);
        end
    endtask

    // every clock once the first reset has been applied
    always @(negedge clk_test) if (armed) sample("clock");

    task automatic clocks(input int count);
        repeat (count) @(posedge clk_test);
        #(PERIOD / 4);
    endtask

    task automatic assert_reset(input string name);
        if (name == "pd") pd = 1'b1;
        else              test_en = 1'b0;
        #SETTLE;
        sample({name, " reset"});
    endtask

    task automatic release_reset();
        test_en = 1'b1;
        pd      = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // Power-up
        // Every register starts unknown and the clock stands still, so only
        // the asynchronous reset of the chosen source can clear the outputs.
        if (!$value$plusargs("source=%s", source) || !(source == "test_en" || source == "pd")) begin
            $fatal(1, "no reset source given: +source=test_en or +source=pd");
        end
        test_en = source == "pd";
        pd      = source == "pd";
        #SETTLE;
        sample({"power-up by ", source});
        armed = 1'b1;

        // clock under reset, then released
        running = 1'b1;
        clocks(4);
        release_reset();
        clocks(13);

        // each source mid-count
        assert_reset("test_en");
        clocks(3);
        release_reset();
        clocks(11);
        assert_reset("pd");
        clocks(3);
        release_reset();
        clocks(10);

        // clock stopped during reset
        running = 1'b0;
        #(PERIOD);
        assert_reset(source);
        #(4 * PERIOD);
        sample("stopped clock");
        running = 1'b1;
        clocks(2);
        release_reset();
        clocks(6);

        $display("samples %0d", samples);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
