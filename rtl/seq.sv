`timescale 1ns / 1ps

module seq #(
    parameter int COLUMNS = 128
) (
    input  logic clk,
    input  logic rst_n,
    input  logic line,
    output logic tok_d,
    output logic tok_clk,
    output logic busen_o,
    output logic busen_e,
    output logic inprst_o,
    output logic inprst_e,
    output logic rdrst_o,
    output logic rdrst_e,
    output logic rdsig_o,
    output logic rdsig_e,
    output logic bank,
    output logic clamp,
    output logic samp_ro,
    output logic samp_so,
    output logic samp_re,
    output logic samp_se,
    output logic ovalid
);

  // slots of a line: 0-1 sample reset, 2-3 sample signal, 4 pre-selects column 1,
  // 5 to 4+COLUMNS read columns 1 to COLUMNS, 5+COLUMNS shifts the token out
  localparam int PRESELECT = 4;
  localparam int FIRST = PRESELECT + 1;
  localparam int LAST = PRESELECT + COLUMNS;
  localparam int TAIL = LAST + 1;
  localparam int SLOT_BITS = $clog2(TAIL + 2);

  logic active, half_b, write_odd, reading, filled_odd, filled_even;
  logic [SLOT_BITS-1:0] slot;
  logic active_n, half_b_n, write_odd_n, reading_n, filled_odd_n, filled_even_n;
  logic [SLOT_BITS-1:0] slot_n;
  logic line_meta, line_sync, line_seen;

  // line is asynchronous: two stages, then its edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {line_meta, line_sync, line_seen} <= '0;
    else {line_meta, line_sync, line_seen} <= {line, line_meta, line_sync};

  // a line edge is taken only while idle or in the line's last clock, where the token has
  // already left the chain; one that comes earlier is dropped, or a second token would enter it
  logic start;
  assign start = line_sync && !line_seen && (!active || (slot == SLOT_BITS'(TAIL) && half_b));

  always_comb begin
    {active_n, slot_n, half_b_n, write_odd_n, reading_n, filled_odd_n, filled_even_n} =
        {active, slot, half_b, write_odd, reading, filled_odd, filled_even};
    if (start) begin
      active_n = 1'b1;
      slot_n = '0;
      half_b_n = 1'b0;
      write_odd_n = !write_odd;
      // a bank is read only once it holds a sampled row
      reading_n = write_odd ? filled_odd : filled_even;
    end else if (active) begin
      half_b_n = !half_b;
      if (half_b) begin
        if (slot == SLOT_BITS'(TAIL)) active_n = 1'b0;
        else slot_n = slot + 1'b1;
      end
      if (half_b && slot == SLOT_BITS'(3)) begin
        if (write_odd) filled_odd_n = 1'b1;
        else filled_even_n = 1'b1;
      end
    end
  end

  // column k is odd when its read slot is odd, since FIRST is odd
  function automatic logic read_slot(input logic [SLOT_BITS-1:0] slot);
    return slot >= SLOT_BITS'(FIRST) && slot <= SLOT_BITS'(LAST);
  endfunction

  logic now_read, next_read, now_odd, next_odd;
  assign now_read = active_n && reading_n && read_slot(slot_n);
  assign next_read = active_n && reading_n && read_slot(slot_n + 1'b1);
  assign now_odd = slot_n[0];
  assign next_odd = !slot_n[0];

  // the signal sample starts one clock after the reset sample ends, because a bootstrap's
  // turn-on pulls the shared input down while the other switch's gate is still falling
  logic signal_sample;
  assign signal_sample = (slot_n == SLOT_BITS'(2) && half_b_n) || slot_n == SLOT_BITS'(3);

  // phases change on the rising edge only
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {active, slot, half_b, write_odd, reading, filled_odd, filled_even} <= '0;
      {busen_o, busen_e, inprst_o, inprst_e, rdrst_o, rdrst_e, rdsig_o, rdsig_e} <= '0;
      {bank, clamp, samp_ro, samp_so, samp_re, samp_se} <= '0;
    end else begin
      {active, slot, half_b, write_odd, reading, filled_odd, filled_even} <=
          {active_n, slot_n, half_b_n, write_odd_n, reading_n, filled_odd_n, filled_even_n};
      busen_o <= now_read && now_odd;
      busen_e <= now_read && !now_odd;
      clamp <= now_read && !half_b_n;
      rdsig_o <= now_read && now_odd && half_b_n;
      rdsig_e <= now_read && !now_odd && half_b_n;
      rdrst_o <= (now_read && now_odd && !half_b_n) || (next_read && next_odd && half_b_n);
      rdrst_e <= (now_read && !now_odd && !half_b_n) || (next_read && !next_odd && half_b_n);
      inprst_o <= (now_read && now_odd && half_b_n) || (next_read && next_odd && !half_b_n);
      inprst_e <= (now_read && !now_odd && half_b_n) || (next_read && !next_odd && !half_b_n);
      bank <= active_n && reading_n && !write_odd_n;
      samp_ro <= active_n && write_odd_n && slot_n <= SLOT_BITS'(1);
      samp_re <= active_n && !write_odd_n && slot_n <= SLOT_BITS'(1);
      samp_so <= active_n && write_odd_n && signal_sample;
      samp_se <= active_n && !write_odd_n && signal_sample;
    end

  // the token and ovalid move on the falling edge, in mid-slot, where no phase changes
  logic shift_slot, valid_late;
  assign shift_slot = active && reading && slot >= SLOT_BITS'(PRESELECT) && slot <= SLOT_BITS'(TAIL);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      tok_clk <= 1'b0;
      tok_d <= 1'b0;
      valid_late <= 1'b0;
    end else if (!half_b) begin
      tok_clk <= shift_slot;
      valid_late <= 1'b0;
    end else begin
      tok_clk <= 1'b0;
      tok_d <= active && reading && (slot == SLOT_BITS'(PRESELECT - 1) || slot == SLOT_BITS'(PRESELECT));
      valid_late <= active && reading && read_slot(slot);
    end

  // high from 300 to 400 ns of a read slot: its fall is the sampling edge
  assign ovalid = valid_late && half_b;

endmodule
