`timescale 1ns/1ps

module phasegen_tb #(
    parameter integer STEP = 1,
    parameter integer PERIOD = 400,
    parameter integer WIDTH1 = 170,
    parameter integer WIDTH2 = 170,
    parameter integer DELAY1 = 25,
    parameter integer DELAY2 = 15,
    parameter integer GAP = 10
);

    wire ph1, ph2, ph1d, ph2d, refused;

    phasegen #(
        .STEP(STEP), .PERIOD(PERIOD), .WIDTH1(WIDTH1), .WIDTH2(WIDTH2),
        .DELAY1(DELAY1), .DELAY2(DELAY2), .GAP(GAP)
    ) generator (
        .ph1(ph1), .ph2(ph2), .ph1d(ph1d), .ph2d(ph2d), .refused(refused)
    );

    wire [0:3] phases = {ph1, ph1d, ph2, ph2d};

    function automatic string name(input integer i);
        case (i)
            0: name = "ph1";
            1: name = "ph1d";
            2: name = "ph2";
            default: name = "ph2d";
        endcase
    endfunction

    // expected edges in ns from the rise of ph1
    localparam integer START2 = WIDTH1 + DELAY1 + GAP;

    function automatic integer expectedRise(input integer i);
        expectedRise = i < 2 ? 0 : START2;
    endfunction

    function automatic integer expectedFall(input integer i);
        case (i)
            0: expectedFall = WIDTH1;
            1: expectedFall = WIDTH1 + DELAY1;
            2: expectedFall = START2 + WIDTH2;
            default: expectedFall = START2 + WIDTH2 + DELAY2;
        endcase
    endfunction

    function automatic string show(input real value);
        if (value < 0)
            show = "none";
        else
            show = $sformatf("%0g", value);
    endfunction

    function automatic bit third();
        third = $realtime >= 2 * PERIOD && $realtime < 3 * PERIOD;
    endfunction

    // edges of the third period
    real rises [0:3] = '{-1, -1, -1, -1};
    real falls [0:3] = '{-1, -1, -1, -1};
    integer riseCount [0:3] = '{0, 0, 0, 0};
    integer fallCount [0:3] = '{0, 0, 0, 0};

    genvar g;
    for (g = 0; g < 4; g = g + 1) begin : watch
        always @(posedge phases[g])
            if (third()) begin
                rises[g] = $realtime - 2 * PERIOD;
                riseCount[g] = riseCount[g] + 1;
            end
        always @(negedge phases[g])
            if (third()) begin
                falls[g] = $realtime - 2 * PERIOD;
                fallCount[g] = fallCount[g] + 1;
            end
    end

    // gaps between the pairs
    // a fall of one pair and a rise of the other in the same time step reach
    // these blocks in either order, so each gap is worked out after the run
    // from the first rise of a pair in the third period, the last fall of the
    // other pair up to that time, and whether the other pair was still high
    wire high1 = ph1 | ph1d;
    wire high2 = ph2 | ph2d;
    real rose1 = -1;
    real rose2 = -1;
    real fell1 = -1;
    real fell2 = -1;
    bit highAtRise1 = 0;
    bit highAtRise2 = 0;

    always @(posedge high1)
        if (third() && rose1 < 0) begin
            rose1 = $realtime;
            highAtRise1 = high2 === 1'b1;
        end
    always @(posedge high2)
        if (third() && rose2 < 0) begin
            rose2 = $realtime;
            highAtRise2 = high1 === 1'b1;
        end
    always @(negedge high1)
        if ($realtime > 0 && (rose2 < 0 || $realtime <= rose2))
            fell1 = $realtime;
    always @(negedge high2)
        if ($realtime > 0 && (rose1 < 0 || $realtime <= rose1))
            fell2 = $realtime;

    function automatic real apart(input real rose, input real fell, input bit stillHigh);
        if (rose < 0 || fell < 0)
            apart = -1;
        else if (stillHigh && fell < rose)
            apart = 0;
        else
            apart = rose - fell;
    endfunction

    // overlap of the two pairs over the whole run
    // an overlap is timed from its start to its end, so that a pair falling
    // as the other rises counts as touching and is left to the gap check
    wire together = high1 & high2;
    real overlapStart = -1;
    real overlapFirst = -1;
    real overlapTotal = 0;
    real unknownAt = -1;

    task closeOverlap;
        begin
            if (overlapStart >= 0 && $realtime > overlapStart) begin
                overlapTotal = overlapTotal + $realtime - overlapStart;
                if (overlapFirst < 0)
                    overlapFirst = overlapStart;
            end
            overlapStart = -1;
        end
    endtask

    always @(together)
        if (together === 1'b1) begin
            if (overlapStart < 0)
                overlapStart = $realtime;
        end else begin
            closeOverlap;
        end

    always @(phases)
        if (^phases === 1'bx && unknownAt < 0)
            unknownAt = $realtime;

    // checks
    string failures = "";
    real gap;
    real closing;

    task fail(input string message);
        if (failures == "")
            failures = message;
        else
            failures = {failures, ", ", message};
    endtask

    initial begin
        #1;
        if (refused === 1'b1) begin
            if (phases !== 4'b0000)
                fail($sformatf("refused, but the phases read %b", phases));
        end else if (STEP < 1 || PERIOD < 1) begin
            fail($sformatf("step %0d ns and period %0d ns run without a refusal", STEP, PERIOD));
        end else begin
            #(3 * PERIOD - 1);
            closeOverlap;

            // each edge once, where the settings put it
            for (int i = 0; i < 4; i++) begin
                if (riseCount[i] != 1 || fallCount[i] != 1)
                    fail($sformatf("%s rises %0d and falls %0d times in the third period",
                        name(i), riseCount[i], fallCount[i]));
                if (rises[i] != expectedRise(i))
                    fail($sformatf("%s rises at %s, expected %0d", name(i), show(rises[i]), expectedRise(i)));
                if (falls[i] != expectedFall(i))
                    fail($sformatf("%s falls at %s, expected %0d", name(i), show(falls[i]), expectedFall(i)));
            end

            // pairs apart by one step at least
            gap = apart(rose2, fell1, highAtRise2);
            closing = apart(rose1, fell2, highAtRise1);
            if (overlapTotal > 0)
                fail($sformatf("the pairs overlap for %0g ns in all, first at %0g", overlapTotal, overlapFirst));
            if (unknownAt >= 0)
                fail($sformatf("a phase is unknown at %0g", unknownAt));
            if (gap < STEP)
                fail($sformatf("gap %s is below one step of %0d", show(gap), STEP));
            if (closing < STEP)
                fail($sformatf("closing gap %s is below one step of %0d", show(closing), STEP));

            for (int i = 0; i < 4; i++)
                $display("%s %s %s", name(i), show(rises[i]), show(falls[i]));
            $display("gap %s", show(gap));
            $display("closing %s", show(closing));
        end

        // $fatal is the exit that gives vvp a status of 1 whatever its flags,
        // and Icarus prints two lines of its own after the FAIL line
        if (failures != "") begin
            $display("FAIL %s", failures);
            $fatal(1, "phasegen_tb failed");
        end
        if (refused === 1'b1)
            $display("refused");
        else
            $display("PASS");
        $finish(0);
    end

endmodule
