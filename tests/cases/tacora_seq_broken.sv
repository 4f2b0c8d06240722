// A module that does not compile, for the rtl bench's compile-failure test.
module tacora_seq (input logic clk;
endmodule
