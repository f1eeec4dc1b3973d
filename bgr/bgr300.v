// Behavioural model of bgr300: vref from the trim code at tt and 27 C, and vss with a warning while the supply is under 3.0 V.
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

    reg flagged = 1'b0;

    always @* begin
        if (vdd - vss < SUPPLY_MIN) begin
            vref = vss;
            if (!flagged) begin
                $display("bgr300 %m: supply %.3f V is under %.1f V, vref is not valid", vdd - vss, SUPPLY_MIN);
                flagged = 1'b1;
            end
        end else if ($isunknown(trim)) begin
            vref = vss;
            if (!flagged) begin
                $display("bgr300 %m: trim code %b is unknown, vref is not valid", trim);
                flagged = 1'b1;
            end
        end else begin
            vref = vss + UNTRIMMED + ($itor(trim) - 32.0) * LSB;
            flagged = 1'b0;
        end
    end

endmodule
