// Chopper clock divider: MCLK / 2**N -> two registered, non-overlapping 1.8 V phases.
//   cnt counts MCLK rising edges; ph1 is high for cnt = 1 .. 2**(N-1)-1, ph2 for
//   cnt = 2**(N-1)+1 .. 2**N-1 (one cycle later, since both are registered).  Each phase is
//   high for 2**(N-1)-1 master periods; between them both are low for one master period
//   (the non-overlap, independent of process, temperature and supply).
//   RSTB low (asynchronous): cnt = 0, ph1 = ph2 = 0 (every chopper switch open).
// N = 7 with MCLK = 1.28 MHz gives 10 kHz (blocks/clocks/README.md).
module chop_div #(parameter int N = 7) (
  input  logic clk,
  input  logic rstb,
  output logic ph1,
  output logic ph2
);
  logic [N-1:0] cnt;
  always_ff @(posedge clk or negedge rstb)
    if (!rstb) begin
      cnt <= '0;
      ph1 <= 1'b0;
      ph2 <= 1'b0;
    end else begin
      cnt <= cnt + 1'b1;
      ph1 <= ~cnt[N-1] & (|cnt[N-2:0]);
      ph2 <=  cnt[N-1] & (|cnt[N-2:0]);
    end
endmodule
