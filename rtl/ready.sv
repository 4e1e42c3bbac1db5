module ready_logic (
  input  logic clk,
  input  logic rst_n,
  output logic ready
);

  // 6 counted edges, 8 from release to ready: the late release at slow (22.5 MHz at mid codes, released at
  // 1.01 us) gives ready by 1.37 us, 1.41 us with a metastable first stage; the early release at fast settles
  // within 2 % from its third edge (startup runs at typical, slow and fast)
  localparam int unsigned COUNT = 6;
  localparam int unsigned WIDTH = 3;
  localparam logic [WIDTH-1:0] LAST = WIDTH'(COUNT - 1);

  // reset synchroniser: asserted at once, released on the second clk edge
  logic [1:0] sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  wire run = sync[1];

  // ready rises on the COUNT-th clk edge after run, and stays
  logic [WIDTH-1:0] count;
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      count <= count + 1'b1;
      ready <= (count == LAST);
    end

endmodule
