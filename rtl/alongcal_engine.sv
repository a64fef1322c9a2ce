// -----------------------------------------------------------------------------
// alongcal_engine.sv    DAC1 calibration engine: demodulate, store, correct
// -----------------------------------------------------------------------------
module alongcal_engine (
  input  logic               clk,        // clk_d of the core
  input  logic               rst_n,
  input  logic        [14:0] d,
  input  logic               par_q,
  input  logic        [4:0]  len,
  output logic        [15:0] cal_sel,
  output logic signed [21:0] y_corr,
  output logic signed [4:0]  y_raw,
  output logic        [3:0]  tbl_addr,
  output logic signed [17:0] tbl_data,
  output logic               done,
  output logic               ovl
);

  localparam int LEN_MIN     = 4;
  localparam int LEN_MAX     = 16;
  localparam int T_LIMIT     = 6554;     // 0.1 unit
  localparam int OVL_RUN     = 8;
  localparam int VALID_DUMPS = 16;

  // ---------------------------------------------------------------------------
  // helpers
  // ---------------------------------------------------------------------------
  function automatic logic [3:0] popcount(input logic [14:0] bits);
    popcount = '0;
    for (int k = 0; k < 15; k++) popcount += 4'(bits[k]);
  endfunction

  // restoring division by 5, one quotient bit a stage
  function automatic logic [19:0] div5(input logic [19:0] x);
    logic [2:0] rem;
    logic [3:0] trial;
    rem = '0;
    for (int i = 19; i >= 0; i--) begin
      trial = {rem, x[i]};
      div5[i] = (trial >= 4'd5);
      rem = div5[i] ? 3'(trial - 4'd5) : trial[2:0];
    end
  endfunction

  // ---------------------------------------------------------------------------
  // reset: asserted at once, released at the second clk_d rise
  // ---------------------------------------------------------------------------
  logic rst_meta, rst_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};
  end

  // ---------------------------------------------------------------------------
  // sampling stage: d and par_q at the clk_d rise
  // ---------------------------------------------------------------------------
  logic        v0, p0, last0;
  logic [14:0] d0;
  logic [4:0]  len0, length, len_now;
  logic [15:0] count;
  logic [3:0]  j_sel;
  logic        last;

  always_comb begin
    if (len < 5'(LEN_MIN))      len_now = 5'(LEN_MIN);
    else if (len > 5'(LEN_MAX)) len_now = 5'(LEN_MAX);
    else                        len_now = len;
    if (count != '0) len_now = length;
    last = (32'(count) == (32'd1 << len_now) - 32'd1);
  end

  always_ff @(posedge clk or negedge rst_sync) begin
    if (!rst_sync) begin
      v0     <= 1'b0;
      d0     <= '0;
      p0     <= 1'b0;
      last0  <= 1'b0;
      len0   <= 5'(LEN_MIN);
      length <= 5'(LEN_MIN);
      count  <= '0;
      j_sel  <= '0;
    end else begin
      v0     <= 1'b1;
      d0     <= d;
      p0     <= par_q;
      last0  <= last;
      len0   <= len_now;
      length <= len_now;
      count  <= last ? '0 : count + 16'd1;
      if (last) j_sel <= j_sel + 4'd1;
    end
  end

  // The new j reaches elemmux only after this edge, in the gap before ph1.
  always_ff @(negedge clk or negedge rst_sync) begin
    if (!rst_sync) cal_sel <= 16'h0001;
    else        cal_sel <= 16'd1 << j_sel;
  end

  // ---------------------------------------------------------------------------
  // accumulation stage: demodulate at fs/2, dump, store T[j]
  // ---------------------------------------------------------------------------
  logic signed [20:0] acc, acc_next;
  logic signed [4:0]  y0, y1;
  logic [3:0]         m0, m1, j1, run, run_next;
  logic               ovl1, seen, first, rebuild, ovl_next;
  logic [4:0]         valid;
  logic signed [13:0] t [16];
  logic signed [17:0] sum_t;
  logic [19:0]        acc_mag, scaled, quotient;
  logic signed [19:0] t_new;
  logic               keep;

  always_comb begin
    m0       = popcount(d0);
    y0       = 5'(2 * m0) - 5'sd15;
    acc_next = p0 ? acc - 21'(y0) : acc + 21'(y0);
    run_next = (y0 == 5'sd15 || y0 == -5'sd15) ? ((run > 4'(OVL_RUN)) ? run : run + 4'd1) : 4'd0;
    ovl_next = (run_next > 4'(OVL_RUN));

    // T = -acc / (5 2^len), rounded to 2^-16 of a unit
    acc_mag  = acc_next[20] ? 20'(-acc_next) : 20'(acc_next);
    scaled   = (acc_mag << (5'd16 - len0)) + 20'd2;
    quotient = div5(scaled);
    t_new    = (acc_next > 0) ? -$signed(quotient) : $signed(quotient);
    keep     = !first && !(seen || ovl_next) && (quotient <= 20'(T_LIMIT));
  end

  always_ff @(posedge clk or negedge rst_sync) begin
    if (!rst_sync) begin
      acc     <= '0;
      run     <= '0;
      ovl1    <= 1'b0;
      seen    <= 1'b0;
      first   <= 1'b1;
      valid   <= '0;
      rebuild <= 1'b0;
      j1      <= '0;
      y1      <= '0;
      m1      <= '0;
      sum_t   <= '0;
      for (int i = 0; i < 16; i++) t[i] <= '0;
    end else if (v0) begin
      run     <= run_next;
      ovl1    <= ovl_next;
      rebuild <= last0;
      j1      <= j_sel;
      y1      <= y0;
      m1      <= m0;
      if (last0) begin
        if (keep) begin
          t[j1] <= 14'(t_new);
          // running sum of T, for the mean
          sum_t <= sum_t - 18'(t[j1]) + 18'(t_new);
          if (valid < 5'(VALID_DUMPS)) valid <= valid + 5'd1;
        end
        acc   <= '0;
        seen  <= 1'b0;
        first <= 1'b0;
      end else begin
        acc   <= acc_next;
        seen  <= seen || ovl_next;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // table by code and gain term, rebuilt after each dump
  // ---------------------------------------------------------------------------
  logic signed [17:0] chain [16];
  logic signed [13:0] t_j, t_bit [15];
  logic signed [18:0] deviation;
  logic signed [31:0] dev_scaled;
  logic signed [14:0] gain_new;

  always_comb begin
    t_j = t[j1];

    // thermometer bit k is driven by element k below j, k + 1 above it
    for (int k = 0; k < 15; k++) t_bit[k] = (4'(k) < j1) ? t[k] : t[k + 1];
    chain[0] = 18'(t_j) - sum_t;
    for (int k = 0; k < 15; k++) chain[k + 1] = chain[k] + 18'(2 * t_bit[k]);

    // (T[j] - mean T) / 15 in 2^-20, with 1/15 as 0x1111 / 2^16
    deviation  = 19'(16 * t_j) - 19'(sum_t);
    dev_scaled = 32'(deviation) + (32'(deviation) <<< 4) + (32'(deviation) <<< 8)
               + (32'(deviation) <<< 12);
    gain_new   = 15'(dev_scaled >>> 16);
  end

  // ---------------------------------------------------------------------------
  // correction stage: every code, two periods after it was sampled
  // ---------------------------------------------------------------------------
  logic signed [17:0] tbl [16];
  logic signed [14:0] gain;
  logic               corr_on;
  logic [3:0]         scan;
  logic signed [21:0] code_c;
  logic signed [36:0] product;

  // c G / 2^20, rounded
  always_comb begin
    code_c  = (22'(y1) <<< 16) + 22'(tbl[m1]);
    product = 37'(code_c) * 37'(gain) + (37'sd1 <<< 19);
  end

  always_ff @(posedge clk or negedge rst_sync) begin
    if (!rst_sync) begin
      for (int m = 0; m < 16; m++) tbl[m] <= '0;
      gain     <= '0;
      corr_on  <= 1'b0;
      scan     <= '0;
      y_corr   <= '0;
      y_raw    <= '0;
      tbl_addr <= '0;
      tbl_data <= '0;
      done     <= 1'b0;
      ovl      <= 1'b0;
    end else begin
      y_corr   <= corr_on ? code_c + 22'(product >>> 20) : 22'(y1) <<< 16;
      y_raw    <= y1;
      done     <= corr_on;
      ovl      <= ovl1;
      tbl_addr <= scan;
      tbl_data <= tbl[scan];
      scan     <= scan + 4'd1;
      if (rebuild) begin
        for (int m = 0; m < 16; m++) tbl[m] <= chain[m];
        gain    <= gain_new;
        corr_on <= (valid >= 5'(VALID_DUMPS));
      end
    end
  end

endmodule
