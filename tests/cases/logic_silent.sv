`timescale 1ns / 1ps

module silent;
    initial #10 $finish;
endmodule
