// Trim register on the code pins of both channels' models
`timescale 1ns / 1ps

module cosim_top #(
    parameter int WRITE_US = 150,
    parameter logic [5:0] WRITTEN_GAIN = 6'd40,
    parameter logic [5:0] WRITTEN_GAIN_Y = 6'd12
) (
    input  logic [0:0]  clock,
    output logic [19:0] codes
);

    logic       reset = 1'b1;
    logic [2:0] address = 3'd0;
    logic [7:0] wdata = 8'd0;
    logic       write_enable = 1'b0;
    logic [7:0] rdata;
    logic       locked;
    logic       loaded;

    // codes, least significant bit first: gc of x, fc of x, gc of y, fc of y
    trim_register register (
        .clk(clock[0]),
        .reset(reset),
        .address(address),
        .wdata(wdata),
        .write_enable(write_enable),
        .rdata(rdata),
        .gc(codes[5:0]),
        .fc(codes[9:6]),
        .gc_y(codes[15:10]),
        .fc_y(codes[19:16]),
        .locked(locked),
        .loaded(loaded)
    );

    task automatic write(input logic [2:0] where, input logic [7:0] value);
        @(negedge clock[0]);
        address = where;
        wdata = value;
        write_enable = 1'b1;
        @(negedge clock[0]);
        write_enable = 1'b0;
    endtask

    // release reset, then write both gain codes and lock at WRITE_US
    initial begin
        repeat (4) @(posedge clock[0]);
        @(negedge clock[0]);
        reset = 1'b0;
        #(WRITE_US * 1000);
        write(3'd0, {2'b00, WRITTEN_GAIN});
        write(3'd4, {2'b00, WRITTEN_GAIN_Y});
        write(3'd2, 8'd1);
        $display("cosim: gain codes %0d (x) and %0d (y) written and locked at %0t", codes[5:0], codes[15:10],
                 $time);
    end

endmodule
