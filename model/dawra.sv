// DAWRA timed model

`timescale 1ns / 1ps

module dawra #(
    parameter real T_ACCESS_NS   = 5.0,
    parameter real T_WRITE_NS    = 8.0,
    parameter real QCRIT_FC      = 20.0,
    parameter real T_SETUP_NS    = 2.0,
    parameter real T_HOLD_NS     = 1.0,
    parameter real T_RECOVERY_NS = 2.0
) (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic        RST_N,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,

    // a strike deposits STRIKE_FC on one cell at each rising edge of STRIKE
    input  logic        STRIKE,
    input  logic [3:0]  STRIKE_WORD,
    input  logic [3:0]  STRIKE_BIT,
    input  real         STRIKE_FC
);

    logic [15:0] memory [16];

    // last change of every input
    realtime ce_changed, we_changed, reset_released, reset_asserted, clock_fell;
    realtime a_changed [4];
    realtime d_changed [16];

    initial begin
        if (T_HOLD_NS < 0.0 || T_HOLD_NS >= T_ACCESS_NS || T_HOLD_NS >= T_WRITE_NS)
            $fatal(1, "dawra: the hold time must lie between 0 and the access and write times");
        Q = 'x;
        foreach (memory[word]) memory[word] = 'x;
        ce_changed = -1.0e9;
        we_changed = -1.0e9;
        reset_released = -1.0e9;
        reset_asserted = -1.0e9;
        clock_fell = -1.0e9;
        foreach (a_changed[bit_]) a_changed[bit_] = -1.0e9;
        foreach (d_changed[bit_]) d_changed[bit_] = -1.0e9;
    end

    always @(CE) ce_changed = $realtime;
    always @(WE) we_changed = $realtime;
    always @(posedge RST_N) reset_released = $realtime;
    always @(negedge RST_N) reset_asserted = $realtime;
    always @(negedge CLK) clock_fell = $realtime;

    for (genvar bit_ = 0; bit_ < 4; bit_++) begin : address_bits
        always @(A[bit_]) a_changed[bit_] = $realtime;
    end
    for (genvar bit_ = 0; bit_ < 16; bit_++) begin : data_bits
        always @(D[bit_]) d_changed[bit_] = $realtime;
    end

    // an input is unsure when it changed within the setup time before the edge or the hold time after it
    function automatic bit unsure(realtime changed, realtime edge_time);
        return changed > edge_time - T_SETUP_NS && changed <= edge_time + T_HOLD_NS;
    endfunction

    // bits that two values agree on stay, the others become unknown
    function automatic logic [15:0] merge(logic [15:0] first, logic [15:0] second);
        for (int bit_ = 0; bit_ < 16; bit_++)
            merge[bit_] = first[bit_] === second[bit_] ? first[bit_] : 1'bx;
    endfunction

    // every word that an address with unsure bits can select
    function automatic logic [15:0] selected(logic [3:0] address, logic [3:0] address_unsure);
        for (int word = 0; word < 16; word++)
            selected[word] = ((word[3:0] ^ address) & ~address_unsure) == 4'b0;
    endfunction

    task automatic access(realtime edge_time, logic reset_n, logic ce, logic we, logic [3:0] address, logic [15:0] data);
        bit          first, ce_unsure, we_unsure, may_access, sure_access, may_write, sure_write, may_read;
        logic [3:0]  address_unsure;
        logic [15:0] data_unsure, words, written, read_value;

        // an access is unsure when an input moves inside the window or the reset was released too late
        #(T_HOLD_NS);
        ce_unsure = unsure(ce_changed, edge_time) || edge_time - reset_released < T_RECOVERY_NS
                    || reset_asserted > edge_time || reset_n !== 1'b1;
        we_unsure = unsure(we_changed, edge_time);
        foreach (address_unsure[bit_]) address_unsure[bit_] = unsure(a_changed[bit_], edge_time);
        foreach (data_unsure[bit_]) data_unsure[bit_] = unsure(d_changed[bit_], edge_time);

        may_access = ce === 1'b1 || ce_unsure || $isunknown(ce);
        sure_access = ce === 1'b1 && !ce_unsure;
        may_write = may_access && (we === 1'b1 || we_unsure || $isunknown(we));
        sure_write = sure_access && we === 1'b1 && !we_unsure;
        may_read = may_access && (we === 1'b0 || we_unsure || $isunknown(we));
        address_unsure |= $isunknown(address) ? 4'hf : 4'h0;
        words = selected(address, address_unsure);
        written = data;
        foreach (written[bit_]) if (data_unsure[bit_]) written[bit_] = 1'bx;

        // read and write run side by side from the end of the hold time
        fork
            // read: Q takes the word once the access time has passed
            if (may_read) begin
                first = 1'b1;
                for (int word = 0; word < 16; word++)
                    if (words[word]) begin
                        read_value = first ? memory[word] : merge(read_value, memory[word]);
                        first = 1'b0;
                    end
                if (!(sure_access && we === 1'b0 && !we_unsure && address_unsure == 4'b0))
                    read_value = merge(read_value, Q);
                #(T_ACCESS_NS - T_HOLD_NS);
                if (reset_asserted > edge_time) read_value = merge(read_value, Q);
                Q = read_value;
            end

            // write: the word is written when the clock stays high and the reset stays off for the write time
            if (may_write) begin
                #(T_WRITE_NS - T_HOLD_NS);
                for (int word = 0; word < 16; word++) begin
                    if (!words[word]) continue;
                    if (sure_write && address_unsure == 4'b0 && clock_fell <= edge_time
                        && reset_asserted <= edge_time)
                        memory[word] = written;
                    else
                        memory[word] = merge(memory[word], written);
                end
            end
        join
    endtask

    always @(posedge CLK)
        if (RST_N !== 1'b0)
            fork
                access($realtime, RST_N, CE, WE, A, D);
            join_none

    // a strike above the corner's critical charge flips the cell
    always @(posedge STRIKE)
        if (STRIKE_FC > QCRIT_FC)
            memory[STRIKE_WORD][STRIKE_BIT] = ~memory[STRIKE_WORD][STRIKE_BIT];

endmodule
