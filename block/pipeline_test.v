// Testbench of block/pipeline.v on the cells' Verilog models, run by make block-sim
`timescale 1ns/1ps

module pipeline_test;
  localparam integer CYCLES = 32;
  localparam real PERIOD = 2.0;
  localparam [7:0] INVERTING = 8'b1010_1010;
  localparam integer SEED = 20261221;

  reg CLK = 1'b1;
  reg [7:0] D = 8'b0;
  wire [7:0] Q;

  pipeline dut (.CLK(CLK), .VBIAS(1'b1), .D(D), .Q(Q));

  // A sense clock in phase with the port samples at the start of evaluate,
  // while the stages still hold their precharge. The product netlist stays
  // as it is, so the variant forces the clk_sense bus from here, through a
  // wire: Icarus refuses to force one bit of a bus, and a bus forced to a
  // replication of CLK never rose.
`ifdef SENSE_IN_PHASE
  wire [3:0] in_phase = {4{CLK}};
  initial force dut.clk_sense = in_phase;
`endif

  // 500 MHz port clock, first falling edge at 1 ns
  always #(PERIOD / 2) CLK = ~CLK;

  // data of each cycle, fixed seed
  integer seed = SEED;
  reg [7:0] data [0:CYCLES - 1];
  integer i;
  reg [7:0] ones, zeros;
  initial begin
    ones = 8'b0;
    zeros = 8'b0;
    for (i = 0; i < CYCLES; i = i + 1) begin
      data[i] = $random(seed);
      ones = ones | data[i];
      zeros = zeros | ~data[i];
    end
    if ((ones & zeros) != 8'hff)
      $fatal(1, "pipeline_test: FAIL, seed %0d gives a lane only one value", SEED);
  end

  // Cycle k's D is launched at the port's falling edge k + 1 (counted
  // from 1), in precharge, and evaluates while the port is high after it.
  // clk_sense rises one inv_1 after the port's next falling edge (k + 2),
  // at the end of that evaluate phase and just after cycle k + 1 is
  // launched, so the sense edge that follows falling edge n samples cycle
  // n - 2.
  //
  // D reaches stage 1 before clk_dcml falls two inv_1 after the port, so
  // stage 1 briefly evaluates the next cycle's value. The exit has sampled
  // by then and the next evaluate starts from precharge, so the models
  // read every cycle right; the input window at the DCML pins is left to
  // STA and the ngspice run.
  integer falls = 0;
  always @(negedge CLK) begin
    if (falls < CYCLES)
      D <= data[falls];
    falls = falls + 1;
  end

  // Q is read at the next sense edge, before that edge's own sample can
  // reach it, so every Q is checked after its full clock-to-Q time.
  integer mismatches = 0;
  integer checks = 0;
  integer sampled = -1;
  reg [7:0] expected;
  integer lane;
  always @(posedge dut.clk_sense[0]) begin
    if (sampled >= 0) begin
      for (lane = 0; lane < 8; lane = lane + 1) begin
        checks = checks + 1;
        if (Q[lane] !== expected[lane]) begin
          mismatches = mismatches + 1;
          $display("pipeline_test: cycle %0d lane %0d: Q is %b, expected %b (D %b)",
                   sampled, lane, Q[lane], expected[lane], data[sampled][lane]);
        end
      end
    end
    sampled = falls - 2;
    if (sampled >= CYCLES)
      report;
    if (sampled >= 0)
      expected = data[sampled] ^ INVERTING;
  end

  task report;
    begin
      if (checks != 8 * CYCLES)
        $fatal(1, "pipeline_test: FAIL, %0d checks instead of %0d", checks, 8 * CYCLES);
      if (mismatches != 0)
        $fatal(1, "pipeline_test: FAIL, %0d mismatches in %0d checks (%0d cycles, 8 lanes)",
               mismatches, checks, CYCLES);
      $display("pipeline_test: PASS, 0 mismatches in %0d checks (%0d cycles, 8 lanes)", checks, CYCLES);
      $finish;
    end
  endtask

  // a sense clock that stops must not end the run as a pass
  initial begin
    #(PERIOD * (CYCLES + 4));
    $fatal(1, "pipeline_test: FAIL, the run timed out after %0d of %0d checks", checks, 8 * CYCLES);
  end
endmodule
