// ----------------------------------------------------------------------------
// counter16_core_tb.v  Gate-level testbench of counter16_core
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module counter16_core_tb;
  localparam real PERIOD = 10.0;
  localparam real EARLY  = 0.1;

  reg         CLK     = 1'b0;
  reg         SET_B   = 1'b1;
  reg         RESET_B = 1'b0;
  wire [15:0] Q;

  reg  [15:0] expected;
  integer     checks   = 0;
  integer     failures = 0;
  integer     edge_count;

  counter16_core dut (.CLK(CLK), .SET_B(SET_B), .RESET_B(RESET_B), .Q(Q));

  always #(PERIOD / 2) CLK = ~CLK;

  // ==========================================================================
  // Steps
  // ==========================================================================

  // one rising edge
  task clock_edge;
    begin
      @(posedge CLK);
      #(PERIOD - EARLY);
    end
  endtask

  // The levels change a quarter period after the next falling edge, so the
  // rising edge before it still sees the old levels.
  task drive(input set_level, input reset_level);
    begin
      @(negedge CLK);
      #(PERIOD / 4);
      SET_B   = set_level;
      RESET_B = reset_level;
      #(PERIOD / 4 - EARLY);
    end
  endtask

  // Q is compared with !==, so an X or Z bit never matches.
  task check(input [15:0] value, input string name);
    begin
      checks = checks + 1;
      if (Q !== value) begin
        failures = failures + 1;
        $display("counter16_core check %0d failed at %.3f ns (%0s): Q = %b, expected %b",
                 checks, $realtime, name, Q, value);
      end
    end
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================

  initial begin
    // clear
    #(PERIOD / 2 - EARLY);
    check(16'h0000, "clear");

    drive(1'b1, 1'b1);
    check(16'h0000, "released");

    // count
    expected = 16'h0000;
    for (edge_count = 1; edge_count <= 40; edge_count = edge_count + 1) begin
      clock_edge;
      expected = {expected[14:0], ~expected[15]};
      check(expected, $sformatf("count, edge %0d", edge_count));
    end

    // set
    drive(1'b0, 1'b1);
    check(16'hffff, "set");
    clock_edge;
    check(16'hffff, "set, clock edge");

    // set and reset together
    drive(1'b0, 1'b0);
    check(16'h0000, "set and reset");
    clock_edge;
    check(16'h0000, "set and reset, clock edge");

    if (failures == 0)
      $display("counter16_core bench: PASS %0d checks", checks);
    else
      $display("counter16_core bench: FAIL %0d of %0d checks", failures, checks);
    $finish;
  end
endmodule
