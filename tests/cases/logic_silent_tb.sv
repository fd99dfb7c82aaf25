`timescale 1ns / 1ps

module logic_silent_tb;

    initial begin
        #10 $display("bench ended early");
        $finish;
    end

endmodule
