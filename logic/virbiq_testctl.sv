// ============================================================================
// virbiq_testctl.sv  test-mode square wave and current enable
// ============================================================================

module virbiq_testctl (
    input  logic clk_test,
    input  logic test_en,
    input  logic pd,
    output logic sq,
    output logic test_on
);

    logic       reset_n_pin;
    logic [1:0] sync;
    logic [2:0] count;

    assign reset_n_pin = test_en & ~pd;

    // Reset synchroniser
    // The data inputs take live nets rather than constants, so that no tie
    // cell is synthesised. Its floating inner node stalls ngspice. The
    // second stage takes sync[0] & test_en, the same value whenever the
    // reset is released: with sync[0] wired straight to it, KLU needed about
    // 35 Newton iterations a time point after a vddd ramp (failure log).
    always_ff @(posedge clk_test or negedge reset_n_pin)
        if (!reset_n_pin) sync <= 2'b00;
        else              sync <= {sync[0] & test_en, reset_n_pin};

    // Divide by 8: sq changes every fourth clock, 4 us half periods at a
    // 1 MHz tester clock, so the step at code 12 settles within one half
    // period and the testmode run passes few clock edges.
    always_ff @(posedge clk_test or negedge sync[1])
        if (!sync[1]) begin
            count   <= '0;
            test_on <= 1'b0;
        end else begin
            count   <= count + 3'd1;
            test_on <= sync[1];
        end

    assign sq = count[2];

endmodule
