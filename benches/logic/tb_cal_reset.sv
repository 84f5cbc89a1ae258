`timescale 1ns / 1ps

module tb_cal_reset;

    localparam real T_HALF = 25.0;
    localparam int  AFTER_RELEASE = 10;       // periods checked after release

    logic clk, rstn, comp;
    logic [4:0] code;
    logic rsti, integ, chop, strobe, done;

    lpf_cal_ctrl dut (
        .CLK(clk), .RSTN(rstn), .COMP(comp), .CODE(code), .RSTI(rsti), .INTEG(integ),
        .CHOP(chop), .STROBE(strobe), .DONE(done)
    );

    // Output bits found X or Z, summed over every check
    int unknown_outputs = 0;
    int checks = 0;
    int changes = 0;
    logic watch = 1'b0;

    task automatic check(input string when);
        logic [9:0] outputs;
        int count;
        outputs = {code, rsti, integ, chop, strobe, done};
        count = 0;
        foreach (outputs[b])
            count += $isunknown(outputs[b]);
        if (count > 0)
            $display("unknown: %s at %0t, CODE %b RSTI %b INTEG %b CHOP %b STROBE %b DONE %b",
                     when, $time, code, rsti, integ, chop, strobe, done);
        unknown_outputs += count;
        checks++;
    endtask

    // EVERY CLOCK CHANGE
    // Any change of CLK counts, X and Z included, and the outputs are read
    // 1 ns later so that the flops have updated.
    always @(clk)
        if (watch) begin
            #1;
            check(rstn === 1'b0 ? "reset held" : "after release");
        end

    task automatic drive_clock(input logic value);
        clk = value;
        if (watch)
            changes++;
        #(T_HALF);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // all inputs unknown, then reset asserted with no clock
        #5 rstn = 1'b0;
        #1 check("reset asserted");
        watch = 1'b1;

        // CLOCK AND COMP UNKNOWN
        comp = 1'bx;
        repeat (2) begin
            drive_clock(1'bz);
            drive_clock(1'bx);
        end
        comp = 1'bz;
        drive_clock(1'b0);
        drive_clock(1'bx);
        drive_clock(1'b1);
        drive_clock(1'bz);
        drive_clock(1'b0);
        drive_clock(1'bz);
        drive_clock(1'b1);
        drive_clock(1'bx);

        // CLOCK RUNNING, COMP X, Z, 0 AND 1
        for (int k = 0; k < 4; k++) begin
            comp = (k == 0) ? 1'bx : (k == 1) ? 1'bz : (k == 2) ? 1'b0 : 1'b1;
            repeat (3) begin
                drive_clock(1'b0);
                drive_clock(1'b1);
            end
        end

        // RELEASE WITH COMP TOGGLING
        clk = 1'b0;
        changes++;
        #(T_HALF / 2) rstn = 1'b1;
        #1 check("release");
        #(T_HALF / 2 - 1);
        for (int k = 0; k < AFTER_RELEASE; k++) begin
            comp = k[0];
            drive_clock(1'b1);
            drive_clock(1'b0);
        end
        watch = 1'b0;
        #(2 * T_HALF);

        // every clock change gets one check, plus the two at reset and release
        if (checks != changes + 2) begin
            $display("error: %0d checks for %0d clock changes", checks, changes);
            $fatal(1);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
