`timescale 1ns / 1ps

package seq_pins;

  typedef enum int {
    TOK_D, TOK_CLK, BUSEN_O, BUSEN_E, INPRST_O, INPRST_E, RDRST_O, RDRST_E, RDSIG_O, RDSIG_E,
    BANK, CLAMP, SAMP_RO, SAMP_SO, SAMP_RE, SAMP_SE, OVALID, PINS
  } pin;

  localparam int CLOCK_NS = 200;

  function automatic string pin_name(input int index);
    case (index)
      TOK_D: return "tok_d";
      TOK_CLK: return "tok_clk";
      BUSEN_O: return "busen_o";
      BUSEN_E: return "busen_e";
      INPRST_O: return "inprst_o";
      INPRST_E: return "inprst_e";
      RDRST_O: return "rdrst_o";
      RDRST_E: return "rdrst_e";
      RDSIG_O: return "rdsig_o";
      RDSIG_E: return "rdsig_e";
      BANK: return "bank";
      CLAMP: return "clamp";
      SAMP_RO: return "samp_ro";
      SAMP_SO: return "samp_so";
      SAMP_RE: return "samp_re";
      SAMP_SE: return "samp_se";
      OVALID: return "ovalid";
      default: return "?";
    endcase
  endfunction

endpackage

// the sequencer, its token chain of kit flip-flops, and each column's selection
module seq_columns #(
    parameter int COLUMNS = 4
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       line,
    output logic [seq_pins::PINS-1:0]  pins,
    output logic [COLUMNS:1]           token,
    output logic [COLUMNS:1]           selected
);
  import seq_pins::*;

  logic tok_d, tok_clk, busen_o, busen_e, inprst_o, inprst_e, rdrst_o, rdrst_e;
  logic rdsig_o, rdsig_e, bank, clamp, samp_ro, samp_so, samp_re, samp_se, ovalid;

  seq #(.COLUMNS(COLUMNS)) sequencer (.*);

  assign pins[TOK_D] = tok_d;
  assign pins[TOK_CLK] = tok_clk;
  assign pins[BUSEN_O] = busen_o;
  assign pins[BUSEN_E] = busen_e;
  assign pins[INPRST_O] = inprst_o;
  assign pins[INPRST_E] = inprst_e;
  assign pins[RDRST_O] = rdrst_o;
  assign pins[RDRST_E] = rdrst_e;
  assign pins[RDSIG_O] = rdsig_o;
  assign pins[RDSIG_E] = rdsig_e;
  assign pins[BANK] = bank;
  assign pins[CLAMP] = clamp;
  assign pins[SAMP_RO] = samp_ro;
  assign pins[SAMP_SO] = samp_so;
  assign pins[SAMP_RE] = samp_re;
  assign pins[SAMP_SE] = samp_se;
  assign pins[OVALID] = ovalid;

  // token chain in read order, column 1 first
  wire [COLUMNS:0] chain;
  assign chain[0] = tok_d;

  for (genvar k = 1; k <= COLUMNS; k++) begin : column
    sky130_fd_sc_hd__dfrtp_1 token_flop (.CLK(tok_clk), .D(chain[k-1]), .RESET_B(rst_n), .Q(chain[k]));
    // as in the column decode, the token selects the column only with its own bus enable
    assign selected[k] = chain[k] & (k % 2 ? busen_o : busen_e);
  end

  assign token = chain[COLUMNS:1];

endmodule

module seq_check #(
    parameter int COLUMNS = 4
);
  import seq_pins::*;

  localparam int LINE_CLOCKS = 2 * (COLUMNS + 6);
  localparam int RANDOM_EDGES = COLUMNS > 16 ? 40 : 200;
  localparam int SHOWN = 20;
  // from a line rise 30 ns after a rising clock edge to the line's first slot
  localparam int FIRST_SLOT_NS = 570;

  typedef enum int {
    MODEL, SAMPLE_GAP, BUS, INP_RESET, READS, CLAMP_OVALID, TOKEN, BANKS, FIRST_LINE, RESET, SCHEDULE, CHECKS
  } check;

  typedef enum int {IGNORED, TAKEN, UNCHECKED} outcome;

  function automatic string check_name(input int index);
    case (index)
      MODEL: return "model";
      SAMPLE_GAP: return "sample_gap";
      BUS: return "bus";
      INP_RESET: return "inp_reset";
      READS: return "reads";
      CLAMP_OVALID: return "clamp_ovalid";
      TOKEN: return "token";
      BANKS: return "banks";
      FIRST_LINE: return "first_line";
      RESET: return "reset";
      SCHEDULE: return "schedule";
      default: return "?";
    endcase
  endfunction

  logic clk = 1'b0, rst_n = 1'b1, line = 1'b0;
  logic [PINS-1:0] pins;
  logic [COLUMNS:1] token, selected;

  seq_columns #(.COLUMNS(COLUMNS)) columns (.*);

  always #(CLOCK_NS / 2) clk = !clk;

  int failed[CHECKS];
  int shown, samples, resets;

  task automatic fail(input check which, input string message);
    failed[which]++;
    if (shown < SHOWN) $display("%0d ns %s: %s", $time, check_name(which), message);
    shown++;
  endtask

  // reference model
  // a line edge counts from the first rising clock edge that sees line high (edge 0), and the
  // line's slots start two edges later if the running line has ended by then
  bit running, reads, writes_odd, sampled_odd, sampled_even;
  bit line_before, edge_1, edge_2;
  int cycle, lines, taken, ignored;
  int expected[$];
  outcome verdict;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {running, sampled_odd, sampled_even, line_before, edge_1, edge_2} = '0;
      lines = 0;
      expected.delete();
    end else begin
      if (running) begin
        cycle++;
        // the signal sample ends with slot 3
        if (cycle == 8) begin
          if (writes_odd) sampled_odd = 1'b1;
          else sampled_even = 1'b1;
        end
        if (cycle == LINE_CLOCKS) running = 1'b0;
      end

      if (edge_2) begin
        verdict = running ? IGNORED : TAKEN;
        if (running) ignored++;
        else begin
          running = 1'b1;
          cycle = 0;
          lines++;
          taken++;
          writes_odd = lines % 2;
          reads = writes_odd ? sampled_even : sampled_odd;
        end
        // the stimulus states what each of its line edges must do
        if (expected.size() == 0) fail(SCHEDULE, "a line edge that the stimulus did not make");
        else if (expected[0] != UNCHECKED && expected[0] != verdict)
          fail(SCHEDULE, $sformatf("a line edge was %s", verdict == TAKEN ? "taken" : "ignored"));
        if (expected.size() > 0) void'(expected.pop_front());
      end

      edge_2 = edge_1;
      edge_1 = line && !line_before;
      line_before = line;
    end

  // column slot - 4 is read in this slot, on the _o lines when it is odd
  function automatic bit read_slot(input int slot);
    return reads && slot >= 5 && slot <= COLUMNS + 4;
  endfunction

  function automatic bit odd_column(input int slot);
    return (slot - 4) % 2 == 1;
  endfunction

  logic [PINS-1:0] want;
  logic [COLUMNS:1] want_token, want_selected;

  // the model's outputs in one quarter of a slot (100 ns); late is the clock's low half
  task automatic predict(input bit late);
    int slot, quarter;
    want = '0;
    want_token = '0;
    want_selected = '0;
    if (!running) return;
    slot = cycle / 2;
    quarter = 2 * (cycle % 2) + late;

    // sampling, in the bank that this line writes
    if (slot <= 1) want[writes_odd ? SAMP_RO : SAMP_RE] = 1'b1;
    if ((slot == 2 && quarter >= 2) || slot == 3) want[writes_odd ? SAMP_SO : SAMP_SE] = 1'b1;
    if (!reads) return;
    want[BANK] = !writes_odd;

    // this slot's column
    if (read_slot(slot)) begin
      want[odd_column(slot) ? BUSEN_O : BUSEN_E] = 1'b1;
      want_selected[slot-4] = 1'b1;
      if (quarter < 2) begin
        want[CLAMP] = 1'b1;
        want[odd_column(slot) ? RDRST_O : RDRST_E] = 1'b1;
      end else begin
        want[odd_column(slot) ? RDSIG_O : RDSIG_E] = 1'b1;
        want[odd_column(slot) ? INPRST_O : INPRST_E] = 1'b1;
        want[OVALID] = quarter == 3;
      end
    end

    // the next column's inp reset, then its reset read
    if (read_slot(slot + 1)) begin
      if (quarter < 2) want[odd_column(slot + 1) ? INPRST_O : INPRST_E] = 1'b1;
      else want[odd_column(slot + 1) ? RDRST_O : RDRST_E] = 1'b1;
    end

    // token
    want[TOK_CLK] = slot >= 4 && slot <= COLUMNS + 5 && (quarter == 1 || quarter == 2);
    want[TOK_D] = (slot == 3 && quarter == 3) || slot == 4 || (slot == 5 && quarter <= 2);
    for (int k = 1; k <= COLUMNS; k++)
      want_token[k] = (slot == k + 3 && quarter >= 1) || slot == k + 4 || (slot == k + 5 && quarter == 0);
  endtask

  // checks
  logic [PINS-1:0] last = '0, before_last = '0;
  bit armed;
  int pin_lines;
  bit pin_writes_odd, pin_wrote_odd;

  // the second may rise only once the first has been low for a clock, and they never overlap
  task automatic apart(input pin first, input pin second);
    if (pins[first] === 1'b1 && pins[second] === 1'b1)
      fail(SAMPLE_GAP, $sformatf("%s and %s together", pin_name(first), pin_name(second)));
    else if (pins[second] === 1'b1 && last[second] !== 1'b1
             && (last[first] !== 1'b0 || before_last[first] !== 1'b0))
      fail(SAMPLE_GAP, $sformatf("%s rose within a clock of %s", pin_name(second), pin_name(first)));
  endtask

  // inp reset never with the reset read of its lines; the signal read only with a fresh inp
  // reset, which the phase driver turns into a pulse ahead of the read
  task automatic inp_reset(input pin reset, input pin reset_read, input pin signal_read);
    if (pins[reset] === 1'b1 && pins[reset_read] === 1'b1)
      fail(INP_RESET, $sformatf("%s with %s", pin_name(reset), pin_name(reset_read)));
    if (pins[signal_read] === 1'b1 && pins[reset] !== 1'b1)
      fail(INP_RESET, $sformatf("%s without %s", pin_name(signal_read), pin_name(reset)));
    if (pins[signal_read] === 1'b1 && last[signal_read] !== 1'b1 && last[reset] !== 1'b0)
      fail(INP_RESET, $sformatf("%s rose after %s", pin_name(signal_read), pin_name(reset)));
    if (pins[reset_read] === 1'b1 && pins[signal_read] === 1'b1)
      fail(READS, $sformatf("%s with %s", pin_name(reset_read), pin_name(signal_read)));
  endtask

  task automatic sample(input bit late);
    int runs, held;
    samples++;
    predict(late);

    for (int index = 0; index < PINS; index++)
      if (pins[index] !== want[index])
        fail(MODEL, $sformatf("%s is %b, the model %b (slot %0d, quarter %0d)", pin_name(index),
                              pins[index], want[index], running ? cycle / 2 : -1, 2 * (cycle % 2) + late));
    for (int k = 1; k <= COLUMNS; k++)
      if (token[k] !== want_token[k])
        fail(MODEL, $sformatf("token of column %0d is %b, the model %b", k, token[k], want_token[k]));

    apart(SAMP_RO, SAMP_SO);
    apart(SAMP_SO, SAMP_RO);
    apart(SAMP_RE, SAMP_SE);
    apart(SAMP_SE, SAMP_RE);

    // bus hand-over
    if (pins[BUSEN_O] !== 1'b0 && pins[BUSEN_E] !== 1'b0) fail(BUS, "busen_o with busen_e");
    if ($countones(selected) > 1) fail(BUS, $sformatf("columns %b selected together", selected));

    inp_reset(INPRST_O, RDRST_O, RDSIG_O);
    inp_reset(INPRST_E, RDRST_E, RDSIG_E);

    if (pins[CLAMP] !== 1'b0 && pins[OVALID] !== 1'b0) fail(CLAMP_OVALID, "clamp with ovalid");

    // one token: at most two neighbouring flip-flops set, and only the column read is selected
    runs = 0;
    held = 0;
    for (int k = 1; k <= COLUMNS; k++) begin
      if (token[k] === 1'b1) held++;
      if (token[k] === 1'b1 && (k == 1 || token[k-1] !== 1'b1)) runs++;
    end
    if (runs > 1 || held > 2) fail(TOKEN, $sformatf("%0d tokens over %0d flip-flops", runs, held));
    if (selected !== want_selected)
      fail(TOKEN, $sformatf("columns %b selected, the model %b", selected, want_selected));

    // ping-pong banks, from the pins alone
    if ((pins[SAMP_RO] && !last[SAMP_RO]) || (pins[SAMP_RE] && !last[SAMP_RE])) begin
      if (pin_lines == 0 && !pins[SAMP_RO]) fail(BANKS, "the first line after reset writes the even bank");
      if (pin_lines > 0 && pins[SAMP_RO] == pin_writes_odd) fail(BANKS, "the bank written did not alternate");
      pin_wrote_odd = pin_writes_odd;
      pin_writes_odd = pins[SAMP_RO];
      pin_lines++;
    end
    if ((pins[SAMP_SO] && !pin_writes_odd) || (pins[SAMP_SE] && pin_writes_odd))
      fail(BANKS, "the signal sample is in the other bank than the reset sample");
    if ((pins[BUSEN_O] || pins[BUSEN_E]) && pin_lines >= 2 && pins[BANK] !== pin_wrote_odd)
      fail(BANKS, "the line does not read the bank that the line before it wrote");

    // the first line after reset reads nothing
    if (pin_lines < 2
        && (pins[BUSEN_O] !== 1'b0 || pins[BUSEN_E] !== 1'b0 || pins[OVALID] !== 1'b0 || selected !== '0))
      fail(FIRST_LINE, "a read before a bank was sampled");

    before_last = last;
    last = pins;
  endtask

  // 50 ns after each clock edge, in the middle of every half clock
  always @(clk) begin
    #(CLOCK_NS / 4);
    if (armed) sample(!clk);
  end

  // every output and token flip-flop goes low at once
  always @(negedge rst_n) begin
    armed = 1'b1;
    resets++;
    #1;
    if (pins !== '0 || token !== '0)
      fail(RESET, $sformatf("pins %b, tokens %b a nanosecond into reset", pins, token));
    pin_lines = 0;
  end

  // stimulus
  int last_rise;

  task automatic raise(input outcome verdict, input int high_clocks);
    expected.push_back(verdict);
    line = 1'b1;
    last_rise = $time;
    #(high_clocks * CLOCK_NS) line = 1'b0;
  endtask

  // a line edge some clocks after the last one, 30 ns after a rising clock edge
  task automatic line_after(input int clocks, input outcome verdict, input int high_clocks = 1);
    #(last_rise + clocks * CLOCK_NS - $time);
    raise(verdict, high_clocks);
  endtask

  task automatic line_now(input outcome verdict, input int high_clocks = 2);
    @(posedge clk);
    #30;
    raise(verdict, high_clocks);
  endtask

  task automatic reset_for(input int nanoseconds);
    rst_n = 1'b0;
    #(nanoseconds) rst_n = 1'b1;
  endtask

  int seed = 1;
  int unsigned draw;
  int clocks, total;

  // a stimulus that went astray ends the run with an error
  initial begin
    #((40 + RANDOM_EDGES) * (LINE_CLOCKS + 10) * CLOCK_NS);
    $fatal(1, "the stimulus did not end");
  end

  initial begin
    // registers start unknown; the first assertion of rst_n must clear them at once
    #30 rst_n = 1'b0;
    #420 rst_n = 1'b1;

    // lines at the least period, as in the frame, then after an idle clock
    line_now(TAKEN);
    line_after(LINE_CLOCKS, TAKEN, 2);
    line_after(LINE_CLOCKS, TAKEN, 2);
    line_after(LINE_CLOCKS + 3, TAKEN);

    // edges in the reset sample, in the reads and in the last read slot, then one in the tail
    // slot, whose line starts as the running line ends
    line_after(3, IGNORED);
    line_after(COLUMNS + 7, IGNORED);
    line_after(COLUMNS + 0, IGNORED);
    line_after(2, TAKEN);

    // one clock early, then one clock late
    line_after(LINE_CLOCKS - 1, IGNORED);
    line_after(2, TAKEN);

    // rst_n in the middle of the reads, in slot A, for a clock; the next line reads nothing
    #(FIRST_SLOT_NS + (4 + COLUMNS / 2) * 2 * CLOCK_NS + 60 - ($time - last_rise));
    reset_for(CLOCK_NS);
    line_now(TAKEN);
    line_after(LINE_CLOCKS, TAKEN);

    // rst_n while tok_clk is high, 170 ns into a read slot
    #(FIRST_SLOT_NS + (4 + COLUMNS / 2) * 2 * CLOCK_NS + 170 - ($time - last_rise));
    reset_for(300);

    // rst_n between edge 0 and the line's first slot: no line starts
    line_now(UNCHECKED, 1);
    #100;
    reset_for(100);
    line_now(TAKEN);
    line_after(LINE_CLOCKS, TAKEN);
    line_after(LINE_CLOCKS, TAKEN);

    // seeded line edges: in the sampling, in the reads, just too early, at the least period, later
    for (int edge_count = 0; edge_count < RANDOM_EDGES; edge_count++) begin
      draw = $random(seed);
      case (draw % 5)
        0: clocks = 2 + draw / 5 % 8;
        1: clocks = 10 + draw / 5 % (2 * COLUMNS);
        2: clocks = LINE_CLOCKS - 1 - draw / 5 % 3;
        3: clocks = LINE_CLOCKS;
        default: clocks = LINE_CLOCKS + 1 + draw / 5 % 8;
      endcase
      // half of them 100 ns later, so that line also rises in the clock's low half
      #(last_rise + clocks * CLOCK_NS + (draw / 40 % 2) * (CLOCK_NS / 2) - $time);
      raise(UNCHECKED, 1);
    end

    // drain
    #((LINE_CLOCKS + 4) * CLOCK_NS);
    $display("lines taken %0d, line edges ignored %0d, resets %0d", taken, ignored, resets);
    $display("failed checks, by kind:");
    for (int index = 0; index < CHECKS; index++) $display("  %-13s %0d", check_name(index), failed[index]);
    $display("samples = %0d", samples);
    total = 0;
    foreach (failed[index]) total += failed[index];
    $display("failures = %0d", total);
    $finish;
  end

endmodule

module seq_reset #(
    parameter int COLUMNS = 4
);
  import seq_pins::*;

  localparam int LINE_CLOCKS = 2 * (COLUMNS + 6);

  logic clk = 1'b0, rst_n = 1'b1, line = 1'bx;
  logic [PINS-1:0] pins;
  logic [COLUMNS:1] token, selected;

  seq_columns #(.COLUMNS(COLUMNS)) columns (.*);

  always #(CLOCK_NS / 2) clk = !clk;

  bit window, asserted;
  int samples, unknown, unknown_before;

  function automatic int unknowns();
    int count = 0;
    for (int index = 0; index < PINS; index++) if (pins[index] !== 1'b0 && pins[index] !== 1'b1) count++;
    for (int k = 1; k <= COLUMNS; k++) if (token[k] !== 1'b0 && token[k] !== 1'b1) count++;
    return count;
  endfunction

  always @(clk) begin
    #(CLOCK_NS / 4);
    if (window) begin
      samples++;
      unknown += unknowns();
    end else if (!asserted) unknown_before += unknowns();
  end

  initial begin
    // two rising edges with every register and line unknown, then a 40 ns reset between two
    // rising edges, so that no clock edge can clear a register that lacks a reset
    #430 rst_n = 1'b0;
    asserted = 1'b1;
    line = 1'b0;
    #40 rst_n = 1'b1;
    @(posedge clk) window = 1'b1;

    // a line that reads nothing, then two at the least period that read every column
    repeat (3) begin
      #30 line = 1'b1;
      #(2 * CLOCK_NS) line = 1'b0;
      #((LINE_CLOCKS - 2) * CLOCK_NS - 30);
    end
    #(4 * CLOCK_NS) window = 1'b0;

    $display("samples = %0d", samples);
    $display("unknown_before_reset = %0d", unknown_before);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
