`timescale 1ns / 1ps

// Third-order CIC decimator that turns the modulator's bitstream into 22-bit words at fclk/128.
// Three integrators add the input (+1 or -1) on every clock, and on every 128th clock the third
// one is differenced by three combs and the result is registered on dout with a one-clock valid.
// The 23-bit registers wrap around freely, which the combs undo, and the one result that 22 bits
// cannot hold (+2^21, a full window of ones) is saturated to 2^21 - 1.
module sinc3 (
    // The modulator's clock, inverted. din is then sampled half a period after each comparator
    // decision and half a period before the next one, in the middle of its valid window.
    input  logic               clk,
    input  logic               rst_n,
    input  logic               din,
    output logic signed [21:0] dout,
    output logic               valid
);

  localparam int WIDTH = 23;
  localparam logic signed [WIDTH-1:0] FULL_SCALE = 1 <<< 21;
  localparam logic signed [21:0] OUTPUT_MAX = (1 <<< 21) - 1;

  // reset synchronizer
  // rst_n clears everything at once but is released on the second clock edge, so the
  // integrators take din from the third rising edge after rst_n rises.
  logic [1:0] reset_sync;
  logic       filter_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign filter_rst_n = reset_sync[1];

  // integrators and decimation phase
  logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [6:0] phase;
  logic       tick;

  always_ff @(posedge clk or negedge filter_rst_n)
    if (!filter_rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      phase       <= '0;
    end else begin
      integrator1 <= integrator1 + (din ? WIDTH'(1) : -WIDTH'(1));
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
      phase       <= phase + 7'd1;
    end

  assign tick = &phase;

  // combs at fclk/128
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3;

  always_comb begin
    comb1 = integrator3 - delay1;
    comb2 = comb1 - delay2;
    comb3 = comb2 - delay3;
  end

  always_ff @(posedge clk or negedge filter_rst_n)
    if (!filter_rst_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      dout   <= '0;
      valid  <= 1'b0;
    end else begin
      valid <= tick;
      if (tick) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        dout   <= (comb3 == FULL_SCALE) ? OUTPUT_MAX : comb3[21:0];
      end
    end

endmodule
