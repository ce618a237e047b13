// Trim register testbench

`timescale 1ns / 1ps

module trim_register_tb;

    localparam int RANDOM_CYCLES = 6000;
    localparam int CYCLE_LIMIT = 8000;
    localparam int RESETS_PER_THOUSAND = 4;

    localparam logic [1:0] GAIN = 2'd0;
    localparam logic [1:0] CORNER = 2'd1;
    localparam logic [1:0] CONTROL = 2'd2;
    localparam logic [1:0] STATUS = 2'd3;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic [1:0] address = GAIN;
    logic [7:0] wdata = 8'h00;
    logic write_enable = 1'b0;
    logic [7:0] rdata;
    logic [5:0] gc;
    logic [3:0] fc;
    logic locked;
    logic loaded;

    int gain_nominal;
    int corner_nominal;
    int seed = 1729;
    int cycle = 0;
    int checks = 0;
    int failures = 0;

    trim_register dut (
        .clk(clk),
        .reset(reset),
        .address(address),
        .wdata(wdata),
        .write_enable(write_enable),
        .rdata(rdata),
        .gc(gc),
        .fc(fc),
        .locked(locked),
        .loaded(loaded)
    );

    always #10 clk = ~clk;

    // stop a run that never ends
    always @(posedge clk) begin
        cycle++;
        if (cycle > CYCLE_LIMIT) begin
            $fatal(1, "trim_register_tb: ran past %0d cycles", CYCLE_LIMIT);
        end
    end

    // reference model
    logic model_started = 1'b0;
    logic [5:0] model_gain;
    logic [3:0] model_corner;
    logic model_lock;
    logic model_refused;
    logic model_gain_reloaded;
    logic model_corner_reloaded;

    function automatic logic model_loaded();
        return model_lock && model_gain_reloaded && model_corner_reloaded;
    endfunction

    function automatic logic [7:0] model_read(input logic [1:0] where);
        logic [7:0] value;
        value = 8'h00;
        if (where == GAIN) value[5:0] = model_gain;
        else if (where == CORNER) value[3:0] = model_corner;
        else if (where == CONTROL) value[0] = model_lock;
        else value[1:0] = {model_refused, model_loaded()};
        return value;
    endfunction

    task automatic model_edge(input logic reset_in, input logic write_in, input logic [1:0] where,
                              input logic [7:0] value);
        if (reset_in) begin
            model_started = 1'b1;
            model_gain = gain_nominal[5:0];
            model_corner = corner_nominal[3:0];
            model_lock = 1'b0;
            model_refused = 1'b0;
            model_gain_reloaded = 1'b0;
            model_corner_reloaded = 1'b0;
        end else if (write_in && (where == GAIN || where == CORNER) && model_lock) begin
            model_refused = 1'b1;
        end else if (write_in && where == GAIN) begin
            model_gain = value[5:0];
            model_gain_reloaded = 1'b1;
        end else if (write_in && where == CORNER) begin
            model_corner = value[3:0];
            model_corner_reloaded = 1'b1;
        end else if (write_in && where == CONTROL && value[0]) begin
            model_lock = 1'b1;
        end
    endtask

    // comparison
    task automatic compare(input string name, input logic [7:0] actual, input logic [7:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("mismatch at cycle %0d: %s is %b, model %b (address %0d)", cycle, name, actual, expected,
                     address);
        end
    endtask

    task automatic compare_outputs();
        if (model_started) begin
            compare("gc", {2'b00, gc}, {2'b00, model_gain});
            compare("fc", {4'h0, fc}, {4'h0, model_corner});
            compare("rdata", rdata, model_read(address));
            compare("locked", {7'h00, locked}, {7'h00, model_lock});
            compare("loaded", {7'h00, loaded}, {7'h00, model_loaded()});
        end
    endtask

    task automatic expect_value(input string what, input logic [7:0] actual, input logic [7:0] wanted);
        checks++;
        if (actual !== wanted) begin
            failures++;
            $display("directed check failed at cycle %0d: %s is %b, register map gives %b", cycle, what, actual,
                     wanted);
        end
    endtask

    // bus cycles
    task automatic drive(input logic reset_in, input logic write_in, input logic [1:0] where,
                         input logic [7:0] value);
        reset = reset_in;
        write_enable = write_in;
        address = where;
        wdata = value;
        #1;
    endtask

    task automatic finish_cycle();
        compare_outputs();
        @(posedge clk);
        model_edge(reset, write_enable, address, wdata);
        @(negedge clk);
    endtask

    task automatic bus_cycle(input logic reset_in, input logic write_in, input logic [1:0] where,
                             input logic [7:0] value);
        drive(reset_in, write_in, where, value);
        finish_cycle();
    endtask

    task automatic reset_register();
        bus_cycle(1'b1, 1'b0, GAIN, 8'h00);
        bus_cycle(1'b1, 1'b0, GAIN, 8'h00);
    endtask

    task automatic write_register(input logic [1:0] where, input logic [7:0] value);
        bus_cycle(1'b0, 1'b1, where, value);
    endtask

    task automatic read_expect(input string what, input logic [1:0] where, input logic [7:0] wanted);
        drive(1'b0, 1'b0, where, 8'h00);
        expect_value(what, rdata, wanted);
        finish_cycle();
    endtask

    task automatic expect_pins(input string what, input logic [5:0] gain, input logic [3:0] corner,
                               input logic lock, input logic load);
        expect_value({what, ", gc"}, {2'b00, gc}, {2'b00, gain});
        expect_value({what, ", fc"}, {4'h0, fc}, {4'h0, corner});
        expect_value({what, ", locked"}, {7'h00, locked}, {7'h00, lock});
        expect_value({what, ", loaded"}, {7'h00, loaded}, {7'h00, load});
    endtask

    task automatic random_traffic();
        int pick;
        int resets;
        logic [1:0] where;
        logic [7:0] value;
        resets = 0;
        for (int step = 0; step < RANDOM_CYCLES; step++) begin
            pick = $unsigned($random(seed)) % 1000;
            where = $random(seed);
            value = $random(seed);

            // Lock on one CONTROL write in eight, so that unlocked stretches last long enough to
            // load both codes between resets.
            if (where == CONTROL && $unsigned($random(seed)) % 8 != 0) value[0] = 1'b0;

            if (pick < RESETS_PER_THOUSAND) begin
                resets++;
                bus_cycle(1'b1, $random(seed), where, value);
            end else begin
                bus_cycle(1'b0, $random(seed), where, value);
            end
        end
        $display("trim_register_tb: random traffic done, %0d cycles with %0d resets", RANDOM_CYCLES, resets);
    endtask

    initial begin
        logic [5:0] gain;
        logic [3:0] corner;

        if (!$value$plusargs("gain_nominal=%d", gain_nominal) ||
            !$value$plusargs("corner_nominal=%d", corner_nominal)) begin
            $fatal(1, "trim_register_tb: +gain_nominal and +corner_nominal are required");
        end
        gain = gain_nominal[5:0];
        corner = corner_nominal[3:0];

        // reset values
        $display("trim_register_tb: reset values");
        reset_register();
        $display("reset codes: gain %0d, corner %0d", gc, fc);
        expect_pins("after reset", gain, corner, 1'b0, 1'b0);
        read_expect("GAIN after reset", GAIN, {2'b00, gain});
        read_expect("CORNER after reset", CORNER, {4'h0, corner});
        read_expect("CONTROL after reset", CONTROL, 8'h00);
        read_expect("STATUS after reset", STATUS, 8'h00);

        // write and read back
        $display("trim_register_tb: write and read back");
        write_register(GAIN, 8'd42);
        read_expect("GAIN written 42", GAIN, 8'd42);
        write_register(GAIN, 8'hff);
        read_expect("GAIN written ff", GAIN, 8'h3f);
        write_register(CORNER, 8'hf3);
        read_expect("CORNER written f3", CORNER, 8'h03);
        write_register(CORNER, 8'h0c);
        read_expect("CORNER written 0c", CORNER, 8'h0c);
        write_register(STATUS, 8'hff);
        read_expect("STATUS after a write to it", STATUS, 8'h00);
        write_register(CONTROL, 8'hfe);
        read_expect("CONTROL after writing fe", CONTROL, 8'h00);
        expect_pins("written", 6'd63, 4'd12, 1'b0, 1'b0);

        // lock
        $display("trim_register_tb: lock");
        write_register(CONTROL, 8'h01);
        read_expect("CONTROL after lock", CONTROL, 8'h01);
        read_expect("STATUS after lock", STATUS, 8'h01);
        expect_pins("locked", 6'd63, 4'd12, 1'b1, 1'b1);

        // refused writes while locked
        $display("trim_register_tb: refused writes");
        write_register(GAIN, 8'd5);
        read_expect("GAIN after a refused write", GAIN, 8'h3f);
        read_expect("STATUS after a refused GAIN write", STATUS, 8'h03);
        write_register(CORNER, 8'd2);
        read_expect("CORNER after a refused write", CORNER, 8'h0c);
        write_register(CONTROL, 8'h00);
        read_expect("CONTROL after writing 0 while locked", CONTROL, 8'h01);
        expect_pins("refused", 6'd63, 4'd12, 1'b1, 1'b1);

        // reset after lock
        $display("trim_register_tb: reset after lock");
        reset_register();
        expect_pins("reset after lock", gain, corner, 1'b0, 1'b0);
        read_expect("CONTROL after reset", CONTROL, 8'h00);
        read_expect("STATUS after reset", STATUS, 8'h00);
        write_register(CORNER, 8'd9);
        read_expect("CORNER writable after reset", CORNER, 8'd9);

        // reload both codes and relock
        $display("trim_register_tb: reload and relock");
        write_register(GAIN, 8'd33);
        write_register(CONTROL, 8'h01);
        read_expect("STATUS after reload and relock", STATUS, 8'h01);
        expect_pins("reloaded", 6'd33, 4'd9, 1'b1, 1'b1);

        // lock without a reload
        $display("trim_register_tb: lock without a reload");
        reset_register();
        write_register(CONTROL, 8'h01);
        read_expect("STATUS after lock with no writes", STATUS, 8'h00);
        expect_pins("locked with no reload", gain, corner, 1'b1, 1'b0);
        reset_register();
        write_register(GAIN, 8'd40);
        write_register(CONTROL, 8'h03);
        read_expect("STATUS after lock with GAIN alone", STATUS, 8'h00);
        write_register(CORNER, 8'd1);
        read_expect("STATUS after a refused CORNER write", STATUS, 8'h02);
        expect_pins("locked with GAIN alone", 6'd40, corner, 1'b1, 1'b0);
        reset_register();
        write_register(CORNER, 8'd3);
        write_register(CONTROL, 8'h01);
        read_expect("STATUS after lock with CORNER alone", STATUS, 8'h00);

        // reset wins over a write
        $display("trim_register_tb: reset during a write");
        reset_register();
        bus_cycle(1'b1, 1'b1, GAIN, 8'd11);
        read_expect("GAIN after reset during a write", GAIN, {2'b00, gain});

        // random traffic
        $display("trim_register_tb: random traffic, seed %0d", seed);
        random_traffic();
        compare_outputs();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
