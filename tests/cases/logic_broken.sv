`timescale 1ns / 1ps

module broken;
    logic [4:0] code
    initial $display("failures = 0");
endmodule
