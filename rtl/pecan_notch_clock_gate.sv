// Clock gate

module pecan_notch_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);
    logic enable_held;

    // Take the enable while the clock is low, so the gated clock never has a short pulse
    always_latch
        if (!clk)
            enable_held = enable;

    assign gated = clk & enable_held;
endmodule
