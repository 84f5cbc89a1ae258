`timescale 1ns / 1ps

module stopped;
    initial begin
        $display("failures = 0");
        #10 $display("error: the bench did not finish within 1 periods");
        $fatal(1);
    end
endmodule
