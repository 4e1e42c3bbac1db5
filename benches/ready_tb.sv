`timescale 1ns / 1ps

// the ready logic against a clock model that starts as the macro does
//   vvp ready_tb.vvp +corner=typical|slow|fast +release=early|late [+runt]
module ready_tb;

  // rising clk edges from rst_n's release to ready: two synchroniser stages, six counted
  localparam int EDGES_TO_READY = 8;
  localparam real READY_BY_NS = 1500.0;
  localparam real SETTLED = 0.02;
  localparam real LATE_NS = 1000.0;
  localparam real STOP_NS = 3600.0;
  localparam real REASSERT_NS = 2600.0;
  localparam real RERELEASE_NS = 2813.3;
  localparam int RECORDED = 10;
  localparam int MAX_EDGES = 260;

  logic clk = 1'b0;
  // rst_n is unknown until the supply is on, then held low
  logic rst_n;
  initial #0.001 rst_n = 1'b0;
  wire ready;

  ready_logic dut (.clk(clk), .rst_n(rst_n), .ready(ready));

  // the macro's clk after a 10 ns supply ramp at mid codes, from
  // `signoff sim signoff/retrim_clock.toml startup --corner C --samples 0` (typical, slow, fast): the first ten
  // rising and falling edges at half supply, in ns (the first rise is clk coming up with the supply while q is
  // held), the settled period over 3.5 to 4 us, and the instant vdd reaches 1.62 V
  real rec_rise [0:RECORDED-1];
  real rec_fall [0:RECORDED-1];
  real period, vdd_good;

  task automatic profile(input string corner);
    if (corner == "typical") begin
      rec_rise = '{8.91, 131.13, 162.28, 193.55, 224.81, 256.07, 287.34, 318.63, 349.89, 381.18};
      rec_fall = '{115.34, 146.94, 178.18, 209.44, 240.71, 271.97, 303.25, 334.53, 365.81, 397.07};
      period = 31.271;
      vdd_good = 9.0;
    end else if (corner == "slow") begin
      rec_rise = '{13.60, 197.08, 241.59, 286.02, 330.43, 374.82, 419.21, 463.59, 507.98, 552.38};
      rec_fall = '{175.30, 219.72, 264.19, 308.60, 353.00, 397.39, 441.77, 486.17, 530.56, 574.94};
      period = 44.388;
      vdd_good = 10.0;
    end else if (corner == "fast") begin
      rec_rise = '{6.48, 95.27, 116.18, 137.82, 159.83, 181.97, 204.23, 226.55, 248.91, 271.26};
      rec_fall = '{86.68, 105.76, 127.17, 149.01, 171.09, 193.33, 215.60, 237.94, 260.30, 282.69};
      period = 22.393;
      vdd_good = 8.18;
    end else begin
      $display("ERROR: unknown corner %s", corner);
      $finish(1);
    end
  endtask

  // the model's edges: the recorded ones, then the settled period
  real rise [0:MAX_EDGES-1];
  real fall [0:MAX_EDGES-1];
  int edges;

  task automatic build_clock(input real runt_at);
    int k, inserted;
    real high, up, down;
    high = rec_fall[RECORDED-1] - rec_rise[RECORDED-1];
    edges = 0;
    inserted = (runt_at < 0.0);
    for (k = 0; edges < MAX_EDGES; k++) begin
      up = k < RECORDED ? rec_rise[k] : rec_rise[RECORDED-1] + (k - RECORDED + 1) * period;
      down = k < RECORDED ? rec_fall[k] : up + high;
      if (up > STOP_NS) break;
      // a runt: a 0.4 ns pulse in the first low phase after the release
      if (!inserted && k > 0 && up > runt_at + 1.0 && up - fall[edges-1] > 3.0) begin
        rise[edges] = (runt_at > fall[edges-1] + 1.0) ? runt_at : fall[edges-1] + 1.0;
        fall[edges] = rise[edges] + 0.4;
        edges++;
        inserted = 1;
      end
      rise[edges] = up;
      fall[edges] = down;
      edges++;
    end
  endtask

  function automatic bit runt_placed(input real released);
    int k;
    for (k = 0; k < edges; k++)
      if (rise[k] > released && fall[k] - rise[k] < 1.0) return 1;
    return 0;
  endfunction

  initial begin : drive_clock
    int k;
    #1;
    for (k = 0; k < edges; k++) begin
      #(rise[k] - $realtime) clk = 1'b1;
      #(fall[k] - $realtime) clk = 1'b0;
    end
  end

  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // the edge on which ready must rise after a release, and the edge after it
  function automatic int ready_edge(input real released);
    int k, seen;
    seen = 0;
    for (k = 0; k < edges; k++)
      if (rise[k] > released) begin
        seen++;
        if (seen == EDGES_TO_READY) return k;
      end
    return -1;
  endfunction

  // any X or Z on ready once the power-up reset has had 20 ns to act
  always @(ready or clk)
    if ($realtime > 20.0) check(!$isunknown(ready), "ready is X or Z");
  initial begin : strobe
    #20;
    forever begin
      #1 check(!$isunknown(ready), "ready is X or Z (strobe)");
    end
  end

  // rising and falling edges of ready
  real ready_rises [0:7];
  real ready_falls [0:7];
  int n_rises = 0, n_falls = 0;
  always @(posedge ready) begin
    if (n_rises < 8) ready_rises[n_rises] = $realtime;
    n_rises++;
  end
  always @(negedge ready) if ($realtime > 20.0) begin
    if (n_falls < 8) ready_falls[n_falls] = $realtime;
    n_falls++;
  end

  task automatic judge_release(input real released, input real window_end, input int index, input bit late);
    int k, edge_at;
    real rose, worst, deviation;
    edge_at = ready_edge(released);
    check(edge_at > 0 && edge_at + 1 < edges, "the model has too few edges after the release");
    if (edge_at <= 0 || edge_at + 1 >= edges) return;
    check(n_rises > index, $sformatf("ready never rises after the release at %0.3f ns", released));
    if (n_rises <= index) return;
    rose = ready_rises[index];
    check(rose >= rise[edge_at] && rose < rise[edge_at + 1],
          $sformatf("ready rises at %0.3f ns, not in the cycle of edge %0d after the release (%0.3f to %0.3f ns)",
                    rose, EDGES_TO_READY, rise[edge_at], rise[edge_at + 1]));
    if (late) check(rose <= READY_BY_NS, $sformatf("ready rises at %0.3f ns, after %0.1f ns", rose, READY_BY_NS));
    // every whole cycle that starts after ready rises is within 2 % of the settled frequency
    worst = 0.0;
    for (k = 0; k + 1 < edges; k++)
      if (rise[k] > rose && rise[k + 1] < window_end) begin
        deviation = period / (rise[k + 1] - rise[k]) - 1.0;
        if (deviation < 0) deviation = -deviation;
        if (deviation > worst) worst = deviation;
      end
    check(worst <= SETTLED, $sformatf("a cycle after ready is %0.2f %% off the settled frequency", 100.0 * worst));
  endtask

  string corner, release_case;
  real released;
  bit runt, late;

  initial begin : run
    if (!$value$plusargs("corner=%s", corner)) corner = "typical";
    if (!$value$plusargs("release=%s", release_case)) release_case = "late";
    runt = $test$plusargs("runt");
    if (release_case != "early" && release_case != "late") begin
      $display("ERROR: release is early or late, not %s", release_case);
      $finish(1);
    end
    profile(corner);
    late = (release_case == "late");
    released = vdd_good + (late ? LATE_NS : 0.0);
    build_clock(runt ? released + 1.0 : -1.0);
    if (runt) check(runt_placed(released), "no runt placed after the release");

    // release rst_n through its edge, then hold
    #(released - $realtime) rst_n = 1'b1;
    #(REASSERT_NS - $realtime);
    check(n_rises == 1 && n_falls == 0, $sformatf("ready rose %0d and fell %0d times before the reset", n_rises, n_falls));
    judge_release(released, REASSERT_NS, 0, late);

    // reset test: asserted at any phase, ready falls at once and stays low and known; released again
    rst_n = 1'b0;
    #10 check(ready === 1'b0, "ready is not low 10 ns after rst_n falls");
    check(n_falls == 1, $sformatf("ready fell %0d times on the reset", n_falls));
    #(RERELEASE_NS - $realtime) rst_n = 1'b1;
    #(STOP_NS - $realtime);
    check(n_rises == 2 && n_falls == 1, $sformatf("ready rose %0d and fell %0d times in all", n_rises, n_falls));
    judge_release(RERELEASE_NS, STOP_NS, 1, 0);

    if (runt) $display("case %s %s runt: checks = %0d failures = %0d", corner, release_case, checks, failures);
    else      $display("case %s %s: checks = %0d failures = %0d", corner, release_case, checks, failures);
    $finish(0);
  end

endmodule
