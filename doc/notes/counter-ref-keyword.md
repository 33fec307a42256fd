# The port name ref is a SystemVerilog keyword

Icarus (-g2012) stopped at the port list of lockin_counter, because ref is a keyword of SystemVerilog (an argument direction). The channel's interface names the port ref, so we kept the name and wrote it as the escaped identifier `\ref ` in the RTL. Instances connect it as `.\ref (signal)`. Both Icarus and Yosys (read_verilog -sv and read_slang) accept it. The reference model, which is our own, calls its input ref_in instead.

The same happened in the model with a variable called before, which is also a keyword. It is now called previous.
