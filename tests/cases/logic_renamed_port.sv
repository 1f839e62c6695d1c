module titra_test_decoder (
  input  logic [2:0] select,
  output logic [5:0] en,
  output logic [5:0] en_b
);

  // codes 000 and 111 select no source
  always_comb begin
    unique case (select)
      3'b001:  en = 6'b000001;
      3'b010:  en = 6'b000010;
      3'b011:  en = 6'b000100;
      3'b100:  en = 6'b001000;
      3'b101:  en = 6'b010000;
      3'b110:  en = 6'b100000;
      default: en = 6'b000000;
    endcase
  end

  assign en_b = ~en;

endmodule
