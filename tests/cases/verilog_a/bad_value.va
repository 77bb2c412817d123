module summer_va(a, b);
    parameter real a_in = 0.99x from (0:inf);
endmodule
