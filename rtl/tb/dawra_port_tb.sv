// DAWRA interface block bench

`timescale 1ns / 1ps
`include "dawra_corners.svh"

module dawra_port_tb;

    // 50 MHz clock with 50 % duty
    localparam realtime PERIOD = 20.0;

    // requests are driven after a rising edge and checked before the next
    localparam realtime DRIVE  = 1.0;
    localparam realtime SAMPLE = 1.0;

    // a copy is flipped this long after the edge that loaded the targeted value
    localparam realtime FLIP   = 3.0;

    localparam int      WATCHDOG_CYCLES = 50000;
    localparam int      RANDOM_REQUESTS = 2000;
    localparam int      BACK_TO_BACK_REQUESTS = 1000;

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
            $fatal(1, "logic: watchdog, the bench did not end within %0d cycles", WATCHDOG_CYCLES);
    end

    // reference
    typedef struct packed {
        logic        valid;
        logic        write;
        logic [3:0]  addr;
        logic [15:0] data;
        logic [15:0] read_data;   // what a read must return
    } request_t;

    int          failures = 0;
    int          checks = 0;
    int          seed = 32'h0DA7_2A5E;

    // memory after every request driven so far
    logic [15:0] expected [16];

    // memory the macro holds at the check
    logic [15:0] written  [16];
    bit          differs  [16];

    // requests in flight, pipe0 is taken at the coming edge
    request_t    pipe0, pipe1, pipe2, pipe3;
    logic [15:0] expected_rdata;
    bit          checking = 1'b0;
    int          cycle_no = 0;
    string       activity = "reset";

    // pending flip, at most one
    bit          flip_armed = 1'b0;
    int          flip_cycle, flip_reg, flip_copy, flip_bit;
    realtime     flip_offset;
    int          flips = 0;

    // registers of the block
    localparam int REQUEST = 0, LAUNCH = 1, READING = 2, RESULT = 3;

    function automatic int width_of(int r);
        case (r)
            REQUEST: return $bits(dut.request_reg.copies[0].register.q);
            LAUNCH:  return $bits(dut.launch_reg.copies[0].register.q);
            READING: return $bits(dut.reading_reg.copies[0].register.q);
            default: return $bits(dut.result_reg.copies[0].register.q);
        endcase
    endfunction

    // Count of rising edges between the one that takes a request and the one
    // where the register loads the request's value. The falling-edge register
    // loads it half a cycle after the edge that takes it.
    function automatic int cycles_after(int r);
        case (r)
            READING: return 1;
            RESULT:  return 2;
            default: return 0;
        endcase
    endfunction

    function automatic bit on_falling(int r);
        return r == LAUNCH;
    endfunction

    function automatic string reg_name(int r);
        case (r)
            REQUEST: return "request_reg";
            LAUNCH:  return "launch_reg";
            READING: return "reading_reg";
            default: return "result_reg";
        endcase
    endfunction

    // flip one copy of one bit
