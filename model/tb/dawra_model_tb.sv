// DAWRA model bench

`timescale 1ns / 1ps

module dawra_model_tb #(
    parameter real T_ACCESS_NS   = 5.0,
    parameter real T_WRITE_NS    = 8.0,
    parameter real QCRIT_FC      = 20.0,
    parameter real T_SETUP_NS    = 2.0,
    parameter real T_HOLD_NS     = 1.0,
    parameter real T_RECOVERY_NS = 2.0
);

    localparam real PERIOD_NS   = 20.0;
    localparam real HIGH_NS     = 10.0;

    // Inputs change this long after the falling edge, as the interface block
    // launches them on the falling edge.
    localparam real LAUNCH_NS   = 2.0;
    localparam real MARGIN_NS   = 0.1;
    localparam real OUTSIDE_NS  = 0.2;
    localparam real STRIKE_NS   = 1.0;
    localparam int  CYCLE_LIMIT = 2000;

    // inputs that a cycle can move
    localparam int MOVE_CE    = 0;
    localparam int MOVE_WE    = 1;
    localparam int MOVE_A     = 2;
    localparam int MOVE_D     = 3;
    localparam int MOVE_RST_N = 4;

    // places of a move around the edge
    localparam int SETUP_INSIDE  = 0;
    localparam int SETUP_OUTSIDE = 1;
    localparam int HOLD_INSIDE   = 2;
    localparam int HOLD_OUTSIDE  = 3;

    logic        CLK = 1'b0;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic        RST_N = 1'b0;
    logic [3:0]  A = 4'h0;
    logic [15:0] D = 16'h0000;
    wire  [15:0] Q;
    logic        STRIKE = 1'b0;
    logic [3:0]  STRIKE_WORD = 4'h0;
    logic [3:0]  STRIKE_BIT = 4'h0;
    real         STRIKE_FC = 0.0;

    dawra #(
        .T_ACCESS_NS(T_ACCESS_NS),
        .T_WRITE_NS(T_WRITE_NS),
        .QCRIT_FC(QCRIT_FC),
        .T_SETUP_NS(T_SETUP_NS),
        .T_HOLD_NS(T_HOLD_NS),
        .T_RECOVERY_NS(T_RECOVERY_NS)
    ) dut (
        .CLK(CLK),
        .CE(CE),
        .WE(WE),
        .RST_N(RST_N),
        .A(A),
        .D(D),
        .Q(Q),
        .STRIKE(STRIKE),
        .STRIKE_WORD(STRIKE_WORD),
        .STRIKE_BIT(STRIKE_BIT),
        .STRIKE_FC(STRIKE_FC)
    );

    int          checks = 0;
    int          failures = 0;
    realtime     next_edge = PERIOD_NS / 2.0;
    realtime     last_edge = 0.0;
    logic [15:0] held = 'x;
    logic [15:0] q_early, q_late, q_end;
    logic [15:0] contents [16];

    // end a hung run after a fixed count of cycles
    initial begin
        repeat (CYCLE_LIMIT) #(PERIOD_NS);
        $fatal(1, "model check: watchdog, no result after %0d cycles", CYCLE_LIMIT);
    end

    // bits that two values agree on stay, the others become unknown
    function automatic logic [15:0] merge(logic [15:0] first, logic [15:0] second);
        for (int i = 0; i < 16; i++)
            merge[i] = first[i] === second[i] ? first[i] : 1'bx;
    endfunction

    function automatic logic [15:0] checkerboard(int word);
        return word % 2 == 0 ? 16'h5555 : 16'hAAAA;
    endfunction

    function automatic real move_offset(int place);
        case (place)
            SETUP_INSIDE:  return -T_SETUP_NS / 2.0;
            SETUP_OUTSIDE: return -(T_SETUP_NS + OUTSIDE_NS);
            HOLD_INSIDE:   return T_HOLD_NS / 2.0;
            default:       return T_HOLD_NS + OUTSIDE_NS;
        endcase
    endfunction

    function automatic string place_name(int place);
        case (place)
            SETUP_INSIDE:  return "inside the setup time";
            SETUP_OUTSIDE: return "just before the setup time";
            HOLD_INSIDE:   return "inside the hold time";
            default:       return "just after the hold time";
        endcase
    endfunction

    function automatic bit in_window(int place);
        return place == SETUP_INSIDE || place == HOLD_INSIDE;
    endfunction

    function automatic bit before_edge(int place);
        return place == SETUP_INSIDE || place == SETUP_OUTSIDE;
    endfunction

    // count a miss and show what was seen
    task automatic check(string what, logic [15:0] seen, logic [15:0] expected);
        checks++;
        if (seen !== expected) begin
            failures++;
            $display("model check: miss in the cycle from the edge at %0.3f ns, %s: saw %b, expected %b",
                     last_edge, what, seen, expected);
        end
    endtask

    task automatic check_held(string what);
        check({what, ", Q just before the access time"}, q_early, held);
        check({what, ", Q just after the access time"}, q_late, held);
        check({what, ", Q at the end of the cycle"}, q_end, held);
    endtask

    // raise the clock at the next edge, sample Q around the access time, then drop the clock
    task automatic clock(real high_ns);
        if ($realtime > next_edge)
            $fatal(1, "model check: the inputs came after the edge at %0.3f ns", next_edge);
        #(next_edge - $realtime);
        CLK = 1'b1;
        last_edge = next_edge;
        next_edge += PERIOD_NS;
        fork
            begin
                #(T_ACCESS_NS - MARGIN_NS) q_early = Q;
                #(2.0 * MARGIN_NS) q_late = Q;
            end
            begin
                #(high_ns) CLK = 1'b0;
                #(LAUNCH_NS);
            end
        join
        q_end = Q;
    endtask

    // clock the next edge while one input moves at an offset from that edge
    task automatic clock_moving(int name, real offset_ns, logic [15:0] value);
        realtime move_time;
        move_time = next_edge + offset_ns;
        fork
            clock(HIGH_NS);
            begin
                #(move_time - $realtime);
                case (name)
                    MOVE_CE:    CE = value[0];
                    MOVE_WE:    WE = value[0];
                    MOVE_A:     A = value[3:0];
                    MOVE_D:     D = value;
                    MOVE_RST_N: RST_N = value[0];
                endcase
            end
        join
    endtask

    task automatic write_word(logic [3:0] address, logic [15:0] data, real high_ns);
        CE = 1'b1;
        WE = 1'b1;
        A = address;
        D = data;
        clock(high_ns);
        contents[address] = data;
        check_held($sformatf("write of word %0d", address));
    endtask

    task automatic read_word(logic [3:0] address, string what);
        CE = 1'b1;
        WE = 1'b0;
        A = address;
        clock(HIGH_NS);
        check({what, ", Q just before the access time"}, q_early, held);
        check({what, ", Q just after the access time"}, q_late, contents[address]);

        // Keep the Q that was seen, so that one wrong read is not counted again
        // by the checks that follow it.
        held = q_late;
    endtask

    // clock an idle cycle while the other inputs move
    task automatic idle_cycle(logic [3:0] address, logic [15:0] data, string what);
        CE = 1'b0;
        WE = address[0];
        A = address;
        D = data;
        clock(HIGH_NS);
        check_held(what);
    endtask

    task automatic strike(logic [3:0] word, logic [3:0] bit_, real charge);
        STRIKE_WORD = word;
        STRIKE_BIT = bit_;
        STRIKE_FC = charge;
        #(STRIKE_NS / 2.0) STRIKE = 1'b1;
        #(STRIKE_NS / 2.0) STRIKE = 1'b0;
    endtask

    task automatic read_all(string what);
        for (int word = 0; word < 16; word++)
            read_word(word, $sformatf("%s, word %0d", what, word));
    endtask

    initial begin
        logic [15:0] old, first, second, at_edge;
        int          strike_words [3];
        int          strike_bits [3];
        int          write_words [2];
        string       where;
        real         latest_drive, earliest_move;

        // refuse a corner whose times do not fit the cycle
        latest_drive = T_ACCESS_NS + MARGIN_NS;
        if (latest_drive < 1.2 * T_WRITE_NS + LAUNCH_NS) latest_drive = 1.2 * T_WRITE_NS + LAUNCH_NS;
        if (latest_drive < HIGH_NS + LAUNCH_NS) latest_drive = HIGH_NS + LAUNCH_NS;
        latest_drive += STRIKE_NS;
        earliest_move = PERIOD_NS - OUTSIDE_NS
                        - (T_SETUP_NS > T_RECOVERY_NS ? T_SETUP_NS : T_RECOVERY_NS);
        if (T_WRITE_NS >= HIGH_NS || T_ACCESS_NS <= MARGIN_NS || latest_drive >= earliest_move)
            $fatal(1, "model check: T_ACCESS_NS %0.3f, T_WRITE_NS %0.3f, T_SETUP_NS %0.3f and T_RECOVERY_NS %0.3f do not fit a %0.1f ns cycle",
                   T_ACCESS_NS, T_WRITE_NS, T_SETUP_NS, T_RECOVERY_NS, PERIOD_NS);
        $display("model check: T_ACCESS_NS %0.3f, T_WRITE_NS %0.3f, QCRIT_FC %0.3f, T_SETUP_NS %0.3f, T_HOLD_NS %0.3f, T_RECOVERY_NS %0.3f",
                 T_ACCESS_NS, T_WRITE_NS, QCRIT_FC, T_SETUP_NS, T_HOLD_NS, T_RECOVERY_NS);

        // start in reset and release it well before an edge
        idle_cycle(4'h0, 16'h0000, "start in reset");
        idle_cycle(4'h1, 16'hFFFF, "start in reset");
        RST_N = 1'b1;
        idle_cycle(4'h2, 16'h0000, "after the start reset");
        $display("model check: reset released");

        // write and read the checkerboard and its inverse
        for (int word = 0; word < 16; word++) write_word(word, checkerboard(word), HIGH_NS);
        $display("model check: checkerboard written");
        read_all("checkerboard");
        $display("model check: checkerboard read back");
        for (int word = 0; word < 16; word++) write_word(word, ~checkerboard(word), HIGH_NS);
        read_all("inverse checkerboard");
        $display("model check: inverse checkerboard read back");

        // hold Q through writes and idle cycles
        read_word(4'h3, "read before the hold cycles");
        write_word(4'h3, ~contents[3], HIGH_NS);
        idle_cycle(4'h3, 16'h1234, "idle cycle on word 3");
        idle_cycle(4'h4, 16'hFFFF, "idle cycle on word 4");
        write_word(4'h5, 16'h0000, HIGH_NS);
        write_word(4'h6, 16'hFFFF, HIGH_NS);
        idle_cycle(4'h6, 16'h0000, "idle cycle on word 6");
        read_word(4'h3, "read after the hold cycles");
        read_word(4'h5, "read after the hold cycles");
        read_word(4'h6, "read after the hold cycles");
        $display("model check: Q held through writes and idle cycles");

        // strike cells below, at and above the critical charge
        strike_words = '{2, 9, 13};
        strike_bits = '{0, 15, 6};
        for (int i = 0; i < 3; i++) begin
            int word, bit_;
            word = strike_words[i];
            bit_ = strike_bits[i];
            strike(word, bit_, 0.99 * QCRIT_FC);
            read_word(word, $sformatf("word %0d after a strike of 0.99 QCRIT_FC on bit %0d", word, bit_));
            strike(word, bit_, QCRIT_FC);
            read_word(word, $sformatf("word %0d after a strike of QCRIT_FC on bit %0d", word, bit_));
            strike(word, bit_, 1.01 * QCRIT_FC);
            contents[word][bit_] = ~contents[word][bit_];
            read_word(word, $sformatf("word %0d after a strike of 1.01 QCRIT_FC on bit %0d", word, bit_));
            strike(word, bit_, 1.01 * QCRIT_FC);
            contents[word][bit_] = ~contents[word][bit_];
            read_word(word, $sformatf("word %0d after a second strike of 1.01 QCRIT_FC on bit %0d", word, bit_));
        end
        $display("model check: strikes around the critical charge");

        // write with a clock high time shorter and longer than the write time
        write_words = '{4, 11};
        for (int i = 0; i < 2; i++) begin
            int word;
            word = write_words[i];
            write_word(word, 16'h00FF, HIGH_NS);
            write_word(word, 16'h0FF0, 0.8 * T_WRITE_NS);
            contents[word] = merge(16'h00FF, 16'h0FF0);
            read_word(word, $sformatf("word %0d after a write with a high time of 0.8 T_WRITE_NS", word));
            write_word(word, 16'h0FF0, 1.2 * T_WRITE_NS);
            read_word(word, $sformatf("word %0d after a write with a high time of 1.2 T_WRITE_NS", word));
        end
        $display("model check: clock high time against the write time");

        // move D during a write
        first = 16'h00FF;
        second = 16'h0FF0;
        for (int place = 0; place < 4; place++) begin
            write_word(4'h8, 16'h0F0F, HIGH_NS);
            CE = 1'b1;
            WE = 1'b1;
            A = 4'h8;
            D = first;
            clock_moving(MOVE_D, move_offset(place), second);
            at_edge = before_edge(place) ? second : first;
            contents[8] = in_window(place) ? merge(first, second) : at_edge;
            check_held($sformatf("write with D moving %s", place_name(place)));
            read_word(4'h8, $sformatf("word 8 after a write with D moving %s", place_name(place)));
        end

        // move A during a write
        for (int place = 0; place < 4; place++) begin
            write_word(4'h8, 16'h0F0F, HIGH_NS);
            write_word(4'h9, 16'h0FF0, HIGH_NS);
            CE = 1'b1;
            WE = 1'b1;
            A = 4'h8;
            D = 16'h00FF;
            clock_moving(MOVE_A, move_offset(place), 16'h0009);
            if (in_window(place)) begin
                contents[8] = merge(contents[8], 16'h00FF);
                contents[9] = merge(contents[9], 16'h00FF);
            end else begin
                contents[before_edge(place) ? 9 : 8] = 16'h00FF;
            end
            check_held($sformatf("write with A moving %s", place_name(place)));
            read_word(4'h8, $sformatf("word 8 after a write with A moving %s", place_name(place)));
            read_word(4'h9, $sformatf("word 9 after a write with A moving %s", place_name(place)));
        end

        // move A during a read
        // The word read first agrees with words 8 and 9 where they agree, so the
        // expected Q does not depend on whether an unsure read keeps the old Q.
        for (int place = 0; place < 4; place++) begin
            write_word(4'h8, 16'h0F0F, HIGH_NS);
            write_word(4'h9, 16'h0FF0, HIGH_NS);
            write_word(4'hA, 16'h0F33, HIGH_NS);
            read_word(4'hA, "read before a read with A moving");
            CE = 1'b1;
            WE = 1'b0;
            A = 4'h8;
            clock_moving(MOVE_A, move_offset(place), 16'h0009);
            check($sformatf("read with A moving %s, Q just before the access time", place_name(place)),
                  q_early, held);
            if (in_window(place))
                held = merge(merge(contents[8], contents[9]), held);
            else
                held = contents[before_edge(place) ? 9 : 8];
            check($sformatf("read with A moving %s, Q just after the access time", place_name(place)),
                  q_late, held);
            held = q_late;
        end

        // move WE from read to write
        for (int place = 0; place < 4; place++) begin
            write_word(4'hA, 16'h3C3C, HIGH_NS);
            write_word(4'hB, 16'h3CC3, HIGH_NS);
            read_word(4'hB, "read before a cycle with WE moving");
            CE = 1'b1;
            WE = 1'b0;
            A = 4'hA;
            D = 16'hFC3C;
            clock_moving(MOVE_WE, move_offset(place), 16'h0001);
            check($sformatf("cycle with WE moving %s, Q just before the access time", place_name(place)),
                  q_early, held);
            old = contents[10];
            if (in_window(place)) begin
                contents[10] = merge(old, 16'hFC3C);
                held = merge(old, held);
            end else if (before_edge(place)) begin
                contents[10] = 16'hFC3C;
            end else begin
                held = old;
            end
            check($sformatf("cycle with WE moving %s, Q just after the access time", place_name(place)),
                  q_late, held);
            held = q_late;
            read_word(4'hA, $sformatf("word 10 after a cycle with WE moving %s", place_name(place)));
        end

        // move CE during a write
        for (int place = 0; place < 4; place++) begin
            write_word(4'hC, 16'h6666, HIGH_NS);
            CE = 1'b0;
            WE = 1'b1;
            A = 4'hC;
            D = 16'h9966;
            clock_moving(MOVE_CE, move_offset(place), 16'h0001);
            if (in_window(place))
                contents[12] = merge(contents[12], 16'h9966);
            else if (before_edge(place))
                contents[12] = 16'h9966;
            check_held($sformatf("write with CE moving %s", place_name(place)));
            read_word(4'hC, $sformatf("word 12 after a write with CE moving %s", place_name(place)));
        end
        $display("model check: inputs moving around the setup and hold times");

        // write and read while the reset is low
        write_word(4'hD, 16'hA55A, HIGH_NS);
        write_word(4'hE, 16'h5AA5, HIGH_NS);
        read_word(4'hD, "read before the reset");
        RST_N = 1'b0;
        CE = 1'b1;
        WE = 1'b1;
        A = 4'hD;
        D = 16'h0000;
        clock(HIGH_NS);
        check_held("write while the reset is low");
        WE = 1'b0;
        A = 4'hE;
        clock(HIGH_NS);
        check_held("read while the reset is low");
        RST_N = 1'b1;
        read_word(4'hD, "word 13 after a write while the reset was low");

        // release the reset inside and outside the recovery time before a write
        for (int place = 0; place < 2; place++) begin
            write_word(4'hD, 16'hA55A, HIGH_NS);
            RST_N = 1'b0;
            idle_cycle(4'h0, 16'h0000, "idle cycle in reset");
            CE = 1'b1;
            WE = 1'b1;
            A = 4'hD;
            D = 16'hA5A5;
            clock_moving(MOVE_RST_N, place == 0 ? -T_RECOVERY_NS / 2.0 : -(T_RECOVERY_NS + OUTSIDE_NS), 16'h0001);
            contents[13] = place == 0 ? merge(16'hA55A, 16'hA5A5) : 16'hA5A5;
            check_held("write after the reset release");
            where = place == 0 ? "inside" : "just outside";
            read_word(4'hD, $sformatf("word 13 after a write %s the recovery time after the reset release", where));
        end

        // release the reset inside and outside the recovery time before a read
        for (int place = 0; place < 2; place++) begin
            write_word(4'hE, 16'h5AA5, HIGH_NS);
            write_word(4'hD, 16'h5A5A, HIGH_NS);
            read_word(4'hD, "read before the reset");
            RST_N = 1'b0;
            idle_cycle(4'h0, 16'h0000, "idle cycle in reset");
            CE = 1'b1;
            WE = 1'b0;
            A = 4'hE;
            clock_moving(MOVE_RST_N, place == 0 ? -T_RECOVERY_NS / 2.0 : -(T_RECOVERY_NS + OUTSIDE_NS), 16'h0001);
            check("read after the reset release, Q just before the access time", q_early, held);
            held = place == 0 ? merge(contents[14], held) : contents[14];
            where = place == 0 ? "inside" : "just outside";
            check($sformatf("read %s the recovery time after the reset release, Q just after the access time", where),
                  q_late, held);
            held = q_late;
        end

        // assert the reset before a write completes
        write_word(4'hD, 16'hA55A, HIGH_NS);
        CE = 1'b1;
        WE = 1'b1;
        A = 4'hD;
        D = 16'hFF00;
        clock_moving(MOVE_RST_N, (T_HOLD_NS + T_WRITE_NS) / 2.0, 16'h0000);
        contents[13] = merge(16'hA55A, 16'hFF00);
        check_held("write with the reset asserted before the write time");
        RST_N = 1'b1;
        read_word(4'hD, "word 13 after the reset was asserted before the write time");

        // read the whole array after the resets
        read_all("after the resets");
        $display("model check: reset recovery and contents through resets");

        $display("model check: %0d checks made", checks);
        $display("check_failures = %0d", failures);
        $finish;
    end

endmodule
