module bgr300 (
    input real vdd,
    input real vss,
    output real vref,
    input [5:0] trim
);
endmodule
