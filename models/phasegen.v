`timescale 1ns/1ps

module phasegen #(
    parameter integer STEP = 1,
    parameter integer PERIOD = 400,
    parameter integer WIDTH1 = 170,
    parameter integer WIDTH2 = 170,
    parameter integer DELAY1 = 25,
    parameter integer DELAY2 = 15,
    parameter integer GAP = 10
) (
    output reg ph1 = 1'b0,
    output reg ph2 = 1'b0,
    output reg ph1d = 1'b0,
    output reg ph2d = 1'b0,
    output reg refused = 1'b0
);

    // a step below one is refused, and the counts divide by one instead to stay defined
    localparam integer UNIT = STEP > 0 ? STEP : 1;

    // edges in steps from the rise of ph1
    localparam integer STEPS = PERIOD / UNIT;
    localparam integer FALL1 = WIDTH1 / UNIT;
    localparam integer FALL1D = (WIDTH1 + DELAY1) / UNIT;
    localparam integer RISE2 = (WIDTH1 + DELAY1 + GAP) / UNIT;
    localparam integer FALL2 = (WIDTH1 + DELAY1 + GAP + WIDTH2) / UNIT;
    localparam integer FALL2D = (WIDTH1 + DELAY1 + GAP + WIDTH2 + DELAY2) / UNIT;

    reg clock = 1'b0;
    integer position = 0;
    string reason = "";

    // the first refusal is kept, in the order of the Tcl front end
    task automatic positive(input string name, input integer value);
        if (reason != "") return;
        if (value < 0)
            reason = $sformatf("%s %0d ns is negative", name, value);
        else if (value == 0 && name == "gap")
            reason = "gap is zero, so ph1d falls as ph2 rises";
        else if (value == 0)
            reason = $sformatf("%s is zero", name);
    endtask

    task automatic whole(input string name, input integer value);
        if (reason != "") return;
        if (value % STEP != 0)
            reason = $sformatf("%s %0d ns is not a whole number of %0d ns steps", name, value, STEP);
    endtask

    task drive;
        begin
            ph1 <= position < FALL1;
            ph1d <= position < FALL1D;
            ph2 <= position >= RISE2 && position < FALL2;
            ph2d <= position >= RISE2 && position < FALL2D;
        end
    endtask

    // settings
    initial begin
        positive("step", STEP);
        positive("period", PERIOD);
        positive("width1", WIDTH1);
        positive("width2", WIDTH2);
        positive("delay1", DELAY1);
        positive("delay2", DELAY2);
        positive("gap", GAP);
        whole("period", PERIOD);
        whole("width1", WIDTH1);
        whole("width2", WIDTH2);
        whole("delay1", DELAY1);
        whole("delay2", DELAY2);
        whole("gap", GAP);
        if (reason == "" && STEPS - FALL2D < 1)
            reason = $sformatf("ph2d falls at %0d ns, which reaches ph1 of the next period at %0d ns",
                FALL2D * STEP, STEPS * STEP);

        if (reason != "") begin
            refused = 1'b1;
            $display("phasegen: refused: %s", reason);
        end else begin
            // the phases take position 0 here, and the first clock edge comes one step later
            drive;
            forever begin
                #(STEP / 2.0) clock = 1'b0;
                #(STEP / 2.0) clock = 1'b1;
            end
        end
    end

    // counter
    always @(posedge clock) begin
        position = (position + 1) % STEPS;
        drive;
    end

endmodule
