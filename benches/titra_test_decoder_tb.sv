`timescale 1ns / 1ps

module titra_test_decoder_tb;

  localparam time SETTLE = 10ns;

  logic [2:0] drive = 3'bzzz;
  logic       enable_drive = 1'bz;
  logic       on_delayed = 1'b0;
  wire  [2:0] sel;
  wire        pa_en;
  wire  [5:0] en;
  wire  [5:0] en_b;
  wire  [3:0] replica;
  wire  [3:0] replica_b;
  wire        power_on;
  wire        power_off;
  wire        boost;
  wire        boost_b;
  int checks = 0;
  int failures = 0;
  string test;

  // The transistor netlist holds each select line and pa_en low through a long nfet_01v8, so a
  // floating test bus reads code 000 and a floating pa_en powers down. These pulldowns stand in
  // for those devices.
  assign sel = drive;
  assign pa_en = enable_drive;
  pulldown (sel[0]);
  pulldown (sel[1]);
  pulldown (sel[2]);
  pulldown (pa_en);

  // the mapped netlist splits each port into escaped bit names
`ifdef NETLIST
  titra_test_decoder dut (
    .\sel[0] (sel[0]), .\sel[1] (sel[1]), .\sel[2] (sel[2]),
    .pa_en(pa_en), .on_delayed(on_delayed),
    .\en[0] (en[0]), .\en[1] (en[1]), .\en[2] (en[2]),
    .\en[3] (en[3]), .\en[4] (en[4]), .\en[5] (en[5]),
    .\en_b[0] (en_b[0]), .\en_b[1] (en_b[1]), .\en_b[2] (en_b[2]),
    .\en_b[3] (en_b[3]), .\en_b[4] (en_b[4]), .\en_b[5] (en_b[5]),
    .\replica[0] (replica[0]), .\replica[1] (replica[1]),
    .\replica[2] (replica[2]), .\replica[3] (replica[3]),
    .\replica_b[0] (replica_b[0]), .\replica_b[1] (replica_b[1]),
    .\replica_b[2] (replica_b[2]), .\replica_b[3] (replica_b[3]),
    .power_on(power_on), .power_off(power_off), .boost(boost), .boost_b(boost_b)
  );
