module titra_test_decoder (
  input  logic [2:0] sel,
  input  logic       pa_en,
  input  logic       on_delayed,
  output logic [5:0] en,
  output logic [5:0] en_b,
  output logic [3:0] replica,
  output logic [3:0] replica_b,
  output logic       power_on,
  output logic       power_off,
  output logic       boost,
  output logic       boost_b
);

  logic [5:0] source;
  logic [3:0] running;

  // codes 000 and 111 select no source
  always_comb begin
    unique case (sel)
      3'b001:  source = 6'b000001;
      3'b010:  source = 6'b000010;
      3'b011:  source = 6'b000100;
      3'b100:  source = 6'b001000;
      3'b101:  source = 6'b010000;
      3'b110:  source = 6'b100000;
      default: source = 6'b000000;
    endcase
  end

  // Each replica runs under its own code, and every replica under code 111, which leaves the
  // pin isolated so that the sense levels can be compared unloaded with what the pin reads.
  always_comb begin
    unique case (sel)
      3'b001:  running = 4'b0001;
      3'b010:  running = 4'b0010;
      3'b011:  running = 4'b0100;
      3'b110:  running = 4'b1000;
      3'b111:  running = 4'b1111;
      default: running = 4'b0000;
    endcase
  end

  // power-down isolates the test pin and stops every replica whatever the code
  assign en = pa_en ? source : 6'b000000;
  assign en_b = ~en;
  assign replica = pa_en ? running : 4'b0000;
  assign replica_b = ~replica;

  // bias switches
  assign power_on = pa_en;
  assign power_off = ~pa_en;

  // The turn-on pulse lasts from pa_en rising until the bias block's delayed copy of power_on
  // crosses the input threshold, so its width is set by that RC rather than by gate delays.
  assign boost = pa_en & ~on_delayed;
  assign boost_b = ~boost;

endmodule
