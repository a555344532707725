// Phase sequencer of the duty-cycled reference, one cycle of 500 clocks.
module skaref_seq #(
  // The product keeps 500. Benches may build a shorter cycle of at least 150 clocks (3 ms).
  parameter int unsigned CYCLE = 500
) (
  input  logic clk,
  input  logic en,
  output logic on,
  output logic conn,
  output logic smp,
  output logic byp,
  output logic ready
);

  logic       en_meta;
  logic       run;
  logic [8:0] count;      // index of the clock that starts at the next rising edge
  logic       regular;    // that clock belongs to a regular cycle
  logic       on_next, conn_next, smp_next, byp_next;

  // EN SYNCHRONISER
  always_ff @(posedge clk or negedge en)
    if (!en) en_meta <= 1'b0;
    else     en_meta <= 1'b1;

  // The second stage samples on the falling edge, so the first on starts at the second
  // rising edge after en rises (at most 40 us). en_meta still has 10 us to resolve.
  always_ff @(negedge clk or negedge en)
    if (!en) run <= 1'b0;
    else     run <= en_meta;

  // CYCLE COUNTER
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      count   <= '0;
      regular <= 1'b0;
    end else if (run) begin
      if (count == 9'(CYCLE - 1)) begin
        count   <= '0;
        regular <= 1'b1;
      end else begin
        count   <= count + 9'd1;
      end
    end

  // PHASE DECODE
  always_comb begin
    if (regular) begin
      on_next   = count <= 9'd4;
      conn_next = count == 9'd3 || count == 9'd4;
      smp_next  = count == 9'd4;
      byp_next  = 1'b0;
    end else begin
      // Switches open one clock before on falls. smp falls four clocks before them, so that
      // skaref_sh opens the bypass's NMOS halves while the core can still restore vref.
      on_next   = count <= 9'd24;
      conn_next = count <= 9'd23;
      smp_next  = count <= 9'd19;
      byp_next  = conn_next;
    end
  end

  // OUTPUT REGISTERS
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      on    <= 1'b0;
      conn  <= 1'b0;
      smp   <= 1'b0;
      byp   <= 1'b0;
      ready <= 1'b0;
    end else if (run) begin
      on    <= on_next;
      conn  <= conn_next;
      smp   <= smp_next;
      byp   <= byp_next;
      ready <= regular;
    end

endmodule
