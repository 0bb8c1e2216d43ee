// tests/test_clockgate_liberty.py: two enabled registers, one per clock edge (yosys clockgate -liberty)
module cgtest (input clk, input en, input en_n, input [7:0] d,
               output reg [7:0] q, output reg [7:0] qn);
  always @(posedge clk) if (en) q <= d;
  always @(negedge clk) if (en_n) qn <= d;
endmodule
