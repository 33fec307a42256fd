// Bench that prints known figures, for the runner test.
module talking;
    initial begin
        $display("failures = 3");
        $display("checks = 1200");
        $finish;
    end
endmodule
