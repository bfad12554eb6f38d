// Sinc3 decimator, decimate by 32

module pecan_notch_sinc3 (
    input  logic               clk,
    input  logic               released,
    input  logic               run,
    input  logic               bit_q,
    output logic signed [16:0] data,
    output logic               valid,
    output logic               strobe
);
    // The gain is 32^3 = 32768, so 17 bits hold every output and the integrators may wrap.
    logic signed [16:0] integrator1, integrator2, integrator3;
    logic signed [16:0] delay1, delay2, delay3;
    logic signed [16:0] sum1, sum2, sum3;
    logic signed [16:0] difference1, difference2, difference3;
    logic [4:0] phase;
    logic [1:0] words;
    logic word_clock;

    // Integrate the bit as +1 or -1
    assign sum1 = integrator1 + (bit_q ? 17'sd1 : -17'sd1);
    assign sum2 = integrator2 + sum1;
    assign sum3 = integrator3 + sum2;

    // Differentiate at the output rate
    assign difference1 = sum3 - delay1;
    assign difference2 = difference1 - delay2;
    assign difference3 = difference2 - delay3;

    // Clock the comb and the output only on the last bit of each word
    pecan_notch_clock_gate word_gate (
        .clk(clk), .enable(run && phase == 5'd31), .gated(word_clock)
    );

    // Clear everything while the reset is held, so no state crosses a power-down
    // RUN rises only after the release and falls only with it, so the state stays clear until RUN.
    always_ff @(posedge clk or negedge released)
        if (!released) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            phase <= '0;
            strobe <= 1'b0;
        end else if (run) begin
            integrator1 <= sum1;
            integrator2 <= sum2;
            integrator3 <= sum3;
            phase <= phase + 5'd1;
            strobe <= phase == 5'd31;
        end

    // Emit a word on every 32nd bit, flag the third and later
    always_ff @(posedge word_clock or negedge released)
        if (!released) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            words <= '0;
            data <= '0;
            valid <= 1'b0;
        end else begin
            delay1 <= sum3;
            delay2 <= difference1;
            delay3 <= difference2;
            data <= difference3;
            if (words == 2'd2)
                valid <= 1'b1;
            else
                words <= words + 2'd1;
        end
endmodule
