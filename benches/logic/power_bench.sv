// Routed logic converting, for its power

`timescale 1ns / 1ps

module power_bench;
    logic clk = 1'b0;
    logic en = 1'b0;
    logic slow = 1'b0;
    logic bs = 1'b0;
    logic run, slowq, valid, strobe;
    logic [16:0] data;

    real period;
    string bits_path, vcd_path;
    int bits_file, bit_value, speed, converted, words;

    pecan_notch_logic dut (
        .CLK(clk), .EN(en), .SLOW(slow), .BS(bs),
        .RUN(run), .SLOWQ(slowq), .DATA(data), .VALID(valid), .STROBE(strobe)
    );

    // Count the words
    always @(posedge clk)
        if (strobe) words++;

    task automatic clock_once();
        #(period / 2) clk = 1'b1;
        #(period / 2) clk = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "+bits=FILE is required");
        if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "+vcd=FILE is required");
        if (!$value$plusargs("slow=%d", speed)) $fatal(1, "+slow=0 or +slow=1 is required");
        bits_file = $fopen(bits_path, "r");
        if (bits_file == 0) $fatal(1, "cannot open %s", bits_path);
        slow = speed != 0;
        period = slow ? 1000.0 : 125.0;

        // Wake up in the mode
        #(period);
        en = 1'b1;
        while (!run) clock_once();
        $display("power bench: RUN after the wake-up, speed latched as %0d", slowq);

        // Convert the bitstream, BS changing 1 ns after each falling edge
        $dumpfile(vcd_path);
        $dumpvars(0, dut);
        #1;
        while ($fscanf(bits_file, "%d", bit_value) == 1) begin
            bs = bit_value[0];
            #(period / 2 - 1) clk = 1'b1;
            #(period / 2) clk = 1'b0;
            #1;
            converted++;
        end
        #(period / 2);
        $dumpoff;
        $display("converted_clocks = %0d", converted);
        $display("words = %0d", words);
        $finish;
    end
endmodule
