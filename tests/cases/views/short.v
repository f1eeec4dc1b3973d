module bgr300 (
    input real vdd,
    input real vss,
    output real vref,
    input [4:0] trim
);
endmodule
