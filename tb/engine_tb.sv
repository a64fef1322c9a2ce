// -----------------------------------------------------------------------------
// engine_tb.sv    Engine against the model's expected outputs
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module engine_tb;

  localparam int ROWS_MAX = 200000;
  localparam int SHOW_MAX = 10;

  logic        clk = 1'b0, rst_n = 1'b1, par_q = 1'b0;
  logic [14:0] d = '0;
  logic [4:0]  len = '0;

  logic        [15:0] cal_sel;
  logic signed [21:0] y_corr;
  logic signed [4:0]  y_raw;
  logic        [3:0]  tbl_addr;
  logic signed [17:0] tbl_data;
  logic               done, ovl;

  alongcal_engine dut (.*);

  // ---------------------------------------------------------------------------
  // case file
  // ---------------------------------------------------------------------------
  logic        r_rst  [ROWS_MAX];
  logic [14:0] r_d    [ROWS_MAX];
  logic        r_par  [ROWS_MAX];
  logic [4:0]  r_len  [ROWS_MAX];
  logic [4:0]  r_yraw [ROWS_MAX];
  logic [21:0] r_ycor [ROWS_MAX];
  logic [15:0] r_cal  [ROWS_MAX];
  logic [3:0]  r_addr [ROWS_MAX];
  logic [17:0] r_data [ROWS_MAX];
  logic        r_done [ROWS_MAX];
  logic        r_ovl  [ROWS_MAX];

  int rows = 0, failures = 0, unknown_outputs = 0, shown = 0;

  task automatic copy_row(input int from);
    r_rst[rows]  = r_rst[from];   r_d[rows]    = r_d[from];    r_par[rows]  = r_par[from];
    r_len[rows]  = r_len[from];   r_yraw[rows] = r_yraw[from]; r_ycor[rows] = r_ycor[from];
    r_cal[rows]  = r_cal[from];   r_addr[rows] = r_addr[from]; r_data[rows] = r_data[from];
    r_done[rows] = r_done[from];  r_ovl[rows]  = r_ovl[from];
    rows++;
  endtask

  task automatic garbled(input string why);
    failures++;
    $display("case file: %s", why);
  endtask

  task automatic read_case(input string path);
    int fd, got, length, distance, count;
    string line;
    logic [31:0] f [11];
    logic ended;
    ended = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      garbled({"cannot open ", path});
      return;
    end
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line[0] == "#") continue;
      if (line[0] == "=") begin
        got = $sscanf(line, "= %d %d", length, distance);
        if (got != 2 || distance < 1 || distance > rows || rows + length > ROWS_MAX) begin
          garbled({"bad copy line: ", line});
          continue;
        end
        for (int i = 0; i < length; i++) copy_row(rows - distance);
      end else if (line.substr(0, 2) == "end") begin
        got = $sscanf(line, "end %d", count);
        ended = (got == 1);
        if (ended && count != rows) garbled($sformatf("%0d rows read against end %0d", rows, count));
      end else begin
        got = $sscanf(line, "%h %h %h %h %h %h %h %h %h %h %h",
                      f[0], f[1], f[2], f[3], f[4], f[5], f[6], f[7], f[8], f[9], f[10]);
        if (got != 11 || rows >= ROWS_MAX) begin
          garbled({"bad row: ", line});
          continue;
        end
        r_rst[rows]  = f[0][0];  r_d[rows]    = f[1][14:0]; r_par[rows]  = f[2][0];
        r_len[rows]  = f[3][4:0]; r_yraw[rows] = f[4][4:0]; r_ycor[rows] = f[5][21:0];
        r_cal[rows]  = f[6][15:0]; r_addr[rows] = f[7][3:0]; r_data[rows] = f[8][17:0];
        r_done[rows] = f[9][0];  r_ovl[rows]  = f[10][0];
        rows++;
      end
    end
    $fclose(fd);
    if (!ended) garbled("no end line");
  endtask

  // ---------------------------------------------------------------------------
  // checks
  // ---------------------------------------------------------------------------
  wire [66:0] outputs = {cal_sel, y_corr, y_raw, tbl_addr, tbl_data, done, ovl};

  task automatic count_unknown();
    for (int b = 0; b < $bits(outputs); b++)
      if ($isunknown(outputs[b])) unknown_outputs++;
  endtask

  task automatic check(input string name, input int row, input logic [31:0] got, input logic [31:0] want);
    if (got !== want) begin
      failures++;
      if (shown < SHOW_MAX) begin
        $display("row %0d: %s = %h, expected %h", row, name, got, want);
        shown++;
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // run: inputs before the clk_d rise, outputs read after the clk_d fall
  // ---------------------------------------------------------------------------
  initial begin
    string path;
    if (!$value$plusargs("case=%s", path)) begin
      $display("no +case= given");
      $finish;
    end
    read_case(path);
    if (rows == 0 || r_rst[0] !== 1'b0) garbled("the case does not start in reset");

    for (int i = 0; i < rows; i++) begin
      rst_n = r_rst[i];
      d     = r_d[i];
      par_q = r_par[i];
      len   = r_len[i];
      #100 clk = 1'b1;
      #1   count_unknown();
      #194 clk = 1'b0;
      #1   count_unknown();
      #50;
      check("y_raw",    i, 32'($unsigned(y_raw)),    32'(r_yraw[i]));
      check("y_corr",   i, 32'($unsigned(y_corr)),   32'(r_ycor[i]));
      check("cal_sel",  i, 32'($unsigned(cal_sel)),  32'(r_cal[i]));
      check("tbl_addr", i, 32'($unsigned(tbl_addr)), 32'(r_addr[i]));
      check("tbl_data", i, 32'($unsigned(tbl_data)), 32'(r_data[i]));
      check("done",     i, 32'($unsigned(done)),     32'(r_done[i]));
      check("ovl",      i, 32'($unsigned(ovl)),      32'(r_ovl[i]));
      #44;
    end

    $display("rows = %0d", rows);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("end of run");
    $finish;
  end

endmodule
