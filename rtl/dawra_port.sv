// DAWRA interface block

// One copy of a register. Synthesis keeps each copy as its own instance, so
// that the three copies of a triplicated register are never merged.
(* keep_hierarchy *)
module dawra_port_copy #(
    parameter int WIDTH = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    if (FALLING) begin : falling
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n) q <= '0;
            else q <= d;
    end else begin : rising
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) q <= '0;
            else q <= d;
    end

endmodule


// Triplicated register with a bitwise majority voter
module dawra_port_tmr #(
    parameter int WIDTH = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] copy [3];

    for (genvar i = 0; i < 3; i++) begin : copies
        dawra_port_copy #(.WIDTH(WIDTH), .FALLING(FALLING)) register (
            .clk(clk), .rst_n(rst_n), .d(d), .q(copy[i]));
    end

    assign q = (copy[0] & copy[1]) | (copy[1] & copy[2]) | (copy[0] & copy[2]);

endmodule


module dawra_port (
    input  logic        clk,
    input  logic        rst_n,

    // chip side
    input  logic        req_valid,
    input  logic        req_write,
    input  logic [3:0]  req_addr,
    input  logic [15:0] req_data,
    output logic [15:0] rdata,
    output logic        rvalid,

    // macro side, CLK of the macro is clk
    output logic        mem_ce,
    output logic        mem_we,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    input  logic [15:0] mem_q
);

    logic [21:0] request, launch;
    logic        reading;
    logic [16:0] result;

    // take the request on the rising edge
    dawra_port_tmr #(.WIDTH(22)) request_reg (
        .clk(clk), .rst_n(rst_n),
        .d({req_valid, req_write, req_addr, req_data}),
        .q(request));

    // launch it to the macro on the falling edge, half a cycle ahead of the macro's latches
    dawra_port_tmr #(.WIDTH(22), .FALLING(1'b1)) launch_reg (
        .clk(clk), .rst_n(rst_n), .d(request), .q(launch));

    assign {mem_ce, mem_we, mem_a, mem_d} = launch;

    // note a read that the macro takes at this edge
    dawra_port_tmr #(.WIDTH(1)) reading_reg (
        .clk(clk), .rst_n(rst_n), .d(mem_ce & ~mem_we), .q(reading));

    // register Q one cycle later, and hold it between reads
    dawra_port_tmr #(.WIDTH(17)) result_reg (
        .clk(clk), .rst_n(rst_n),
        .d(reading ? {1'b1, mem_q} : {1'b0, result[15:0]}),
        .q(result));

    assign {rvalid, rdata} = result;

endmodule
