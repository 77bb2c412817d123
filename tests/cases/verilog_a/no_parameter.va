module summer_va(a, b);
endmodule
