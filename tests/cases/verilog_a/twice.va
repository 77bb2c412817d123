module summer_va(a, b);
    parameter real a_in = 1.0 from (0:inf);
    parameter real a_in = 0.9;
endmodule
