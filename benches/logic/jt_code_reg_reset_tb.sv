`timescale 1ns / 1ps

module jt_code_reg_reset_tb;

    // one copy for every level of EN, WE, FRAME and LOAD while reset is applied and released
    localparam int COPIES = 16;
    localparam int WIDTH = 11;

    logic rst_n;
    logic [COPIES-1:0] we;
    logic [COPIES-1:0] frame;
    logic [COPIES-1:0] load;
    logic [COPIES-1:0] en;
    logic [8*COPIES-1:0] din;
    wire [WIDTH*COPIES-1:0] outputs;

    for (genvar i = 0; i < COPIES; i++) begin : copy
        wire busy;
        wire [7:0] code;
        wire run;
        wire connect;

        jt_code_reg dut (
            .rst_n(rst_n),
            .we(we[i]),
            .din(din[8*i +: 8]),
            .frame(frame[i]),
            .load(load[i]),
            .en(en[i]),
            .busy(busy),
            .code(code),
            .run(run),
            .connect(connect)
        );

        assign outputs[WIDTH*i +: WIDTH] = {busy, code, run, connect};
    end

    int checks = 0;
    bit unknown [WIDTH*COPIES];

    // only === tells X and Z from 0 and 1, because == gives x and if takes x as false
    task automatic sample(input string step);
        for (int k = 0; k < WIDTH * COPIES; k++) begin
            checks++;
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
                if (!unknown[k]) $display("unknown output at %.1f ns, %s: copy %0d, bit %0d is %b",
                                          $realtime, step, k / WIDTH, k % WIDTH, outputs[k]);
                unknown[k] = 1'b1;
            end
        end
    endtask

    task automatic set_levels();
        for (int i = 0; i < COPIES; i++) begin
            en[i] = i[0];
            we[i] = i[1];
            frame[i] = i[2];
            load[i] = i[3];
            din[8*i +: 8] = 8'(8'ha6 ^ (i * 8'h35));
        end
    endtask

    int count;

    initial begin
        // power-up with inputs and state unknown, then reset
        #10 rst_n = 1'b0;
        #10 set_levels();
        #10 sample("in reset");
        #10 rst_n = 1'b1;
        #10 sample("after release");

        // a frame boundary with nothing written
        we = '0;
        frame = '0;
        load = '0;
        #10 sample("inputs low");
        frame = '1;
        #10 load = '1;
        #10 sample("after LOAD");
        frame = '0;
        load = '0;
        #10 sample("after the terminal slot");

        // unknown data loaded, then a second reset with the inputs unknown
        din = 'x;
        #10 we = '1;
        #10 we = '0;
        frame = '1;
        #10 load = '1;
        #10 en = 'x;
        we = 'x;
        frame = 'x;
        load = 'x;
        rst_n = 1'b0;
        #10 set_levels();
        #10 sample("second reset");
        #10 rst_n = 1'b1;
        #10 sample("second release");
        we = ~we;
        #10 frame = ~frame;
        #10 load = ~load;
        #10 sample("edges after the second release");

        count = 0;
        foreach (unknown[k]) count += unknown[k];
        $display("summary: unknown_outputs = %0d checks = %0d", count, checks);
        $finish;
    end

endmodule