`define DAWRA_FLIP(REG) \
        case (c) \
            0: dut.REG.copies[0].register.q[b] = ~dut.REG.copies[0].register.q[b]; \
            1: dut.REG.copies[1].register.q[b] = ~dut.REG.copies[1].register.q[b]; \
            default: dut.REG.copies[2].register.q[b] = ~dut.REG.copies[2].register.q[b]; \
        endcase
`define DAWRA_COPIES(REG) \
        {dut.REG.copies[0].register.q[b], dut.REG.copies[1].register.q[b], dut.REG.copies[2].register.q[b]}

    function automatic logic [2:0] copies_of(int r, int b);
        case (r)
            REQUEST: return `DAWRA_COPIES(request_reg);
            LAUNCH:  return `DAWRA_COPIES(launch_reg);
            READING: return `DAWRA_COPIES(reading_reg);
            default: return `DAWRA_COPIES(result_reg);
        endcase
    endfunction

    task automatic flip(int r, int c, int b);
        logic [2:0] copies_were, copies_are;
        copies_were = copies_of(r, b);
        case (r)
            REQUEST: `DAWRA_FLIP(request_reg)
            LAUNCH:  `DAWRA_FLIP(launch_reg)
            READING: `DAWRA_FLIP(reading_reg)
            default: `DAWRA_FLIP(result_reg)
        endcase
        copies_are = copies_of(r, b);
        // make sure the flip hit that copy alone
        if ($isunknown(copies_were) || (copies_were ^ copies_are) !== (3'b100 >> c))
            $fatal(1, "logic: flip of %s copy %0d bit %0d did not take (copies %b -> %b)",
                   reg_name(r), c, b, copies_were, copies_are);
        flips++;
    endtask

    // check outputs and memory
    task automatic check();
        logic expected_rvalid;
        expected_rvalid = pipe3.valid && !pipe3.write;
        if (expected_rvalid) expected_rdata = pipe3.read_data;
        // apply writes the macro has finished
        if (pipe2.valid && pipe2.write) written[pipe2.addr] = pipe2.data;
        if (!checking) return;

        checks++;
        if (rvalid !== expected_rvalid) begin
            failures++;
            $display("logic: FAIL in %s at %0.3f ns: rvalid = %b, expected %b", activity, $realtime, rvalid, expected_rvalid);
        end
        checks++;
        if (rdata !== expected_rdata) begin
            failures++;
            if (expected_rvalid)
                $display("logic: FAIL in %s at %0.3f ns: rdata = %h, expected %h (read result)",
                         activity, $realtime, rdata, expected_rdata);
            else
                $display("logic: FAIL in %s at %0.3f ns: rdata = %h, expected %h (held)",
                         activity, $realtime, rdata, expected_rdata);
            // A wrong value is counted once and must then be held.
            expected_rdata = rdata;
        end
        for (int word = 0; word < 16; word++) begin
            checks++;
            if (sram.memory[word] !== written[word]) begin
                if (!differs[word]) begin
                    failures++;
                    $display("logic: FAIL in %s at %0.3f ns: memory word %0d = %h, expected %h",
                             activity, $realtime, word, sram.memory[word], written[word]);
                end
                differs[word] = 1'b1;
            end else
                differs[word] = 1'b0;
        end
    endtask

    // Run one cycle from DRIVE after a rising edge to DRIVE after the next.
    // The request driven here is taken at that next edge.
    task automatic request(logic valid, logic write, logic [3:0] addr, logic [15:0] data);
        request_t now;
        req_valid = valid;
        req_write = write;
        req_addr = addr;
        req_data = data;
        now.valid = valid;
        now.write = write;
        now.addr = addr;
        now.data = data;
        now.read_data = 'x;
        if (valid && write) expected[addr] = data;
        if (valid && !write) now.read_data = expected[addr];
        pipe3 = pipe2;
        pipe2 = pipe1;
        pipe1 = pipe0;
        pipe0 = now;
        cycle_no++;
        if (flip_armed && flip_cycle == cycle_no) begin
            #(flip_offset);
            flip(flip_reg, flip_copy, flip_bit);
            flip_armed = 1'b0;
            #(PERIOD - DRIVE - SAMPLE - flip_offset);
        end else
            #(PERIOD - DRIVE - SAMPLE);
        check();
        #(SAMPLE + DRIVE);
    endtask

    task automatic idle(int count);
        repeat (count) request(1'b0, $random(seed), $random(seed), $random(seed));
    endtask

    task automatic write(logic [3:0] addr, logic [15:0] data);
        request(1'b1, 1'b1, addr, data);
    endtask

    task automatic read(logic [3:0] addr);
        request(1'b1, 1'b0, addr, $random(seed));
    endtask

    // arm a flip for the next request
    task automatic arm_flip(int r, int c, int b);
        flip_armed = 1'b1;
        flip_reg = r;
        flip_copy = c;
        flip_bit = b;
        flip_cycle = cycle_no + 2 + cycles_after(r);
        flip_offset = FLIP - DRIVE + (on_falling(r) ? PERIOD / 2 : 0.0);
    endtask

    // Adopt the model's differing words with nothing in flight, so that each
    // corruption is counted once.
    task automatic settle(string where);
        for (int word = 0; word < 16; word++)
            if (sram.memory[word] !== expected[word]) begin
                if (!differs[word]) begin
                    failures++;
                    $display("logic: FAIL %s: memory word %0d = %h, expected %h",
                             where, word, sram.memory[word], expected[word]);
                end
                $display("logic: note %s: reference word %0d set to the model's %h", where, word, sram.memory[word]);
                expected[word] = sram.memory[word];
                written[word] = sram.memory[word];
                differs[word] = 1'b0;
            end
    endtask

    // stimulus
    initial begin
        logic [15:0] data;
        logic [3:0]  addr;
        int          kind;

        foreach (expected[word]) expected[word] = 'x;
        foreach (written[word]) written[word] = 'x;
        foreach (differs[word]) differs[word] = 1'b0;
        pipe0 = '0;
        pipe1 = '0;
        pipe2 = '0;
        pipe3 = '0;
        expected_rdata = 16'h0000;

        // Drop rst_n from x at 1 ns rather than at time 0, so that the
        // asynchronous reset sees a falling edge whatever the start order.
        rst_n = 1'bx;
        req_valid = 1'b0;
        req_write = 1'b0;
        req_addr = 4'h0;
        req_data = 16'h0000;
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        // release just after a rising edge
        #(2 * DRIVE) rst_n = 1'b1;
        @(posedge clk);
        #(DRIVE);
        checking = 1'b1;
        idle(3);
        $display("logic: reset released");

        // write and read checkerboards
        activity = "checkerboard";
        for (int word = 0; word < 16; word++) write(word, word[0] ? 16'hAAAA : 16'h5555);
        $display("logic: checkerboard written");
        for (int word = 0; word < 16; word++) read(word);
        idle(4);
        settle("after checkerboard");
        $display("logic: checkerboard read back");
        for (int word = 0; word < 16; word++) write(word, word[0] ? 16'h5555 : 16'hAAAA);
        $display("logic: inverse checkerboard written");
        for (int word = 0; word < 16; word++) read(word);
        idle(4);
        settle("after inverse checkerboard");
        $display("logic: inverse checkerboard read back");

        // run random requests
        activity = "random sequence";
        for (int i = 0; i < RANDOM_REQUESTS; i++) begin
            kind = $unsigned($random(seed)) % 8;
            addr = $random(seed);
            data = $random(seed);
            if (kind < 3) write(addr, data);
            else if (kind < 6) read(addr);
            else request(1'b0, $random(seed), addr, data);
        end
        idle(4);
        settle("after random sequence");
        $display("logic: random sequence of %0d requests done", RANDOM_REQUESTS);

        // run requests back to back
        activity = "back-to-back requests";
        for (int word = 0; word < 16; word++) begin
            write(word, $random(seed));
            read(word);
        end
        for (int word = 0; word < 16; word++) begin
            read(word);
            write(word, $random(seed));
            read(word);
        end
        for (int word = 0; word < 16; word++) begin
            write(word, $random(seed));
            write(word, $random(seed));
            read(word);
            read(word ^ 1);
        end
        for (int i = 0; i < BACK_TO_BACK_REQUESTS; i++) begin
            addr = $random(seed);
            if ($random(seed) & 1) write(addr, $random(seed));
            else read(addr);
        end
        idle(4);
        settle("after back-to-back requests");
        $display("logic: back-to-back requests done");

        // Flip every copy of every register bit in a write and in a read. Each
        // runs with an address and data and then with their inverses, so that
        // every bit is flipped from 0 and from 1.
        for (int r = REQUEST; r <= RESULT; r++) begin
            for (int b = 0; b < width_of(r); b++)
                for (int c = 0; c < 3; c++) begin
                    logic [3:0]  base_addr;
                    logic [15:0] base_data;
                    base_addr = $random(seed);
                    base_data = $random(seed);
                    for (int inverse = 0; inverse < 2; inverse++) begin
                        addr = inverse ? ~base_addr : base_addr;
                        data = inverse ? ~base_data : base_data;
                        // flip in a write
                        activity = $sformatf("%s copy %0d bit %0d flipped in a write", reg_name(r), c, b);
                        arm_flip(r, c, b);
                        write(addr, data);
                        read(addr);
                        idle(3);
                        settle({"after ", activity});
                        // flip in a read
                        activity = $sformatf("%s copy %0d bit %0d flipped in a read", reg_name(r), c, b);
                        write(addr, ~data);
                        arm_flip(r, c, b);
                        read(addr);
                        idle(3);
                        settle({"after ", activity});
                    end
                end
            $display("logic: %s upsets done", reg_name(r));
        end
        if (flip_armed) $fatal(1, "logic: a flip was armed but never made");
        $display("logic: %0d single-copy upsets made, %0d checks", flips, checks);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
