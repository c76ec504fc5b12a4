// A register with an enable, for the clockgate smoke test: Yosys moves the enable into a clock gate
module gated_register(input clk, input en, input [1:0] d, output reg [1:0] q);
    always @(posedge clk) if (en) q <= d;
endmodule
