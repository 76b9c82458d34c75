// DAWRA control registers

module dawra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ce,
    input  logic       we,
    input  logic [3:0] a,
    output logic       ce_q,
    output logic       we_q,
    output logic [3:0] a_q,
    output logic [3:0] a_q_n
);

  // capture the command at the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ce_q <= 1'b0;
      we_q <= 1'b0;
      a_q  <= 4'd0;
    end else begin
      ce_q <= ce;
      we_q <= we;
      a_q  <= a;
    end
  end

  // give the predecoders both polarities
  assign a_q_n = ~a_q;

endmodule
