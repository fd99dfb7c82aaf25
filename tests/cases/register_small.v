module jt_code_reg (busy,
    connect,
    en,
    frame,
    load,
    rst_n,
    run,
    we,
    code,
    din);
 output busy;
 output connect;
 input en;
 input frame;
 input load;
 input rst_n;
 output run;
 input we;
 output [7:0] code;
 input [7:0] din;

 wire net1;
 wire \holding[3] ;

 flop_cell \holding[3]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(din[3]),
    .Q(\holding[3] ),
    .CLK(we));
 buf_cell output1 (.A(\holding[3] ),
    .X(code[3]));
 buf_cell _5_ (.X(run),
    .A(en));
 buf_cell tie (.A(1'b1),
    .X(net1));
 flop_cell spare (.CLK(load),
    .D(net1),
    .RESET_B(rst_n));
 assign busy = net1;
endmodule
