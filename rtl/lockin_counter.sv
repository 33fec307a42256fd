// Lock-in counter: adds up minus down, signed by the synchronised reference, over two reference periods.
`timescale 1ns / 1ps
module lockin_counter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               \ref ,
    input  logic               up,
    input  logic               down,
    output logic signed [15:0] count,
    output logic               valid,
    output logic               chop
);

    // REFERENCE SYNCHRONISER
    // Every stage resets to 1, so that a reference already high at reset
    // release is no rise; only a real low-to-high change opens a window.
    logic ref_meta, ref_sync, ref_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_meta <= 1'b1;
            ref_sync <= 1'b1;
            ref_last <= 1'b1;
        end else begin
            ref_meta <= \ref ;
            ref_sync <= ref_meta;
            ref_last <= ref_sync;
        end
    end

    logic rise, fall;
    assign rise = ref_sync & ~ref_last;
    assign fall = ~ref_sync & ref_last;

    // SIGNED SAMPLE
    // The sample taken at the edge that detects a change still belongs to the
    // old half. chop toggles at that edge and the integrator reverses Cint in
    // the p1 that follows, between this pulse and the next.
    logic signed [15:0] step;   // (up - down), negated in the low half

    always_comb begin
        if (up == down)
            step = 16'sd0;
        else if (up == ref_last)
            step = 16'sd1;
        else
            step = -16'sd1;
    end

    // WINDOW AND ACCUMULATOR
    logic               open;        // a window is running
    logic               second;      // the window's middle rise has passed
    logic signed [15:0] total;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            open   <= 1'b0;
            second <= 1'b0;
            total  <= 16'sd0;
            count  <= 16'sd0;
            valid  <= 1'b0;
        end else if (rise && !open) begin
            open  <= 1'b1;
            total <= 16'sd0;
        end else if (rise && second) begin
            second <= 1'b0;
            count  <= total + step;
            valid  <= 1'b1;
            total  <= 16'sd0;
        end else if (open) begin
            if (rise)
                second <= 1'b1;
            total <= total + step;
        end
    end

    // CHOP
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            chop <= 1'b0;
        else if (rise || fall)
            chop <= ~chop;
    end

endmodule
