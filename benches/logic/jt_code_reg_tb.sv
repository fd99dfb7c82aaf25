`timescale 1ns / 1ps

module jt_code_reg_tb;

    localparam int WRITES = 400;
    localparam real DECODE_DELAY = 50.0;
    localparam real RING_START = 100.0;
    localparam real WRITE_WIDTH = 20.0;
    localparam real RESET_WIDTH = 200.0;
    localparam real TIME_LIMIT = 2.0e9;

    // the ring stops this long after RUN falls, later than the decoder's delay, so FRAME
    // rises ahead of LOAD even in a clock phase cut short
    localparam real RING_STOP = 60.0;

    logic rst_n;
    logic we;
    logic [7:0] din;
    logic en;
    logic frame;
    logic load;
    logic busy;
    logic [7:0] code;
    logic run;
    logic connect;

    jt_code_reg dut (
        .rst_n(rst_n),
        .we(we),
        .din(din),
        .frame(frame),
        .load(load),
        .en(en),
        .busy(busy),
        .code(code),
        .run(run),
        .connect(connect)
    );

    // ring, divider and decoder
    // edges lie on a grid, so no random write meets a clock edge by chance. clock and decoder
    // edges fall on whole nanoseconds, EN on .25, writes on .5 and reset on .75
    realtime slot;
    logic clock = 1'b0;
    logic [7:0] count;
    logic terminal;
    int clock_edges = 0;

    always begin
        wait (run === 1'b1);
        #(RING_START);
        while (run === 1'b1) begin
            clock = 1'b1;
            fork : high_phase
                begin
                    #(slot / 2);
                    disable high_phase;
                end
                begin
                    @(negedge run);
                    #(RING_STOP);
                    disable high_phase;
                end
            join
            clock = 1'b0;
            #(slot / 2);
        end
    end

    always @(clock) clock_edges++;

    // reset leaves the divider one count short of the terminal slot
    always @(posedge clock or negedge rst_n)
        if (!rst_n) count <= 8'd254;
        else count <= count + 8'd1;

    assign #(DECODE_DELAY) terminal = &count;
    assign frame = terminal;
    assign load = terminal & ~clock;

    // reference model
    logic [7:0] model_holding;
    logic [7:0] model_code;
    logic model_pending;
    logic model_sample;
    logic model_connect;
    wire model_run = en | model_connect;

    always @(negedge rst_n) begin
        model_holding = 8'd0;
        model_code = 8'd0;
        model_pending = 1'b0;
        model_sample = 1'b0;
        model_connect = 1'b0;
    end

    always @(posedge we)
        if (rst_n) begin
            model_holding = din;
            model_pending = 1'b1;
        end

    always @(posedge frame)
        if (rst_n) model_sample = model_pending;

    always @(posedge load)
        if (rst_n) begin
            if (model_sample) begin
                model_code = model_holding;
                model_pending = 1'b0;
            end
            model_connect = en;
        end

    // checks
    int checks = 0;
    int failures = 0;
    bit started = 1'b0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 50) $display("fail at %.2f ns, slot %.0f ns: %s", $realtime, slot, what);
        end
    endtask

    task automatic compare();
        check(busy === model_pending, $sformatf("BUSY %b, model %b", busy, model_pending));
        check(code === model_code, $sformatf("CODE %h, model %h", code, model_code));
        check(run === model_run, $sformatf("RUN %b, model %b", run, model_run));
        check(connect === model_connect, $sformatf("CONNECT %b, model %b", connect, model_connect));
    endtask

    // known answers, held against the model as well as the register
    task automatic expect_state(input logic want_busy, input logic [7:0] want_code, input logic want_run,
                                input logic want_connect, input string step);
        check(busy === want_busy && model_pending === want_busy,
              $sformatf("%s: BUSY %b, model %b, expected %b", step, busy, model_pending, want_busy));
        check(code === want_code && model_code === want_code,
              $sformatf("%s: CODE %h, model %h, expected %h", step, code, model_code, want_code));
        check(run === want_run && model_run === want_run,
              $sformatf("%s: RUN %b, model %b, expected %b", step, run, model_run, want_run));
        check(connect === want_connect && model_connect === want_connect,
              $sformatf("%s: CONNECT %b, model %b, expected %b", step, connect, model_connect, want_connect));
    endtask

    // compared on every input edge, once the edge has settled
    always @(we or frame or load or en or rst_n)
        if (started) begin
            #0.1;
            compare();
        end

    // outputs move only on their own edges
    realtime load_rise_at = -1.0;
    realtime write_at = -1.0;
    realtime enable_at = -1.0;

    always @(posedge load) load_rise_at = $realtime;

    always @(code)
        if (started && rst_n === 1'b1)
            check($realtime == load_rise_at, $sformatf("CODE moved to %h away from a LOAD edge", code));

    always @(busy)
        if (started && rst_n === 1'b1)
            check($realtime == load_rise_at || $realtime == write_at, "BUSY moved away from a write or a LOAD edge");

    always @(connect)
        if (started && rst_n === 1'b1)
            check($realtime == load_rise_at, "CONNECT moved away from a LOAD edge");

    always @(run)
        if (started && rst_n === 1'b1)
            check($realtime == load_rise_at || $realtime == enable_at, "RUN moved away from an EN or a LOAD edge");

    // codes that CODE may show while a case watches it
    bit watching = 1'b0;
    logic [7:0] watch_from;
    logic [7:0] watch_to;
    int watch_changes;

    always @(code)
        if (watching) begin
            watch_changes++;
            check(code === watch_from || code === watch_to,
                  $sformatf("CODE showed %h between %h and %h", code, watch_from, watch_to));
        end

    // stimulus
    int seed = 1931;
    logic [7:0] last_written;

    function automatic int uniform(input int span);
        return span > 0 ? {$random(seed)} % span : 0;
    endfunction

    // on to the next time whose fraction of a nanosecond is the given one
    task automatic to_grid(input real fraction);
        real step = fraction - ($realtime - $floor($realtime));
        if (step < 0.0) step += 1.0;
        if (step > 0.0) #(step);
    endtask

    task automatic write_now(input logic [7:0] value);
        if (we === 1'b1) begin
            @(negedge we);
            #10;
        end
        din = value;
        write_at = $realtime;
        we = 1'b1;
        last_written = value;
    endtask

    // write pulses end on their own, and DIN is changed once WE is low
    always @(posedge we) begin
        #(WRITE_WIDTH);
        we = 1'b0;
        din = ~din;
    end

    task automatic write(input logic [7:0] value);
        to_grid(0.5);
        write_now(value);
    endtask

    task automatic set_enable(input logic value);
        to_grid(0.25);
        enable_at = $realtime;
        en = value;
    endtask

    task automatic reset(input logic enable);
        to_grid(0.75);
        rst_n = 1'b0;
        enable_at = $realtime;
        en = enable;
        #(RESET_WIDTH);
        rst_n = 1'b1;
        last_written = 8'd0;
    endtask

    // waits give up after three frames, so a stopped ring fails instead of hanging
    task automatic wait_slot(input logic [7:0] number);
        bit timed_out = 1'b0;
        fork : waiting
            begin
                do @(count); while (count !== number);
                disable waiting;
            end
            begin
                #(3 * 256 * slot);
                timed_out = 1'b1;
                disable waiting;
            end
        join
        check(!timed_out, $sformatf("slot %0d never came", number));
    endtask

    task automatic wait_load();
        bit timed_out = 1'b0;
        fork : waiting
            begin
                @(posedge load);
                disable waiting;
            end
            begin
                #(3 * 256 * slot);
                timed_out = 1'b1;
                disable waiting;
            end
        join
        check(!timed_out, "LOAD never came");
    endtask

    // directed cases
    task automatic directed();
        int edges;

        // start-up
        reset(1'b1);
        #0.1 expect_state(0, 8'h00, 1, 0, "after reset with EN high");
        wait_load();
        #1 expect_state(0, 8'h00, 1, 1, "first LOAD after reset");

        // write mid-frame
        wait_slot(128);
        write(8'h5a);
        #0.1 expect_state(1, 8'h00, 1, 1, "mid-frame write");
        wait_slot(255);
        #(DECODE_DELAY + 1) expect_state(1, 8'h00, 1, 1, "FRAME after a mid-frame write");
        wait_load();
        #1 expect_state(0, 8'h5a, 1, 1, "LOAD after a mid-frame write");

        // write half a nanosecond before FRAME
        wait_slot(255);
        #(DECODE_DELAY - 1) write(8'hc3);
        wait_load();
        #1 expect_state(0, 8'hc3, 1, 1, "write just before FRAME");

        // write between FRAME and LOAD with BUSY low waits a frame
        wait_slot(255);
        #(DECODE_DELAY + 20) write(8'h3c);
        wait_load();
        #1 expect_state(1, 8'hc3, 1, 1, "LOAD just after a write between FRAME and LOAD");
        wait_load();
        #1 expect_state(0, 8'h3c, 1, 1, "next LOAD after a write between FRAME and LOAD");

        // write on the LOAD edge with BUSY low waits a frame
        wait_load();
        write_now(8'h81);
        #1 expect_state(1, 8'h3c, 1, 1, "write on the LOAD edge");
        wait_load();
        #1 expect_state(0, 8'h81, 1, 1, "next LOAD after a write on the LOAD edge");

        // write half a nanosecond after LOAD
        wait_load();
        write(8'h18);
        #1 expect_state(1, 8'h81, 1, 1, "write just after LOAD");
        wait_load();
        #1 expect_state(0, 8'h18, 1, 1, "next LOAD after a write just after LOAD");

        // two writes in one frame, the later one loads
        wait_slot(10);
        write(8'ha5);
        wait_slot(20);
        write(8'h24);
        #1 expect_state(1, 8'h18, 1, 1, "second write in one frame");
        watching = 1'b1;
        watch_from = 8'h18;
        watch_to = 8'h24;
        watch_changes = 0;
        wait_load();
        #1 expect_state(0, 8'h24, 1, 1, "LOAD after two writes in one frame");
        watching = 1'b0;
        check(watch_changes == 1, $sformatf("CODE changed %0d times on two writes in one frame", watch_changes));

        // second write between FRAME and LOAD while the first waits
        wait_slot(200);
        write(8'h11);
        wait_slot(255);
        #(DECODE_DELAY + 20) write(8'h22);
        #1 expect_state(1, 8'h24, 1, 1, "second write between FRAME and LOAD");
        wait_load();
        #1 expect_state(0, 8'h22, 1, 1, "LOAD takes the write made between FRAME and LOAD");

        // carry 0111 1111 to 1000 0000 and back
        wait_slot(100);
        write(8'h7f);
        wait_load();
        #1 expect_state(0, 8'h7f, 1, 1, "code 0111 1111");
        watching = 1'b1;
        watch_from = 8'h7f;
        watch_to = 8'h80;
        watch_changes = 0;
        wait_slot(100);
        write(8'h80);
        wait_load();
        #1 expect_state(0, 8'h80, 1, 1, "carry to 1000 0000");
        wait_slot(100);
        write(8'h7f);
        wait_load();
        #1 expect_state(0, 8'h7f, 1, 1, "carry back to 0111 1111");
        watching = 1'b0;
        check(watch_changes == 2, $sformatf("CODE changed %0d times on two carries", watch_changes));

        // EN falls mid-frame, the ring runs on to LOAD and stops in the terminal slot
        wait_slot(64);
        set_enable(0);
        #1 expect_state(0, 8'h7f, 1, 1, "EN fallen mid-frame");
        wait_load();
        #1 expect_state(0, 8'h7f, 0, 0, "LOAD after EN fell");
        edges = clock_edges;
        #(3 * 256 * slot);
        check(clock_edges == edges, $sformatf("%0d clock edges in hold", clock_edges - edges));
        check(frame === 1'b1 && load === 1'b1, "ring not stopped in the terminal slot");

        // write during hold loads at the first LOAD after EN rises
        write(8'he7);
        #(2 * 256 * slot) expect_state(1, 8'h7f, 0, 0, "write during hold");
        set_enable(1);
        #0.1 expect_state(1, 8'h7f, 1, 0, "EN risen after hold");
        wait_slot(0);
        #(DECODE_DELAY + 1) expect_state(1, 8'h7f, 1, 0, "first slot after hold");
        wait_load();
        #1 expect_state(0, 8'he7, 1, 1, "first LOAD after hold");

        // EN dips and returns before LOAD
        wait_slot(30);
        set_enable(0);
        #1 expect_state(0, 8'he7, 1, 1, "EN dip");
        wait_slot(40);
        set_enable(1);
        wait_load();
        #1 expect_state(0, 8'he7, 1, 1, "LOAD after a short EN dip");

        // write pending when EN falls loads at that LOAD
        wait_slot(50);
        write(8'h42);
        wait_slot(60);
        set_enable(0);
        wait_load();
        #1 expect_state(0, 8'h42, 0, 0, "LOAD after EN fell with a write pending");

        // EN high for less than a frame after hold, so RUN follows EN and the filter stays cut off
        #(256 * slot) set_enable(1);
        wait_slot(10);
        #(slot / 4) set_enable(0);
        #1 expect_state(0, 8'h42, 0, 0, "EN fallen before the first LOAD");
        #(2 * slot) write(8'h99);
        #(256 * slot) expect_state(1, 8'h42, 0, 0, "write after a short enable");
        set_enable(1);
        wait_load();
        #1 expect_state(0, 8'h99, 1, 1, "first LOAD after a short enable");

        // reset with a write pending
        wait_slot(100);
        write(8'h77);
        reset(1'b1);
        #0.1 expect_state(0, 8'h00, 1, 0, "reset with a write pending");
        wait_load();
        #1 expect_state(0, 8'h00, 1, 1, "first LOAD after a reset with a write pending");
    endtask

    // seeded random writes
    task automatic random_writes(input int writes);
        int frame_ns = int'(256 * slot);
        int hold;
        int part;
        bit on_edge;

        for (int i = 0; i < writes; i++) begin
            on_edge = 1'b0;
            case (uniform(8))
                0, 1: #(uniform(2 * frame_ns));
                2: begin
                    wait_slot(254);
                    #(uniform(int'(3 * slot)));
                end
                3: begin
                    wait_slot(255);
                    #(DECODE_DELAY - 20 + uniform(40));
                end
                4: begin
                    // only on a LOAD with nothing to load, because a write on the edge of a LOAD
                    // that copies the holding register races that copy in any design
                    wait_load();
                    while (model_sample) wait_load();
                    on_edge = 1'b1;
                end
                5: #(uniform(int'(8 * slot)));
                6: begin
                    #(uniform(frame_ns)) set_enable(0);
                    hold = 2 * RING_STOP + uniform(3 * frame_ns);
                    part = uniform(hold);
                    #(part) write(8'(uniform(256)));
                    #(hold - part) set_enable(1);
                end
                7: begin
                    #(uniform(frame_ns));
                    if (uniform(4) == 0) reset(1'b1);
                end
            endcase
            if (on_edge) write_now(8'(uniform(256)));
            else write(8'(uniform(256)));
        end

        // every write has loaded two frames on
        wait_load();
        wait_load();
        #1 expect_state(0, last_written, 1, 1, "end of the random writes");
    endtask

    task automatic run_pass(input realtime length);
        slot = length;
        directed();
        random_writes(WRITES);
        wait (we === 1'b0);
        #1 set_enable(0);
        #(256 * slot);
    endtask

    initial begin
        we = 1'b0;
        din = 8'd0;
        en = 1'b0;
        rst_n = 1'b1;
        slot = 800.0;
        #10;
        started = 1'b1;

        // fast mode at tt and at ff_hot, then slow mode at tt
        run_pass(800.0);
        run_pass(520.0);
        run_pass(3200.0);

        $display("summary: failures = %0d checks = %0d", failures, checks);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "time limit of %.0f ns reached", TIME_LIMIT);
    end

endmodule
