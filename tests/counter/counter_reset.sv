// Reset test of the lock-in counter: every output bit must be known after reset.
`timescale 1us / 1ns

module counter_reset;

    localparam real PERIOD = 500.0;

    logic clk = 0, rst_n = 1'bx, ref_in = 1'bx, up = 1'bx, down = 1'bx;
    logic signed [15:0] count;
    logic valid, chop;

    lockin_counter dut (
        .clk(clk), .rst_n(rst_n), .\ref (ref_in), .up(up), .down(down),
        .count(count), .valid(valid), .chop(chop)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer seed = 777;
    integer unknown_bits = 0, checks = 0, trial;

    function integer draw(input integer range);
        draw = ($random(seed) & 32'h7fffffff) % range;
    endfunction

    function logic pick();
        integer choice;
        choice = draw(3);
        pick = choice == 0 ? 1'b0 : choice == 1 ? 1'b1 : 1'bx;
    endfunction

    task automatic check_outputs();
        logic [17:0] bits;
        bits = {count, valid, chop};
        checks = checks + 1;
        for (int k = 0; k < 18; k++)
            if (bits[k] !== 1'b0 && bits[k] !== 1'b1)
                unknown_bits = unknown_bits + 1;
    endtask

    // Held reset with unknown inputs, checked 100 us after each rising edge
    task automatic hold_reset(input integer clocks);
        ref_in = 1'bx;
        up = 1'bx;
        down = 1'bx;
        #(30 + draw(400)) rst_n = 0;
        #1 check_outputs();
        repeat (clocks) begin
            @(posedge clk);
            #100 check_outputs();
        end
    endtask

    // Known inputs after release: the outputs must stay known
    task automatic release_and_run(input integer clocks);
        @(posedge clk);
        ref_in = draw(2);
        up = draw(2);
        down = draw(2);
        #(30 + draw(400)) rst_n = 1;
        repeat (3) begin
            @(posedge clk);
            #100 check_outputs();
        end
        repeat (clocks) begin
            @(negedge clk);
            up = draw(2);
            down = draw(2);
            if (draw(40) == 0)
                ref_in = ~ref_in;
        end
    endtask

    // Random register state, reachable or not, some bits unknown
    task automatic scramble();
        dut.ref_meta = pick();
        dut.ref_sync = pick();
        dut.ref_last = pick();
        dut.open = pick();
        dut.second = pick();
        dut.valid = pick();
        dut.chop = pick();
        dut.total = draw(4) == 0 ? 16'hxxxx : 16'($random(seed));
        dut.count = draw(4) == 0 ? 16'hxxxx : 16'($random(seed));
    endtask

    initial begin
        // power-up: every register unknown, reset undriven for two clocks
        repeat (2) @(posedge clk);
        @(negedge clk);
        hold_reset(3);
        release_and_run(500 + draw(500));

        for (trial = 0; trial < 200; trial = trial + 1) begin
            @(negedge clk);
            if (trial % 2 == 1)
                scramble();
            hold_reset(1 + draw(3));
            release_and_run(50 + draw(400));
        end

        $display("unknown_bits = %0d", unknown_bits);
        $display("reset_checks = %0d", checks);
        $finish;
    end

endmodule
