`timescale 1ns / 1ps

module titra_test_decoder_tb;

  localparam time SETTLE = 10ns;

  logic [2:0] drive = 3'bzzz;
  wire  [2:0] sel;
  wire  [5:0] en;
  wire  [5:0] en_b;
  wire  [3:0] replica;
  wire  [3:0] replica_b;
  int checks = 0;
  int failures = 0;
  string test;

  // The transistor netlist holds each select line low through a long nfet_01v8, so a floating
  // test bus reads code 000. These pulldowns stand in for those devices.
  assign sel = drive;
  pulldown (sel[0]);
  pulldown (sel[1]);
  pulldown (sel[2]);

  // the mapped netlist splits each port into escaped bit names
`ifdef NETLIST
  titra_test_decoder dut (
    .\sel[0] (sel[0]), .\sel[1] (sel[1]), .\sel[2] (sel[2]),
    .\en[0] (en[0]), .\en[1] (en[1]), .\en[2] (en[2]),
    .\en[3] (en[3]), .\en[4] (en[4]), .\en[5] (en[5]),
    .\en_b[0] (en_b[0]), .\en_b[1] (en_b[1]), .\en_b[2] (en_b[2]),
    .\en_b[3] (en_b[3]), .\en_b[4] (en_b[4]), .\en_b[5] (en_b[5]),
    .\replica[0] (replica[0]), .\replica[1] (replica[1]),
    .\replica[2] (replica[2]), .\replica[3] (replica[3]),
    .\replica_b[0] (replica_b[0]), .\replica_b[1] (replica_b[1]),
    .\replica_b[2] (replica_b[2]), .\replica_b[3] (replica_b[3])
  );
`else
  titra_test_decoder dut (.sel(sel), .en(en), .en_b(en_b), .replica(replica), .replica_b(replica_b));
`endif

  // test-mode codes of the architecture
  function automatic logic [5:0] expected(input logic [2:0] code);
    case (code)
      3'b000: return 6'b000000;
      3'b001: return 6'b000001;
      3'b010: return 6'b000010;
      3'b011: return 6'b000100;
      3'b100: return 6'b001000;
      3'b101: return 6'b010000;
      3'b110: return 6'b100000;
      3'b111: return 6'b000000;
    endcase
  endfunction

  // replicas of main, auxiliary, driver and reference, each under its own code and all under 111
  function automatic logic [3:0] expected_replica(input logic [2:0] code);
    case (code)
      3'b001: return 4'b0001;
      3'b010: return 4'b0010;
      3'b011: return 4'b0100;
      3'b110: return 4'b1000;
      3'b111: return 4'b1111;
      default: return 4'b0000;
    endcase
  endfunction

  task automatic check_bit(input string label, input string name, input int k, input logic value,
                           input logic want);
    checks++;
    if ($isunknown(value)) begin
      $display("%s: %s[%0d] is %b, unknown or floating", label, name, k, value);
      failures++;
    end else if (value !== want) begin
      $display("%s: %s[%0d] is %b, expected %b", label, name, k, value, want);
      failures++;
    end
  endtask

  task automatic check(input string label, input logic [2:0] code);
    logic [5:0] want;
    logic [3:0] want_replica;
    want = expected(code);
    want_replica = expected_replica(code);
    for (int k = 0; k < 6; k++) begin
      checks += 2;
      if ($isunknown(en[k])) begin
        $display("%s: en[%0d] is %b, unknown or floating", label, k, en[k]);
        failures++;
      end else if (en[k] !== want[k]) begin
        $display("%s: en[%0d] is %b, expected %b", label, k, en[k], want[k]);
        failures++;
      end
      if ($isunknown(en_b[k])) begin
        $display("%s: en_b[%0d] is %b, unknown or floating", label, k, en_b[k]);
        failures++;
      end else if (en_b[k] !== ~want[k]) begin
        $display("%s: en_b[%0d] is %b, expected %b", label, k, en_b[k], ~want[k]);
        failures++;
      end
    end
    for (int k = 0; k < 4; k++) begin
      check_bit(label, "replica", k, replica[k], want_replica[k]);
      check_bit(label, "replica_b", k, replica_b[k], ~want_replica[k]);
    end
  endtask

  // Each code is entered from each of the other seven, so that an inferred latch holding an
  // output from the previous code is caught.
  task automatic codes();
    for (int previous = 0; previous < 8; previous++) begin
      for (int code = 0; code < 8; code++) begin
        if (code == previous) continue;
        drive = previous[2:0];
        #SETTLE;
        drive = code[2:0];
        #SETTLE;
        check($sformatf("code %03b after %03b", code[2:0], previous[2:0]), code[2:0]);
      end
    end
  endtask

  task automatic reset();
    #SETTLE;
    checks++;
    if (sel !== 3'b000) begin
      $display("power-up with sel floating: sel reads %b, not 000", sel);
      failures++;
    end
    check("power-up with sel floating", 3'b000);
  endtask

  initial begin
    if (!$value$plusargs("test=%s", test)) test = "";
    // Icarus 13 cannot run a case on a string, so the test is chosen by if
    if (test == "codes") codes();
    else if (test == "reset") reset();
    else $fatal(1, "titra_test_decoder_tb: +test=codes or +test=reset is required, got '%s'", test);
    $display("titra_test_decoder_tb %s checks = %0d failures = %0d", test, checks, failures);
    $finish;
  end

endmodule
