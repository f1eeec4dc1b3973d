// Behavioural model of bgr300 at tt and 27 C, with warnings on the supply range and the trim code.
`timescale 1ns / 1ps

module bgr300 (
    input real vdd,
    input real vss,
    output real vref,
    input [5:0] trim
);

    // Untrimmed output at code 32 and the LSB of the 64-code span at tt_27, from the trim and
    // trimdnl benches of the signoff run of commit 987eb5a on the extracted netlist
    parameter real UNTRIMMED = 0.3015915;
    parameter real LSB = 0.00090512;
    parameter real SUPPLY_MIN = 3.0;
    parameter real SUPPLY_MAX = 3.6;

    reg supply_low = 1'b0;
    reg supply_high = 1'b0;
    reg code_unknown = 1'b0;

    // Each flag is set while its condition lasts, so a warning comes once as the condition begins
    // and again only after it has ended
    always @(vdd, vss, trim) begin
        // SUPPLY
        if (vdd - vss < SUPPLY_MIN) begin
            if (!supply_low) begin
                $display("bgr300 %m: supply %.3f V is under %.1f V, vref is not valid", vdd - vss, SUPPLY_MIN);
            end
            supply_low = 1'b1;
        end else begin
            supply_low = 1'b0;
        end

        if (vdd - vss > SUPPLY_MAX) begin
            if (!supply_high) begin
                $display("bgr300 %m: supply %.3f V is over %.1f V, vref follows the code outside the specified range",
                    vdd - vss, SUPPLY_MAX);
            end
            supply_high = 1'b1;
        end else begin
            supply_high = 1'b0;
        end

        // CODE
        // vref is vss under a low supply whatever the code, so the code is judged only while the
        // supply is not low. An unknown code that comes during a low supply is reported as the
        // supply returns.
        if (!supply_low && $isunknown(trim)) begin
            if (!code_unknown) begin
                $display("bgr300 %m: trim code %b is unknown, vref is not valid", trim);
            end
            code_unknown = 1'b1;
        end else begin
            code_unknown = 1'b0;
        end

        // OUTPUT
        if (supply_low || code_unknown) begin
            vref = vss;
        end else begin
            vref = vss + UNTRIMMED + ($itor(trim) - 32.0) * LSB;
        end
    end

endmodule
