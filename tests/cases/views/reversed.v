module bgr300 (
    input real vdd,
    input real vss,
    output real vref,
    input [0:5] trim
);
endmodule
