// Insigma controller reset testbench
`timescale 1ns / 1ps

module logic_reset;

  localparam real PERIOD = 250.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'bx;
  logic [15:0] window = 'x;
  logic dec = 1'bx;
  logic range_in = 1'bx;
  logic [15:0] count;
  logic done, ready, bias_en, loop_rst, ph, range_sel;

  insigma_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .window(window),
      .dec(dec),
      .range(range_in),
      .count(count),
      .done(done),
      .ready(ready),
      .bias_en(bias_en),
      .loop_rst(loop_rst),
      .ph(ph),
      .range_sel(range_sel)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // Decide from a fixed sequence on each phase edge
  logic [15:0] pattern = 16'hace1;

  always @(posedge ph) begin
    pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    dec <= #5 pattern[0];
  end

  // Sample every output bit after every clock edge
  localparam int BITS = 22;

  bit sampling = 0;
  string step = "reset";
  int edges = 0;
  int unknown = 0;
  int step_edges = 0;
  int step_unknown = 0;
  int dones = 0;

  always @(clk)
    if (sampling) begin : sample
      logic [BITS-1:0] outputs;
      #1;
      outputs = {count, done, ready, bias_en, loop_rst, ph, range_sel};
      edges = edges + 1;
      step_edges = step_edges + 1;
      for (int i = 0; i < BITS; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
          unknown = unknown + 1;
          step_unknown = step_unknown + 1;
        end
      if (clk && done === 1'b1) dones = dones + 1;
    end

  // Close one step and start the next
  task automatic next_step(input string name);
    $display("logic_reset: %s: %0d edges sampled, %0d unknown output bits", step, step_edges, step_unknown);
    $display("logic_reset: %s ends with count %0d, done %b, ready %b, bias_en %b, loop_rst %b, range_sel %b", step,
             count, done, ready, bias_en, loop_rst, range_sel);
    step = name;
    step_edges = 0;
    step_unknown = 0;
  endtask

  task automatic cycles(input int number);
    repeat (number) @(posedge clk);
  endtask

  // Wait for a number of windows, with a limit
  task automatic windows(input int number, input int limit);
    int target, waited;
    target = dones + number;
    waited = 0;
    while (dones < target && waited < limit) begin
      @(posedge clk);
      #2;
      waited = waited + 1;
    end
    if (dones < target) $display("logic_reset: %s: %0d of %0d windows within %0d cycles", step, number - target + dones,
                                 number, limit);
  endtask

  task automatic set_en(input logic value);
    @(negedge clk);
    en = value;
  endtask

  task automatic set_range(input logic value);
    @(negedge clk);
    range_in = value;
  endtask

  initial begin
    // apply reset with every other input unknown
    #50 rst_n = 1'b0;
    sampling = 1;
    cycles(2);
    @(negedge clk);
    en = 1'b0;
    window = 16'd16;
    dec = 1'b0;
    range_in = 1'b0;
    cycles(2);
    #40 rst_n = 1'b1;
    cycles(4);

    next_step("en rising");
    set_en(1'b1);
    windows(4, 200);

    next_step("en falling in a window");
    cycles(7);
    set_en(1'b0);
    cycles(20);

    next_step("en falling in the hold");
    set_range(1'b1);
    set_en(1'b1);
    cycles(12);
    set_en(1'b0);
    cycles(20);

    next_step("en falling in the settle phase");
    set_en(1'b1);
    cycles(45);
    set_en(1'b0);
    cycles(20);

    next_step("window 0 from wake");
    @(negedge clk);
    window = 16'd0;
    set_en(1'b1);
    cycles(100);

    next_step("window 0 in a window");
    @(negedge clk);
    window = 16'd16;
    windows(2, 100);
    set_range(1'b0);
    cycles(5);
    @(negedge clk);
    window = 16'd0;
    cycles(40);
    @(negedge clk);
    window = 16'd16;
    windows(2, 100);

    next_step("en falling with window 0");
    @(negedge clk);
    window = 16'd0;
    cycles(10);
    set_en(1'b0);
    cycles(20);
    @(negedge clk);
    window = 16'd16;

    // raise en and range across one rising edge only
    next_step("en pulse shorter than a cycle");
    @(negedge clk);
    #100 en = 1'b1;
    range_in = 1'b1;
    #100 en = 1'b0;
    range_in = 1'b0;
    cycles(40);

    // reset while clk is high, so the clock gate is open
    next_step("reset in a window");
    set_range(1'b1);
    set_en(1'b1);
    windows(2, 200);
    cycles(6);
    @(posedge clk);
    #30 rst_n = 1'b0;
    cycles(3);
    #40 rst_n = 1'b1;
    windows(2, 200);

    next_step("reset in the hold");
    set_en(1'b0);
    cycles(10);
    set_en(1'b1);
    cycles(10);
    @(negedge clk);
    #30 rst_n = 1'b0;
    cycles(2);
    set_en(1'b0);
    #40 rst_n = 1'b1;
    cycles(20);

    next_step("reset with en held high");
    set_range(1'b0);
    set_en(1'b1);
    cycles(3);
    @(negedge clk);
    rst_n = 1'b0;
    range_in = 1'b1;
    cycles(5);
    #40 rst_n = 1'b1;
    windows(2, 200);

    next_step("power-down");
    set_en(1'b0);
    cycles(20);
    next_step("end");

    $display("logic_reset: sampled %0d output bits on %0d clock edges, %0d windows, %0d unknown", BITS, edges, dones,
             unknown);
    $display("x_outputs = %0d", unknown);
    $finish;
  end

endmodule
