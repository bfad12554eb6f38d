// Speed latch

module pecan_notch_speed (
    input  logic en,
    input  logic slow,
    output logic slowq
);
    // Follow SLOW while EN is low, hold it from EN's rise
    // The bias reads SLOWQ from EN's rise, before any clock, so the speed is taken by a latch that EN
    // closes. A change of SLOW while EN is high waits for the next wake-up.
    always_latch
        if (!en)
            slowq = slow;
endmodule
