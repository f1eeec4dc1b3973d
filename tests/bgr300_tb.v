// Testbench of the bgr300 model: its 64 codes against the trimdnl bench at tt_27, or a named run of steps.
`timescale 1ns / 1ps

module bgr300_tb;

    real vdd;
    real vss;
    real vref;
    reg [5:0] trim;
    real table_mv [0:63];
    real lsb_mv;
    real error_lsb;
    real worst_lsb;
    integer worst_code;
    integer code;
    integer failures;
    integer handle;
    integer found;
    reg [8*1024-1:0] path;
    reg [8*80-1:0] line;
    reg [8*80-1:0] rest;
    reg [8*32-1:0] steps;

    bgr300 dut (.vdd(vdd), .vss(vss), .vref(vref), .trim(trim));

    // A step prints its line before it moves the supply and the code, so that the model's warnings
    // follow the step that caused them. vref is then held to the model's own expression when
    // driven is set, and to vss otherwise.
    task step(input real supply, input [5:0] step_code, input driven);
        real expected;
        begin
            $display("bgr300_tb: vdd %.3f V, code %b", supply, step_code);
            vdd = supply;
            trim = step_code;
            #10;
            expected = driven ? vss + dut.UNTRIMMED + ($itor(step_code) - 32.0) * dut.LSB : vss;
            if (vref != expected) begin
                $display("bgr300_tb: vref reads %.4f V against %.4f V", vref, expected);
                failures = failures + 1;
            end
        end
    endtask

    initial begin
        failures = 0;
        vss = 0.0;

        // STEPS
        if ($value$plusargs("steps=%s", steps)) begin
            case (steps)
                "supply_min": begin
                    step(3.3, 6'd32, 1);
                    step(3.0, 6'd32, 1);
                    step(2.999, 6'd32, 0);
                    step(2.9, 6'd32, 0);
                    step(3.0, 6'd32, 1);
                    step(2.999, 6'd32, 0);
                end
                "supply_max": begin
                    step(3.3, 6'd32, 1);
                    step(3.6, 6'd32, 1);
                    step(3.601, 6'd32, 1);
                    step(3.7, 6'd32, 1);
                    step(3.599, 6'd32, 1);
                    step(3.601, 6'd32, 1);
                end
                "supply_swing": begin
                    step(3.3, 6'd32, 1);
                    step(2.9, 6'd32, 0);
                    step(3.7, 6'd32, 1);
                    step(2.9, 6'd32, 0);
                    step(3.3, 6'd32, 1);
                end
                "code_unknown": begin
                    step(3.3, 6'd32, 1);
                    step(3.3, 6'bxxxxxx, 0);
                    step(3.3, 6'b1x0000, 0);
                    step(3.3, 6'd33, 1);
                    step(3.3, 6'b10000z, 0);
                end
                "code_during_low": begin
                    step(3.3, 6'd32, 1);
                    step(2.9, 6'd32, 0);
                    step(2.9, 6'bxxxxxx, 0);
                    step(3.3, 6'bxxxxxx, 0);
                    step(2.9, 6'bxxxxxx, 0);
                    step(3.3, 6'bxxxxxx, 0);
                    step(3.3, 6'd32, 1);
                end
                default: begin
                    $fatal(1, "bgr300_tb: no steps named %0s", steps);
                end
            endcase
            if (failures > 0) begin
                $fatal(1, "bgr300_tb: %0d steps failed", failures);
            end
            $display("bgr300_tb: steps %0s done", steps);
            $finish;
        end

        // TABLE
        if (!$value$plusargs("table=%s", path)) begin
            $fatal(1, "bgr300_tb: no +table=PATH");
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $fatal(1, "bgr300_tb: cannot read %0s", path);
        end
        // Each line is read whole, so a number with trailing characters fails on its own line
        for (code = 0; code < 64; code = code + 1) begin
            line = 0;
            found = $fgets(line, handle);
            if (found == 0) begin
                $fatal(1, "bgr300_tb: %0s: no line for code %0d", path, code);
            end
            found = $sscanf(line, "%f %s", table_mv[code], rest);
            if (found != 1 || table_mv[code] != table_mv[code] || table_mv[code] > 1.0e30
                    || table_mv[code] < -1.0e30) begin
                $fatal(1, "bgr300_tb: %0s: the line of code %0d is not one number", path, code);
            end
        end
        line = 0;
        found = $fgets(line, handle);
        if (found != 0) begin
            $fatal(1, "bgr300_tb: %0s: more than 64 codes", path);
        end
        $fclose(handle);
        lsb_mv = (table_mv[63] - table_mv[0]) / 63.0;
        if (!(lsb_mv > 0.0)) begin
            $fatal(1, "bgr300_tb: %0s: code 63 is not above code 0", path);
        end

        // CODES
        vdd = 3.3;
        worst_lsb = 0.0;
        worst_code = 0;
        for (code = 0; code < 64; code = code + 1) begin
            trim = code;
            #10;
            error_lsb = (vref * 1000.0 - table_mv[code]) / lsb_mv;
            if (error_lsb < 0.0) begin
                error_lsb = -error_lsb;
            end
            if (error_lsb > worst_lsb) begin
                worst_lsb = error_lsb;
                worst_code = code;
            end
            if (error_lsb > 0.1) begin
                $display("bgr300_tb: code %0d reads %.4f mV against %.4f mV, %.3f LSB", code, vref * 1000.0,
                    table_mv[code], error_lsb);
                failures = failures + 1;
            end
        end

        // UNPOWERED
        vdd = 2.9;
        #10;
        if (vref != vss) begin
            $display("bgr300_tb: at 2.9 V vref reads %.4f V, not vss", vref);
            failures = failures + 1;
        end

        if (failures > 0) begin
            $fatal(1, "bgr300_tb: %0d failures, worst %.3f LSB at code %0d", failures, worst_lsb, worst_code);
        end
        $display("bgr300_tb: 64 codes within 0.1 LSB, worst %.4f LSB at code %0d", worst_lsb, worst_code);
        $finish;
    end

endmodule
