// Wake counter

module pecan_notch_wake (
    input  logic clk,
    input  logic released,
    input  logic slowq,
    output logic run
);
    localparam int FAST_CLOCKS = 40;
    localparam int SLOW_CLOCKS = 20;

    logic [5:0] count;
    logic wake_clock;

    // Clock the counter only until RUN
    pecan_notch_clock_gate wake_gate (
        .clk(clk), .enable(!run), .gated(wake_clock)
    );

    // Count clocks from the release, raise RUN on the last one
    always_ff @(posedge wake_clock or negedge released)
        if (!released) begin
            count <= '0;
            run <= 1'b0;
        end else begin
            count <= count + 6'd1;
            run <= count == 6'(slowq ? SLOW_CLOCKS - 1 : FAST_CLOCKS - 1);
        end
endmodule
