// Self-checking bench of the lock-in counter against its reference model.
`timescale 1us / 1ns

module counter_tb;

    localparam real PERIOD = 500.0;   // 2 kHz

    logic clk = 0, rst_n = 0, ref_in = 0, up = 0, down = 0;
    logic signed [15:0] count, model_count;
    logic valid, chop, model_valid, model_chop;

    lockin_counter dut (
        .clk(clk), .rst_n(rst_n), .\ref (ref_in), .up(up), .down(down),
        .count(count), .valid(valid), .chop(chop)
    );

    lockin_model model (
        .clk(clk), .rst_n(rst_n), .ref_in(ref_in), .up(up), .down(down),
        .count(model_count), .valid(model_valid), .chop(model_chop)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer seed = 20261221;
    integer failures = 0, checks = 0;

    // COMPARISON
    // Outputs are compared 100 us after every rising edge, reset or not.
    always @(posedge clk) begin
        #100;
        checks = checks + 1;
        if (count !== model_count || valid !== model_valid || chop !== model_chop) begin
            failures = failures + 1;
            if (failures <= 10)
                $display("mismatch at %0t us: count %0d/%0d valid %b/%b chop %b/%b", $time,
                         count, model_count, valid, model_valid, chop, model_chop);
        end
    end

    // REFERENCE
    // Half periods come from the scenario; each change lands at a random
    // point of the clock cycle, away from the rising edge.
    integer high_clocks = 100, low_clocks = 100, random_halves = 0;

    function integer half_length(input integer nominal);
        if (random_halves == 1)
            half_length = 1 + ($random(seed) & 32'h7fffffff) % 60;
        else if (random_halves == 2)
            half_length = 2 * (($random(seed) & 32'h7fffffff) % 40) + 1;
        else
            half_length = nominal;
    endfunction

    initial begin
        forever begin
            repeat (half_length(low_clocks)) @(posedge clk);
            #(20 + ($random(seed) & 32'h7fffffff) % 460) ref_in = 1;
            repeat (half_length(high_clocks)) @(posedge clk);
            #(20 + ($random(seed) & 32'h7fffffff) % 460) ref_in = 0;
        end
    end

    // DECISIONS
    // up and down change at clk falling, as the comparators' latches do;
    // both high is allowed and counts zero.
    integer density = 50;
    integer follow = 0;   // 1: up follows ref, -1: down follows ref

    always @(ref_in or follow) begin
        if (follow != 0) begin
            up = follow > 0 ? ref_in : 1'b0;
            down = follow < 0 ? ref_in : 1'b0;
        end
    end

    always @(negedge clk) if (follow == 0) begin
        up = (($random(seed) & 32'h7fffffff) % 100) < density;
        down = (($random(seed) & 32'h7fffffff) % 100) < (100 - density) / 2;
        if (up && down && (($random(seed) & 7) != 0))
            down = 0;
    end

    // RESET
    task automatic pulse_reset(input integer clocks);
        @(posedge clk);
        #(30 + ($random(seed) & 32'h7fffffff) % 440) rst_n = 0;
        repeat (clocks) @(posedge clk);
        #(30 + ($random(seed) & 32'h7fffffff) % 440) rst_n = 1;
    endtask

    task automatic release_at_ref(input logic level);
        wait (ref_in === level);
        @(posedge clk);
        #(30 + ($random(seed) & 32'h7fffffff) % 440) rst_n = 1;
    endtask

    // KNOWN ANSWER
    // With 100/100 clock halves and up asserted exactly while the raw
    // reference is high, the sign lags the raw reference by three samples
    // (two synchroniser stages and the edge register): 2 (97 - 3) = 188.
    task automatic known_answer(input integer direction, input integer expected);
        random_halves = 0;
        high_clocks = 100;
        low_clocks = 100;
        rst_n = 0;
        follow = direction;
        wait (ref_in === 0);
        repeat (3) @(posedge clk);
        #200 rst_n = 1;
        wait (valid === 1);
        #1;
        checks = checks + 1;
        if (count !== expected) begin
            failures = failures + 1;
            $display("known answer: count %0d, expected %0d", count, expected);
        end
        follow = 0;
    endtask

    integer scenario;

    initial begin
        #100;
        known_answer(1, 188);
        known_answer(-1, -188);

        for (scenario = 0; scenario < 40; scenario = scenario + 1) begin
            random_halves = scenario % 3;
            density = ($random(seed) & 32'h7fffffff) % 101;
            case (scenario % 4)
                0: pulse_reset(1 + ($random(seed) & 3));
                1: begin
                    rst_n = 0;
                    release_at_ref(1);
                end
                2: begin
                    rst_n = 0;
                    release_at_ref(0);
                end
                default: ;
            endcase
            repeat (400 + ($random(seed) & 32'h7fffffff) % 1200) @(posedge clk);
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
