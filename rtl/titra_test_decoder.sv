module titra_test_decoder (
  input  logic [2:0] sel,
  output logic [5:0] en,
  output logic [5:0] en_b,
  output logic [3:0] replica,
  output logic [3:0] replica_b
);

  // codes 000 and 111 select no source
  always_comb begin
    unique case (sel)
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

  // Each replica runs under its own code, and every replica under code 111, which leaves the
  // pin isolated so that the sense levels can be compared unloaded with what the pin reads.
  always_comb begin
    unique case (sel)
      3'b001:  replica = 4'b0001;
      3'b010:  replica = 4'b0010;
      3'b011:  replica = 4'b0100;
      3'b110:  replica = 4'b1000;
      3'b111:  replica = 4'b1111;
      default: replica = 4'b0000;
    endcase
  end

  assign replica_b = ~replica;

endmodule
