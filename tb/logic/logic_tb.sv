`include "timescale.svh"

module logic_tb;
  import pll_model_pkg::*;

  `include "model_time.svh"

  localparam real PCLK_PERIOD_NS = 33.0;
  localparam real LOCK_LIMIT_S = 40.0e-6;
  localparam real TOLERANCE_HZ = 1.0e3;

  `include "pll_system.svh"

  // clocks; the reference keeps its grid while it is stopped
  real period_s;
  real first_edge_s = 0.5e-9;
  bit reference_running = 1'b1;

  always #(0.5 * PCLK_PERIOD_NS) pclk = !pclk;

  initial begin
    load();
    period_s = 1.0 / reference_hz;
    #(first_edge_s * NS);
    forever begin
      if (reference_running)
        clk_ref = 1'b1;
      #(0.5 * period_s * NS);
      clk_ref = 1'b0;
      #(0.5 * period_s * NS);
    end
  end

  // checks

  string case_name;
  int checks = 0;
  int failures = 0;
  bit allow_window = 1'b0;

  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("check failed in %s at %.3f us: %s", case_name, now_s() * 1.0e6, message);
    end
  endtask

  // time steps that do not depend on clk_ref, which a case may stop
  task automatic wait_s(input real seconds);
    #(seconds * NS);
  endtask

  // frequency averaged over each reference cycle, from the ring's own phase
  real cycle_hz = 0.0;
  real last_phase = 0.0;
  real last_edge_s = -1.0;

  always @(posedge clk_ref) begin
    real phase;
    phase = analog.ring.phase_at(now_s());
    if (last_edge_s >= 0.0)
      cycle_hz = (phase - last_phase) / (now_s() - last_edge_s);
    last_phase = phase;
    last_edge_s = now_s();
  end

  // worst deviation from a target over a number of reference cycles
  task automatic frequency_error(input real target_hz, input int cycles, output real worst_hz);
    worst_hz = 0.0;
    repeat (cycles) begin
      @(posedge clk_ref);
      #0.1;
      if (cycle_hz - target_hz > worst_hz)
        worst_hz = cycle_hz - target_hz;
      if (target_hz - cycle_hz > worst_hz)
        worst_hz = target_hz - cycle_hz;
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic string listed(input int values[$]);
    string text;
    text = "";
    foreach (values[index])
      if (index == 0)
        text = $sformatf("%0d", values[index]);
      else
        text = $sformatf("%s %0d", text, values[index]);
    return text;
  endfunction

  // register access with its checks
  task automatic write(input logic [5:0] address, input logic [31:0] data, input bit refused);
    logic error;
    apb_write(address, data, error);
    check(error == refused, $sformatf("write of %0d to 0x%02h %s", data, address,
                                      refused ? "accepted, expected pslverr" : "refused"));
  endtask

  task automatic read(input logic [5:0] address, output logic [31:0] data);
    logic ok;
    apb_read(address, data, ok);
    check(ok, $sformatf("read of 0x%02h did not complete", address));
  endtask

  task automatic power_up(input int n, input bit auto_recal);
    #40.0;
    presetn = 1'b1;
    rst_n = 1'b1;
    write(DIV, 32'(n), 1'b0);
    write(CTRL, auto_recal ? 32'h3 : 32'h1, 1'b0);
  endtask

  // waits, each bounded by time; return the time waited or -1
  task automatic wait_locked(input real limit_s, output real waited_s);
    real start_s;
    start_s = now_s();
    waited_s = -1.0;
    while (now_s() - start_s < limit_s) begin
      if (locked === 1'b1) begin
        waited_s = now_s() - start_s;
        break;
      end
      #10.0;
    end
  endtask

  task automatic wait_status(input int status_bit, input real limit_s, output real waited_s,
                             output logic [31:0] status);
    real start_s;
    start_s = now_s();
    waited_s = -1.0;
    status = '0;
    while (now_s() - start_s < limit_s) begin
      read(STATUS, status);
      if (status[status_bit] === 1'b1) begin
        waited_s = now_s() - start_s;
        break;
      end
      #100.0;
    end
  endtask

  // band whose frequency at vmid is nearest the target, and whether a neighbour is nearly as near
  function automatic int nearest_band(input real target_hz, output bit close_call);
    int best;
    real distance;
    real second;
    best = 0;
    for (int code = 1; code < BANDS; code++)
      if (magnitude(ring_table(code, bias_vmid_v) - target_hz) < magnitude(ring_table(best, bias_vmid_v) - target_hz))
        best = code;
    distance = magnitude(ring_table(best, bias_vmid_v) - target_hz);
    second = 1.0e30;
    if (best > 0)
      second = magnitude(ring_table(best - 1, bias_vmid_v) - target_hz);
    if (best < BANDS - 1 && magnitude(ring_table(best + 1, bias_vmid_v) - target_hz) < second)
      second = magnitude(ring_table(best + 1, bias_vmid_v) - target_hz);
    // the final counts resolve one edge in 256 each, so two bands within two counts may swap
    close_call = second - distance < 2.0 / 256.0 * target_hz;
    return best;
  endfunction

  // sequence rules that hold in every case, sampled mid-cycle and on the ring enable
  int rule_failures = 0;
  real ring_low_s = 0.0;
  bit ring_started = 1'b0;

  task automatic rule(input bit condition, input string message);
    if (!condition) begin
      rule_failures = rule_failures + 1;
      if (rule_failures <= 10)
        $display("sequence rule broken in %s at %.3f us: %s", case_name, now_s() * 1.0e6, message);
    end
  endtask

  always @(negedge en_ring)
    ring_low_s = now_s();

  always @(posedge en_ring) begin
    rule(fast !== 1'b1, "en_ring rose with fast high");
    rule(bias_en === 1'b1, "en_ring rose with the bias off");
    if (ring_started)
      rule(now_s() - ring_low_s >= 100.0e-9, $sformatf("en_ring low for only %.1f ns before a restart",
                                                      (now_s() - ring_low_s) * 1.0e9));
    ring_started = 1'b1;
  end

  always #(PCLK_PERIOD_NS * 0.37) begin
    if (rst_n === 1'b1) begin
      rule(!(en_ring === 1'b1 && fast === 1'b1), "en_ring and fast both high");
      rule(!(pfd_en === 1'b1 && preset === 1'b1), "pfd_en and preset both high");
      rule(cp_en === bias_en, "cp_en differs from bias_en");
      rule(pfd_en !== 1'b1 || (en_ring === 1'b1 && cp_en === 1'b1), "pfd_en high with the ring or pump off");
      rule(bias_en === 1'b1 || (fast !== 1'b1 && en_ring !== 1'b1 && preset !== 1'b1 && pfd_en !== 1'b1),
           "an enable high with the bias off");
      rule(locked !== 1'b1 || pfd_en === 1'b1, "locked with the detector off");
    end
  end

  // power-up order: times of the first edges of each enable
  real bias_rise_s = -1.0;
  real fast_rise_s = -1.0;
  real fast_fall_s = -1.0;
  real cp_rise_s = -1.0;
  real preset_rise_s = -1.0;
  real preset_fall_s = -1.0;
  real ring_rise_s = -1.0;
  real pfd_rise_s = -1.0;
  real div_rst_fall_s = -1.0;
  real locked_rise_s = -1.0;

  always @(posedge bias_en) if (bias_rise_s < 0.0) bias_rise_s = now_s();
  always @(posedge fast) if (fast_rise_s < 0.0) fast_rise_s = now_s();
  always @(negedge fast) if (fast_fall_s < 0.0 && fast_rise_s >= 0.0) fast_fall_s = now_s();
  always @(posedge cp_en) if (cp_rise_s < 0.0) cp_rise_s = now_s();
  always @(posedge preset) if (preset_rise_s < 0.0) preset_rise_s = now_s();
  always @(negedge preset) if (preset_fall_s < 0.0 && preset_rise_s >= 0.0) preset_fall_s = now_s();
  always @(posedge en_ring) if (ring_rise_s < 0.0) ring_rise_s = now_s();
  always @(posedge pfd_en) if (pfd_rise_s < 0.0) pfd_rise_s = now_s();
  always @(negedge div_rst) if (div_rst_fall_s < 0.0 && ring_rise_s >= 0.0) div_rst_fall_s = now_s();
  always @(posedge locked) if (locked_rise_s < 0.0) locked_rise_s = now_s();

  // N as the logic drives the divider, each change recorded
  int n_seen[$];
  always @(b, a) begin
    logic [4:0] code;
    code = {b, a};
    if (rst_n === 1'b1 && !$isunknown(code))
      n_seen.push_back(4 * int'(code[4:2]) + int'(code[1:0]));
  end

  // servo for R1's lock cases: the ring at exactly N x fref, fb held at an offset from clk_ref
  bit servo = 1'b0;
  real servo_offset_s = 0.0;
  int servo_n = 16;

  always @(posedge fb)
    if (servo) begin
      real nearest_s;
      real error_s;
      nearest_s = first_edge_s + $floor((now_s() - first_edge_s) / period_s + 0.5) * period_s;
      error_s = now_s() - nearest_s - servo_offset_s;
      analog.ring.override_hz = servo_n * reference_hz * (1.0 + 0.5 * error_s / period_s);
    end

  // cases

  task automatic lock_case(input int n);
    real waited_s;
    real worst_hz;
    logic [31:0] status;
    int expected;
    bit close_call;
    power_up(n, 1'b0);
    wait_locked(LOCK_LIMIT_S, waited_s);
    check(waited_s >= 0.0, $sformatf("no lock within %.0f us of enable", LOCK_LIMIT_S * 1.0e6));
    if (waited_s < 0.0)
      return;
    wait_s(4.0e-6);
    frequency_error(n * reference_hz, 100, worst_hz);
    check(worst_hz <= TOLERANCE_HZ, $sformatf("frequency off by %.1f Hz in lock", worst_hz));
    check(vctrl >= WINDOW_LOW_V && vctrl <= WINDOW_HIGH_V, $sformatf("vctrl %.3f V in lock", vctrl));
    check(locked === 1'b1, "locked fell");
    check(4 * int'(b) + int'(a) == n, $sformatf("divider set to %0d", 4 * int'(b) + int'(a)));
    expected = nearest_band(n * reference_hz, close_call);
    check(int'(band) == expected || (close_call && (int'(band) == expected + 1 || int'(band) == expected - 1)),
          $sformatf("band %0d, the nearest at vmid is %0d", band, expected));
    read(STATUS, status);
    check(status[LOCKED_BIT] && status[CAL_DONE_BIT] && !status[CAL_FAIL_BIT] && !status[LOCK_FAIL_BIT]
          && !status[LOST_BIT] && !status[REF_LOST_BIT] && status[10:8] == 3'd6,
          $sformatf("STATUS 0x%03h in lock", status[10:0]));
    $display("lock at n = %0d: %.2f us from enable, band %0d, vctrl %.4f V, worst %.1f Hz",
             n, waited_s * 1.0e6, band, vctrl, worst_hz);
  endtask

  task automatic sequence_case();
    real waited_s;
    lock_case(16);
    check(bias_rise_s > 0.0 && fast_rise_s == bias_rise_s && cp_rise_s == bias_rise_s && preset_rise_s == bias_rise_s,
          "bias_en, fast, cp_en and preset did not rise together at the start of the bias wait");
    waited_s = fast_fall_s - fast_rise_s;
    check(waited_s >= 100.0 * period_s - 1.0e-12 && waited_s <= 101.0 * period_s,
          $sformatf("fast high for %.3f us, the bias wait is 2 us", waited_s * 1.0e6));
    check(ring_rise_s >= fast_fall_s && ring_rise_s - fast_fall_s <= 2.0 * period_s,
          "en_ring did not rise as fast fell");
    check(preset_fall_s > ring_rise_s + 10.0e-6, "preset released before the search could run");
    check(pfd_rise_s >= preset_fall_s, "pfd_en rose before preset fell");
    check(div_rst_fall_s > ring_rise_s && div_rst_fall_s <= pfd_rise_s, "counters not restarted before the detector");
    check(locked_rise_s >= pfd_rise_s + 64.0 * period_s, "locked rose within 64 cycles of pfd_en");
    $display("sequence: bias wait %.3f us, en_ring %.3f us, close %.3f us, locked %.3f us",
             bias_rise_s * 1.0e6, ring_rise_s * 1.0e6, pfd_rise_s * 1.0e6, locked_rise_s * 1.0e6);
  endtask

  // R1: counts against a feedback of known frequency
  task automatic watch_counts(input real limit_s, output int values[$], output logic [31:0] status);
    logic [31:0] value;
    real start_s;
    values.delete();
    start_s = now_s();
    while (now_s() - start_s < limit_s) begin
      read(COUNT, value);
      if (value[9:0] != 10'd0 && (values.size() == 0 || values[$] != int'(value[9:0])))
        values.push_back(int'(value[9:0]));
      read(STATUS, status);
      if (status[CAL_DONE_BIT] || status[CAL_FAIL_BIT])
        break;
      #150.0;
    end
    read(COUNT, value);
    if (value[9:0] != 10'd0 && (values.size() == 0 || values[$] != int'(value[9:0])))
      values.push_back(int'(value[9:0]));
  endtask

  task automatic judge_counts(input real ratio, input int values[$]);
    int trials;
    int finals;
    trials = 0;
    finals = 0;
    foreach (values[index]) begin
      if (magnitude(real'(values[index]) - 64.0 * ratio) <= 1.0)
        trials = trials + 1;
      else if (magnitude(real'(values[index]) - 256.0 * ratio) <= 1.0)
        finals = finals + 1;
      else
        check(1'b0, $sformatf("count %0d with fb at %.2f x fref (64-cycle %.2f, 256-cycle %.2f, each +-1)",
                              values[index], ratio, 64.0 * ratio, 256.0 * ratio));
    end
    check(trials > 0, $sformatf("no 64-cycle count seen with fb at %.2f x fref", ratio));
    check(finals > 0, $sformatf("no 256-cycle count seen with fb at %.2f x fref", ratio));
  endtask

  task automatic count_case(input real ratio);
    int values[$];
    logic [31:0] status;
    allow_window = 1'b1;
    analog.ring.override_hz = ratio * 16.0 * reference_hz;
    power_up(16, 1'b0);
    watch_counts(40.0e-6, values, status);
    check(status[CAL_DONE_BIT] || status[CAL_FAIL_BIT], "the search did not end");
    judge_counts(ratio, values);
    $display("counts with fb at %.2f x fref: %s", ratio, listed(values));
  endtask

  task automatic offset_case(input real offset_s);
    int values[$];
    logic [31:0] status;
    real waited_s;
    allow_window = 1'b1;
    servo_n = 16;
    servo_offset_s = offset_s;
    analog.ring.override_hz = 16.0 * reference_hz;
    servo = 1'b1;
    power_up(16, 1'b0);
    watch_counts(40.0e-6, values, status);
    judge_counts(1.0, values);
    check(status[CAL_DONE_BIT] && !status[CAL_FAIL_BIT], $sformatf("STATUS 0x%03h after the search", status[10:0]));
    wait_locked(200.0 * period_s, waited_s);
    check(waited_s >= 0.0, "no lock within 200 cycles of the search's end");
    wait_s(4.0e-6);
    check(locked === 1'b1, "locked fell");
    $display("counts with fb %.0f ps from clk_ref: %s", offset_s * 1.0e12, listed(values));
  endtask

  // R3: the search cannot succeed; cal_fail, the loop left open
  task automatic search_fails_case(input int code, input real share);
    real waited_s;
    logic [31:0] status;
    logic [31:0] value;
    real expected;
    analog.ring.scale = share * 16.0 * reference_hz / ring_table(code, bias_vmid_v);
    power_up(16, 1'b0);
    wait_status(CAL_FAIL_BIT, 30.0e-6, waited_s, status);
    check(waited_s >= 0.0, "no cal_fail");
    check(!status[CAL_DONE_BIT] && !status[LOCKED_BIT], $sformatf("STATUS 0x%03h with cal_fail", status[10:0]));
    wait_s(5.0e-6);
    check(pfd_rise_s < 0.0 && preset === 1'b1, "the loop was closed");
    check(int'(band) == code, $sformatf("band %0d kept, %0d expected", band, code));
    read(COUNT, value);
    expected = 256.0 * share;
    check(magnitude(real'(value[9:0]) - expected) <= 1.0, $sformatf("COUNT %0d, band %0d counts %.1f", value[9:0], code, expected));
  endtask

  // R4: the reference stops in lock
  task automatic reference_case();
    real waited_s;
    real stop_s;
    real fall_s;
    real worst_hz;
    logic [31:0] status;
    power_up(16, 1'b1);
    wait_locked(LOCK_LIMIT_S, waited_s);
    check(waited_s >= 0.0, "no first lock");
    wait_s(2.0e-6);
    allow_window = 1'b1;
    @(negedge clk_ref);
    reference_running = 1'b0;
    stop_s = now_s();
    fall_s = -1.0;
    while (now_s() - stop_s < 1.0e-6) begin
      if (locked !== 1'b1 && fall_s < 0.0)
        fall_s = now_s() - stop_s;
      #1.0;
    end
    check(fall_s >= 0.0 && fall_s <= 200.0e-9, $sformatf("locked fell %.1f ns after the reference stopped", fall_s * 1.0e9));
    read(STATUS, status);
    check(status[REF_LOST_BIT] && !status[LOCKED_BIT], $sformatf("STATUS 0x%03h with the reference stopped", status[10:0]));
    wait_s(8.0e-6);
    read(STATUS, status);
    check(status[REF_LOST_BIT] && !status[LOCKED_BIT], $sformatf("STATUS 0x%03h 9 us after the stop", status[10:0]));
    check(apb_hangs == 0, "a bus access hung");
    wait_s(stop_s + 10.0e-6 - now_s());
    reference_running = 1'b1;
    wait_locked(LOCK_LIMIT_S, waited_s);
    check(waited_s >= 0.0, "no relock within 40 us of the reference's return");
    if (waited_s < 0.0)
      return;
    wait_s(2.0e-6);
    frequency_error(16.0 * reference_hz, 100, worst_hz);
    check(worst_hz <= TOLERANCE_HZ, $sformatf("frequency off by %.1f Hz after the relock", worst_hz));
    read(STATUS, status);
    check(status[LOCKED_BIT] && !status[REF_LOST_BIT], $sformatf("STATUS 0x%03h after the relock", status[10:0]));
    $display("reference stop: locked fell after %.1f ns, relock %.2f us after the return", fall_s * 1.0e9, waited_s * 1.0e6);
  endtask

  // R10: the ring cannot reach the target
  task automatic compliance_case();
    real waited_s;
    logic [31:0] status;
    allow_window = 1'b1;
    analog.ring.ceiling_hz = 0.997 * 16.0 * reference_hz;
    power_up(16, 1'b0);
    wait_status(LOCK_FAIL_BIT, LOCK_LIMIT_S + 5.0e-6, waited_s, status);
    check(waited_s >= 0.0, "no lock_fail");
    wait_s(4.0e-6);
    check(locked_rise_s < 0.0, "locked rose with the ring 0.3 % short");
    read(STATUS, status);
    check(!status[LOCKED_BIT] && status[LOCK_FAIL_BIT], $sformatf("STATUS 0x%03h", status[10:0]));
  endtask

  // N changed in lock: relock at the new N with lost clear; a refused N changes nothing
  task automatic divide_change_case();
    real waited_s;
    real worst_hz;
    logic [31:0] status;
    logic [31:0] value;
    power_up(16, 1'b0);
    wait_locked(LOCK_LIMIT_S, waited_s);
    check(waited_s >= 0.0, "no first lock");
    wait_s(2.0e-6);
    write(DIV, 32'd17, 1'b1);
    write(DIV, 32'd11, 1'b1);
    read(DIV, value);
    check(value[4:0] == 5'd16, $sformatf("DIV reads %0d after refused writes", value[4:0]));
    wait_s(2.0e-6);
    check(locked === 1'b1 && 4 * int'(b) + int'(a) == 16, "a refused N disturbed the loop");
    write(DIV, 32'd13, 1'b0);
    wait_s(1.0e-6);
    wait_locked(LOCK_LIMIT_S, waited_s);
    check(waited_s >= 0.0, "no lock at the new N");
    if (waited_s < 0.0)
      return;
    wait_s(2.0e-6);
    frequency_error(13.0 * reference_hz, 100, worst_hz);
    check(worst_hz <= TOLERANCE_HZ, $sformatf("frequency off by %.1f Hz at N = 13", worst_hz));
    read(STATUS, status);
    check(status[LOCKED_BIT] && !status[LOST_BIT], $sformatf("STATUS 0x%03h after the new N", status[10:0]));
    check(n_seen.size() > 0 && n_seen[$] == 13, "the divider does not divide by 13");
    foreach (n_seen[index])
      check(n_seen[index] == 13, $sformatf("the divider was set to %0d", n_seen[index]));
  endtask

  // R16: DIV written while enabled, with every synchronizer given a random extra cycle
  task automatic random_sync_case();
    int written[$];
    real waited_s;
    real worst_hz;
    int position;
    bit found;
    written = '{16};
    power_up(16, 1'b0);
    wait_s(1.0e-6);
    write(DIV, 32'd15, 1'b0);
    written.push_back(15);
    wait_s(0.2e-6);
    write(DIV, 32'd16, 1'b0);
    written.push_back(16);
    wait_s(3.0e-6);
    write(DIV, 32'd15, 1'b0);
    written.push_back(15);
    write(DIV, 32'd16, 1'b0);
    written.push_back(16);
    wait_s(5.0e-6);
    write(DIV, 32'd12, 1'b0);
    written.push_back(12);
    wait_s(0.1e-6);
    write(DIV, 32'd15, 1'b0);
    written.push_back(15);
    wait_s(0.7e-6);
    write(DIV, 32'd14, 1'b0);
    written.push_back(14);
    wait_locked(LOCK_LIMIT_S + 5.0e-6, waited_s);
    check(waited_s >= 0.0, "no lock at the last N written");
    if (waited_s >= 0.0) begin
      wait_s(2.0e-6);
      frequency_error(14.0 * reference_hz, 100, worst_hz);
      check(worst_hz <= TOLERANCE_HZ, $sformatf("frequency off by %.1f Hz at N = 14", worst_hz));
    end

    // every N driven must be a value written, in the order written
    position = 0;
    foreach (n_seen[index]) begin
      found = 1'b0;
      for (int k = position; k < written.size(); k++)
        if (written[k] == n_seen[index]) begin
          position = k;
          found = 1'b1;
          break;
        end
      check(found, $sformatf("the divider was set to %0d, not a value written in order", n_seen[index]));
    end
    check(n_seen.size() > 0 && n_seen[$] == 14, "the last N written is not the one in use");
    $display("N written %s, N driven %s", listed(written), listed(n_seen));
  endtask

  // R18: the ring stays stopped after its enable rises
  task automatic dead_ring_case();
    logic [31:0] status;
    real start_s;
    real waited_s;
    analog.ring.stopped = 1'b1;
    power_up(16, 1'b0);
    start_s = -1.0;
    while (now_s() < 10.0e-6 && start_s < 0.0) begin
      read(STATUS, status);
      if (status[10:8] == 3'd3)
        start_s = now_s();
      #50.0;
    end
    check(start_s >= 0.0, "the search never started");
    wait_status(CAL_FAIL_BIT, 12.0e-6, waited_s, status);
    check(waited_s >= 0.0 && now_s() - start_s <= 10.0e-6,
          $sformatf("cal_fail %.2f us after the search started", (now_s() - start_s) * 1.0e6));
    check(pfd_rise_s < 0.0, "the loop was closed with a dead ring");
    check(apb_hangs == 0, "a bus access hung");
    $display("dead ring: cal_fail %.2f us after the search started", (now_s() - start_s) * 1.0e6);
  endtask

  // every case ends within its simulated time, whatever the design does
  localparam real CASE_LIMIT_S = 150.0e-6;

  initial begin
    #(CASE_LIMIT_S * NS);
    check(1'b0, "the case ran out of time");
    finish_case();
  end

  task automatic finish_case();
    check(rule_failures == 0, $sformatf("%0d sequence rules broken", rule_failures));
    check(band_count == 0 && divide_count == 0 && overlap_count == 0,
          $sformatf("model assertions: band %0d, divide %0d, overlap %0d", band_count, divide_count, overlap_count));
    check(allow_window || window_count == 0, $sformatf("vctrl left its window %0d times with the loop closed", window_count));
    $display("case %s result %s checks %0d failures %0d window %0d expected %0d", case_name,
             failures == 0 ? "pass" : "fail", checks, failures, window_count, allow_window);
    $finish;
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic bench: no +case=NAME");
    case (case_name)
      "lock_12": lock_case(12);
      "lock_13": lock_case(13);
      "lock_14": lock_case(14);
      "lock_15": lock_case(15);
      "lock_16": lock_case(16);
      "sequence": sequence_case();
      "r1_count_0.50": count_case(0.50);
      "r1_count_0.99": count_case(0.99);
      "r1_count_1.01": count_case(1.01);
      "r1_count_1.50": count_case(1.50);
      "r1_count_2.00": count_case(2.00);
      "r1_offset_-200ps": offset_case(-200.0e-12);
      "r1_offset_-60ps": offset_case(-60.0e-12);
      "r1_offset_0ps": offset_case(0.0);
      "r1_offset_60ps": offset_case(60.0e-12);
      "r1_offset_200ps": offset_case(200.0e-12);
      "r3_band0_fast": search_fails_case(0, 1.3);
      "r3_band15_slow": search_fails_case(15, 0.7);
      "r4_reference_stop": reference_case();
      "r10_compliance": compliance_case();
      "n_change": divide_change_case();
      "r16_random_sync": random_sync_case();
      "r18_dead_ring": dead_ring_case();
      default: $fatal(1, "logic bench: unknown case %s", case_name);
    endcase
    finish_case();
  end

endmodule
