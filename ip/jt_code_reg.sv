`timescale 1ns / 1ps

module jt_code_reg (
    input  logic       rst_n,
    input  logic       we,
    input  logic [7:0] din,
    input  logic       frame,
    input  logic       load,
    input  logic       en,
    output logic       busy,
    output logic [7:0] code,
    output logic       run,
    output logic       connect
);

    logic [7:0] holding;
    logic       write_toggle;
    logic       load_toggle;
    logic       pending;
    logic       sampled;
    logic       run_held;

    assign pending = write_toggle ^ load_toggle;
    assign busy = pending;

    // host write; a write while one is pending replaces the data and leaves the flag set
    always_ff @(posedge we or negedge rst_n) begin
        if (!rst_n) begin
            holding <= 8'd0;
            write_toggle <= 1'b0;
        end else begin
            holding <= din;
            if (!pending) write_toggle <= ~write_toggle;
        end
    end

    // flag sampled at the start of the terminal slot, half a slot before LOAD
    always_ff @(posedge frame or negedge rst_n) begin
        if (!rst_n) sampled <= 1'b0;
        else sampled <= pending;
    end

    always_ff @(posedge load or negedge rst_n) begin
        if (!rst_n) begin
            code <= 8'd0;
            load_toggle <= 1'b0;
        end else if (sampled) begin
            code <= holding;
            load_toggle <= ~load_toggle;
        end
    end

    // enable's fall takes effect at the next LOAD, so the ring stops in the terminal slot
    // and the filter is cut off after a whole frame; its rise starts the ring at once and
    // connects the filter at the first LOAD
    always_ff @(posedge load or negedge rst_n) begin
        if (!rst_n) run_held <= 1'b0;
        else run_held <= en;
    end

    assign run = en | run_held;
    assign connect = run_held;

endmodule
