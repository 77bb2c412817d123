`include "disciplines.vams"

module summer_va(a, b);
    inout a, b;
    electrical a, b;
    analog I(a, b) <+ V(a, b) / ;
endmodule
