// Deliberately broken source for the runner test.
module broken (;
endmodule
