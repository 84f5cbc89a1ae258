`timescale 1ns / 1ps

package cal_search;

    // LPF_TOP'S SETTINGS
    // benches/logic.py reads them from spice/lpf_top.spice and defines them
    // on iverilog's command line (LPF_<NAME>), so that the bench keeps no copy
    // of them. C_REPLICA is the replica's MIM at the nominal code, untrimmed,
    // built as spice/lpf_replica.spice builds it. A macro left undefined stops
    // the compilation.
    localparam real SHARE_AX = (`LPF_SHARE_AX);
    localparam real SHARE_AY = (`LPF_SHARE_AY);
    localparam real SHARE_BX = (`LPF_SHARE_BX);
    localparam real SHARE_BY = (`LPF_SHARE_BY);
    localparam int  NOMINAL_CODE = (`LPF_NOMINAL_CODE);
    localparam real REPLICA_C0 = (`LPF_REPLICA_C0);
    localparam real C_REPLICA = (`LPF_C_REPLICA);
    localparam real LSB = (`LPF_LSB);
    localparam real TRIM = (`LPF_TRIM);

    // MODEL FIGURES, PASSED TO EVERY COPY
    localparam real GM = 125.7e-6;
    localparam real V_STEP = 47.246e-3;
    localparam real RAMP_GAIN = 0.913;
    localparam real C_LOSS = 0.25e-12;

    localparam real T_CLK = 50.0;

    // Held ramp after a one-period window at a code, fractional codes included
    function automatic real ramp_at(real code);
        real c_replica;
        c_replica = C_REPLICA + 0.25 * TRIM * LSB * REPLICA_C0 + (code - NOMINAL_CODE) * LSB * REPLICA_C0;
        return RAMP_GAIN * GM * V_STEP * T_CLK * 1.0e-9 / ((c_replica + C_LOSS) / 2);
    endfunction

    // Trial in which the search tries a code: its lowest set bit
    function automatic int trial_of(int code);
        for (int b = 0; b < 5; b++)
            if (code[b])
                return 4 - b;
        return -1;
    endfunction

endpackage

// ONE CONTROLLER ON ONE MODEL
module cal_unit
    import cal_search::*;
