// Trim register on the code pins of both channels' models
`timescale 1ns / 1ps

module cosim_top #(
    parameter int WRITE_US = 150,
    parameter logic [5:0] WRITTEN_GAIN = 6'd40,
    parameter logic [5:0] WRITTEN_GAIN_Y = 6'd12,
    parameter logic [7:0] WRITTEN_OFFSET = 8'h28,
    parameter logic [7:0] WRITTEN_OFFSET_Y = 8'h99
) (
    input  logic [0:0]  clock,
    output logic [17:0] codes_x,
    output logic [17:0] codes_y
);

    logic       reset = 1'b1;
    logic [2:0] address = 3'd0;
    logic [7:0] wdata = 8'd0;
    logic       write_enable = 1'b0;
    logic [7:0] rdata;
    logic       locked;
    logic       loaded;

    // codes of each channel, least significant bit first: gc, fc, oc
    // Each channel has a port of its own, because d_cosim's Icarus shim stalls on a port wider
    // than 32 bits.
    trim_register register (
        .clk(clock[0]),
        .reset(reset),
        .address(address),
        .wdata(wdata),
        .write_enable(write_enable),
        .rdata(rdata),
        .gc(codes_x[5:0]),
        .fc(codes_x[9:6]),
        .oc(codes_x[17:10]),
        .gc_y(codes_y[5:0]),
        .fc_y(codes_y[9:6]),
        .oc_y(codes_y[17:10]),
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

    // release reset, then write the gain and offset codes and lock at WRITE_US
    initial begin
        repeat (4) @(posedge clock[0]);
        @(negedge clock[0]);
        reset = 1'b0;
        #(WRITE_US * 1000);
        write(3'd0, {2'b00, WRITTEN_GAIN});
        write(3'd4, {2'b00, WRITTEN_GAIN_Y});
        write(3'd6, WRITTEN_OFFSET);
        write(3'd7, WRITTEN_OFFSET_Y);
        write(3'd2, 8'd1);
        $display("cosim: gain codes %0d (x) and %0d (y), offset codes %h (x) and %h (y) written and locked at %0t",
                 codes_x[5:0], codes_y[5:0], codes_x[17:10], codes_y[17:10], $time);
    end

endmodule
