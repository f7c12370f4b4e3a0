// Wake-up sequencer of one receive channel. After en rises and has passed a
// two-flop synchronizer, the channel steps from SLEEP through NB cycles of BIAS
// and NR cycles of RESET into READY, and en low or rst_n low returns it to SLEEP
// at once. The free clock meets one static gate, which holds it while en is low
// or ready is high, and behind it two kit clock gates: the synchronizer's, open
// in SLEEP, and the state clock's, open in BIAS and RESET and for the edge that
// leaves SLEEP. The shunt takes the gain setting NS clocks before rst falls and
// keeps it through READY.
module sequencer #(
    parameter int NB = 25,
    parameter int NR = 100,
    parameter int NS = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic gain_lo,
    output logic bias_en,
    output logic rst,
    output logic shunt,
    output logic ready
);

  localparam int CW = $clog2((NB > NR ? NB : NR) + 1);

  typedef enum logic [1:0] {
    SLEEP = 2'b00,
    BIAS  = 2'b01,
    RESET = 2'b11,
    READY = 2'b10
  } state_t;

  logic arst_n, en_n;
  logic en_meta, en_sync;
  logic active_clk, sync_on, sync_clk, gate_on, gclk;
  logic gain_meta, gain_sync;
  state_t state, state_next;
  logic [CW-1:0] count, count_next;
  logic shunt_next;

  // The shunt must fall while rst is still high, so RESET must outlast the shunt advance.
  if (NB < 1 || NS < 1 || NR < NS + 2) begin : check_parameters
    $error("sequencer needs NB >= 1, NS >= 1 and NR >= NS + 2");
  end

  assign arst_n = rst_n & en;
  assign en_n = ~en;

  // Clock hold
  // active_clk is held high while ready is high or en is low, so the clock pin
  // then drives this one gate and nothing behind it moves. ready rises just
  // after a rising edge, while clk is still high, and falls only with the
  // clear, and en rising can only pull active_clk low, so no short pulse
  // reaches the clock gates. en falling can raise active_clk while clk is low,
  // but that edge comes with the clear, which holds every flop. clk is on pin C,
  // which draws the least charge from the pin.
  sg13g2_or3_1 clock_hold (
      .X(active_clk),
      .A(ready),
      .B(en_n),
      .C(clk)
  );

  // Synchronizer clock gate
  assign sync_on = state == SLEEP;

  sg13g2_lgcp_1 sync_gate (
      .GCLK(sync_clk),
      .CLK (active_clk),
      .GATE(sync_on)
  );

  // en synchronizer
  // We clear it with en as well as rst_n. An en low pulse shorter than two
  // clocks would otherwise leave en_sync high while the state flops come out
  // of reset, and the gated clock would then run without a synchronized wake.
  always_ff @(posedge sync_clk or negedge arst_n) begin
    if (!arst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // State clock gate
  assign gate_on = (state == BIAS) || (state == RESET) || (state == SLEEP && en_sync);

  sg13g2_lgcp_1 clock_gate (
      .GCLK(gclk),
      .CLK (active_clk),
      .GATE(gate_on)
  );

  // Next state
  always_comb begin
    state_next = state;
    count_next = count + 1'b1;

    case (state)
      SLEEP: begin
        count_next = '0;
        if (en_sync) state_next = BIAS;
      end
      BIAS: begin
        if (count == CW'(NB - 1)) begin
          state_next = RESET;
          count_next = '0;
        end
      end
      RESET: begin
        if (count == CW'(NR - 1)) begin
          state_next = READY;
          count_next = '0;
        end
      end
      READY: begin
        count_next = count;
      end
    endcase
  end

  // The shunt takes the gain NS clocks before rst falls and then holds it,
  // because the gated clock stops in READY. The early opening lets the pad, which
  // settles through the element's 32 kOhm, recover from the shunt switch's
  // charge while the reset loop is still closed.
  always_comb begin
    if (state == RESET && count == CW'(NR - 1 - NS)) shunt_next = gain_sync;
    else if ((state == RESET && count > CW'(NR - 1 - NS)) || state_next == READY) shunt_next = shunt;
    else shunt_next = 1'b1;
  end

  // Gain synchronizer
  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) begin
      gain_meta <= 1'b0;
      gain_sync <= 1'b0;
    end else begin
      gain_meta <= gain_lo;
      gain_sync <= gain_meta;
    end
  end

  // State and output flops
  always_ff @(posedge gclk or negedge arst_n) begin
    if (!arst_n) begin
      state   <= SLEEP;
      count   <= '0;
      bias_en <= 1'b0;
      rst     <= 1'b1;
      shunt   <= 1'b1;
      ready   <= 1'b0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      bias_en <= state_next != SLEEP;
      rst     <= state_next != READY;
      shunt   <= shunt_next;
      ready   <= state_next == READY;
    end
  end

endmodule
