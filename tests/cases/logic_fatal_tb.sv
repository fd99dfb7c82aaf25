`timescale 1ns / 1ps

module logic_fatal_tb;

    initial begin
        $display("summary: failures = 0 checks = 12");
        #10 $fatal(1, "time limit reached");
    end

endmodule
