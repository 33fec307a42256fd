// Bench that ends without printing its figures, for the runner test.
module silent;
    initial $finish;
endmodule
