// DAWRA interface block reset test

`timescale 1ns / 1ps
`include "dawra_corners.svh"

module dawra_port_reset_tb;

    // 50 MHz clock with 50 % duty
    localparam realtime PERIOD  = 20.0;

    // release this long after a rising edge, as a reset synchroniser does
    localparam realtime RELEASE = 2.0;

    // check again this long after each edge
    localparam realtime SETTLE  = 0.5;

    // change the requests this often during reset
    localparam realtime JITTER  = 3.7;

    localparam int      RESET_CYCLES = 4;
    localparam int      IDLE_CYCLES = 8;
    localparam int      WATCHDOG_CYCLES = 100;
    localparam int      OUTPUT_BITS = 39;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        req_valid, req_write;
    logic [3:0]  req_addr;
    logic [15:0] req_data;
    logic [15:0] rdata;
    logic        rvalid;
    logic        mem_ce, mem_we;
    logic [3:0]  mem_a;
    logic [15:0] mem_d, mem_q;

    always #(PERIOD / 2) clk = ~clk;

    dawra_port dut (
        .clk(clk), .rst_n(rst_n),
        .req_valid(req_valid), .req_write(req_write), .req_addr(req_addr), .req_data(req_data),
        .rdata(rdata), .rvalid(rvalid),
        .mem_ce(mem_ce), .mem_we(mem_we), .mem_a(mem_a), .mem_d(mem_d), .mem_q(mem_q));

    dawra #(`DAWRA_SS) sram (
        .CLK(clk), .CE(mem_ce), .WE(mem_we), .RST_N(rst_n), .A(mem_a), .D(mem_d), .Q(mem_q),
        .STRIKE(1'b0), .STRIKE_WORD(4'h0), .STRIKE_BIT(4'h0), .STRIKE_FC(0.0));

    // stop a hung run
    int cycles = 0;
    always @(posedge clk) begin
        cycles++;
        if (cycles > WATCHDOG_CYCLES)
            $fatal(1, "reset: watchdog, the bench did not end within %0d cycles", WATCHDOG_CYCLES);
    end

    // output bits and those found unknown
    wire [OUTPUT_BITS-1:0] outputs = {rdata, rvalid, mem_ce, mem_we, mem_a, mem_d};
    logic [OUTPUT_BITS-1:0] unknown = '0;
    bit  checking = 1'b0;
    bit  jittering = 1'b1;
    int  checks = 0;
    int  seed = 32'h5E7_0DA7;

    // name an output bit
    function automatic string bit_name(int index);
        if (index >= 23) return $sformatf("rdata[%0d]", index - 23);
        if (index == 22) return "rvalid";
        if (index == 21) return "mem_ce";
        if (index == 20) return "mem_we";
        if (index >= 16) return $sformatf("mem_a[%0d]", index - 16);
        return $sformatf("mem_d[%0d]", index);
    endfunction

    // record unknown output bits
    task automatic check(string when);
        checks++;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if ($isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("reset: %s unknown (%b) %s at %0.3f ns", bit_name(index), outputs[index], when, $realtime);
            end
    endtask

    // Check each edge before the registers update, then once they have.
    always @(clk)
        if (checking) begin
            check(clk ? "at a rising edge" : "at a falling edge");
            #(SETTLE);
            check(clk ? "after a rising edge" : "after a falling edge");
        end

    // drive unknown and changing requests in reset
    initial begin
        req_valid = 1'bx;
        req_write = 1'bx;
        req_addr = 'x;
        req_data = 'x;
        while (jittering) begin
            #(JITTER);
            if (!jittering) break;
            if ($random(seed) & 1) begin
                req_valid = 1'bx;
                req_write = $random(seed);
                req_addr = 'x;
                req_data = $random(seed) ^ 16'hx0x0;
            end else begin
                req_valid = $random(seed);
                req_write = 1'bx;
                req_addr = $random(seed);
                req_data = $random(seed);
            end
        end
    end

    // Drop rst_n from x at 1 ns rather than at time 0, so that the
    // asynchronous reset sees a falling edge whatever the start order.
    initial begin
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        checking = 1'b1;
        $display("reset: rst_n asserted with unknown, changing requests");
        repeat (RESET_CYCLES) @(posedge clk);

        // release reset with idle requests
        #(RELEASE);
        jittering = 1'b0;
        req_valid = 1'b0;
        req_write = 1'b0;
        req_addr = 4'h0;
        req_data = 16'h0000;
        rst_n = 1'b1;
        $display("reset: rst_n released at %0.3f ns, requests idle", $realtime);
        repeat (IDLE_CYCLES) @(posedge clk);

        // report after the last edge's checks
        #(PERIOD / 4);
        $display("reset: %0d checks of %0d output bits", checks, OUTPUT_BITS);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
