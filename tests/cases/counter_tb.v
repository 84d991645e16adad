// Counter testbench
`timescale 1ns / 1ps

module counter_tb;

    reg        clk = 1'b0;
    reg        reset_n = 1'b0;
    reg        enable = 1'b0;
    reg        SLEEP = 1'b0;
    reg        SLEEP_B = 1'b1;
    wire [7:0] count;
    wire       tc;

    reg  [7:0]  expected = 8'h00;
    reg  [15:0] lfsr = 16'hace1;
    integer     checks = 0;
    integer     failures = 0;
    integer     terminal_counts = 0;
    integer     rollovers = 0;
    integer     cycle;

    counter dut (
        .clk(clk),
        .reset_n(reset_n),
        .enable(enable),
        .SLEEP(SLEEP),
        .SLEEP_B(SLEEP_B),
        .count(count),
        .tc(tc)
    );

    // Compare count and tc with the model, X and Z included, and print the first ten failures
    task check(input [8*12-1:0] phase, input expected_tc);
        begin
            #1;
            checks = checks + 1;
            if (count !== expected || tc !== expected_tc) begin
                failures = failures + 1;
                if (failures <= 10)
                    $display("FAIL %0s: count %h tc %b, expected %h tc %b at %0t ns", phase, count, tc,
                             expected, expected_tc, $time);
            end
        end
    endtask

    // Check tc, then clock once and check the count
    task step(input [8*12-1:0] phase);
        begin
            check(phase, enable && expected == 8'hff);
            if (tc === 1'b1)
                terminal_counts = terminal_counts + 1;
            #4 clk = 1'b1;
            if (!reset_n)
                expected = 8'h00;
            else if (enable) begin
                if (expected == 8'hff)
                    rollovers = rollovers + 1;
                expected = expected + 8'h01;
            end
            #5 clk = 1'b0;
            check(phase, enable && expected == 8'hff);
        end
    endtask

    initial begin
        // Hold reset while the clock runs with enable high
        enable = 1'b1;
        for (cycle = 0; cycle < 3; cycle = cycle + 1)
            step("reset");
        reset_n = 1'b1;
        $display("reset: count %h after 3 clocks in reset", count);

        // Count with enable from a fixed LFSR
        for (cycle = 0; cycle < 40; cycle = cycle + 1) begin
            enable = lfsr[0];
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            step("toggle");
        end
        $display("toggle: count %h after 40 cycles of toggling enable", count);

        // Hold with enable low
        enable = 1'b0;
        for (cycle = 0; cycle < 10; cycle = cycle + 1)
            step("hold");
        $display("hold: count %h after 10 cycles with enable low", count);

        // Count up to 0xFF
        enable = 1'b1;
        while (expected != 8'hff)
            step("count");

        // At 0xFF, tc follows enable
        enable = 1'b0;
        step("hold at ff");
        enable = 1'b1;
        check("tc at ff", 1'b1);

        // Sleep with the clock stopped: the clamps hold tc low and the count stays
        SLEEP = 1'b1;
        #5 SLEEP_B = 1'b0;
        check("sleep", 1'b0);
        $display("sleep: count %h, tc %b with SLEEP high", count, tc);
        #20 SLEEP_B = 1'b1;
        #5 SLEEP = 1'b0;
        check("wake", 1'b1);

        // Roll over from 0xFF to 0x00
        step("rollover");
        $display("rollover: count %h after ff", count);
        step("after");

        // Reset between clock edges, without a clock
        #2 reset_n = 1'b0;
        expected = 8'h00;
        check("async reset", 1'b0);
        #2 reset_n = 1'b1;
        step("after reset");

        if (terminal_counts != 1 || rollovers != 1) begin
            failures = failures + 1;
            $display("FAIL sequence: %0d cycles with tc and %0d rollovers, expected 1 and 1", terminal_counts,
                     rollovers);
        end
        if (failures == 0)
            $display("counter_tb: PASS, %0d checks", checks);
        else
            $display("counter_tb: FAIL, %0d of %0d checks", failures, checks);
        $finish;
    end

endmodule