`else
  titra_test_decoder dut (.sel(sel), .pa_en(pa_en), .on_delayed(on_delayed), .en(en), .en_b(en_b),
                          .replica(replica), .replica_b(replica_b), .power_on(power_on),
                          .power_off(power_off), .boost(boost), .boost_b(boost_b));
`endif

  // test-mode codes of the architecture, none of them in power-down
  function automatic logic [5:0] expected(input logic [2:0] code, input logic on);
    if (!on) return 6'b000000;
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
  function automatic logic [3:0] expected_replica(input logic [2:0] code, input logic on);
    if (!on) return 4'b0000;
    case (code)
      3'b001: return 4'b0001;
      3'b010: return 4'b0010;
      3'b011: return 4'b0100;
      3'b110: return 4'b1000;
      3'b111: return 4'b1111;
      default: return 4'b0000;
    endcase
  endfunction

  // a bit of a bus names its index, and k below zero marks a single-bit output
  task automatic check_bit(input string label, input string name, input int k, input logic value,
                           input logic want);
    string bit_name;
    if (k < 0) bit_name = name;
    else bit_name = $sformatf("%s[%0d]", name, k);
    checks++;
    if ($isunknown(value)) begin
      $display("%s: %s is %b, unknown or floating", label, bit_name, value);
      failures++;
    end else if (value !== want) begin
      $display("%s: %s is %b, expected %b", label, bit_name, value, want);
      failures++;
    end
  endtask

  // the bias switch drives and the turn-on pulse
  task automatic check_power(input string label, input logic on, input logic pulse);
    check_bit(label, "power_on", -1, power_on, on);
    check_bit(label, "power_off", -1, power_off, ~on);
    check_bit(label, "boost", -1, boost, pulse);
    check_bit(label, "boost_b", -1, boost_b, ~pulse);
  endtask

  task automatic check(input string label, input logic [2:0] code, input logic on);
    logic [5:0] want;
    logic [3:0] want_replica;
    want = expected(code, on);
    want_replica = expected_replica(code, on);
    for (int k = 0; k < 6; k++) begin
      check_bit(label, "en", k, en[k], want[k]);
      check_bit(label, "en_b", k, en_b[k], ~want[k]);
    end
    for (int k = 0; k < 4; k++) begin
      check_bit(label, "replica", k, replica[k], want_replica[k]);
      check_bit(label, "replica_b", k, replica_b[k], ~want_replica[k]);
    end
  endtask

  // Each code is entered from each of the other seven, with pa_en high and with it low, so that
  // an inferred latch holding an output from the previous code is caught. The delayed copy of
  // power_on follows pa_en here, as it does once the bias block's RC has settled.
  task automatic codes();
    for (int level = 1; level >= 0; level--) begin
      enable_drive = level[0];
      on_delayed = level[0];
      for (int previous = 0; previous < 8; previous++) begin
        for (int code = 0; code < 8; code++) begin
          if (code == previous) continue;
          drive = previous[2:0];
          #SETTLE;
          drive = code[2:0];
          #SETTLE;
          check($sformatf("code %03b after %03b, pa_en %b", code[2:0], previous[2:0], level[0]),
                code[2:0], level[0]);
          check_power($sformatf("code %03b after %03b, pa_en %b", code[2:0], previous[2:0], level[0]),
                      level[0], 1'b0);
        end
      end
    end
  endtask

  // pa_en rising starts the pulse, the delayed copy ends it, and pa_en falling powers down at
  // once while the delayed copy still reads high; each step is checked under code 001 and 111
  task automatic enable();
    for (int index = 0; index < 2; index++) begin
      logic [2:0] code;
      code = index == 0 ? 3'b001 : 3'b111;
      drive = code;
      enable_drive = 1'b0;
      on_delayed = 1'b0;
      #SETTLE;
      check_power("powered down", 1'b0, 1'b0);
      check("powered down", code, 1'b0);
      enable_drive = 1'b1;
      #SETTLE;
      check_power("pa_en risen, delayed copy low", 1'b1, 1'b1);
      check("pa_en risen, delayed copy low", code, 1'b1);
      on_delayed = 1'b1;
      #SETTLE;
      check_power("delayed copy risen", 1'b1, 1'b0);
      check("delayed copy risen", code, 1'b1);
      enable_drive = 1'b0;
      #SETTLE;
      check_power("pa_en fallen, delayed copy high", 1'b0, 1'b0);
      check("pa_en fallen, delayed copy high", code, 1'b0);
    end
  endtask

  task automatic reset();
    #SETTLE;
    checks++;
    if (sel !== 3'b000) begin
      $display("power-up with sel floating: sel reads %b, not 000", sel);
      failures++;
    end
    checks++;
    if (pa_en !== 1'b0) begin
      $display("power-up with pa_en floating: pa_en reads %b, not 0", pa_en);
      failures++;
    end
    check("power-up with sel and pa_en floating", 3'b000, 1'b0);
    check_power("power-up with sel and pa_en floating", 1'b0, 1'b0);
  endtask

  initial begin
    if (!$value$plusargs("test=%s", test)) test = "";
    // Icarus 13 cannot run a case on a string, so the test is chosen by if
    if (test == "codes") codes();
    else if (test == "enable") enable();
    else if (test == "reset") reset();
    else $fatal(1, "titra_test_decoder_tb: +test=codes, +test=enable or +test=reset is required, got '%s'", test);
    $display("titra_test_decoder_tb %s checks = %0d failures = %0d", test, checks, failures);
    $finish;
  end

endmodule
