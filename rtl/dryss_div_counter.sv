// Gray counter of divided-clock edges, clocked by DIV in its own domain.
module dryss_div_counter #(
  parameter int WIDTH = 12
) (
  input  logic             div,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  // Only the registered Gray code leaves this domain, so one bit changes per DIV edge.
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
