// Trim register testbench

`timescale 1ns / 1ps

module trim_register_tb;

    localparam int RANDOM_CYCLES = 6000;
    localparam int CYCLE_LIMIT = 8000;
    localparam int RESETS_PER_THOUSAND = 4;

    localparam logic [2:0] GAIN = 3'd0;
    localparam logic [2:0] CORNER = 3'd1;
    localparam logic [2:0] CONTROL = 3'd2;
    localparam logic [2:0] STATUS = 3'd3;
    localparam logic [2:0] GAIN_Y = 3'd4;
    localparam logic [2:0] CORNER_Y = 3'd5;
    localparam logic [2:0] OFFSET = 3'd6;
    localparam logic [2:0] OFFSET_Y = 3'd7;

    logic clk = 1'b0;
    logic reset = 1'b1;
    logic [2:0] address = GAIN;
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

    int gain_nominal;
    int corner_nominal;
    int offset_nominal;
    logic [7:0] offset_reset;
    int seed = 1729;
    int cycle = 0;
    int checks = 0;
    int failures = 0;
    int refused_writes = 0;
    int refused_y_writes = 0;
    int refused_offset_writes = 0;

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
    logic [5:0] model_gain_y;
    logic [3:0] model_corner_y;
    logic [7:0] model_offset;
    logic [7:0] model_offset_y;
    logic model_lock;
    logic model_refused;
    logic model_gain_reloaded;
    logic model_corner_reloaded;
    logic model_gain_y_reloaded;
    logic model_corner_y_reloaded;
    logic model_offset_reloaded;
    logic model_offset_y_reloaded;

    function automatic logic model_loaded();
        return model_lock && model_gain_reloaded && model_corner_reloaded && model_gain_y_reloaded &&
               model_corner_y_reloaded && model_offset_reloaded && model_offset_y_reloaded;
    endfunction

    function automatic logic is_code(input logic [2:0] where);
        return where == GAIN || where == CORNER || where == GAIN_Y || where == CORNER_Y || where == OFFSET ||
               where == OFFSET_Y;
    endfunction

    function automatic logic is_channel_y(input logic [2:0] where);
        return where == GAIN_Y || where == CORNER_Y || where == OFFSET_Y;
    endfunction

    function automatic logic [7:0] sign_magnitude(input int code);
        return code < 0 ? {1'b1, 7'(-code)} : {1'b0, 7'(code)};
    endfunction

    function automatic int signed_offset(input logic [7:0] code);
        return code[7] ? -int'(code[6:0]) : int'(code[6:0]);
    endfunction

    // read data of a code address straight after reset
    function automatic logic [7:0] reset_read(input logic [2:0] where);
        if (where == GAIN || where == GAIN_Y) return {2'b00, gain_nominal[5:0]};
        if (where == CORNER || where == CORNER_Y) return {4'h0, corner_nominal[3:0]};
        return offset_reset;
    endfunction

    function automatic logic [7:0] model_read(input logic [2:0] where);
        logic [7:0] value;
        value = 8'h00;
        if (where == GAIN) value[5:0] = model_gain;
        else if (where == CORNER) value[3:0] = model_corner;
        else if (where == CONTROL) value[0] = model_lock;
        else if (where == STATUS) value[1:0] = {model_refused, model_loaded()};
        else if (where == GAIN_Y) value[5:0] = model_gain_y;
        else if (where == CORNER_Y) value[3:0] = model_corner_y;
        else if (where == OFFSET) value = model_offset;
        else if (where == OFFSET_Y) value = model_offset_y;
        return value;
    endfunction

    task automatic model_edge(input logic reset_in, input logic write_in, input logic [2:0] where,
                              input logic [7:0] value);
        if (reset_in) begin
            model_started = 1'b1;
            model_gain = gain_nominal[5:0];
            model_corner = corner_nominal[3:0];
            model_gain_y = gain_nominal[5:0];
            model_corner_y = corner_nominal[3:0];
            model_offset = offset_reset;
            model_offset_y = offset_reset;
            model_lock = 1'b0;
            model_refused = 1'b0;
            model_gain_reloaded = 1'b0;
            model_corner_reloaded = 1'b0;
            model_gain_y_reloaded = 1'b0;
            model_corner_y_reloaded = 1'b0;
            model_offset_reloaded = 1'b0;
            model_offset_y_reloaded = 1'b0;
        end else if (write_in && is_code(where) && model_lock) begin
            model_refused = 1'b1;
            refused_writes++;
            if (is_channel_y(where)) refused_y_writes++;
            if (where == OFFSET || where == OFFSET_Y) refused_offset_writes++;
        end else if (write_in && where == GAIN) begin
            model_gain = value[5:0];
            model_gain_reloaded = 1'b1;
        end else if (write_in && where == CORNER) begin
            model_corner = value[3:0];
            model_corner_reloaded = 1'b1;
        end else if (write_in && where == GAIN_Y) begin
            model_gain_y = value[5:0];
            model_gain_y_reloaded = 1'b1;
        end else if (write_in && where == CORNER_Y) begin
            model_corner_y = value[3:0];
            model_corner_y_reloaded = 1'b1;
        end else if (write_in && where == OFFSET) begin
            model_offset = value;
            model_offset_reloaded = 1'b1;
        end else if (write_in && where == OFFSET_Y) begin
            model_offset_y = value;
            model_offset_y_reloaded = 1'b1;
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
            compare("gc_y", {2'b00, gc_y}, {2'b00, model_gain_y});
            compare("fc_y", {4'h0, fc_y}, {4'h0, model_corner_y});
            compare("oc", oc, model_offset);
            compare("oc_y", oc_y, model_offset_y);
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
    task automatic drive(input logic reset_in, input logic write_in, input logic [2:0] where,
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

    task automatic bus_cycle(input logic reset_in, input logic write_in, input logic [2:0] where,
                             input logic [7:0] value);
        drive(reset_in, write_in, where, value);
        finish_cycle();
    endtask

    task automatic reset_register();
        bus_cycle(1'b1, 1'b0, GAIN, 8'h00);
        bus_cycle(1'b1, 1'b0, GAIN, 8'h00);
    endtask

    task automatic write_register(input logic [2:0] where, input logic [7:0] value);
        bus_cycle(1'b0, 1'b1, where, value);
    endtask

    task automatic read_expect(input string what, input logic [2:0] where, input logic [7:0] wanted);
        drive(1'b0, 1'b0, where, 8'h00);
        expect_value(what, rdata, wanted);
        finish_cycle();
    endtask

    task automatic expect_pins(input string what, input logic [5:0] gain, input logic [3:0] corner,
                               input logic [7:0] offset, input logic [5:0] gain_y, input logic [3:0] corner_y,
                               input logic [7:0] offset_y, input logic lock, input logic load);
        expect_value({what, ", gc"}, {2'b00, gc}, {2'b00, gain});
        expect_value({what, ", fc"}, {4'h0, fc}, {4'h0, corner});
        expect_value({what, ", oc"}, oc, offset);
        expect_value({what, ", gc_y"}, {2'b00, gc_y}, {2'b00, gain_y});
        expect_value({what, ", fc_y"}, {4'h0, fc_y}, {4'h0, corner_y});
        expect_value({what, ", oc_y"}, oc_y, offset_y);
        expect_value({what, ", locked"}, {7'h00, locked}, {7'h00, lock});
        expect_value({what, ", loaded"}, {7'h00, loaded}, {7'h00, load});
    endtask

    // One check that the random traffic reached a state at least once.
    task automatic expect_reached(input string what, input int times);
        checks++;
        if (times == 0) begin
            failures++;
            $display("directed check failed at cycle %0d: random traffic never %s", cycle, what);
        end
    endtask

    task automatic random_traffic();
        int pick;
        int resets;
        int loaded_cycles;
        int refused_before;
        int refused_y_before;
        int refused_offset_before;
        logic [2:0] where;
        logic [7:0] value;
        resets = 0;
        loaded_cycles = 0;
        refused_before = refused_writes;
        refused_y_before = refused_y_writes;
        refused_offset_before = refused_offset_writes;
        for (int step = 0; step < RANDOM_CYCLES; step++) begin
            pick = $unsigned($random(seed)) % 1000;
            where = $random(seed);
            value = $random(seed);

            // Lock on one CONTROL write in eight, so that unlocked stretches last long enough to
            // load all six codes between resets.
            if (where == CONTROL && $unsigned($random(seed)) % 8 != 0) value[0] = 1'b0;

            if (model_loaded()) loaded_cycles++;
            if (pick < RESETS_PER_THOUSAND) begin
                resets++;
                bus_cycle(1'b1, $random(seed), where, value);
            end else begin
                bus_cycle(1'b0, $random(seed), where, value);
            end
        end
        $display("trim_register_tb: random traffic done, %0d cycles with %0d resets, %0d cycles loaded, %s",
                 RANDOM_CYCLES, resets, loaded_cycles,
                 $sformatf("%0d writes refused, %0d of them to channel y and %0d to an offset",
                           refused_writes - refused_before, refused_y_writes - refused_y_before,
                           refused_offset_writes - refused_offset_before));
        expect_reached("set LOADED", loaded_cycles);
        expect_reached("refused a channel y write", refused_y_writes - refused_y_before);
        expect_reached("refused an offset write", refused_offset_writes - refused_offset_before);
    endtask

    initial begin
        logic [5:0] gain;
        logic [3:0] corner;
        logic [7:0] offset;
        logic [2:0] code_addresses[6];
        logic [2:0] where;

        if (!$value$plusargs("gain_nominal=%d", gain_nominal) ||
            !$value$plusargs("corner_nominal=%d", corner_nominal) ||
            !$value$plusargs("offset_nominal=%d", offset_nominal)) begin
            $fatal(1, "trim_register_tb: +gain_nominal, +corner_nominal and +offset_nominal are required");
        end
        if (offset_nominal < -127 || offset_nominal > 127) begin
            $fatal(1, "trim_register_tb: +offset_nominal=%0d lies outside -127 to 127", offset_nominal);
        end
        gain = gain_nominal[5:0];
        corner = corner_nominal[3:0];
        offset = sign_magnitude(offset_nominal);
        offset_reset = offset;
        code_addresses = '{GAIN, CORNER, GAIN_Y, CORNER_Y, OFFSET, OFFSET_Y};

        // reset values
        $display("trim_register_tb: reset values");
        reset_register();
        $display("reset codes x: gain %0d, corner %0d, offset %0d", gc, fc, signed_offset(oc));
        $display("reset codes y: gain %0d, corner %0d, offset %0d", gc_y, fc_y, signed_offset(oc_y));
        expect_pins("after reset", gain, corner, offset, gain, corner, offset, 1'b0, 1'b0);
        read_expect("GAIN after reset", GAIN, {2'b00, gain});
        read_expect("CORNER after reset", CORNER, {4'h0, corner});
        read_expect("CONTROL after reset", CONTROL, 8'h00);
        read_expect("STATUS after reset", STATUS, 8'h00);
        read_expect("GAIN_Y after reset", GAIN_Y, {2'b00, gain});
        read_expect("CORNER_Y after reset", CORNER_Y, {4'h0, corner});
        read_expect("OFFSET after reset", OFFSET, offset);
        read_expect("OFFSET_Y after reset", OFFSET_Y, offset);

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
        write_register(OFFSET, 8'ha8);
        read_expect("OFFSET written a8 (-40)", OFFSET, 8'ha8);
        write_register(OFFSET, 8'h80);
        read_expect("OFFSET written 80 (negative zero)", OFFSET, 8'h80);
        write_register(OFFSET, 8'h28);
        read_expect("OFFSET written 28 (+40)", OFFSET, 8'h28);
        write_register(STATUS, 8'hff);
        read_expect("STATUS after a write to it", STATUS, 8'h00);
        write_register(CONTROL, 8'hfe);
        read_expect("CONTROL after writing fe", CONTROL, 8'h00);
        expect_pins("x written", 6'd63, 4'd12, 8'h28, gain, corner, offset, 1'b0, 1'b0);

        // channel y codes, apart from channel x
        $display("trim_register_tb: channel y write and read back");
        write_register(GAIN_Y, 8'd17);
        read_expect("GAIN_Y written 17", GAIN_Y, 8'd17);
        read_expect("GAIN after a GAIN_Y write", GAIN, 8'h3f);
        write_register(GAIN_Y, 8'hc5);
        read_expect("GAIN_Y written c5", GAIN_Y, 8'h05);
        write_register(CORNER_Y, 8'h5a);
        read_expect("CORNER_Y written 5a", CORNER_Y, 8'h0a);
        read_expect("CORNER after a CORNER_Y write", CORNER, 8'h0c);
        write_register(CORNER_Y, 8'h06);
        read_expect("CORNER_Y written 06", CORNER_Y, 8'h06);
        write_register(OFFSET_Y, 8'h7f);
        read_expect("OFFSET_Y written 7f (+127)", OFFSET_Y, 8'h7f);
        read_expect("OFFSET after an OFFSET_Y write", OFFSET, 8'h28);
        write_register(OFFSET_Y, 8'h99);
        read_expect("OFFSET_Y written 99 (-25)", OFFSET_Y, 8'h99);
        write_register(GAIN, 8'd50);
        read_expect("GAIN_Y after a GAIN write", GAIN_Y, 8'h05);
        write_register(CORNER, 8'd11);
        read_expect("CORNER_Y after a CORNER write", CORNER_Y, 8'h06);
        write_register(OFFSET, 8'h85);
        read_expect("OFFSET written 85 (-5)", OFFSET, 8'h85);
        read_expect("OFFSET_Y after an OFFSET write", OFFSET_Y, 8'h99);
        expect_pins("all six written", 6'd50, 4'd11, 8'h85, 6'd5, 4'd6, 8'h99, 1'b0, 1'b0);
        read_expect("STATUS with all six codes written and no lock", STATUS, 8'h00);

        // lock
        $display("trim_register_tb: lock");
        write_register(CONTROL, 8'h01);
        read_expect("CONTROL after lock", CONTROL, 8'h01);
        read_expect("STATUS after lock", STATUS, 8'h01);
        expect_pins("locked", 6'd50, 4'd11, 8'h85, 6'd5, 4'd6, 8'h99, 1'b1, 1'b1);

        // writes that are not refused while locked
        $display("trim_register_tb: writes to CONTROL and STATUS while locked");
        write_register(STATUS, 8'hff);
        write_register(CONTROL, 8'hfe);
        write_register(CONTROL, 8'h01);
        read_expect("STATUS after writes to 2 and 3 while locked", STATUS, 8'h01);

        // refused writes while locked
        $display("trim_register_tb: refused writes");
        write_register(GAIN, 8'd5);
        read_expect("GAIN after a refused write", GAIN, 8'd50);
        read_expect("STATUS after a refused GAIN write", STATUS, 8'h03);
        write_register(CORNER, 8'd2);
        read_expect("CORNER after a refused write", CORNER, 8'd11);
        write_register(GAIN_Y, 8'd30);
        read_expect("GAIN_Y after a refused write", GAIN_Y, 8'h05);
        write_register(CORNER_Y, 8'd1);
        read_expect("CORNER_Y after a refused write", CORNER_Y, 8'h06);
        write_register(OFFSET, 8'hff);
        read_expect("OFFSET after a refused write", OFFSET, 8'h85);
        write_register(OFFSET_Y, 8'h00);
        read_expect("OFFSET_Y after a refused write", OFFSET_Y, 8'h99);
        write_register(CONTROL, 8'h00);
        read_expect("CONTROL after writing 0 while locked", CONTROL, 8'h01);
        read_expect("STATUS after refused writes", STATUS, 8'h03);
        expect_pins("refused", 6'd50, 4'd11, 8'h85, 6'd5, 4'd6, 8'h99, 1'b1, 1'b1);

        // reset after lock
        $display("trim_register_tb: reset after lock");
        reset_register();
        expect_pins("reset after lock", gain, corner, offset, gain, corner, offset, 1'b0, 1'b0);
        read_expect("CONTROL after reset", CONTROL, 8'h00);
        read_expect("STATUS after reset", STATUS, 8'h00);
        read_expect("GAIN_Y after reset after lock", GAIN_Y, {2'b00, gain});
        read_expect("CORNER_Y after reset after lock", CORNER_Y, {4'h0, corner});
        read_expect("OFFSET after reset after lock", OFFSET, offset);
        read_expect("OFFSET_Y after reset after lock", OFFSET_Y, offset);
        write_register(CORNER, 8'd9);
        read_expect("CORNER writable after reset", CORNER, 8'd9);
        write_register(CORNER_Y, 8'd8);
        read_expect("CORNER_Y writable after reset", CORNER_Y, 8'd8);
        write_register(OFFSET, 8'h81);
        read_expect("OFFSET writable after reset", OFFSET, 8'h81);

        // reload all six codes and relock
        $display("trim_register_tb: reload and relock");
        write_register(GAIN, 8'd33);
        write_register(GAIN_Y, 8'd21);
        write_register(OFFSET_Y, 8'h33);
        write_register(CONTROL, 8'h01);
        read_expect("STATUS after reload and relock", STATUS, 8'h01);
        expect_pins("reloaded", 6'd33, 4'd9, 8'h81, 6'd21, 4'd8, 8'h33, 1'b1, 1'b1);

        // lock without a reload
        $display("trim_register_tb: lock without a reload");
        reset_register();
        write_register(CONTROL, 8'h01);
        read_expect("STATUS after lock with no writes", STATUS, 8'h00);
        expect_pins("locked with no reload", gain, corner, offset, gain, corner, offset, 1'b1, 1'b0);

        // LOADED needs all six codes: leave out each in turn
        $display("trim_register_tb: lock with one code left out");
        foreach (code_addresses[left_out]) begin
            where = code_addresses[left_out];
            reset_register();
            foreach (code_addresses[index]) begin
                if (index != left_out) write_register(code_addresses[index], 8'd3 + 8'(index));
            end
            write_register(CONTROL, 8'h03);
            read_expect($sformatf("STATUS after lock without address %0d", where), STATUS, 8'h00);
            expect_value($sformatf("loaded after lock without address %0d", where), {7'h00, loaded}, 8'h00);
            write_register(where, 8'd1);
            read_expect($sformatf("STATUS after a refused write to address %0d", where), STATUS, 8'h02);
            read_expect($sformatf("address %0d after its refused write", where), where, reset_read(where));
        end

        // refusal of each channel y code alone
        $display("trim_register_tb: refused channel y writes");
        foreach (code_addresses[index]) begin
            where = code_addresses[index];
            if (is_channel_y(where)) begin
                reset_register();
                write_register(GAIN, 8'd44);
                write_register(CORNER, 8'd5);
                write_register(OFFSET, 8'h8c);
                write_register(GAIN_Y, 8'd12);
                write_register(CORNER_Y, 8'd10);
                write_register(OFFSET_Y, 8'h0c);
                write_register(CONTROL, 8'h01);
                read_expect($sformatf("STATUS before a write to address %0d while locked", where), STATUS, 8'h01);
                write_register(where, 8'd2);
                read_expect($sformatf("STATUS after a refused write to address %0d", where), STATUS, 8'h03);
                expect_pins($sformatf("after a refused write to address %0d", where), 6'd44, 4'd5, 8'h8c, 6'd12,
                            4'd10, 8'h0c, 1'b1, 1'b1);
            end
        end

        // reset wins over a write
        $display("trim_register_tb: reset during a write");
        reset_register();
        bus_cycle(1'b1, 1'b1, GAIN, 8'd11);
        read_expect("GAIN after reset during a write", GAIN, {2'b00, gain});
        bus_cycle(1'b1, 1'b1, GAIN_Y, 8'd11);
        read_expect("GAIN_Y after reset during a write", GAIN_Y, {2'b00, gain});
        bus_cycle(1'b1, 1'b1, CORNER_Y, 8'd2);
        read_expect("CORNER_Y after reset during a write", CORNER_Y, {4'h0, corner});
        bus_cycle(1'b1, 1'b1, OFFSET, 8'hc0);
        read_expect("OFFSET after reset during a write", OFFSET, offset);
        bus_cycle(1'b1, 1'b1, OFFSET_Y, 8'h40);
        read_expect("OFFSET_Y after reset during a write", OFFSET_Y, offset);
        bus_cycle(1'b1, 1'b1, CONTROL, 8'h01);
        read_expect("CONTROL after reset during a write", CONTROL, 8'h00);

        // random traffic
        $display("trim_register_tb: random traffic, seed %0d", seed);
        random_traffic();
        compare_outputs();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
