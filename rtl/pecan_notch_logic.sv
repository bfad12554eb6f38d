// pecan-notch logic

module pecan_notch_logic (
    input  logic        CLK,
    input  logic        EN,
    input  logic        SLOW,
    input  logic        BS,
    output logic        RUN,
    output logic        SLOWQ,
    output logic [16:0] DATA,
    output logic        VALID,
    output logic        STROBE
);
    logic released;
    logic bit_q;

    pecan_notch_reset reset (
        .clk(CLK), .en(EN), .released(released)
    );

    pecan_notch_speed speed (
        .en(EN), .slow(SLOW), .slowq(SLOWQ)
    );

    pecan_notch_wake wake (
        .clk(CLK), .released(released), .slowq(SLOWQ), .run(RUN)
    );

    pecan_notch_bit bit_register (
        .clk(CLK), .released(released), .bs(BS), .bit_q(bit_q)
    );

    pecan_notch_sinc3 sinc3 (
        .clk(CLK), .released(released), .run(RUN), .bit_q(bit_q),
        .data(DATA), .valid(VALID), .strobe(STROBE)
    );
endmodule
