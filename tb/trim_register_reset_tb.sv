// Trim register reset test

`timescale 1ns / 1ps

module trim_register_reset_tb;

    localparam int RESET_CYCLES = 2;
    localparam int SAMPLE_CYCLES = 4;
    localparam int ADDRESSES = 8;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic [2:0] address = 3'd0;
    logic [7:0] wdata = 8'h00;
    logic write_enable = 1'b0;
    logic [7:0] rdata;
    logic [5:0] gc;
    logic [3:0] fc;
    logic [5:0] gc_y;
    logic [3:0] fc_y;
    logic [7:0] oc;
    logic [7:0] oc_y;
    logic locked;
    logic loaded;

    int unknowns = 0;

    trim_register dut (
        .clk(clk),
        .reset(reset),
        .address(address),
        .wdata(wdata),
        .write_enable(write_enable),
        .rdata(rdata),
        .gc(gc),
        .fc(fc),
        .gc_y(gc_y),
        .fc_y(fc_y),
        .oc(oc),
        .oc_y(oc_y),
        .locked(locked),
        .loaded(loaded)
    );

    always #10 clk = ~clk;

    task automatic check_bits(input string name, input logic [7:0] value, input int width, input int cycle);
        for (int index = 0; index < width; index++) begin
            if ($isunknown(value[index])) begin
                unknowns++;
                $display("unknown: %s[%0d] is %b at cycle %0d after reset, address %0d", name, index,
                         value[index], cycle, address);
            end
        end
    endtask

    initial begin
        // reset from the unknown state
        $display("trim_register_reset_tb: reset for %0d cycles", RESET_CYCLES);
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        reset = 1'b0;

        // sample every address
        $display("trim_register_reset_tb: sampling %0d cycles at each of %0d addresses", SAMPLE_CYCLES, ADDRESSES);
        for (int cycle = 0; cycle < SAMPLE_CYCLES; cycle++) begin
            for (int where = 0; where < ADDRESSES; where++) begin
                address = where;
                #1;
                check_bits("rdata", rdata, 8, cycle);
                check_bits("gc", {2'b00, gc}, 6, cycle);
                check_bits("fc", {4'h0, fc}, 4, cycle);
                check_bits("gc_y", {2'b00, gc_y}, 6, cycle);
                check_bits("fc_y", {4'h0, fc_y}, 4, cycle);
                check_bits("oc", oc, 8, cycle);
                check_bits("oc_y", oc_y, 8, cycle);
                check_bits("locked", {7'h00, locked}, 1, cycle);
                check_bits("loaded", {7'h00, loaded}, 1, cycle);
            end
            @(negedge clk);
        end

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
