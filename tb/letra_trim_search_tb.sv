`timescale 1ns / 1ps

module letra_trim_search_tb;

  localparam int SLICES = 15;
  localparam int BITS = 5;
  localparam int VOTES = 3;
  localparam int SETTLE = 2;
  localparam int FRAME = SLICES * (BITS + 1);
  localparam int STEPS = BITS + 1;
  localparam int SPAN = SETTLE + VOTES;
  localparam int FULL = (1 << BITS) - 1;
  localparam int RING = 64;
  localparam int QUIET = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic shift = 1'b0;
  logic capture = 1'b0;
  logic load = 1'b0;
  logic sdi = 1'b0;
  logic [SLICES:1] q = '0;
  logic trim_mode, busy, done, sdo;
  logic [SLICES:1] trim_sign;
  logic [SLICES:1][BITS-1:0] trim_mag;

  letra_trim_search #(.SLICES(SLICES), .BITS(BITS), .VOTES(VOTES), .SETTLE(SETTLE)) dut (.*);

  always #5 clk = ~clk;

  int seed = 1;
  int step_uv = 1500;
  int noise_uv = 300;
  int spread_uv = 15000;
  int searches = 40;

  int noise_now = 0;
  int offset_uv [1:SLICES];
  int failures = 0;
  int completed = 0;
  int split_votes = 0;
  int vote_groups = 0;

  function automatic int edge_number();
    return int'(($time - 5) / 10);
  endfunction

  function automatic logic [FRAME-1:0] pack(logic [SLICES:1] sign, logic [SLICES:1][BITS-1:0] magnitude);
    for (int k = 1; k <= SLICES; k++) pack[(k - 1) * (BITS + 1) +: BITS + 1] = {sign[k], magnitude[k]};
  endfunction

  function automatic string code_text(logic sign, logic [BITS-1:0] magnitude);
    return $sformatf("%b/%b", sign, magnitude);
  endfunction

  task automatic fail(int slice, string message);
    failures++;
    if (slice > 0) $display("failure at %t: slice %0d: %s", $realtime, slice, message);
    else $display("failure at %t: %s", $realtime, message);
  endtask

  // comparator model

  logic track_mode;
  logic [SLICES:1] track_sign;
  logic [SLICES:1][BITS-1:0] track_mag;
  logic [SLICES:1] decisions [0:RING-1];

  always @(negedge clk) begin
    track_mode = trim_mode;
    track_sign = trim_sign;
    track_mag = trim_mag;
  end

  // outside trim mode the input is VIN, so the model answers wrong there and a vote taken
  // outside trim mode shows as a failure
  always @(posedge clk) begin
    logic [SLICES:1] decided;
    longint tap, threshold, noise;
    if (edge_number() > 0 && {track_mode, track_sign, track_mag} !== {trim_mode, trim_sign, trim_mag})
      fail(0, "code or trim_mode moved during the track phase");
    for (int k = 1; k <= SLICES; k++) begin
      tap = 800000 + 62500 * k;
      threshold = tap + offset_uv[k] + (track_sign[k] ? 1 : -1) * longint'(step_uv) * longint'(track_mag[k]);
      noise = noise_now > 0 ? $dist_normal(seed, 0, noise_now) : 0;
      if (track_mode === 1'b1) decided[k] = tap - threshold + noise > 0;
      else decided[k] = !(tap - threshold > 0);
    end
    decisions[edge_number() % RING] = decided;
    q <= #2 decided;
  end

  // reference of the documented behaviour, one edge at a time

  logic expected_busy, expected_mode, expected_done, start_before;
  logic [SLICES:1] expected_sign;
  logic [SLICES:1][BITS-1:0] expected_mag;
  logic [FRAME-1:0] expected_frame;
  int first_edge;
  string phase = "idle";

  // the decision at the edge after a code change is already taken under it, and the
  // register holds each decision for one more edge
  task automatic settle_step(int index);
    int first_vote, ones, bit_index;
    logic majority;
    logic [BITS-1:0] magnitude;
    first_vote = first_edge + index * SPAN + SETTLE - 1;
    bit_index = BITS - index;
    for (int k = 1; k <= SLICES; k++) begin
      ones = 0;
      for (int v = 0; v < VOTES; v++) ones += decisions[(first_vote + v) % RING][k];
      majority = 2 * ones > VOTES;
      vote_groups++;
      if (ones != 0 && ones != VOTES) split_votes++;
      if (index == 0) begin
        expected_sign[k] = majority;
        expected_mag[k] = 1 << (BITS - 1);
      end else begin
        magnitude = expected_mag[k];
        if (majority != expected_sign[k]) magnitude[bit_index] = 1'b0;
        if (bit_index > 0) magnitude[bit_index - 1] = 1'b1;
        expected_mag[k] = magnitude;
      end
    end
    if (index + 1 < STEPS) phase = $sformatf("trial of bit %0d", BITS - index - 1);
    else phase = "last step";
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      expected_busy = 1'b0;
      expected_mode = 1'b0;
      expected_done = 1'b0;
      expected_sign = '0;
      expected_mag = '0;
      expected_frame = '0;
      start_before = 1'b0;
      phase = "reset";
    end else begin
      int elapsed;
      logic [FRAME-1:0] frame;
      if (!expected_busy) begin
        frame = expected_frame;
        if (capture) frame = pack(expected_sign, expected_mag);
        else if (shift) frame = {expected_frame[FRAME-2:0], sdi};
        if (start && !start_before) begin
          first_edge = edge_number();
          expected_busy = 1'b1;
          expected_mode = 1'b1;
          expected_done = 1'b0;
          expected_sign = '0;
          expected_mag = '0;
          phase = "sign";
        end else if (load) begin
          for (int k = 1; k <= SLICES; k++)
            {expected_sign[k], expected_mag[k]} = expected_frame[(k - 1) * (BITS + 1) +: BITS + 1];
          phase = "idle";
        end
        expected_frame = frame;
      end else begin
        elapsed = edge_number() - first_edge;
        if (elapsed % SPAN == 0 && elapsed / SPAN <= STEPS) settle_step(elapsed / SPAN - 1);
        if (elapsed == STEPS * SPAN + 1) begin
          expected_busy = 1'b0;
          expected_mode = 1'b0;
          expected_done = 1'b1;
          expected_frame = pack(expected_sign, expected_mag);
          phase = "done";
        end
      end
      start_before = start;
    end
  end

  // a wrong code is reported once, then the reference goes on from the pins
  task automatic compare();
    if (trim_mode !== expected_mode)
      fail(0, $sformatf("%s: trim_mode %b, expected %b", phase, trim_mode, expected_mode));
    if (busy !== expected_busy) fail(0, $sformatf("%s: busy %b, expected %b", phase, busy, expected_busy));
    if (done !== expected_done) fail(0, $sformatf("%s: done %b, expected %b", phase, done, expected_done));
    if (sdo !== expected_frame[FRAME-1])
      fail(0, $sformatf("%s: sdo %b, expected %b", phase, sdo, expected_frame[FRAME-1]));
    for (int k = 1; k <= SLICES; k++) begin
      if ({trim_sign[k], trim_mag[k]} !== {expected_sign[k], expected_mag[k]}) begin
        fail(k, $sformatf("%s: code %s, expected %s", phase, code_text(trim_sign[k], trim_mag[k]),
                          code_text(expected_sign[k], expected_mag[k])));
        expected_sign[k] = trim_sign[k];
        expected_mag[k] = trim_mag[k];
      end
    end
  endtask

  always @(posedge clk) begin
    #1 compare();
  end

  // stimulus

  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  function automatic bit random_bit();
    return $random(seed) & 1;
  endfunction

  task automatic check_idle(string when);
    if ({trim_mode, busy, done, sdo} !== 4'b0)
      fail(0, $sformatf("%s: trim_mode, busy, done, sdo %b, expected 0000", when, {trim_mode, busy, done, sdo}));
    for (int k = 1; k <= SLICES; k++) begin
      if ({trim_sign[k], trim_mag[k]} !== '0)
        fail(k, $sformatf("%s: code %s, expected 0/00000", when, code_text(trim_sign[k], trim_mag[k])));
    end
  endtask

  // start while busy is ignored, and so are shift, capture and load
  task automatic search(int noise, bit hold_start);
    noise_now = noise;
    start = 1'b1;
    tick();
    for (int elapsed = 1; elapsed <= STEPS * SPAN + 3; elapsed++) begin
      if (elapsed <= STEPS * SPAN + 1) {shift, capture, load, sdi} = $random(seed);
      else {shift, capture, load, sdi} = '0;
      if (hold_start) start = 1'b1;
      else start = elapsed < 4 * SPAN ? random_bit() : 1'b0;
      tick();
    end
    start = 1'b0;
    tick();
    if (done !== 1'b1) fail(0, "no done after the search");
    completed++;
  endtask

  // ties decide low, so a negative offset ends up to one step below zero and a positive one within a step above
  task automatic check_outcome();
    longint residual;
    bit right;
    for (int k = 1; k <= SLICES; k++) begin
      residual = offset_uv[k] + (trim_sign[k] ? 1 : -1) * longint'(step_uv) * longint'(trim_mag[k]);
      if (offset_uv[k] > FULL * step_uv || offset_uv[k] < -FULL * step_uv)
        right = trim_mag[k] == FULL && trim_sign[k] == (offset_uv[k] < 0);
      else if (offset_uv[k] >= 0) right = trim_sign[k] == 1'b0 && residual >= 0 && residual < step_uv;
      else right = trim_sign[k] == 1'b1 && residual >= -step_uv && residual < 0;
      if (!right) fail(k, $sformatf("offset %0d uV trimmed by %s leaves %0d uV", offset_uv[k],
                                    code_text(trim_sign[k], trim_mag[k]), residual));
    end
  endtask

  // read the codes out, load random ones, capture them and read them out again
  task automatic readout();
    logic [FRAME-1:0] pins, fresh;
    pins = pack(trim_sign, trim_mag);
    for (int i = FRAME - 1; i >= 0; i--) begin
      if (sdo !== pins[i])
        fail(i / (BITS + 1) + 1, $sformatf("readout bit %0d: sdo %b, pins %b", FRAME - 1 - i, sdo, pins[i]));
      fresh[i] = random_bit();
      {shift, sdi} = {1'b1, fresh[i]};
      tick();
    end
    {shift, sdi} = '0;
    load = 1'b1;
    tick();
    load = 1'b0;
    for (int k = 1; k <= SLICES; k++) begin
      if ({trim_sign[k], trim_mag[k]} !== fresh[(k - 1) * (BITS + 1) +: BITS + 1]) begin
        fail(k, $sformatf("load: code %s, shifted in %b", code_text(trim_sign[k], trim_mag[k]),
                          fresh[(k - 1) * (BITS + 1) +: BITS + 1]));
      end
    end
    capture = 1'b1;
    tick();
    capture = 1'b0;
    pins = pack(trim_sign, trim_mag);

    // alternate bits left in the frame make any shift during the next search show on sdo
    for (int i = FRAME - 1; i >= 0; i--) begin
      if (sdo !== pins[i])
        fail(i / (BITS + 1) + 1, $sformatf("capture readout bit %0d: sdo %b, pins %b", FRAME - 1 - i, sdo, pins[i]));
      {shift, sdi} = {1'b1, i % 2 == 1};
      tick();
    end
    {shift, sdi} = '0;
    tick();
  endtask

  task automatic spread_offsets();
    for (int k = 1; k <= SLICES; k++) offset_uv[k] = $dist_normal(seed, 0, spread_uv);
  endtask

  initial begin
    int s;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("step_uv=%d", step_uv));
    void'($value$plusargs("noise_uv=%d", noise_uv));
    void'($value$plusargs("spread_uv=%d", spread_uv));
    void'($value$plusargs("searches=%d", searches));
    $timeformat(-9, 1, " ns", 10);
    s = step_uv;
    for (int k = 1; k <= SLICES; k++) offset_uv[k] = 0;

    repeat (3) tick();
    rst_n = 1'b1;
    tick();
    readout();

    // fixed offsets without noise: zero, step boundaries, both ends of the range and beyond
    offset_uv = '{0, 3 * s, -3 * s, s / 2, -s / 2, 31 * s, -31 * s, 31 * s + 1, -31 * s - 1, 40 * s, -40 * s,
                  16 * s, -16 * s, 1, -1};
    search(0, 1'b0);
    check_outcome();
    readout();
    offset_uv = '{32 * s - 1, -32 * s + 1, 32 * s, -32 * s, 1000000, -1000000, 15 * s, -15 * s, 17 * s, -17 * s,
                  s, -s, 2 * s - 1, -2 * s + 1, 5 * s + s / 3};
    search(0, 1'b1);
    check_outcome();
    readout();

    for (int i = 0; i < QUIET; i++) begin
      spread_offsets();
      search(0, i % 2 == 1);
      check_outcome();
      readout();
    end

    // reset in the middle of a search
    spread_offsets();
    noise_now = noise_uv;
    start = 1'b1;
    tick();
    start = 1'b0;
    repeat (17) tick();
    #2 rst_n = 1'b0;
    #1 check_idle("reset during the search");
    compare();
    repeat (2) tick();
    check_idle("clock edges in reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (2) tick();
    check_idle("after reset");
    readout();

    for (int i = 0; i < searches; i++) begin
      spread_offsets();
      search(noise_uv, i % 4 == 3);
      readout();
    end

    $display("vote_groups = %0d", vote_groups);
    $display("split_votes = %0d", split_votes);
    $display("step_uv = %0d", step_uv);
    $display("noise_uv = %0d", noise_uv);
    $display("searches = %0d", completed);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
