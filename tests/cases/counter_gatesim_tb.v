// Counter power-aware gate-level testbench
`timescale 1ns / 1ps

module counter_gatesim_tb;

    // Stop before the rollover so that the count runs through 0xFF to 0x00 after waking
    localparam [7:0] SLEEP_AT = 8'hfa;
    localparam integer WAKE_CYCLES = 12;
    localparam integer ASLEEP_NS = 100;

    reg        clk = 1'b0;
    reg        reset_n = 1'b0;
    reg        enable = 1'b0;
    reg        SLEEP = 1'b0;
    reg        SLEEP_B = 1'b1;
    reg        vdd_level = 1'b1;
    reg        vss_level = 1'b0;
    wire       VDD = vdd_level;
    wire       VSS = vss_level;
    wire [7:0] count;
    wire       tc;

    // Monitors read checking; it rises when the power-on reset ends
    reg        checking = 1'b0;
    wire       virtual_ground = dut.VGND_GATED;

    reg  [7:0]   expected = 8'h00;
    reg  [7:0]   stopped_at;
    reg  [1023:0] vcd;
    integer      wake_wait_ps = 5000;
    integer      checks = 0;
    integer      failures = 0;
    integer      terminal_counts = 0;
    integer      rollovers = 0;
    integer      cycle;
    real         raised;

    counter dut (
        .SLEEP(SLEEP),
        .SLEEP_B(SLEEP_B),
        .clk(clk),
        .enable(enable),
        .reset_n(reset_n),
        .tc(tc),
        .VDD(VDD),
        .VSS(VSS),
        .count(count)
    );

    // Compare count and tc with the model, X and Z included, and print the first ten failures
    task check(input [8*12-1:0] phase, input expected_tc);
        begin
            checks = checks + 1;
            if (count !== expected || tc !== expected_tc) begin
                failures = failures + 1;
                if (failures <= 10)
                    $display("FAIL %0s: count %h tc %b, expected %h tc %b at %0.3f ns", phase, count, tc,
                             expected, expected_tc, $realtime);
            end
        end
    endtask

    // Compare the virtual ground with the level that the footers should give it
    task check_ground(input [8*12-1:0] phase, input level);
        begin
            checks = checks + 1;
            if (virtual_ground !== level) begin
                failures = failures + 1;
                $display("FAIL %0s: VGND_GATED %b, expected %b at %0.3f ns", phase, virtual_ground, level, $realtime);
            end
        end
    endtask

    // Check tc, clock once, and check the count
    task step(input [8*12-1:0] phase);
        begin
            #1 check(phase, enable && expected == 8'hff);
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
        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(1, counter_gatesim_tb);
        end
        if ($value$plusargs("wake_wait_ps=%d", wake_wait_ps))
            $display("wake: SLEEP falls %0d ps after SLEEP_B rises", wake_wait_ps);

        // Reset at power-on with the clock running, once the reset has reached the register
        enable = 1'b1;
        #5;
        for (cycle = 0; cycle < 3; cycle = cycle + 1)
            step("reset");
        #2 reset_n = 1'b1;
        checking = 1'b1;
        $display("reset: ends at %0.3f ns with count %h", $realtime, count);

        // Count with enable
        while (expected != SLEEP_AT)
            step("count");
        stopped_at = count;
        $display("count: %h at %0.3f ns, clock stopped", count, $realtime);

        // Stop the clock, raise SLEEP, then lower SLEEP_B
        #5 SLEEP = 1'b1;
        raised = $realtime;
        #1 check("clamped", 1'b0);
        #4 SLEEP_B = 1'b0;
        $display("sleep: SLEEP rises at %0.3f ns, SLEEP_B falls at %0.3f ns", raised, $realtime);

        // Stay asleep
        for (cycle = 0; cycle < 10; cycle = cycle + 1) begin
            #(ASLEEP_NS / 10);
            check("asleep", 1'b0);
            check_ground("asleep", 1'bz);
        end
        $display("asleep: count %h, tc %b, VGND_GATED %b after %0d ns", count, tc, virtual_ground, ASLEEP_NS);

        // Raise SLEEP_B, wait for the virtual ground, then lower SLEEP
        SLEEP_B = 1'b1;
        raised = $realtime;
        #(wake_wait_ps / 1000.0) SLEEP = 1'b0;
        $display("wake: SLEEP_B rises at %0.3f ns, SLEEP falls at %0.3f ns", raised, $realtime);
        #5 check("woken", enable && expected == 8'hff);
        check_ground("woken", 1'b0);

        // Restart the clock and count on through 0xFF to 0x00
        for (cycle = 0; cycle < WAKE_CYCLES; cycle = cycle + 1)
            step("resumed");
        $display("resumed: count %h, %0d cycles after waking at %h", count, WAKE_CYCLES, stopped_at);

        checks = checks + 1;
        if (terminal_counts != 1 || rollovers != 1) begin
            failures = failures + 1;
            $display("FAIL sequence: %0d cycles with tc and %0d rollovers, expected 1 and 1", terminal_counts,
                     rollovers);
        end
        if (failures == 0)
            $display("counter_gatesim_tb: PASS, %0d checks", checks);
        else
            $display("counter_gatesim_tb: FAIL, %0d of %0d checks", failures, checks);
        $finish;
    end

endmodule
