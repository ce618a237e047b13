// Trim register of both channels

module trim_register #(
    parameter logic [5:0] GAIN_RESET = 6'd24,
    parameter logic [3:0] CORNER_RESET = 4'd7,
    parameter logic [7:0] OFFSET_RESET = 8'd0
) (
    input  logic       clk,
    input  logic       reset,
    input  logic [2:0] address,
    input  logic [7:0] wdata,
    input  logic       write_enable,
    output logic [7:0] rdata,
    output logic [5:0] gc,
    output logic [3:0] fc,
    output logic [5:0] gc_y,
    output logic [3:0] fc_y,
    output logic [7:0] oc,
    output logic [7:0] oc_y,
    output logic       locked,
    output logic       loaded
);

    localparam logic [2:0] GAIN = 3'd0;
    localparam logic [2:0] CORNER = 3'd1;
    localparam logic [2:0] CONTROL = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] GAIN_Y = 3'd4;
    localparam logic [2:0] CORNER_Y = 3'd5;
    localparam logic [2:0] OFFSET = 3'd6;
    localparam logic [2:0] OFFSET_Y = 3'd7;

    logic gain_written;
    logic corner_written;
    logic gain_y_written;
    logic corner_y_written;
    logic offset_written;
    logic offset_y_written;
    logic refused;

    // store writes, refuse code writes while locked
    always_ff @(posedge clk) begin
        if (reset) begin
            gc <= GAIN_RESET;
            fc <= CORNER_RESET;
            gc_y <= GAIN_RESET;
            fc_y <= CORNER_RESET;
            oc <= OFFSET_RESET;
            oc_y <= OFFSET_RESET;
            locked <= 1'b0;
            gain_written <= 1'b0;
            corner_written <= 1'b0;
            gain_y_written <= 1'b0;
            corner_y_written <= 1'b0;
            offset_written <= 1'b0;
            offset_y_written <= 1'b0;
            refused <= 1'b0;
        end else if (write_enable) begin
            case (address)
                GAIN:
                    if (locked) begin
                        refused <= 1'b1;
                    end else begin
                        gc <= wdata[5:0];
                        gain_written <= 1'b1;
                    end
                CORNER:
                    if (locked) begin
                        refused <= 1'b1;
                    end else begin
                        fc <= wdata[3:0];
                        corner_written <= 1'b1;
                    end
                CONTROL:
                    if (wdata[0]) begin
                        locked <= 1'b1;
                    end
                GAIN_Y:
                    if (locked) begin
                        refused <= 1'b1;
                    end else begin
                        gc_y <= wdata[5:0];
                        gain_y_written <= 1'b1;
                    end
                CORNER_Y:
                    if (locked) begin
                        refused <= 1'b1;
                    end else begin
                        fc_y <= wdata[3:0];
                        corner_y_written <= 1'b1;
                    end
                OFFSET:
                    if (locked) begin
                        refused <= 1'b1;
                    end else begin
                        oc <= wdata;
                        offset_written <= 1'b1;
                    end
                OFFSET_Y:
                    if (locked) begin
                        refused <= 1'b1;
                    end else begin
                        oc_y <= wdata;
                        offset_y_written <= 1'b1;
                    end
                default: ;
            endcase
        end
    end

    assign loaded = locked & gain_written & corner_written & gain_y_written & corner_y_written & offset_written &
                    offset_y_written;

    // read back
    always_comb begin
        case (address)
            GAIN: rdata = {2'b00, gc};
            CORNER: rdata = {4'b0000, fc};
            CONTROL: rdata = {7'b0000000, locked};
            STATUS: rdata = {6'b000000, refused, loaded};
            GAIN_Y: rdata = {2'b00, gc_y};
            CORNER_Y: rdata = {4'b0000, fc_y};
            OFFSET: rdata = oc;
            OFFSET_Y: rdata = oc_y;
            default: rdata = 8'h00;
        endcase
    end

endmodule
