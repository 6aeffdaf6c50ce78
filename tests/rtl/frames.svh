// the including testbench must declare clk, en, the sequencer outputs,
// trim and half

localparam logic [20:0] BANK_DUMPED = {1'b0, 5'b11111, 5'b00000, 5'b11111, 5'b00000};
localparam int FRAME_MAX = 64;

int         shape_errors = 0;
string      shape_first = "";
int         frame_length = 0;
logic [4:0] frame_down   [0:FRAME_MAX-1];
logic [4:0] frame_up     [0:FRAME_MAX-1];
logic       frame_exc    [0:FRAME_MAX-1];
logic       frame_dis    [0:FRAME_MAX-1];
logic       frame_rst    [0:FRAME_MAX-1];
logic       frame_ready  [0:FRAME_MAX-1];
logic       frame_strobe [0:FRAME_MAX-1];
logic       frame_refsel [0:FRAME_MAX-1];
logic       frame_bw     [0:FRAME_MAX-1];
logic [5:0] frame_trim   [0:FRAME_MAX-1];
logic       frame_half   [0:FRAME_MAX-1];
logic       frame_sample [0:FRAME_MAX-1];

wire [20:0] bank_a = {a_lp, a_lz, a_ls, a_rz, a_rs};
wire [20:0] bank_b = {b_lp, b_lz, b_ls, b_rz, b_rs};
wire [56:0] outputs = {ready, trim, half, exc_on, refsel, dis, pga_rst, int_rst,
                       bw_q, strobe, bank_a, bank_b};
localparam logic [56:0] RESET_OUTPUTS = {1'b0, 6'd0, 1'b0, 1'b0, 1'b0, 1'b0,
                                         1'b1, 1'b1, 1'b0, 1'b0, BANK_DUMPED, BANK_DUMPED};

function automatic int unknown_bits(input logic [56:0] value);
  int count = 0;
  for (int i = 0; i < 57; i++)
    if (value[i] === 1'bx || value[i] === 1'bz)
      count++;
  return count;
endfunction

function automatic logic [4:0] expected_groups(input int m);
  case (m)
    1:       return 5'b11111;
    2:       return 5'b10000;
    4:       return 5'b01000;
    8:       return 5'b00100;
    default: return 5'b00010;
  endcase
endfunction

function automatic int order_of(input logic [2:0] msel_value);
  return msel_value > 4 ? 16 : 1 << msel_value;
endfunction

function automatic string bank_fault(input logic [20:0] bank, input string name);
  logic       lp;
  logic [4:0] lz, ls, rz, rs;
  {lp, lz, ls, rz, rs} = bank;
  if ((ls & lz) != 0)
    return {name, " has ls and lz together"};
  if ((rs & rz) != 0)
    return {name, " has rs and rz together"};
  if ((rs | rz) != 5'b11111)
    return {name, " leaves a right plate open"};
  if (lp && (ls | lz) != 0)
    return {name, " samples with a left plate switched away"};
  if (!lp && (ls | lz) != 5'b11111)
    return {name, " leaves a left plate open"};
  if (lp && rz != 5'b11111)
    return {name, " samples with a right plate off vzero"};
  if (ls != 0 && rs != 0)
    return {name, " transfers down and up at once"};
  return "";
endfunction

// bank rules, every cycle
logic last_a_lp = 1'b0;
logic last_sampled = 1'b0;

always @(negedge clk) begin : shape
  string fault;
  logic  running;
  logic  sampled;
  fault = "";
  sampled = 1'b0;
  if (unknown_bits(outputs) == 0) begin
    running = !(pga_rst && !exc_on);
    sampled = a_lp || b_lp;
    fault = bank_fault(bank_a, "bank A");
    if (fault == "")
      fault = bank_fault(bank_b, "bank B");
    if (fault == "" && !running && (bank_a != BANK_DUMPED || bank_b != BANK_DUMPED))
      fault = "a bank is not dumped while idle";
    if (fault == "" && a_lp && b_lp)
      fault = "both banks sample";
    if (fault == "" && (a_ls | a_rs) != 0 && (b_ls | b_rs) != 0)
      fault = "both banks transfer";
    if (fault == "" && sampled && last_sampled && a_lp == last_a_lp)
      fault = "banks did not alternate";
    if (fault != "") begin
      if (shape_errors == 0)
        shape_first = $sformatf("%s at %0t", fault, $time);
      shape_errors++;
    end
  end
  last_sampled = sampled;
  last_a_lp = a_lp;
end

function automatic bit frame_start();
  return pga_rst === 1'b1 && exc_on === 1'b1;
endfunction

// step to the next RESET cycle, at most limit cycles
task automatic wait_frame(input int limit, output int cycles);
  cycles = 0;
  do begin
    @(negedge clk);
    cycles++;
  end while (!frame_start() && cycles < limit);
  if (!frame_start())
    cycles = -1;
endtask

// record one frame from its RESET cycle up to the next RESET cycle
task automatic read_frame();
  int i;
  i = 0;
  do begin
    frame_down[i]   = a_ls | b_ls;
    frame_up[i]     = a_rs | b_rs;
    frame_sample[i] = a_lp || b_lp;
    frame_exc[i]    = exc_on;
    frame_dis[i]    = dis;
    frame_rst[i]    = pga_rst && int_rst;
    frame_ready[i]  = ready;
    frame_strobe[i] = strobe;
    frame_refsel[i] = refsel;
    frame_bw[i]     = bw_q;
    frame_trim[i]   = trim;
    frame_half[i]   = half;
    i++;
    @(negedge clk);
  end while (!frame_start() && i < FRAME_MAX);
  frame_length = i;
endtask

// compare the recorded frame with the frame table
function automatic string frame_fault(input int m, input bit cal, input bit ok);
  int         hold_cycles;
  int         downs;
  int         ups;
  logic [4:0] groups;
  logic [4:0] down;
  logic [4:0] up;
  bit         hold;

  hold_cycles = cal ? 1 : 8;
  groups = expected_groups(m);
  downs = 0;
  ups = 0;
  if (frame_length != 2 * m + 4 + hold_cycles)
    return $sformatf("frame of %0d cycles, expected %0d", frame_length, 2 * m + 4 + hold_cycles);

  for (int i = 0; i < frame_length; i++) begin
    down = (i >= 3 && i <= m + 2) ? groups : 5'b00000;
    up = (i >= m + 4 && i <= 2 * m + 3) ? groups : 5'b00000;
    hold = i >= 2 * m + 4;
    if (frame_down[i] != 0)
      downs++;
    if (frame_up[i] != 0)
      ups++;
    if (frame_down[i] !== down)
      return $sformatf("cycle %0d down groups %b, expected %b", i, frame_down[i], down);
    if (frame_up[i] !== up)
      return $sformatf("cycle %0d up groups %b, expected %b", i, frame_up[i], up);
    if (frame_sample[i] !== (i <= 2 * m + 2))
      return $sformatf("cycle %0d samples %b", i, frame_sample[i]);
    if (frame_exc[i] !== (i <= m + 1))
      return $sformatf("cycle %0d exc_on %b", i, frame_exc[i]);
    if (frame_dis[i] !== (i == m + 2))
      return $sformatf("cycle %0d dis %b", i, frame_dis[i]);
    if (frame_rst[i] !== (i == 0))
      return $sformatf("cycle %0d resets %b", i, frame_rst[i]);
    if (frame_strobe[i] !== (cal && hold))
      return $sformatf("cycle %0d strobe %b", i, frame_strobe[i]);
    if (frame_ready[i] !== (!cal && ok && i >= 2 * m + 5))
      return $sformatf("cycle %0d ready %b", i, frame_ready[i]);
    if (frame_refsel[i] !== cal)
      return $sformatf("cycle %0d refsel %b", i, frame_refsel[i]);
    if (frame_bw[i] !== frame_bw[0] || frame_trim[i] !== frame_trim[0] || frame_half[i] !== frame_half[0])
      return $sformatf("cycle %0d bw_q, trim or half moved within the frame", i);
  end

  if (downs != m || ups != m)
    return $sformatf("%0d down and %0d up transfers, expected %0d each", downs, ups, m);
  return "";
endfunction

task automatic report(input string name, input string fault);
  if (fault == "")
    $display("pass %s", name);
  else
    $display("fail %s: %s", name, fault);
endtask
