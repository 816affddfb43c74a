// Insigma model runs
`timescale 1ns / 1ps

module insigma_run;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic [15:0] window = 16'd256;
  logic dec;
  logic range_in = 1'b0;
  logic range_sel;
  logic [15:0] count;
  logic done, ready, bias_en, loop_rst, ph;

  real period_ns = 250.0;
  string params_path, jobs_path, trace_path;
  int trace_job;
  int jobs_fd, got, job;
  real job_cpin, job_rsens;
  int job_window, job_seed, job_range, random_state, discard, cycles;
  real shift;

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

  insigma_model front_end (
      .ph(ph),
      .loop_rst(loop_rst),
      .bias_en(bias_en),
      .range_sel(range_sel),
      .dec(dec)
  );

  always #(period_ns / 2.0) clk = ~clk;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "run: no +params=FILE");
    if (!$value$plusargs("jobs=%s", jobs_path)) $fatal(1, "run: no +jobs=FILE");
    front_end.load_parameters(params_path);
    jobs_fd = $fopen(jobs_path, "r");
    if (jobs_fd == 0) $fatal(1, "run: cannot open %s", jobs_path);

    // release reset as the transistor benches do
    #200 rst_n = 1'b1;
    #300;

    job = 0;
    while (!$feof(jobs_fd)) begin
      got = $fscanf(jobs_fd, "%f %f %d %d %d\n", job_cpin, job_rsens, job_window, job_seed, job_range);
      if (got != 5) begin
        if ($feof(jobs_fd) && got <= 0) break;
        $fatal(1, "run: job %0d of %s is not cpin rsens window seed range", job + 1, jobs_path);
      end
      if (job_range != 0 && job_range != 1) $fatal(1, "run: job %0d has range %0d", job + 1, job_range);

      // power down, set the sensor and the range
      en = 1'b0;
      repeat (4) @(posedge clk);
      front_end.cpin = job_cpin + front_end.cpin_macro;
      front_end.rsens = job_rsens;
      window = job_window[15:0];
      range_in = job_range[0];
      #(period_ns / 2.0);
      en = 1'b1;

      // shift the pin at release to set the loop's phase
      @(negedge loop_rst);
      if (range_sel !== range_in) $fatal(1, "run: job %0d woke in range %b, not %b", job + 1, range_sel, range_in);
      if (job_seed != 0) begin
        // The first draws of $random from a small seed lie close together, so skip them.
        random_state = job_seed;
        repeat (8) discard = $random(random_state);
        shift = ($unsigned($random(random_state)) / 4294967296.0 - 0.5) * front_end.qref0[range_sel] / job_cpin;
        front_end.shift_pin(shift);
      end

      // trace the pin through one job's window
      if ($value$plusargs("trace=%s", trace_path) && $value$plusargs("trace_job=%d", trace_job)
          && trace_job == job + 1) begin
        front_end.trace_fd = $fopen(trace_path, "w");
        if (front_end.trace_fd == 0) $fatal(1, "run: cannot write %s", trace_path);
      end

      // count the first window
      cycles = 0;
      do begin
        @(posedge clk);
        cycles = cycles + 1;
        if (cycles > job_window + 200) $fatal(1, "run: job %0d never finished its window", job + 1);
      end while (!done);
      $display("window cpin=%g rsens=%g window=%0d seed=%0d range=%0d count=%0d", job_cpin, job_rsens,
               job_window, job_seed, job_range, count);
      if (front_end.trace_fd != 0) begin
        $fclose(front_end.trace_fd);
        front_end.trace_fd = 0;
      end
      job = job + 1;
    end
    $display("jobs = %0d", job);
    $finish;
  end

endmodule
