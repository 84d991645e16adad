// Power-aware cell models testbench
// Compile with -DUSE_POWER_PINS and -DWAKE_PS set to the footer model's switch delay in ps.
`timescale 1ns / 1ps

module power_models_tb;

    reg  a = 1'b0;
    reg  b = 1'b0;
    reg  sleep = 1'b0;
    reg  sleep_b = 1'b0;
    reg  vpwr_level = 1'b1;
    reg  vgnd_level = 1'b0;
    reg  vss_level = 1'b0;
    wire vpwr = vpwr_level;
    wire vgnd = vgnd_level;
    wire vss = vss_level;
    wire inv_y;
    wire nand_y;
    wire clamp_x;
    wire slice_z;
    wire virtual_ground;
    integer checks = 0;
    integer failures = 0;

    gusset__inv_1 inv (.Y(inv_y), .A(a), .VGND(vgnd), .VNB(vss), .VPB(vpwr), .VPWR(vpwr));
    gusset__nand2_1 nand2 (.Y(nand_y), .A(a), .B(b), .VGND(vgnd), .VNB(vss), .VPB(vpwr), .VPWR(vpwr));
    gusset__clamp0_1 clamp (.X(clamp_x), .A(a), .SLEEP(sleep), .VGND(vgnd), .VNB(vss), .VPB(vpwr), .VPWR(vpwr));
    gusset__footer_x8 footer (.SLEEP_B(sleep_b), .VGND(virtual_ground), .VPWR(vpwr), .VSS(vss));
    gusset__slice_footer_x8 slice (.Z0(slice_z), .A0(a), .SLEEP_B(sleep_b), .VGND(), .VPWR(vpwr), .VSS(vss));

    // Compare one output with its expected value, X and Z included
    task compare(input [8*40-1:0] what, input value, input wanted);
        begin
            checks = checks + 1;
            if (value !== wanted) begin
                failures = failures + 1;
                $display("FAIL %0s: %b, expected %b at %0.3f ns", what, value, wanted, $realtime);
            end
        end
    endtask

    // Set the gated cells' rails and inputs, then check inv_1, nand2_1 and clamp0_1
    task gates(input vpwr_in, input vgnd_in, input a_in, input b_in, input sleep_in,
               input inv_wanted, input nand_wanted, input clamp_wanted);
        begin
            vpwr_level = vpwr_in;
            vgnd_level = vgnd_in;
            a = a_in;
            b = b_in;
            sleep = sleep_in;
            #1;
            $display("VPWR %b VGND %b A %b B %b SLEEP %b: inv_1 %b, nand2_1 %b, clamp0_1 %b", vpwr, vgnd, a, b,
                     sleep, inv_y, nand_y, clamp_x);
            compare("inv_1 Y", inv_y, inv_wanted);
            compare("nand2_1 Y", nand_y, nand_wanted);
            compare("clamp0_1 X", clamp_x, clamp_wanted);
        end
    endtask

    initial begin
        // Check the functions on true rails
        gates(1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0);
        gates(1'b1, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1);
        gates(1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1);

        // Clamp an unknown or floating A while SLEEP is high
        gates(1'b1, 1'b0, 1'bx, 1'b1, 1'b1, 1'bx, 1'bx, 1'b0);
        gates(1'b1, 1'b0, 1'bz, 1'b1, 1'b1, 1'bx, 1'bx, 1'b0);

        // Drive X from every cell whose rails are off their true levels
        gates(1'b1, 1'bz, 1'b0, 1'b0, 1'b0, 1'bx, 1'bx, 1'bx);
        gates(1'b1, 1'bx, 1'b0, 1'b0, 1'b1, 1'bx, 1'bx, 1'bx);
        gates(1'b1, 1'b1, 1'b1, 1'b1, 1'b1, 1'bx, 1'bx, 1'bx);
        gates(1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'bx, 1'bx, 1'bx);
        gates(1'bz, 1'b0, 1'b1, 1'b0, 1'b0, 1'bx, 1'bx, 1'bx);
        gates(1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0);

        // Open the footer, then close it and check its rail on both sides of the wake time
        sleep_b = 1'b0;
        #1 compare("footer VGND, SLEEP_B low", virtual_ground, 1'bz);
        sleep_b = 1'b1;
        #((`WAKE_PS - 1) / 1000.0) compare("footer VGND, 1 ps before the wake time", virtual_ground, 1'bz);
        #0.002 compare("footer VGND, 1 ps after the wake time", virtual_ground, 1'b0);
        $display("footer: VGND %b %0d ps after SLEEP_B rises", virtual_ground, `WAKE_PS + 1);
        sleep_b = 1'b0;
        #0.001 compare("footer VGND, 1 ps after SLEEP_B falls", virtual_ground, 1'bz);

        // Keep the footer open through a SLEEP_B pulse shorter than the wake time
        sleep_b = 1'b1;
        #((`WAKE_PS - 1) / 1000.0) sleep_b = 1'b0;
        #1 compare("footer VGND after a short SLEEP_B pulse", virtual_ground, 1'bz);

        // Pass A through the slice only on its true rails with SLEEP_B high
        a = 1'b1;
        sleep_b = 1'b1;
        #1 compare("slice Z0, awake", slice_z, 1'b1);
        sleep_b = 1'b0;
        #1 compare("slice Z0, asleep", slice_z, 1'bx);
        sleep_b = 1'b1;
        vss_level = 1'bz;
        #1 compare("slice Z0, VSS floating", slice_z, 1'bx);
        vss_level = 1'b0;

        if (failures == 0)
            $display("power_models_tb: PASS, %0d checks", checks);
        else
            $display("power_models_tb: FAIL, %0d of %0d checks", failures, checks);
        $finish;
    end

endmodule