#(
    parameter int  LOW = 0,                   // lowest held code accepted
    parameter int  HIGH = 0,                  // highest held code accepted
    parameter real V_REF = 148.49e-3,
    parameter real TAU_LATCH = 0.05,
    parameter int  ZERO_TRIAL = -1,           // trial with IREF at zero
    parameter int  SLOW_TRIAL = -1,           // trial whose decision must come after the sampling edge
    parameter int  RESET_AT = 0,              // rising edge of the second run after which RSTN is pulsed
    parameter real DUTY                       // share of the period with CLK high
) (
    input logic clk,
    input logic rstn_global,
    input int   run,
    input logic check_now
);

    localparam int DONE_EDGE = 74;
    localparam int RESET_PERIODS = 3;
    localparam real SAMPLING_NS = (2.0 - DUTY) * T_CLK;   // strobe to the decision edge, 75 ns at 50%

    real vdd = 1.2, vss = 0.0, iref = 10e-6;
    real inp = 0.792, inn = 0.792;
    real outp, outn, vcm;
    logic rstn, comp, rsti, integ, chop, strobe, done;
    logic [4:0] code;
    logic mid_reset = 1'b0;

    assign rstn = rstn_global & !mid_reset;

    // The filter's inputs are tied, so its nodes stay at zero and its fixed
    // step is stretched to 1 us to keep 94 copies fast. The replica and the
    // comparator are event-driven and do not use it.
    lpf_top #(
        .GM(GM), .SHARE_AX(SHARE_AX), .SHARE_AY(SHARE_AY), .SHARE_BX(SHARE_BX), .SHARE_BY(SHARE_BY),
        .NOMINAL_CODE(NOMINAL_CODE), .REPLICA_C0(REPLICA_C0), .C_REPLICA(C_REPLICA), .LSB(LSB), .TRIM(TRIM),
        .V_STEP(V_STEP), .V_REF(V_REF),
        .RAMP_GAIN(RAMP_GAIN), .C_LOSS(C_LOSS), .TRIP(0.0), .T_DECIDE(0.5), .TAU_LATCH(TAU_LATCH),
        .DT(1000.0)
    ) dut (
        .VDD(vdd), .VSS(vss), .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn), .VCM(vcm),
        .IREF(iref), .CODE(code), .RSTI(rsti), .INTEG(integ), .CHOP(chop), .STROBE(strobe),
        .COMP(comp)
    );

    lpf_cal_ctrl controller (
        .CLK(clk), .RSTN(rstn), .COMP(comp), .CODE(code), .RSTI(rsti), .INTEG(integ),
        .CHOP(chop), .STROBE(strobe), .DONE(done)
    );

    function automatic string range_text();
        return (LOW == HIGH) ? $sformatf("%0d", LOW) : $sformatf("%0d or %0d", LOW, HIGH);
    endfunction

    string name;

    initial name = $sformatf("%m");

    task automatic fail(input string what);
        tb_cal_search.fail($sformatf("%s, run %0d: %s", name, run, what));
    endtask

    // EDGES SINCE RELEASE
    int edges = 0;
    int rises = 0;
    int trial;
    logic holding = 1'b0;
    logic interrupted = 1'b0;
    logic stall_seen = 1'b0;
    logic [4:0] held;

    always @(posedge clk)
        if (rstn)
            edges = edges + 1;

    always @(negedge rstn) begin
        edges = 0;
        rises = 0;
        holding = 1'b0;
        stall_seen = 1'b0;
        #1;
        if (done !== 1'b0)
            fail($sformatf("DONE during reset: expected 0, got %b", done));
    end

    // MID-SEARCH RESET
    int low_left = 0;

    always @(negedge clk) begin
        if (low_left > 0) begin
            low_left = low_left - 1;
            if (low_left == 0)
                mid_reset = 1'b0;
        end else if (run == 2 && RESET_AT > 0 && !interrupted && rstn && edges == RESET_AT) begin
            mid_reset = 1'b1;
            low_left = RESET_PERIODS;
            interrupted = 1'b1;
        end
    end

    // ZERO OVERDRIVE
    // IREF is dropped to zero from before the window of one trial until after
    // its strobe, so the held ramp and V_REF are both exactly zero there: from
    // the falling edge after the trial's first edge s, half a period before
    // the window opens, to the falling edge after s + 5, as the strobe falls.
    always @(negedge clk)
        iref = (ZERO_TRIAL >= 0 && rstn && edges >= 44 + 6 * ZERO_TRIAL && edges < 49 + 6 * ZERO_TRIAL) ? 0.0 : 10e-6;

    // WINDOW
    // Every trial's window is timed against the clock's own edges. The first
    // half runs from a falling edge to the next rising edge, where CHOP rises
    // and INTEG falls after it. The gap lasts until the next rising edge, with
    // CHOP high throughout, and the second half runs from there to the next
    // falling edge, so the two halves add up to one period. RSTI is low when
    // each half ends. CHOP falls after the window closes, and the strobe
    // comes after that. Each window is complete at its strobe, and DONE needs
    // one for each of the five trials since the last release.
    typedef enum {IDLE, FIRST, GAP, SECOND, CLOSED, CHOP_DOWN, BROKEN} window_t;

    window_t    window = IDLE;
    int         windows = 0;                  // complete windows since release
    int         clock_rises = 0, clock_falls = 0;
    int         mark;                         // clock edges counted when the last step began
    realtime    last_rise = -1.0, last_fall = -1.0;
    realtime    opened, gap_start, second_start, closed, chop_rose = -1.0, chop_fell;

    always @(posedge clk) begin
        clock_rises = clock_rises + 1;
        last_rise = $realtime;
    end

    always @(negedge clk) begin
        clock_falls = clock_falls + 1;
        last_fall = $realtime;
    end

    // the trial from s + 1 to s + 5, where each of its window's steps comes
    task automatic window_fail(input string what);
        fail($sformatf("trial %0d: %s", (edges - 44) / 6, what));
    endtask

    // an INTEG or CHOP edge out of the sequence
    task automatic out_of_step(input string what, input string expected);
        window_fail($sformatf("%s at %.2f ns with the window %s, expected %s", what, $realtime, window.name(), expected));
        window = BROKEN;
    endtask

    always @(negedge rstn) begin
        window = IDLE;
        windows = 0;
    end

    always @(posedge integ)
        if (rstn) begin
            if (window == IDLE) begin
                if (holding)
                    window_fail($sformatf("window opened at %.2f ns, after DONE", $realtime));
                if (last_fall != $realtime)
                    window_fail($sformatf("first half began at %.2f ns, expected on a falling clock edge", $realtime));
                if (chop !== 1'b0)
                    window_fail($sformatf("first half began with CHOP at %b, expected 0", chop));
                opened = $realtime;
                mark = clock_rises;
                window = FIRST;
            end else if (window == GAP) begin
                second_start = $realtime;
                if (last_rise != $realtime || clock_rises != mark + 1 || $abs($realtime - gap_start - T_CLK) > 1.0e-3)
                    window_fail($sformatf("gap lasted %.2f ns over %0d rising edges, expected one period, %.1f ns, to a rising edge",
                                          $realtime - gap_start, clock_rises - mark, T_CLK));
                if (chop !== 1'b1)
                    window_fail($sformatf("second half began with CHOP at %b, expected 1", chop));
                if (chop_rose != gap_start)
                    window_fail($sformatf("CHOP rose at %.2f ns, expected at the gap's start, %.2f ns", chop_rose, gap_start));
                mark = clock_falls;
                window = SECOND;
            end else if (window != BROKEN) begin
                out_of_step("INTEG rose", "only as a half began");
            end
        end

    always @(negedge integ)
        if (rstn) begin
            if (window == FIRST) begin
                gap_start = $realtime;
                if (last_rise != $realtime || clock_rises != mark + 1)
                    window_fail($sformatf("first half ended at %.2f ns, %.2f ns after it began, expected on the next rising clock edge",
                                          $realtime, $realtime - opened));
                if (chop !== 1'b1)
                    window_fail($sformatf("INTEG fell for the gap with CHOP at %b, expected CHOP already high", chop));
                if (rsti !== 1'b0)
                    window_fail($sformatf("first half ended with RSTI at %b, expected 0", rsti));
                mark = clock_rises;
                window = GAP;
            end else if (window == SECOND) begin
                closed = $realtime;
                if (last_fall != $realtime || clock_falls != mark + 1)
                    window_fail($sformatf("second half ended at %.2f ns, %.2f ns after it began, expected on the next falling clock edge",
                                          $realtime, $realtime - second_start));
                if ($abs((gap_start - opened) + (closed - second_start) - T_CLK) > 1.0e-3)
                    window_fail($sformatf("halves of %.2f ns and %.2f ns add up to %.3f ns, expected one period, %.1f ns",
                                          gap_start - opened, closed - second_start,
                                          (gap_start - opened) + (closed - second_start), T_CLK));
                if (rsti !== 1'b0)
                    window_fail($sformatf("second half ended with RSTI at %b, expected 0", rsti));
                window = CLOSED;
            end else if (window != BROKEN) begin
                out_of_step("INTEG fell", "only as a half ended");
            end
        end

    always @(posedge chop)
        if (rstn) begin
            chop_rose = $realtime;
            if (window != FIRST && window != GAP && window != BROKEN)
                out_of_step("CHOP rose", "as the gap began");
        end

    always @(negedge chop)
        if (rstn) begin
            chop_fell = $realtime;
            if (window == CLOSED && chop_fell > closed)
                window = CHOP_DOWN;
            else if (window != BROKEN)
                out_of_step("CHOP fell", "after the window closed");
        end

    always @(posedge strobe)
        if (rstn) begin
            if (window == CHOP_DOWN && chop === 1'b0 && $realtime > chop_fell)
                windows = windows + 1;
            else if (window != BROKEN)
                window_fail($sformatf("strobe at %.2f ns with CHOP at %b and the window %s, expected after CHOP fell",
                                      $realtime, chop, window.name()));
            window = IDLE;
        end

    // STALLED TRIAL
    // The stall is only meaningful on the code at the crossing, so the trial
    // code and the comparator's own state are checked at that strobe.
    always @(posedge strobe) begin
        trial = (edges - 48) / 6;
        #1;
        if (trial == ZERO_TRIAL || trial == SLOW_TRIAL) begin
            stall_seen = 1'b1;
            if (code != 5'(HIGH))
                fail($sformatf("stalled trial %0d tried code %0d, expected %0d", trial, code, HIGH));
            if (trial == ZERO_TRIAL && dut.overdrive != 0.0)
                fail($sformatf("trial %0d overdrive %g V, expected 0", trial, dut.overdrive));
            if (trial == SLOW_TRIAL && !(dut.decision_ns > SAMPLING_NS))
                fail($sformatf("trial %0d decision after %.1f ns, expected more than %.1f ns",
                               trial, dut.decision_ns, SAMPLING_NS));
        end
    end

    // DONE AND THE HELD CODE
    always @(posedge done) begin
        rises = rises + 1;
        if (rises > 1)
            fail($sformatf("DONE rose again, %0d periods after release", edges));
        if (edges != DONE_EDGE)
            fail($sformatf("DONE rose %0d periods after release, expected %0d", edges, DONE_EDGE));
        if (windows != 5)
            fail($sformatf("DONE rose after %0d complete windows since release, expected 5", windows));
        #1;
        held = code;
        holding = 1'b1;
        if ($isunknown(code) || code < 5'(LOW) || code > 5'(HIGH))
            fail($sformatf("target %s: held code expected %s, got %0d", range_text(), range_text(), code));
    end

    always @(code)
        if (holding && rstn)
            fail($sformatf("target %s: code moved from %0d to %0d after DONE", range_text(), held, code));

    always @(negedge done)
        if (rstn)
            fail("DONE fell without a reset");

    // END OF RUN
    always @(posedge check_now) begin
        if (rises != 1)
            fail($sformatf("DONE rose %0d times since the last release, expected once", rises));
        if (run == 2 && RESET_AT > 0 && !interrupted)
            fail("the mid-search reset was never applied");
        if ((ZERO_TRIAL >= 0 || SLOW_TRIAL >= 0) && !stall_seen)
            fail("the stalled trial never strobed");
    end

endmodule

module tb_cal_search
    import cal_search::*;
#(
    parameter real DUTY = 0.5                 // share of the period with CLK high
);

    localparam real T_RESET = 200.0;
    localparam int  WATCH = 26;               // periods of hold watched after the last DONE
    localparam int  LIMIT = 400;              // periods before the bench gives up

    int failures = 0;

    task automatic fail(input string what);
        $display("fail: %s", what);
        failures++;
    endtask

    logic clk = 1'b0, rstn_global = 1'b0, check_now = 1'b0;
    int run = 1;

    // TARGETS 0 TO 31
    // V_REF sits at the ramp of the code half-way between the target and the
    // next one. In the second run each copy is reset again after a different
    // edge, from the end of settling to the last decision.
    for (genvar t = 0; t < 32; t++) begin : targets
        cal_unit #(.LOW(t), .HIGH(t), .V_REF(ramp_at(t + 0.5)), .RESET_AT(42 + t), .DUTY(DUTY)) unit (
            .clk(clk), .rstn_global(rstn_global), .run(run), .check_now(check_now));
    end

    // COMPARATOR UNDECIDED AT THE CROSSING
    // V_REF sits on the ramp of code c, so only the trial of c is close, and
    // the search must end on c or c - 1 whatever COMP held before.
    for (genvar c = 1; c < 32; c++) begin : zero_overdrive
        cal_unit #(.LOW(c - 1), .HIGH(c), .V_REF(ramp_at(c)), .ZERO_TRIAL(trial_of(c)), .DUTY(DUTY)) unit (
            .clk(clk), .rstn_global(rstn_global), .run(run), .check_now(check_now));
    end

    // A 1 nV overdrive regenerates for 0.5 + 10 ln(1e6) = 139 ns, past the sampling edge.
    for (genvar c = 1; c < 32; c++) begin : late_decision
        cal_unit #(.LOW(c - 1), .HIGH(c), .V_REF(ramp_at(c) + ((c % 2) ? 1.0e-9 : -1.0e-9)),
                   .TAU_LATCH(10.0), .SLOW_TRIAL(trial_of(c)), .DUTY(DUTY)) unit (
            .clk(clk), .rstn_global(rstn_global), .run(run), .check_now(check_now));
    end

    // CLOCK, FIRST RISING EDGE AT 10 NS, HIGH FOR DUTY OF THE PERIOD
    initial begin
        if (!(DUTY > 0.0 && DUTY < 1.0)) begin
            $display("error: duty cycle %g, expected between 0 and 1", DUTY);
            $fatal(1);
        end
        $display("clock: %.1f ns, %.1f%% high", T_CLK, DUTY * 100);
        #(T_CLK / 5);
        forever begin
            clk = 1'b1;
            #(DUTY * T_CLK);
            clk = 1'b0;
            #((1.0 - DUTY) * T_CLK);
        end
    end

    initial begin
        #(LIMIT * T_CLK);
        $display("error: the bench did not finish within %0d periods", LIMIT);
        $fatal(1);
    end

    task automatic end_of_run();
        check_now = 1'b1;
        #1 check_now = 1'b0;
    endtask

    // RUNS
    // The first run starts from power-up. The second starts from a reset
    // after DONE, and every target copy is reset once more in mid-search.
    initial begin
        #(T_RESET) rstn_global = 1'b1;
        repeat (74 + WATCH) @(posedge clk);
        end_of_run();

        @(negedge clk);
        run = 2;
        rstn_global = 1'b0;
        repeat (3) @(negedge clk);
        rstn_global = 1'b1;
        repeat (73 + 3 + 74 + WATCH) @(posedge clk);
        end_of_run();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
