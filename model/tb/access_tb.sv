// DAWRA model read from a vector table

`timescale 1ns / 1ps

module access_tb #(
    parameter real T_ACCESS_NS   = 5.0,
    parameter real T_WRITE_NS    = 8.0,
    parameter real QCRIT_FC      = 20.0,
    parameter real T_SETUP_NS    = 2.0,
    parameter real T_HOLD_NS     = 1.0,
    parameter real T_RECOVERY_NS = 2.0
);

    logic        clk = 1'b0, rst_n = 1'b0, ce = 1'b0, we = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0, q;
    real         no_charge = 0.0;

    dawra #(
        .T_ACCESS_NS(T_ACCESS_NS), .T_WRITE_NS(T_WRITE_NS), .QCRIT_FC(QCRIT_FC),
        .T_SETUP_NS(T_SETUP_NS), .T_HOLD_NS(T_HOLD_NS), .T_RECOVERY_NS(T_RECOVERY_NS)
    ) macro (
        .CLK(clk), .CE(ce), .WE(we), .RST_N(rst_n), .A(address), .D(data), .Q(q),
        .STRIKE(1'b0), .STRIKE_WORD(4'd0), .STRIKE_BIT(4'd0), .STRIKE_FC(no_charge));

    // print the clock edges and every change of Q
    always @(posedge clk) $display("edge %0.4f", $realtime);
    always @(q) $display("q %0.4f %h", $realtime, q);

    // apply the table, one line of levels from each time
    initial begin
        string path, header;
        int file, count, lines;
        real at;
        logic [23:0] levels;

        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "access_tb: no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "access_tb: cannot open %s", path);
        void'($fgets(header, file));
        lines = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b\n",
                            at, levels[0], levels[1], levels[2], levels[3], levels[4], levels[5], levels[6],
                            levels[7], levels[8], levels[9], levels[10], levels[11], levels[12], levels[13],
                            levels[14], levels[15], levels[16], levels[17], levels[18], levels[19], levels[20],
                            levels[21], levels[22], levels[23]);
            if (count != 25) $fatal(1, "access_tb: line %0d of %s has %0d fields", lines + 2, path, count);
            if (at < $realtime) $fatal(1, "access_tb: line %0d of %s goes back in time", lines + 2, path);
            #(at - $realtime);
            clk = levels[0];
            rst_n = levels[1];
            ce = levels[2];
            we = levels[3];
            address = levels[7:4];
            data = levels[23:8];
            lines++;
        end
        $fclose(file);
        #(2.0 * T_ACCESS_NS + T_WRITE_NS);
        $display("lines %0d", lines);
        $finish;
    end

endmodule
